LNA strong-signal tone
.include package.inc
.include bank_code.inc

* Supply, tone and PD
* -20 dBm available from 50 ohm is an EMF of 63.25 mV peak. The strong command also runs
* the tone at -40 dBm, the bank at both ends and the low-gain mode at -40 and -10 dBm, and reads
* the record from 1 us.
.param tone_emf=63.25m
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 sin(0 {tone_emf} 868.3meg)
vpd pd_drive 0 0

.control
tran 20p 1.12u 0 20p
.endc

LNA two-tone intermodulation in low gain
.include package.inc
.include bank_code.inc

* Supply and stimulus
* Each tone is -25 dBm available from 50 ohm, an EMF of 35.566 mV peak, and then -22 dBm,
* 50.238 mV, for the second record. At -35 dBm the low-gain products sat 75 dB under the tones,
* level with the integration error, so the tones are 10 dB higher here than in high gain.
.param tone_emf=35.566m
vsupply vdd_ext 0 {vdd}
vtone1 gen tone_mid dc 0 sin(0 {tone_emf} 866meg)
vtone2 tone_mid 0 dc 0 sin(0 {tone_emf} 871meg)
vpd pd_drive 0 0

.control
* Switch to low gain
alterparam gain_high = 0
reset

* Hold the step to 10 ps
* At 25 ps the integration error reached the low-gain products, while halving 10 ps moves the
* IIP3 by under 0.2 dB.
save v(out)
tran 10p 1.5u 0 10p

* Write a uniform record for the post script
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(out)

* Repeat 3 dB higher
alterparam tone_emf = 50.238m
reset
tran 10p 1.5u 0 10p
linearize v(out)
wrdata iip3_second.txt v(out)
.endc

LNA two-tone intermodulation in low gain
.include package.inc
.include bank_code.inc

* Supply and stimulus
* Each tone is -35 dBm available from 50 ohm, an EMF of 11.247 mV peak, and then -32 dBm,
* 15.887 mV, for the second record.
.param tone_emf=11.247m
vsupply vdd_ext 0 {vdd}
vtone1 gen tone_mid dc 0 sin(0 {tone_emf} 866meg)
vtone2 tone_mid 0 dc 0 sin(0 {tone_emf} 871meg)
vpd pd_drive 0 0

.control
* Switch to low gain
alterparam gain_high = 0
reset

save v(out)
tran 25p 1.5u 0 25p

* Write a uniform record for the post script
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(out)

* Repeat 3 dB higher
alterparam tone_emf = 15.887m
reset
tran 25p 1.5u 0 25p
linearize v(out)
wrdata iip3_second.txt v(out)
.endc

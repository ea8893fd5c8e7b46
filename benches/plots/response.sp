LNA gain and input match from 0.7 to 1.05 GHz
.include ../package.inc
.include ../bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

.control
ac lin 701 0.7g 1.05g

* Gain to the mixer gate and reflection at the 50 ohm source, as in the ac bench
let gain = db(v(out) / v(rfin))
let s11 = db(2 * v(src) - 1)
meas ac gain_db find gain at=868.3meg
meas ac s11_db max s11 from=863meg to=870meg

* Write the curves for the plot
set wr_singlescale
set wr_vecnames
wrdata response.txt gain s11
.endc

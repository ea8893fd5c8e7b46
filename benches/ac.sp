LNA small-signal gain and input match
.include package.inc
.include bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

.control
ac lin 141 863meg 870meg

* Gain from the input pin to the mixer gate
let gain = db(v(out) / v(rfin))
meas ac gain_db find gain at=868.3meg

* Reflection at the 50 ohm source, worst over the band
let s11 = db(2 * v(src) - 1)
meas ac s11_db max s11
.endc

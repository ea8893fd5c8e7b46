LNA gain step, match, noise and supply current in low gain
.include package.inc
.include bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

.control
* Measure the gain in high gain
ac lin 3 868.2meg 868.4meg
let gain = db(v(out) / v(rfin))
meas ac gain_high_db find gain at=868.3meg
set high_plot = $curplot

* Switch to low gain
alterparam gain_high = 0
reset

* Measure supply current, gain and match
op
let idd_low_ma = -i(vsupply) * 1e3
print idd_low_ma
ac lin 141 863meg 870meg
let gain = db(v(out) / v(rfin))
meas ac gain_low_db find gain at=868.3meg
let s11 = db(2 * v(src) - 1)
meas ac s11_low_db max s11
let step_db = {$high_plot}.gain_high_db - gain_low_db
print step_db

* Measure the noise figure
noise v(out) vgen lin 3 868.2meg 868.4meg
setplot previous
let nf_low_db = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_low_db
.endc

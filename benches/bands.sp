LNA gain, match and noise in the 783 and 915 MHz bands
.include package.inc
.include bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

* Band codes, for the control section
.csparam band783_code3 = {code3_783}
.csparam band783_code2 = {code2_783}
.csparam band783_code1 = {code1_783}
.csparam band783_code0 = {code0_783}
.csparam band915_code3 = {code3_915}
.csparam band915_code2 = {code2_915}
.csparam band915_code1 = {code1_915}
.csparam band915_code0 = {code0_915}

.control
* Set the 783 MHz code
alterparam code3 = $&band783_code3
alterparam code2 = $&band783_code2
alterparam code1 = $&band783_code1
alterparam code0 = $&band783_code0
reset

* Measure 779 to 787 MHz
ac lin 81 779meg 787meg
let gain = db(v(out) / v(rfin))
meas ac gain_783_db find gain at=783meg
meas ac gain_783_band_db min gain
let s11 = db(2 * v(src) - 1)
meas ac s11_783_db max s11
noise v(out) vgen lin 3 782.9meg 783.1meg
setplot previous
let nf_783_db = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_783_db

* Set the 915 MHz code
alterparam code3 = $&band915_code3
alterparam code2 = $&band915_code2
alterparam code1 = $&band915_code1
alterparam code0 = $&band915_code0
reset

* Measure 902 to 928 MHz
ac lin 131 902meg 928meg
let gain = db(v(out) / v(rfin))
meas ac gain_915_db find gain at=915meg
meas ac gain_915_band_db min gain
let s11 = db(2 * v(src) - 1)
meas ac s11_915_db max s11
noise v(out) vgen lin 3 914.9meg 915.1meg
setplot previous
let nf_915_db = 10 * log10(1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_915_db
.endc

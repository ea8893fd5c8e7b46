LNA noise figure
.include package.inc
.include bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

.control
noise v(out) vgen lin 3 868.2meg 868.4meg
setplot noise1

* Refer the input noise to 4 k 290 K 50 ohm
let factor = 1 + inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(factor)
print nf_db
.endc

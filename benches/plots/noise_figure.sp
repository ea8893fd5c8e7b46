LNA noise figure from 0.8 to 0.94 GHz
.include ../package.inc
.include ../bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

.control
* Step by 1 MHz so that 868.3 MHz is point 69
noise v(out) vgen lin 141 799.3meg 939.3meg
setplot noise1

* Refer the input noise to 4 k 290 K 50 ohm, as in the noise bench
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_db = nf[69]
print nf_db

* Write the curve for the plot
set wr_singlescale
set wr_vecnames
wrdata noise_figure.txt nf
.endc

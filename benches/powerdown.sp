LNA current and output level in power-down
.include package.inc

* Bank code held at 1111
* Every switch of the bank is on, so a bias path to VDD would show here.
.param code3=1 code2=1 code1=1 code0=1

* Supply, quiet input and PD held high
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0
vpd pd_drive 0 {vdd}

.control
save i(vsupply) v(out)
tran 1n 2u

* Read after the currents have settled
meas tran idd_pd avg i(vsupply) from=1.5u to=2u
meas tran out_pd_v avg v(out) from=1.5u to=2u
let idd_pd_ua = -idd_pd * 1e6
print idd_pd_ua
.endc

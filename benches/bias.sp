LNA bias point
.include package.inc
.include bank_code.inc

* Supply, quiet input and PD low
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0
vpd pd_drive 0 0

.control
save i(vsupply) l.xdut.xls.l1#branch v(xdut.xstage.mid) v(xdut.vbias) v(xdut.vcas) v(out) v(iref)
tran 1n 0.5u

* Read the settled bias
meas tran m1 avg l.xdut.xls.l1#branch from=0.4u to=0.5u
meas tran idd avg i(vsupply) from=0.4u to=0.5u
meas tran m1_drain_v avg v(xdut.xstage.mid) from=0.4u to=0.5u
meas tran vbias_v avg v(xdut.vbias) from=0.4u to=0.5u
meas tran vcas_v avg v(xdut.vcas) from=0.4u to=0.5u
meas tran out_v avg v(out) from=0.4u to=0.5u
meas tran iref_pin_v avg v(iref) from=0.4u to=0.5u
let m1_ma = m1 * 1e3
let idd_bias_ma = -idd * 1e3
print m1_ma idd_bias_ma
.endc

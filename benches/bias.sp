LNA bias point
.include package.inc
.include bank_code.inc

* Supply and PD low
vsupply vdd_ext 0 {vdd}
vpd pd_drive 0 0

* Source in front of the pad, DC-coupled (a 50 ohm path to ground) or AC-coupled (no DC path)
.param source_dc=1
rgen gen 0 {source_dc ? 1m : 1t}

.control
save i(vsupply) l.xdut.xld.l1#branch v(rfin) v(xdut.xcore.xstage.mid) v(xdut.xcore.vbias) v(xdut.xcore.vcas) v(out) v(iref)
tran 1n 0.5u

* Read the settled bias
* M1's drain current is read in the drain coil, which feeds M1C alone, and M1C's source is
* M1's drain. The source choke also carries the replica's and the copy's 40 uA.
meas tran m1 avg l.xdut.xld.l1#branch from=0.4u to=0.5u
meas tran idd avg i(vsupply) from=0.4u to=0.5u
meas tran rfin_v avg v(rfin) from=0.4u to=0.5u
meas tran m1_drain_v avg v(xdut.xcore.xstage.mid) from=0.4u to=0.5u
meas tran vbias_v avg v(xdut.xcore.vbias) from=0.4u to=0.5u
meas tran vcas_v avg v(xdut.xcore.vcas) from=0.4u to=0.5u
meas tran out_v avg v(out) from=0.4u to=0.5u
meas tran iref_pin_v avg v(iref) from=0.4u to=0.5u
let m1_ma = m1 * 1e3
let rfin_mv = rfin_v * 1e3
let idd_bias_ma = -idd * 1e3
print m1_ma rfin_mv idd_bias_ma
.endc

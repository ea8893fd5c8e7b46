LNA currents and output level in power-down
.include package.inc

* Bank code held at 1111, then 0000, in high gain and then in low gain
* With every switch on, a bias path to VDD would show. With every switch off, each middle
* node holds its off bias through its resistor.
.param code3=1 code2=1 code1=1 code0=1

* Supply, quiet input and PD held high
* PD is a 1.8 V CMOS input, so at 1.98 V it leaves the PMOS switches 0.18 V short of off.
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0
vpd pd_drive 0 1.8

.control
foreach mode 1 0
foreach code 1 0
  alterparam gain_high = $mode
  alterparam code3 = $code
  alterparam code2 = $code
  alterparam code1 = $code
  alterparam code0 = $code
  reset
  save i(vsupply) i(viref) v(out) l.xdut.xls.l1#branch lbond#branch
  tran 1n 2u

  * Read after the currents have settled
  meas tran idd_pd avg i(vsupply) from=1.5u to=2u
  meas tran iref_pd avg i(viref) from=1.5u to=2u
  meas tran out_pd_v avg v(out) from=1.5u to=2u

  * Take RFIN's leakage as what leaves the pin through the choke and the source
  meas tran choke_pd avg l.xdut.xls.l1#branch from=1.5u to=2u
  meas tran source_pd avg lbond#branch from=1.5u to=2u
  let idd_pd_ua = -idd_pd * 1e6
  let iref_pd_ua = iref_pd * 1e6
  let rfin_leak_pd_ua = (choke_pd - source_pd) * 1e6
  print idd_pd_ua iref_pd_ua rfin_leak_pd_ua
  destroy all
end
end
.endc

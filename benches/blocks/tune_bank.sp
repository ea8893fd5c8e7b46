* tune_bank block bench
.include ../../cells/coil_q8.spice

.param code3=0 code2=0 code1=0 code0=0

* off bias, an ideal stand-in for VCAS
vvoff voff 0 1.2

* code sources
vcode3 code3_source 0 {code3*vdd}
vcode2 code2_source 0 {code2*vdd}
vcode1 code1_source 0 {code1*vdd}
vcode0 code0_source 0 {code0*vdd}

* bank probe, DRAIN to on-chip VSS
vsupply1 supply1 0 {vdd}
lwire_vdd1 supply1 wire_vdd1 1n
rwire_vdd1 wire_vdd1 vdd1 0.2
lwire_vss1 vss1 0 0.2n
vprobe drain1 vss1 dc {vdd} ac 1
rcode3_1 code3_source code3_1 1k
rcode2_1 code2_source code2_1 1k
rcode1_1 code1_source code1_1 1k
rcode0_1 code0_source code0_1 1k
x1 drain1 code3_1 code2_1 code1_1 code0_1 voff vdd1 vss1 tune_bank

* Each copy gets its own code resistors. Shared code nets couple the copies through the
* switch gates and show a false negative conductance at DRAIN.

* supply impedance through the package, drain coil in place
vsupply2 supply2 0 {vdd}
lwire_vdd2 supply2 wire_vdd2 1n
rwire_vdd2 wire_vdd2 vdd2 0.2
lwire_vss2 vss2 0 0.2n
xcoil vdd2 drain2 coil_q8 l=20n
isupply vss2 vdd2 dc 0 ac 1
rcode3_2 code3_source code3_2 1k
rcode2_2 code2_source code2_2 1k
rcode1_2 code1_source code1_2 1k
rcode0_2 code0_source code0_2 1k
x2 drain2 code3_2 code2_2 code1_2 code0_2 voff vdd2 vss2 tune_bank

* return capacitor alone, fed through 1 Mohm
rfeed_vdd3 supply2 vdd3 1meg
rfeed_drain3 vdd3 drain3 1meg
iret 0 vdd3 dc 0 ac 1
rcode3_3 code3_source code3_3 1k
rcode2_3 code2_source code2_3 1k
rcode1_3 code1_source code1_3 1k
rcode0_3 code0_source code0_3 1k
x3 drain3 code3_3 code2_3 code1_3 code0_3 voff vdd3 0 tune_bank

.control
let omega = 2*pi*868.3e6
let cap = vector(16)
let conductance = vector(16)

* sweep every code at f0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor(($code - 8*bit3)/4)
  let bit1 = floor(($code - 8*bit3 - 4*bit2)/2)
  let bit0 = $code - 8*bit3 - 4*bit2 - 2*bit1
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  ac lin 1 868.3meg 868.3meg
  let admittance = -i(vprobe)
  let cap_now = imag(admittance)/omega
  let conductance_now = real(admittance)
  set cap_text = "$&cap_now"
  set conductance_text = "$&conductance_now"

  * branch Q from the voltage across its MIM, which the kit models as a pure capacitor
  let drain_voltage = v(drain1) - v(vss1)
  let ratio0 = (drain_voltage - v(x1.mid0) + v(vss1))/drain_voltage
  let ratio3 = (drain_voltage - v(x1.mid3) + v(vss1))/drain_voltage
  let q0_now = real(ratio0)/(-imag(ratio0))
  let q3_now = real(ratio3)/(-imag(ratio3))
  if $code eq 1
    set q_lsb_text = "$&q0_now"
  end
  if $code eq 8
    set q_msb_text = "$&q3_now"
  end
  setplot const
  let cap[$code] = $cap_text
  let conductance[$code] = $conductance_text
  destroy all
end

* bank figures
let cap_ff = cap*1e15
let step_ff = cap_ff[1,15] - cap_ff[0,14]
let c_code0_ff = cap_ff[0]
let c_code8_ff = cap_ff[8]
let c_code15_ff = cap_ff[15]
let step_min_ff = vecmin(step_ff)
let step_max_ff = vecmax(step_ff)
let rp_code0_kohm = 1e-3/conductance[0]
let rp_code8_kohm = 1e-3/conductance[8]
echo "c_code0_ff = $&c_code0_ff"
echo "c_code8_ff = $&c_code8_ff"
echo "c_code15_ff = $&c_code15_ff"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"
echo "q_lsb = $q_lsb_text"
echo "q_msb = $q_msb_text"
echo "rp_code0_kohm = $&rp_code0_kohm"
echo "rp_code8_kohm = $&rp_code8_kohm"

* supply impedance at code 8
alterparam code3 = 1
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
ac dec 200 100meg 2g
let z_supply = mag(v(vdd2) - v(vss2))
let z_ret = mag(v(vdd3))
let z_supply_peak_ohm = vecmax(z_supply)
let at_peak = z_supply ge z_supply_peak_ohm
let f_supply_peak_mhz = mean(real(frequency)*at_peak)/mean(at_peak)/1e6
meas ac z_ret_ohm find z_ret at=868.3e6
echo "z_supply_peak_ohm = $&z_supply_peak_ohm"
echo "f_supply_peak_mhz = $&f_supply_peak_mhz"
destroy all

* static supply current
alterparam code3 = 1
alterparam code2 = 1
alterparam code1 = 1
alterparam code0 = 1
reset
tran 5n 1u
let idd_ua_code15 = -mean(i(vsupply1))*1e6
echo "idd_ua_code15 = $&idd_ua_code15"
destroy all
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
reset
tran 5n 1u
let idd_ua_code0 = -mean(i(vsupply1))*1e6
echo "idd_ua_code0 = $&idd_ua_code0"
.endc

.end

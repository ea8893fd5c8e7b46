ESD diode testbench

* Feed the supply
Vdd vdd 0 {vdd}

* Drive RFIN from a source that also senses its current
Vrf rfin 0 dc 0 ac 1

Xdut rfin vdd 0 esd_rf

.control
save rfin i(vrf)

* Measure the capacitance at the carrier, RFIN at both ends of its bias range
echo "esd_rf: ac at 868.3 MHz, RFIN at 0 V"
ac lin 1 868.3meg 868.3meg
let cap_0mv = -imag(i(vrf) / v(rfin)) / (2 * pi * 868.3e6) * 1e15

* Keep the first result in a variable, since the next analysis opens a plot of its own
set cap_low = "$&cap_0mv"

echo "esd_rf: ac at 868.3 MHz, RFIN at 40 mV"
alter vrf dc = 0.04
ac lin 1 868.3meg 868.3meg
let cap_40mv_ff = -imag(i(vrf) / v(rfin)) / (2 * pi * 868.3e6) * 1e15
let cap_ff = cap_40mv_ff
if $cap_low > cap_40mv_ff
  let cap_ff = $cap_low
end
echo "cap_0mv_ff = $cap_low"
echo "cap_40mv_ff = $&cap_40mv_ff"
echo "cap_ff = $&cap_ff"

* Measure the leakage out of RFIN, D_P reverse biased by VDD and D_N at zero bias
echo "esd_rf: operating point, RFIN at 0 V"
alter vrf dc = 0
op
let leak_ua = abs(i(vrf)) * 1e6
echo "leak_ua = $&leak_ua"
.endc
.end

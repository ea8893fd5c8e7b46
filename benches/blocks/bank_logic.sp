* tune_bank logic bench
.include ../../cells/coil_q8.spice

.param step=1u
.csparam step={step}

* Supply, and the drain coil to DRAIN as in the LNA
vsupply vdd 0 {vdd}
xcoil vdd drain coil_q8 l=20n

* Off bias at the corner's VCAS
vvoff voff 0 {vcas}

* Code drivers, 1.8 V CMOS through 1 kohm, counting up one code per step
vcode0 code0_drive 0 pulse(0 1.8 {step} 1n 1n {step - 1n} {2*step})
vcode1 code1_drive 0 pulse(0 1.8 {2*step} 1n 1n {2*step - 1n} {4*step})
vcode2 code2_drive 0 pulse(0 1.8 {4*step} 1n 1n {4*step - 1n} {8*step})
vcode3 code3_drive 0 pulse(0 1.8 {8*step} 1n 1n {8*step - 1n} {16*step})
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
rcode3 code3_drive code3 1k

xdut drain code3 code2 code1 code0 voff vdd 0 tune_bank

.control
save v(voff) v(xdut.mid0) v(xdut.mid1) v(xdut.mid2) v(xdut.mid3)
let stop = 16*step
tran 5n $&stop

let tolerance = 0.1
let wrong_states = 0
let unread_states = 0
let worst_margin = tolerance

* Check every middle node at the end of each code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sample = ($code + 1)*step - 20n
  let voff_level = 1e6
  meas tran voff_level find v(voff) at=$&sample
  foreach bit 0 1 2 3
    let weight = 2^$bit
    let switch_on = floor($code/weight) - 2*floor($code/(2*weight))

    * Mark the level unread first, since a failed measure keeps the old value
    let mid_level = 1e6
    meas tran mid_level find v(xdut.mid$bit) at=$&sample
    if mid_level gt 1e5 or voff_level gt 1e5
      let unread_states = unread_states + 1
      let wrong_states = wrong_states + 1
      echo "code $code bit $bit: MID$bit not read"
    else
      let expected = voff_level*(1 - switch_on)
      let margin = tolerance - abs(mid_level - expected)
      if margin lt worst_margin
        let worst_margin = margin
      end
      if margin lt 0
        let wrong_states = wrong_states + 1
        echo "code $code bit $bit: MID$bit at $&mid_level V, expected $&expected V"
      end
    end
  end
end

* Bank logic figures
let worst_margin_mv = worst_margin*1e3
echo "unread_states = $&unread_states"
echo "wrong_states = $&wrong_states"
echo "worst_margin_mv = $&worst_margin_mv"
.endc

.end

LNA gain mode change with a tone on
.include package.inc
.include bank_code.inc

* Supply, tone and PD
* The tone is -40 dBm available from 50 ohm, an EMF of 6.325 mV peak.
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 sin(0 6.325m 868.3meg)
vpd pd_drive 0 0

.control
* Drop GAIN at 1 us and raise it again at 2.5 us, with 1 ns edges
alter @vgain[pwl] = [ 0 1.8 1u 1.8 1.001u 0 2.5u 0 2.501u 1.8 ]
save v(out) v(rfin) l.xdut.xld.l1#branch
tran 20p 4u 0 20p
linearize v(out) v(rfin) l.xdut.xld.l1#branch
let tone = 868.3e6
let step = 20p
let span = floor(87 / tone / step + 0.5)

* Tone gain over 87 cycles, 0.5 us after each edge and at the end of each mode
compose starts values 1.5u 2.3u 3.0u 3.8u
let gains = vector(4)
let k = 0
while k < 4
  let first = floor(starts[k] / step)
  let last = first + span - 1
  let t = time[first, last]
  let x = v(rfin)[first, last] - mean(v(rfin)[first, last])
  let y = v(out)[first, last] - mean(v(out)[first, last])
  let gains[k] = 20 * log10(sqrt(mean(y * cos(2 * pi * tone * t))^2 + mean(y * sin(2 * pi * tone * t))^2) / sqrt(mean(x * cos(2 * pi * tone * t))^2 + mean(x * sin(2 * pi * tone * t))^2))
  let k = k + 1
end
let gain_low_switch_db = gains[1]
let gain_high_switch_db = gains[3]
let gain_settle_db = max(abs(gains[0] - gains[1]), abs(gains[2] - gains[3]))
print gain_low_switch_db gain_high_switch_db gain_settle_db

* M1's drain current through the drain coil, averaged over 10 cycles
* Idle is read before the first edge. Every window from the first edge to the end is judged.
let m1 = l.xdut.xld.l1#branch
let window = floor(10 / tone / step + 0.5)
let idle_first = floor(0.5u / step)
let idle = mean(m1[idle_first, idle_first + span * 4 - 1])
let m1_switch_pct = 0
let index = floor(1u / step) - window
let end_index = length(m1) - window
while index < end_index
  let part = mean(m1[index, index + window - 1])
  let off_pct = abs(part / idle - 1) * 100
  if off_pct > m1_switch_pct
    let m1_switch_pct = off_pct
  end
  let index = index + window
end
let m1_idle_ma = idle * 1e3
print m1_idle_ma m1_switch_pct
.endc

LNA wake-up from power-down, records for plotting
.include ../package.inc
.include ../bank_code.inc

* Supply, tone and power-down, as in the function bench
* The tone is -40 dBm available from 50 ohm. PD falls at 1.5 us with a 1 ns edge.
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 sin(0 6.325m 868.3meg)
vpd pd_drive 0 pwl(0 1.8 1.5u 1.8 1.501u 0)

.control
save v(out) i(vsupply) l.xdut.xld.l1#branch
tran 20p 7.61u 0 20p
linearize v(out) i(vsupply) l.xdut.xld.l1#branch
set record = $curplot

* Print M1's final current, read 6 us after PD falls as in the function bench
let final_first = floor(7.5u / 20p)
let final_last = final_first + 5009
let m1_final_ma = mean(l.xdut.xld.l1#branch[final_first, final_last]) * 1e3
print m1_final_ma

* Copy 1 us to 4.6 us and the final window into plots of their own
* wrdata reads past the end of a sliced vector, so each slice gets its own scale.
setplot new
let first = floor(1u / 20p)
let last = floor(4.6u / 20p)
let time = {$record}.time[first, last]
let m1 = {$record}.l.xdut.xld.l1#branch[first, last]
let idd = -{$record}.i(vsupply)[first, last]
let out = {$record}.v(out)[first, last]
setscale time
set wr_singlescale
set wr_vecnames
wrdata wake_up.txt m1 idd out

setplot new
let first = floor(7.5u / 20p)
let last = first + 5009
let time = {$record}.time[first, last]
let m1 = {$record}.l.xdut.xld.l1#branch[first, last]
setscale time
wrdata final.txt m1
.endc

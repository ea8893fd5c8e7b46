Follower testbench

* Feed the supplies and the reference
Vdd vdd 0 {vdd}
Vsense_follower vdd vdd_follower 0
Vref ref_supply 0 {vdd}
Iref ref_supply iref 20u
Rref iref 0 10meg

* Hold power-down high until 2 us
* The dc value keeps it low at the operating point of the ac run.
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Rpd pd_drive pd 1k

* Hold the tank node at the supply
Vdrain drain 0 dc {vdd} ac 1

Xbias iref vbias vcas vb_sf pd vdd 0 bias_mirror
Xdut drain out vb_sf pd vdd_follower 0 follower

* Load OUT with the mixer gate
XMIX 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XCMIX out 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1

.control
save out drain vb_sf i(vdrain) i(vsense_follower)

* Measure the small signal at the carrier
echo "follower: ac at 868.3 MHz"
ac lin 1 868.3meg 868.3meg
let gain_sf = abs(v(out) / v(drain))
let cin_ff = -imag(i(vdrain) / v(drain)) / (2 * pi * 868.3e6) * 1e15
echo "gain_sf = $&gain_sf"
echo "cin_ff = $&cin_ff"

* Measure power-down, then the enabled state
echo "follower: transient, power-down released at 2 us"
tran 2n 6u
let follower_ma = i(vsense_follower) * 1e3
let follower_ua = i(vsense_follower) * 1e6
meas tran out_pd_v avg v(out) from=1.5u to=2u
meas tran isf_pd_ua avg follower_ua from=1.5u to=2u
meas tran isf_ma avg follower_ma from=5u to=6u
meas tran out_v avg v(out) from=5u to=6u
meas tran vb_sf_v avg v(vb_sf) from=5u to=6u
.endc
.end

Follower testbench

* Feed the supply
Vdd vdd 0 {vdd}
Vsense_follower vdd vdd_follower 0

* Hold power-down high until 2 us
* The dc values set the enabled state at the operating point of the ac run.
Vpd pd_drive 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Rpd pd_drive pd 1k

* Bias VB_SF from a stand-in for MB over R_BDEG, fed 20 uA from the PMOS mirror while enabled
Imirror vdd vb_sf dc 20u pwl(0 0 2u 0 2.002u 20u)
XMB vb_sf vb_sf mb_source 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
XR_BDEG 0 mb_source 0 sky130_fd_pr__res_high_po W=0.69 L=31 mult=1

* Hold the tank node at the supply
Vdrain drain 0 dc {vdd} ac 1

Xdut drain out vb_sf pd vdd_follower 0 follower

* Load OUT with the mixer gate
XMIX 0 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XCMIX out 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 mult=1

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

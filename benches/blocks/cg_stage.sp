Common-gate stage with a stand-in replica
* The replica here is a bench stand-in built from kit devices at the
* bias_mirror sizes, so that the stage can be run on its own.

* Replica stand-in
iref 0 vcas 20u
xmrc vcas vcas vbias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmr vbias vbias 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Stage, choke and tank stand-in
xstage rfin drain vbias vcas pd 0 cg_stage
lchoke rfin 0 40n
rchoke rfin 0 1746
ltank vdd_node drain 15n
rtank vdd_node drain 550
ctank drain 0 2.0p
vsupply vdd_node 0 {vdd}
vpd pd 0 0

* Input from 50 ohm
vgen gen 0 dc 0 ac 1
rsrc gen rfin 50

.control
op
let i_m1 = -i(vsupply)
print i_m1
let i_m1_ma = i_m1 * 1000
print i_m1_ma
print v(vbias) v(vcas) v(xstage.mid)
ac lin 3 868.2meg 868.4meg
let zin = v(rfin) / ((v(gen) - v(rfin)) / 50)
let zin_re = real(zin)
let zin_im = imag(zin)
meas ac zin_re_ohm find zin_re at=868.3meg
meas ac zin_im_ohm find zin_im at=868.3meg
let gain = db(v(drain) / v(rfin))
meas ac gain_drain_db find gain at=868.3meg
.endc

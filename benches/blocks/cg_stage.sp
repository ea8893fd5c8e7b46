Common-gate stage input resistance

* Replica stand-in
* Stacked diodes at the bias_mirror's MRC and MR sizes, fed 20 uA, set M1 near 1 mA.
iref 0 vcas 20u
xmrc vcas vcas vbias 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr vbias vbias 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Stage, enabled and in high gain, its inverter fed from the supply
xstage rfin drain vbias vcas pd gain supply 0 cg_stage
vpd pd 0 0
vgain gain_drive 0 1.8
rgain gain_drive gain 1k

* Input choke at a Q of 8
lchoke rfin 0 40n
rchoke rfin 0 1746

* Tank stand-in from the supply
vsupply supply 0 {vdd}
ltank supply drain 15n
rtank supply drain 550
ctank drain 0 2.0p

* Source of 50 ohm
vgen gen 0 dc 0 ac 1
rsource gen rfin 50

.control
op
let i_m1_ma = -i(vsupply) * 1000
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

.end

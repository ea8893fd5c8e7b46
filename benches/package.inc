* Package, reference and mixer load

* Device under test
xdut rfin out iref pd gain code3 code2 code1 code0 vddi vssi lna
.include ../cells/lna.spice

* RF source, bondwire and pad
* The 50 ohm source is noiseless, so .noise gives F = 1 + inoise^2 / (4 k 290 K 50).
rsrc gen src 50 noisy=0
lbond src bond 1.5n
rbond bond rfin 0.5
rpad rfin pad 10
cpad pad vssi 0.5p

* Supply and ground bondwires, from the bench's vdd_ext
lvdd vdd_ext vdd_wire 1n
rvdd vdd_wire vddi 0.2
lvss vssi 0 0.2n

* Reference current from a PMOS mirror on a supply of its own
* The pin then meets a real source's compliance, and i(vsupply) stays the LNA's own current.
vrefsupply ref_vdd 0 {vdd}
iref_set ref_gate 0 20u
xref_d ref_gate ref_gate ref_vdd ref_vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
xref_m ref_out ref_gate ref_vdd ref_vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
viref ref_out iref 0

* Power-down, gain and code drivers at 1.8 V CMOS levels, whatever the supply
* GAIN is high, the high-gain mode, unless a bench sets gain_high to 0.
.param gain_high=1
rpd pd_drive pd 1k
vgain gain_drive 0 {gain_high * 1.8}
rgain gain_drive gain 1k
vcode3 code3_drive 0 {code3 * 1.8}
vcode2 code2_drive 0 {code2 * 1.8}
vcode1 code1_drive 0 {code1 * 1.8}
vcode0 code0_drive 0 {code0 * 1.8}
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

* Mixer gate load
xmixer vssi out vssi vssi sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcmix out vssi sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

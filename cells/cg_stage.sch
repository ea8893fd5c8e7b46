v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=DRAIN}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=VBIAS}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=VCAS}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -400 -100 0 0 {name=p7 lab=GAIN}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M1C W=125 L=0.15 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1C: half of M1's width, enough to hold MID at the replica's drain voltage} 80 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=400 L=0.15 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M1: 100 x 4 um, if about 1.5, g_ms 21 mS at tt; short fingers strapped at both ends keep the gate near 2 ohm} 80 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 100 0 0 {name=R_G W=1.41 L=1.4 model=res_high_po_1p41 spiceprefix=X mult=1}
T {R_G: about 0.4 kohm, so that C_G follows VBIAS within 15 ns and M1 recovers quickly after a strong burst; C_G still shunts its noise} -260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=C_G W=30 L=30 MF=15 model=cap_mim_m3_1 spiceprefix=X}
T {C_G: 27 pF, above 23 pF at cap low, under 10 ohm at f0} -160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 -300 0 0 {name=R_C W=1.41 L=21 model=res_high_po_1p41 spiceprefix=X mult=1}
T {R_C: 5 kohm isolates the cascode gate; with C_C it sets the dominant pole of the bias loop} -260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=C_C W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
T {C_C: 5.5 pF grounds the cascode gate at f0} -160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M_PD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {M_PD2: small, pulls M1C's gate low in power-down, which turns the stage off at once} 380 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=DRAIN}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=GATE2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=MID}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=MID}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=GATE1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=RFIN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} -300 70 0 1 {name=l9 lab=VBIAS}
C {devices/lab_pin.sym} -300 130 0 1 {name=l10 lab=GATE1}
C {devices/lab_pin.sym} -320 100 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -200 70 0 1 {name=l12 lab=GATE1}
C {devices/lab_pin.sym} -200 130 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -300 -330 0 1 {name=l14 lab=VCAS}
C {devices/lab_pin.sym} -300 -270 0 1 {name=l15 lab=GATE2}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -200 -330 0 1 {name=l17 lab=GATE2}
C {devices/lab_pin.sym} -200 -270 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l23 lab=GATE2}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l24 lab=PD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M_GP W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l102 lab=GAIN}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l103 lab=G_LO}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l104 lab=VDD}
T {M_GP: L 0.5 um keeps its leak from VDD at 1.98 V with GAIN at 1.8 V in the nanoamperes} 680 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M_GN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l105 lab=G_LO}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l106 lab=GAIN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l108 lab=VSS}
T {M_GN: G_LO follows GAIN inverted, high in low gain} 680 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C_Q W=30 L=30 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l109 lab=DRAIN}
C {devices/lab_pin.sym} 600 30 0 1 {name=l110 lab=Y_Q}
T {C_Q: 3.6 pF, top plate on DRAIN, blocks the drain DC} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 0 0 0 {name=R_Q1 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l111 lab=Y_Q}
C {devices/lab_pin.sym} 900 30 0 1 {name=l112 lab=Z_Q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l113 lab=VSS}
T {R_Q: four of 327 ohm in parallel, 82 ohm, long enough that the ends spread it little} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 0 0 0 {name=R_Q2 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l114 lab=Y_Q}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l115 lab=Z_Q}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 0 0 0 {name=R_Q3 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l117 lab=Y_Q}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l118 lab=Z_Q}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l119 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1260 0 0 0 {name=R_Q4 L=4.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l120 lab=Y_Q}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l121 lab=Z_Q}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M_SQ W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l123 lab=Z_Q}
C {devices/lab_pin.sym} 580 200 0 0 {name=l124 lab=G_Q}
C {devices/lab_pin.sym} 620 230 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l126 lab=VSS}
T {M_SQ: about 20 ohm on, a fifth of the shunt} 680 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 200 0 0 {name=R_BQ L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 1 {name=l127 lab=Z_Q}
C {devices/lab_pin.sym} 900 230 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 880 200 0 0 {name=l129 lab=VSS}
T {R_BQ: 260 kohm bleed holds Z_Q at VSS while the switch is off} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 200 0 0 {name=R_GQ L=17 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l130 lab=G_LO}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l131 lab=G_Q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l132 lab=VSS}
T {R_GQ: 125 kohm slows the switch edge to about 10 ns} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C_I W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 370 0 1 {name=l133 lab=RFIN}
C {devices/lab_pin.sym} 600 430 0 1 {name=l134 lab=Y_I}
T {C_I: 7.2 pF, top plate on RFIN, blocks the choke drop} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 900 400 0 0 {name=R_I1 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 1 {name=l135 lab=Y_I}
C {devices/lab_pin.sym} 900 430 0 1 {name=l136 lab=Z_I}
C {devices/lab_pin.sym} 880 400 0 0 {name=l137 lab=VSS}
T {R_I: four of 242 ohm in parallel, 60 ohm, sets the low-gain input shunt} 940 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1020 400 0 0 {name=R_I2 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l138 lab=Y_I}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l139 lab=Z_I}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 400 0 0 {name=R_I3 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 370 0 1 {name=l141 lab=Y_I}
C {devices/lab_pin.sym} 1140 430 0 1 {name=l142 lab=Z_I}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 1260 400 0 0 {name=R_I4 L=3 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l144 lab=Y_I}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l145 lab=Z_I}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M_SI W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l147 lab=Z_I}
C {devices/lab_pin.sym} 580 600 0 0 {name=l148 lab=G_I}
C {devices/lab_pin.sym} 620 630 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l150 lab=VSS}
T {M_SI: about 20 ohm on; R_I stands between it and the pad} 680 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 600 0 0 {name=R_BI L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 1 {name=l151 lab=Z_I}
C {devices/lab_pin.sym} 900 630 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 880 600 0 0 {name=l153 lab=VSS}
T {R_BI: 260 kohm bleed holds Z_I at VSS while the switch is off} 940 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 600 0 0 {name=R_GI L=17 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l154 lab=G_LO}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l155 lab=G_I}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l156 lab=VSS}
T {R_GI: 125 kohm, a gate line of its own} 1240 580 0 0 0.2 0.2 {}

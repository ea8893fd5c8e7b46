v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=DRAIN}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=CODE3}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=CODE2}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=CODE1}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VOFF}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -300 0 0 {name=C_FIX model=cap_mim_m3_1 W=20.4 L=20.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l1 lab=DRAIN}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l2 lab=VSS}
T {Centres the 20 nH tank on 868.3 MHz at mid code at tt, with the devices and wires} -60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C_B0 model=cap_mim_m3_1 W=5.9 L=5.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l5 lab=MID0}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l6 lab=DRAIN}
T {1 x 74 fF unit, bottom plate on DRAIN} 2640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 200 0 0 {name=M_SW0 W=28.8 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 1 {name=l7 lab=MID0}
C {devices/lab_pin.sym} 2560 200 0 0 {name=l8 lab=CODE0}
C {devices/lab_pin.sym} 2600 230 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 2600 200 0 1 {name=l10 lab=VSS}
T {6 x 4.8 um, branch Q near 80 at tt} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2850 200 0 0 {name=R_B0 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 170 0 1 {name=l11 lab=MID0}
C {devices/lab_pin.sym} 2850 230 0 1 {name=l12 lab=CODEB0}
C {devices/lab_pin.sym} 2830 200 0 0 {name=l13 lab=VSS}
T {90 kohm, under 2 % of tank loss} 2890 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 150 0 0 {name=M_INVP0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 120 0 1 {name=l14 lab=CODEB0}
C {devices/lab_pin.sym} 3060 150 0 0 {name=l15 lab=CODE0}
C {devices/lab_pin.sym} 3100 180 0 1 {name=l16 lab=VOFF}
C {devices/lab_pin.sym} 3100 150 0 1 {name=l17 lab=VDD}
T {minimum inverter on VOFF, drives R_B only, so an off middle node sits at VOFF, below VDD} 3140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 300 0 0 {name=M_INVN0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 270 0 1 {name=l18 lab=CODEB0}
C {devices/lab_pin.sym} 3060 300 0 0 {name=l19 lab=CODE0}
C {devices/lab_pin.sym} 3100 330 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 3100 300 0 1 {name=l21 lab=VSS}
T {minimum inverter} 3140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=C_B1 model=cap_mim_m3_1 W=5.9 L=5.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l24 lab=MID1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l25 lab=DRAIN}
T {2 x 74 fF unit, bottom plate on DRAIN} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=M_SW1 W=57.6 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l26 lab=MID1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l27 lab=CODE1}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l29 lab=VSS}
T {12 x 4.8 um, branch Q near 80 at tt} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 200 0 0 {name=R_B1 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 170 0 1 {name=l30 lab=MID1}
C {devices/lab_pin.sym} 1950 230 0 1 {name=l31 lab=CODEB1}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l32 lab=VSS}
T {90 kohm, under 2 % of tank loss} 1990 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 150 0 0 {name=M_INVP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 120 0 1 {name=l33 lab=CODEB1}
C {devices/lab_pin.sym} 2160 150 0 0 {name=l34 lab=CODE1}
C {devices/lab_pin.sym} 2200 180 0 1 {name=l35 lab=VOFF}
C {devices/lab_pin.sym} 2200 150 0 1 {name=l36 lab=VDD}
T {minimum inverter on VOFF, drives R_B only, so an off middle node sits at VOFF, below VDD} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 300 0 0 {name=M_INVN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l37 lab=CODEB1}
C {devices/lab_pin.sym} 2160 300 0 0 {name=l38 lab=CODE1}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2200 300 0 1 {name=l40 lab=VSS}
T {minimum inverter} 2240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C_B2 model=cap_mim_m3_1 W=5.9 L=5.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l43 lab=MID2}
C {devices/lab_pin.sym} 800 30 0 1 {name=l44 lab=DRAIN}
T {4 x 74 fF unit, bottom plate on DRAIN} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=M_SW2 W=115.2 L=0.15 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l45 lab=MID2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=CODE2}
C {devices/lab_pin.sym} 800 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 800 200 0 1 {name=l48 lab=VSS}
T {24 x 4.8 um, branch Q near 80 at tt} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 200 0 0 {name=R_B2 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 170 0 1 {name=l49 lab=MID2}
C {devices/lab_pin.sym} 1050 230 0 1 {name=l50 lab=CODEB2}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l51 lab=VSS}
T {90 kohm, under 2 % of tank loss} 1090 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 150 0 0 {name=M_INVP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l52 lab=CODEB2}
C {devices/lab_pin.sym} 1260 150 0 0 {name=l53 lab=CODE2}
C {devices/lab_pin.sym} 1300 180 0 1 {name=l54 lab=VOFF}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l55 lab=VDD}
T {minimum inverter on VOFF, drives R_B only, so an off middle node sits at VOFF, below VDD} 1340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 300 0 0 {name=M_INVN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l56 lab=CODEB2}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l57 lab=CODE2}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l59 lab=VSS}
T {minimum inverter} 1340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 0 0 0 {name=C_B3 model=cap_mim_m3_1 W=5.9 L=5.9 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} -100 -30 0 1 {name=l62 lab=MID3}
C {devices/lab_pin.sym} -100 30 0 1 {name=l63 lab=DRAIN}
T {8 x 74 fF unit, bottom plate on DRAIN} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 200 0 0 {name=M_SW3 W=230.4 L=0.15 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 170 0 1 {name=l64 lab=MID3}
C {devices/lab_pin.sym} -140 200 0 0 {name=l65 lab=CODE3}
C {devices/lab_pin.sym} -100 230 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} -100 200 0 1 {name=l67 lab=VSS}
T {48 x 4.8 um, branch Q near 80 at tt} -60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 200 0 0 {name=R_B3 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 170 0 1 {name=l68 lab=MID3}
C {devices/lab_pin.sym} 150 230 0 1 {name=l69 lab=CODEB3}
C {devices/lab_pin.sym} 130 200 0 0 {name=l70 lab=VSS}
T {90 kohm, under 2 % of tank loss} 190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 150 0 0 {name=M_INVP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 120 0 1 {name=l71 lab=CODEB3}
C {devices/lab_pin.sym} 360 150 0 0 {name=l72 lab=CODE3}
C {devices/lab_pin.sym} 400 180 0 1 {name=l73 lab=VOFF}
C {devices/lab_pin.sym} 400 150 0 1 {name=l74 lab=VDD}
T {minimum inverter on VOFF, drives R_B only, so an off middle node sits at VOFF, below VDD} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 300 0 0 {name=M_INVN3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 1 {name=l75 lab=CODEB3}
C {devices/lab_pin.sym} 360 300 0 0 {name=l76 lab=CODE3}
C {devices/lab_pin.sym} 400 330 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 400 300 0 1 {name=l78 lab=VSS}
T {minimum inverter} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M_RET W=200 L=2 nf=10 mult=56 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l84 lab=VSS}
T {56 x 10 fingers of 20 x 2 um, 177 pF; the short L keeps the channel resistance well under the reactance at f0} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C_RET model=cap_mim_m3_1 W=20 L=20 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l86 lab=VSS}
T {56 x 0.82 pF over M_RET, 46 pF} 940 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1300 -400 0 0 {name=R_DAMP W=14 L=1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l88 lab=DAMP}
T {3.4 ohm, 1.45 sqrt(L/C) with 1.2 nH package and C_DAMP = C_RET} 1340 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M_DAMP W=200 L=2 nf=10 mult=56 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l90 lab=DAMP}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l92 lab=VSS}
T {same as M_RET} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=C_DAMP model=cap_mim_m3_1 W=20 L=20 MF=56 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l93 lab=DAMP}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l94 lab=VSS}
T {same as C_RET} 1840 -260 0 0 0.2 0.2 {}

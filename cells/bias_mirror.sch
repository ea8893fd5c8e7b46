v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias for M1 and M1C, follower sink bias} 40 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -400 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 40 -360 0 0 {name=p2 lab=VBIAS}
C {devices/opin.sym} 40 -320 0 0 {name=p3 lab=VCAS}
C {devices/opin.sym} 40 -280 0 0 {name=p4 lab=VB_SF}
C {devices/ipin.sym} 40 -240 0 0 {name=p5 lab=PD}
C {devices/iopin.sym} 40 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 40 -160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -300 0 0 {name=R_TOP L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l2 lab=VCAS_REP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 lab=VSS}
T {keeps the IREF pin off VCAS_REP, about 60 mV drop} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -300 0 0 {name=R_SHIFT L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l4 lab=VCAS_REP}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l5 lab=VBIAS}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 lab=VSS}
T {IREF across it puts the replica drain near 0.4 V} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=MRC W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l7 lab=VBIAS}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l8 lab=VCAS_REP}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l9 lab=REPLICA_DRAIN}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l10 lab=VSS}
T {one 5 um finger as in M1C, a 2.5 um finger put M1 10 % high at ff_hot} 980 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -300 0 0 {name=MR W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -330 0 1 {name=l11 lab=REPLICA_DRAIN}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l12 lab=VBIAS}
C {devices/lab_pin.sym} 1280 -270 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 1280 -300 0 1 {name=l14 lab=VSS}
T {1:50 copy of M1, one 8 um finger} 1300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MN_C W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=COPY_DRAIN}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l16 lab=VBIAS}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l18 lab=VSS}
T {copy of MR} 340 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 0 {name=MN_CC W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l19 lab=PMOS_GATE}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l20 lab=VCAS}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l21 lab=COPY_DRAIN}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l22 lab=VSS}
T {copy of MRC, holds MN_C at the replica drain} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -40 0 0 {name=MP_D W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 -10 0 1 {name=l23 lab=PMOS_GATE}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l24 lab=PMOS_GATE}
C {devices/lab_pin.sym} 960 -70 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 960 -40 0 1 {name=l26 lab=VDD}
T {low VT for headroom at ss_cold, long L to match} 980 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -40 0 0 {name=MP_M W=32 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l27 lab=VB_SF}
C {devices/lab_pin.sym} 1240 -40 0 0 {name=l28 lab=PMOS_GATE}
C {devices/lab_pin.sym} 1280 -70 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l30 lab=VDD}
T {same as MP_D} 1300 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MB W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 1 {name=l31 lab=VB_SF}
C {devices/lab_pin.sym} 280 220 0 0 {name=l32 lab=VB_SF}
C {devices/lab_pin.sym} 320 250 0 1 {name=l33 lab=MB_SOURCE}
C {devices/lab_pin.sym} 320 220 0 1 {name=l34 lab=VSS}
T {long channel, M_SK is 25 of these fingers with 1/25 of R_BDEG} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 220 0 0 {name=MS_PASS W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 190 0 1 {name=l35 lab=VCAS_REP}
C {devices/lab_pin.sym} 600 220 0 0 {name=l36 lab=PD}
C {devices/lab_pin.sym} 640 250 0 1 {name=l37 lab=VCAS}
C {devices/lab_pin.sym} 640 220 0 1 {name=l38 lab=VDD}
T {opens VCAS in power-down while the replica keeps VBIAS and C_G charged; wide, so C_C recharges fast} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 220 0 0 {name=MS_CAS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 190 0 1 {name=l39 lab=VCAS}
C {devices/lab_pin.sym} 920 220 0 0 {name=l40 lab=PD}
C {devices/lab_pin.sym} 960 250 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 960 220 0 1 {name=l42 lab=VSS}
T {sinks IREF in power-down} 980 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MS_SF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l43 lab=VB_SF}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l46 lab=VSS}
T {small and long for low leakage} 1300 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 480 0 0 {name=CW_VBIAS value=20f m=1}
C {devices/lab_pin.sym} 300 450 0 0 {name=l47 lab=VBIAS}
C {devices/lab_pin.sym} 300 510 0 0 {name=l48 lab=VSS}
T {estimated wire load} 340 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 480 0 0 {name=CW_VCAS value=20f m=1}
C {devices/lab_pin.sym} 620 450 0 0 {name=l49 lab=VCAS}
C {devices/lab_pin.sym} 620 510 0 0 {name=l50 lab=VSS}
T {estimated wire load} 660 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 480 0 0 {name=CW_VB_SF value=20f m=1}
C {devices/lab_pin.sym} 940 450 0 0 {name=l51 lab=VB_SF}
C {devices/lab_pin.sym} 940 510 0 0 {name=l52 lab=VSS}
T {estimated wire load} 980 520 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 480 0 0 {name=CW_PMOS_GATE value=10f m=1}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l53 lab=PMOS_GATE}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l54 lab=VSS}
T {estimated wire load} 1300 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=R_BDEG W=0.69 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l90 lab=MB_SOURCE}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l92 lab=VSS}
T {degenerates MB by 0.3 V like R_DEG under M_SK, which cuts the sink's noise} 1640 240 0 0 0.2 0.2 {}
T {CW_ capacitors are estimated wire loads and go once the layout is extracted} 40 360 0 0 0.25 0.25 {}

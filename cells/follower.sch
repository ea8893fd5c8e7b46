v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Source follower onto the mixer gate} 40 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -400 0 0 {name=p1 lab=DRAIN}
C {devices/opin.sym} 40 -360 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 40 -320 0 0 {name=p3 lab=VB_SF}
C {devices/ipin.sym} 40 -280 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} 40 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M_SF W=60 L=0.15 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l2 lab=DRAIN}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=VSS}
T {wide for g_m, so its own and the sink noise stay small at DRAIN; low VT lifts OUT about 0.1 V for M_SK's headroom} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=M_SK W=100 L=1 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l6 lab=VB_SF}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l7 lab=SINK_SOURCE}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l8 lab=VSS}
T {25 fingers of MB, 0.5 mA} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -300 0 0 {name=MS_SINK W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l9 lab=VB_SF}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l10 lab=PD}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l12 lab=VSS}
T {small and long for low leakage} 980 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -40 0 0 {name=R_DEG W=17.25 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l30 lab=SINK_SOURCE}
C {devices/lab_pin.sym} 940 -10 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l32 lab=VSS}
T {25 x the width of R_BDEG, 0.3 V of degeneration cuts the sink noise} 980 0 0 0 0.2 0.2 {}

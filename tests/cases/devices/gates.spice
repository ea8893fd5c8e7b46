* Stage and follower as the schematic netlists give them

.subckt cg_stage RFIN DRAIN VBIAS VCAS PD VSS
XM1C DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=125 nf=25
+ mult=1 m=1
XM1 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=400 nf=100
XR_G GATE1 VBIAS VSS sky130_fd_pr__res_high_po_1p41 L=14 mult=1 m=1
XM_PD2 GATE2 PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

.subckt follower DRAIN OUT VB_SF PD VDD VSS
XM_SF VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12
XM_SK OUT VB_SF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=25
.ends

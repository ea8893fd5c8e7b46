.subckt pair A B G VSS
x0 a g s vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.22 pd=17.32 ps=21.61 sa=1.5 sb=2 sd=0.33
x2 a a a vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0 ps=0 w=4 l=0.15 mult=2 m=2
x3 b g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29 sa=3 sb=3 sd=0.29
X4 s VSS VSS sky130_fd_pr__res_high_po_0p69 l=31
Cw0 A VSS 1e-15
.ends pair
.subckt sink OUT G VSS
x0 out g vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 sa=1.58 sb=1.58 sd=0.29
.ends sink

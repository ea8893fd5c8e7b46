* Two small leaves, parallel fingers merged
.subckt pair A B G VSS
x0 a g s vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15 mult=3 m=3
x1 s g a vss sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
x2 a a a vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0 ps=0 w=4 l=0.15 mult=2 m=2
x3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X4 s VSS VSS sky130_fd_pr__res_high_po_0p69 l=31
Cw0 A VSS 1e-15
.ends pair
.subckt sink OUT G VSS
x0 out g vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 mult=4 m=4
.ends sink

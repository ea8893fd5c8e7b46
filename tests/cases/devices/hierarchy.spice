* Two leaves under a top cell, for the device list

.subckt leaf_a IN OUT VSS
x1 OUT INNER IN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
x2 INNER INNER VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1
xr INNER VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends leaf_a

.subckt leaf_b IN OUT VDD
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ l=0.15 w=2
.ends leaf_b

.subckt top RFIN OUT VDD VSS
xa RFIN MID VSS leaf_a
xb MID OUT VDD leaf_b
.ends top

xdut rfin out vddi vssi top

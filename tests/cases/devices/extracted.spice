* Extracted-like leaf with parallel fingers, for the merge

.subckt leaf IN OUT VDD VSS
X0 IN gate OUT VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 OUT gate IN VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X2 IN gate OUT VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X3 IN gate OUT VSS sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.15
X4 gate VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 gate VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 OUT VSS VSS sky130_fd_pr__res_high_po_0p69 l=31
X7 OUT VSS VSS sky130_fd_pr__res_high_po_0p69 l=31
X8 VDD gate OUT VSS sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 gate OUT 1.5e-15
.ends leaf

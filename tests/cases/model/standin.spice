* Stand-in leaves with known tank and follower figures

* Bias outputs held by resistors
.subckt bias_mirror IREF VBIAS VCAS VB_SF PD SENSE VDD VSS
riref IREF VSS 10k
rbias VBIAS VSS 10k
rcas VCAS VSS 10k
rsf VB_SF VSS 10k
.ends bias_mirror

* Diodes as a small capacitor on RFIN
.subckt esd_rf RFIN VDD VSS
cesd RFIN VSS 0.1p
.ends esd_rf

* Stage stand-in, needed only for the netlist to be whole
.subckt cg_stage RFIN DRAIN VBIAS VCAS PD VSS
x1 mid gate1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=100 m=100
x2 DRAIN gate2 mid VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=25 m=25
rgate1 VBIAS gate1 1k
rgate2 VCAS gate2 1k
.ends cg_stage

* Bank: 2 pF with a 2 kohm loss
.subckt tune_bank DRAIN CODE3 CODE2 CODE1 CODE0 VOFF VDD VSS
cbank DRAIN VSS 2p
rbank DRAIN VSS 2k
.ends tune_bank

* Follower: noiseless unity buffer behind 1 kohm, so its input noise is 4 k T 1 kohm
* The small device on DRAIN stands for M_SF, whose gate resistor the model inserts; it adds
* about 0.5 fF to the tank.
.subckt follower DRAIN OUT VB_SF PD VDD VSS
ebuffer inner VSS DRAIN VSS 1
rout inner OUT 1k
x1 VSS DRAIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends follower

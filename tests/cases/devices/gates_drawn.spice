* Stage drawn finger by finger, as an extraction gives it

.subckt cg_stage RFIN DRAIN VBIAS VCAS PD VSS
X0 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X6 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X8 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X9 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X10 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X11 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X12 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X13 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X14 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X15 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X16 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X17 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X18 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X19 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X20 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X21 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X22 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X23 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X24 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X25 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X26 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X27 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X28 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X29 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X30 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X31 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X32 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X33 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X34 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X35 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X36 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X37 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X38 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X39 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X40 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X41 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X42 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X43 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X44 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X45 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X46 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X47 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X48 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X49 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X50 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X51 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X52 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X53 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X54 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X55 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X56 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X57 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X58 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X59 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X60 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X61 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X62 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X63 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X64 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X65 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X66 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X67 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X68 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X69 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X70 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X71 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X72 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X73 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X74 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X75 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X76 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X77 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X78 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X79 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X80 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X81 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X82 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X83 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X84 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X85 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X86 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X87 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X88 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X89 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X90 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X91 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X92 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X93 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X94 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X95 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X96 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X97 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X98 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X99 MID GATE1 RFIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X100 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X101 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X102 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X103 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X104 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X105 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X106 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X107 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X108 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X109 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X110 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X111 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X112 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X113 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X114 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X115 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X116 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X117 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X118 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X119 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X120 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X121 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X122 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X123 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X124 DRAIN GATE2 MID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X200 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 GATE1 VSS 12.5f
.ends

.subckt follower DRAIN OUT VB_SF PD VDD VSS
X0 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X1 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X3 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X4 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X5 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X6 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X7 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X8 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X9 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X10 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X11 VDD DRAIN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dual ESD diodes on the RF input pad} 40 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -400 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} 40 -360 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} 40 -320 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/diode.sym} 300 -300 0 0 {name=D_P model=diode_pd2nw_05v5 area=27 perim=125.4 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l2 lab=RFIN}
T {6 stripes of 0.45 x 10 um give 125 um of junction edge, more than twice the 58 um that the 1.33 A peak of 2 kV HBM needs at 23 mA/um} 340 -320 0 0 0.2 0.2 {}
T {Narrow stripes put the most edge on the least area, which keeps the capacitance on RFIN down} 340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 -100 0 0 {name=D_N model=diode_pw2nd_05v5 area=27 perim=125.4 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l3 lab=RFIN}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l4 lab=VSS}
T {The same 6 stripes as D_P carry the negative pulse into VSS} 340 -120 0 0 0.2 0.2 {}
T {23 mA per um of junction edge is what the one-stripe 2 kV diodes in the IHP Open PDK documentation imply (Verification, LVS, section 4.7 ESD Devices)} 40 -20 0 0 0.2 0.2 {}

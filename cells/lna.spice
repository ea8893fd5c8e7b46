* hoot-gate LNA top level
.include coil_q8.spice
.include lna_core.spice

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* Drawn core
xcore RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS DRAIN lna_core

* On-chip spirals outside the drawn core
* The source choke resonates the pad, the diodes, Cgs and Csb near 0.9 pF. The drain coil is
* 20 nH, so that R_P stays above 700 ohm at 85 C, where the coil's Q falls to 6.7.
xls RFIN VSS coil_q8 l=40n
xld VDD DRAIN coil_q8 l=20n
.ends lna

* hoot-gate LNA top level
.include coil_q8.spice

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* Input stage, pad protection and bias
* The replica's source senses RFIN, so that M1 and MR share their gate-source voltage whatever
* the choke's DC drop and whether the source in front of the pad gives a DC path.
xstage RFIN DRAIN VBIAS VCAS PD GAIN VDD VSS cg_stage
xesd RFIN VDD VSS esd_rf
xbias IREF VBIAS VCAS VB_SF PD RFIN VDD VSS bias_mirror

* Tank, bank and buffer
* The bank's off middle nodes are biased from VCAS, below VDD, so that the drain swing
* cannot push an off switch past the supply.
xbank DRAIN CODE3 CODE2 CODE1 CODE0 VCAS VDD VSS tune_bank
xfollow DRAIN OUT VB_SF PD VDD VSS follower

* On-chip spirals outside the drawn core
* The source choke resonates the pad, the diodes, Cgs and Csb near 0.9 pF. The drain coil is
* 20 nH, so that R_P stays above 700 ohm at 85 C, where the coil's Q falls to 6.7.
xls RFIN VSS coil_q8 l=40n
xld VDD DRAIN coil_q8 l=20n
.ends lna

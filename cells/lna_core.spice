* hoot-gate drawn core
* DRAIN is a port so that the drain coil L_D, a spiral outside the core, can reach it.

.subckt lna_core RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS DRAIN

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
.ends lna_core

* hoot-gate LNA top level
.include coil_q8.spice

.subckt lna RFIN OUT IREF PD CODE3 CODE2 CODE1 CODE0 VDD VSS

* Input stage and bias
xstage RFIN DRAIN VBIAS VCAS PD VSS cg_stage
xbias IREF VBIAS VCAS VB_SF PD VDD VSS bias_mirror

* Tank, bank and buffer
* The bank's off middle nodes are biased from VCAS, below VDD, so that the drain swing
* cannot push an off switch past the supply.
xbank DRAIN CODE3 CODE2 CODE1 CODE0 VCAS VDD VSS tune_bank
xfollow DRAIN OUT VB_SF PD VDD VSS follower

* Source choke resonates the pad, Cgs and Csb near 0.85 pF
xls RFIN VSS coil_q8 l=40n
xld VDD DRAIN coil_q8 l=15n
.ends lna

* Stand-in LNA with known supply currents and bias voltages

.param im1=0.987m rload=3.6k ileak=0.2u ibit=0.1u ipin=0.3u igain=0.05u

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* M1's current through the drain coil and the source choke, from VDD while PD is low
* It ramps in from 0.3 us to 0.4 us, so a read before 0.4 us comes out low.
xld VDD DRAIN coil_q8 l=15n
xls RFIN VSS coil_q8 l=40n
vramp RAMP 0 pwl(0 0 0.3u 0 0.4u 1)
bm1 DRAIN RFIN i = {im1} * v(RAMP) * (1 - v(PD) / {vdd})
bload VDD VSS i = v(VDD, VSS) / {rload} * (1 - v(PD) / {vdd})

* Leakage while PD is high
* ileak flows for PD, ibit for each unit of the bank code and igain with GAIN low. A start-up
* current of 5 uA stops at 1.45 us, before the power-down read.
vstartup STARTUP 0 pwl(0 1 1.4u 1 1.45u 0)
bleak VDD VSS i = v(PD) / {vdd} * ({ileak} + {ibit} * (8 * v(CODE3) + 4 * v(CODE2) + 2 * v(CODE1) + v(CODE0)) / {vdd} + {igain} * (1 - v(GAIN) / 1.8) + 5u * v(STARTUP))

* Bias nodes inside the core, and the output level
xcore VSS core
bout OUT 0 v = 0.7 - 0.4 * v(PD) / {vdd}

* Reference pin: 10 kohm while PD is low, ipin while PD is high
bpin IREF VSS i = (1 - v(PD) / {vdd}) * v(IREF, VSS) / 10k + v(PD) / {vdd} * {ipin}
.ends lna

* Core with its bias nodes and the stage
.subckt core VSS
vbias VBIAS VSS 0.55
vcas VCAS VSS 0.9
xstage VSS stage
.ends core

* Stage with its internal node MID
.subckt stage VSS
vmid MID VSS 1.2
.ends stage

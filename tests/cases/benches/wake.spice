* Stand-in LNA that wakes with a known time constant

.param tau=0.3u im1=1.25m ileak=0.3u gain_early=3 gain_late=6

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* M1's current through the drain coil and the source choke
* Once PD falls it follows 1 - exp(-t / tau), drawn from VDD.
xld VDD DRAIN coil_q8 l=15n
xls RFIN VSS coil_q8 l=40n
bon ON 0 v = 1 - v(PD) / {vdd}
ron ON LAG 1k
clag LAG 0 {tau / 1k}
gm1 DRAIN RFIN LAG 0 {im1}

* Leakage while PD is high
gleak VDD VSS PD 0 {ileak / vdd}

* Tone path: gain steps from gain_early to gain_late at 4 us, then two poles at the tone
* Keep the second pole. With one pole, v(out) still follows RFIN at 35 GHz and the mixer
* load then rings against the ground bondwire until the run oscillates.
vstep STEP 0 pwl(0 {gain_early} 4u {gain_early} 4.001u {gain_late})
bmix MIX 0 v = v(RFIN) * v(STEP)
rpole1 MIX POLE1 1k
cpole1 POLE1 0 {1 / (6.283185307 * 868.3meg * 1k)}
ebuffer BUFFER 0 POLE1 0 1
rpole2 BUFFER POLE2 1k
cpole2 POLE2 0 {1 / (6.283185307 * 868.3meg * 1k)}
eout OUT 0 POLE2 0 1

riref IREF VSS 10k
.ends lna

* Stand-in LNA with known gain modes

.param ghigh=8 glow=2 rinput=75 rshunt=150 fin=868.3meg im1=1m shift=0.004 tau=0.1u

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* Input: rinput across a 1 nH tank at fin, and rshunt beside it while GAIN is low
rin RFIN 0 {rinput}
lin RFIN 0 1n
cin RFIN 0 {1 / ((6.283185307 * fin) ** 2 * 1n)}
* The switch is a noiseless conductance of 1 kS, scaled by the low level of GAIN.
bshunt RFIN SHUNT i = v(RFIN, SHUNT) * 1k * (1 - v(GAIN) / 1.8)
rshunt SHUNT 0 {rshunt}

* M1's current through the drain coil, shift higher in low gain
xld VDD DRAIN coil_q8 l=15n
bm1 DRAIN VSS i = {im1} * (1 + {shift} * (1 - v(GAIN) / 1.8))

* Tone path: gain ghigh or glow, reached with time constant tau, then two noiseless poles at the tone
blevel LEVEL 0 v = {glow} + ({ghigh} - {glow}) * v(GAIN) / 1.8
rlag LEVEL LAG 1k noisy=0
clag LAG 0 {tau / 1k}
bmix MIX 0 v = v(RFIN) * v(LAG)
rpole1 MIX POLE1 1k noisy=0
cpole1 POLE1 0 {1 / (6.283185307 * 868.3meg * 1k)}
ebuffer BUFFER 0 POLE1 0 1
rpole2 BUFFER POLE2 1k noisy=0
cpole2 POLE2 0 {1 / (6.283185307 * 868.3meg * 1k)}
eout OUT 0 POLE2 0 1

riref IREF VSS 10k noisy=0
.ends lna

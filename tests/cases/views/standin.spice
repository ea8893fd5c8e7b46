* Stand-in LNA with a known input, gain and reverse path

.param gm=40m rout=400 cback=50f rinput=60 fin=868.3meg

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* Input: rinput across a 1 nH tank at fin
rin RFIN 0 {rinput}
lin RFIN 0 1n
cin RFIN 0 {1 / ((6.283185307 * fin) ** 2 * 1n)}

* Output: gm from RFIN into rout, a quarter of it with GAIN low, twice it with CODE3 high
* RFIN rests at 0 V, so the small-signal transconductance is gm times the two scales.
bamp 0 OUT I = {gm} * v(RFIN) * (0.25 + 0.75 * v(GAIN) / 1.8) * (1 + v(CODE3) / 1.8)
rout OUT 0 {rout}

* Reverse path
cback OUT RFIN {cback}

riref IREF VSS 10k noisy=0
.ends lna

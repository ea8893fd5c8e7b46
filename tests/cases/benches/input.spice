* Stand-in LNA with a known input and gain

.param gain=2 rinput=75 fin=855meg

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS

* Input: rinput across a 1 nH tank at fin
rin RFIN 0 {rinput}
lin RFIN 0 1n
cin RFIN 0 {1 / ((6.283185307 * fin) ** 2 * 1n)}

* Output: ideal gain from RFIN
* Both ends are referred to ground, so the bounce on VSS stays out of v(out) / v(rfin).
eamp OUT 0 RFIN 0 {gain}

riref IREF VSS 10k noisy=0
.ends lna

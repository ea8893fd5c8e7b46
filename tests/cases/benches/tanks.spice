* Stand-in LNA with two drain tanks in series

.param f1=860meg f2=1400meg r1=1k r2=1m rsup=1.8 up=1

.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS
rin RFIN 0 50

* Drain: tanks of Q 100 at f1 and f2, fed from RFIN at 10 mS
gdrive 0 DRAIN RFIN 0 10m
rtank1 DRAIN MID {r1}
ltank1 DRAIN MID {r1 / (100 * 6.283185307 * f1)}
ctank1 DRAIN MID {100 / (r1 * 6.283185307 * f1)}
rtank2 MID 0 {r2}
ltank2 MID 0 {r2 / (100 * 6.283185307 * f2)}
ctank2 MID 0 {100 / (r2 * 6.283185307 * f2)}

* Output: DRAIN scaled by VDD / vdd when up is 1, by vdd / VDD when up is 0
* rsup loads VDD, so the package supply sits at vdd rsup / (rsup + 0.2).
bout OUT 0 v = v(DRAIN) * ({up} * v(VDD) / {vdd} + (1 - {up}) * {vdd} / v(VDD))
rsup VDD VSS {rsup}

riref IREF VSS 10k
.ends lna

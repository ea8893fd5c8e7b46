* Stand-in LNA that rings at 100 MHz after each kick of the stability bench

.param kick_tau=13n step_tau=37n iref_tau=100n pd_tau=100n grow=0 grow_tau=200n

* Each ring is a parallel RLC of 10 pF that decays with the given time constant. L is set
* so that the damped ring is exactly 100 MHz, which puts a whole number of periods between
* the early and late windows of the bench. Every ring is fed a current step, so it rises
* from zero like a sine; a ring that starts at its crest breaks the scaling at the window edges.
.subckt lna RFIN OUT IREF PD GAIN CODE3 CODE2 CODE1 CODE0 VDD VSS
rin RFIN 0 50
riref IREF 0 10k
rpd PD 0 1meg

* Kick ring, fed from the integral of RFIN
gkick 0 AREA RFIN 0 1
carea AREA 0 1n
rarea AREA 0 1meg
gring 0 KICK AREA 0 0.3
rkick KICK 0 {kick_tau / 20p}
lkick KICK 0 {1 / ((6.283185307e8 ** 2 + 1 / kick_tau ** 2) * 10p)}
ckick KICK 0 10p

* Supply ring, fed from VDD
gstep 0 STEP VDD 0 0.1
rstep STEP 0 {step_tau / 20p}
lstep STEP 0 {1 / ((6.283185307e8 ** 2 + 1 / step_tau ** 2) * 10p)}
cstep STEP 0 10p

* Reference ring, fed from the pin voltage against its slow average
* The tanh squares up the 15 ns ramp that the bench's reference mirror makes of its 1 % step.
* The drive starts at 1 us, because the pin drifts by some 0.1 uV as the run starts, which
* the tanh would turn into a ring that lasts into the input kick's windows.
rslow IREF SLOW 1meg
cslow SLOW 0 1n
bref 0 REF i = 0.1m * tanh((v(IREF) - v(SLOW)) / 100u) * (time > 1u)
rref REF 0 {iref_tau / 20p}
lref REF 0 {1 / ((6.283185307e8 ** 2 + 1 / iref_tau ** 2) * 10p)}
cref REF 0 10p

* Power-down ring, fed from both PD edges
gpd 0 PDRING PD 0 1e-4
rpdring PDRING 0 {pd_tau / 20p}
lpdring PDRING 0 {1 / ((6.283185307e8 ** 2 + 1 / pd_tau ** 2) * 10p)}
cpdring PDRING 0 10p

* Growing mode, seeded by the input kick at grow times its peak
* Clip the growth at 1e4 of the seed, so that the run stays finite.
bgrow GROW 0 v = {grow} * 0.3 * v(AREA) / (6.283185307e8 * 10p) * min(exp((time - 100n) / {grow_tau}), 1e4)
+ * sin(6.283185307e8 * (time - 100n)) * (time > 100n)

* Output: sum of the rings
bout OUT 0 v = v(KICK) + v(STEP) + v(REF) + v(PDRING) + v(GROW)
.ends lna

* Stand-in LNA that rings at 100 MHz after a kick and a supply step

.param kick_tau=13n step_tau=37n

* Each ring is a parallel RLC of 10 pF that decays with the given time constant. L is set
* so that the damped ring is exactly 100 MHz, which puts a whole number of periods between
* the early and late windows of the bench.
.subckt lna RFIN OUT IREF PD CODE3 CODE2 CODE1 CODE0 VDD VSS
rin RFIN 0 50

* Kick ring, fed from the integral of RFIN
* Integrate the kick first, so that both rings start from a current step and rise from zero
* like a sine. A ring that starts at its crest breaks the scaling at the window edges.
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

* Output: sum of both rings
bout OUT 0 v = v(KICK) + v(STEP)

riref IREF VSS 10k
.ends lna

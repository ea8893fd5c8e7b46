LNA ringing after kicks on the input, the supply, the reference and PD
.include package.inc
.include bank_code.inc

* Kicks
* The input gets 0.2 V for 0.2 ns at 100 ns and the supply rises 50 mV in 1 ns at 600 ns.
* The reference steps up by 1 % at 1.1 us, and PD is high from 2.7 to 2.8 us.
vsupply vdd_ext 0 pwl(0 {vdd} 600n {vdd} 601n {vdd + 0.05})
vgen gen 0 dc 0 pulse(0 0.2 100n 20p 20p 0.2n 1)
iref_kick ref_gate 0 pwl(0 0 1.1u 0 1.101u 0.2u)
vpd pd_drive 0 pwl(0 0 2.7u 0 2.701u 1.8 2.8u 1.8 2.801u 0)

.control
* Run the committed code, then the bank empty and full
foreach pass 0 1 2
  if $pass = 1
    alterparam code3 = 0
    alterparam code2 = 0
    alterparam code1 = 0
    alterparam code0 = 0
    reset
  end
  if $pass = 2
    alterparam code3 = 1
    alterparam code2 = 1
    alterparam code1 = 1
    alterparam code0 = 1
    reset
  end
  save v(out)
  tran 20p 5.3u 0 20p

  * Output swing after each kick, early and in two late windows
  * The fast kicks ring the tank, so their windows are 10 ns; the reference and PD move the
  * bias loops, so theirs are 200 ns and start 1 us and 1.3 us after the kick.
  meas tran kick_early pp v(out) from=100n to=110n
  meas tran kick_late1 pp v(out) from=390n to=400n
  meas tran kick_late2 pp v(out) from=490n to=500n
  meas tran step_early pp v(out) from=600n to=610n
  meas tran step_late1 pp v(out) from=890n to=900n
  meas tran step_late2 pp v(out) from=990n to=1000n
  meas tran iref_early pp v(out) from=1.1u to=1.3u
  meas tran iref_late1 pp v(out) from=2.1u to=2.3u
  meas tran iref_late2 pp v(out) from=2.4u to=2.6u
  meas tran pd_early pp v(out) from=2.8u to=3.0u
  meas tran pd_late1 pp v(out) from=4.8u to=5.0u
  meas tran pd_late2 pp v(out) from=5.1u to=5.3u

  * Decay from the early swing to the larger late one
  * Swings under 0.1 uV count as settled. A late swing that grows above that gives the
  * negative growth between the two late windows, so a slowly growing mode fails.
  let floor = 100n
  compose kick_late values kick_late1 kick_late2 floor
  compose step_late values step_late1 step_late2 floor
  compose iref_late values iref_late1 iref_late2 floor
  compose pd_late values pd_late1 pd_late2 floor
  let kick_decay_db = 20 * log10(kick_early / vecmax(kick_late))
  let step_decay_db = 20 * log10(step_early / vecmax(step_late))
  let iref_decay_db = 20 * log10(iref_early / vecmax(iref_late))
  let pd_decay_db = 20 * log10(pd_early / vecmax(pd_late))
  if kick_late2 > kick_late1 and kick_late2 > floor
    let kick_decay_db = 20 * log10(kick_late1 / kick_late2)
  end
  if step_late2 > step_late1 and step_late2 > floor
    let step_decay_db = 20 * log10(step_late1 / step_late2)
  end
  if iref_late2 > iref_late1 and iref_late2 > floor
    let iref_decay_db = 20 * log10(iref_late1 / iref_late2)
  end
  if pd_late2 > pd_late1 and pd_late2 > floor
    let pd_decay_db = 20 * log10(pd_late1 / pd_late2)
  end

  * Least decay of the four
  compose decays values kick_decay_db step_decay_db iref_decay_db pd_decay_db
  let ring_decay_db = vecmin(decays)
  print kick_decay_db step_decay_db iref_decay_db pd_decay_db ring_decay_db
  destroy all
end
.endc

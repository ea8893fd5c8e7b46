LNA ringing after an input kick and a supply step
.include package.inc
.include bank_code.inc

* Supply step and input kick
* The input gets 0.2 V for 0.2 ns at 100 ns, the supply rises 50 mV in 1 ns at 300 ns.
vsupply vdd_ext 0 pwl(0 {vdd} 300n {vdd} 301n {vdd + 0.05})
vgen gen 0 dc 0 pulse(0 0.2 100n 20p 20p 0.2n 1)
vpd pd_drive 0 0

.control
save v(out)
tran 20p 500n 0 20p

* Compare early and late output swing
meas tran kick_early pp v(out) from=100n to=110n
meas tran kick_late pp v(out) from=190n to=200n
meas tran step_early pp v(out) from=300n to=310n
meas tran step_late pp v(out) from=490n to=500n
let kick_decay_db = 20 * log10(kick_early / kick_late)
let step_decay_db = 20 * log10(step_early / step_late)
let ring_decay_db = kick_decay_db
if step_decay_db < kick_decay_db
  let ring_decay_db = step_decay_db
end
print kick_decay_db step_decay_db ring_decay_db
.endc

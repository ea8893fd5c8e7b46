LNA tank peak and package isolation
.include package.inc
.include bank_code.inc

* Supply and stimulus
vsupply vdd_ext 0 {vdd}
vgen gen 0 dc 0 ac 1
vpd pd_drive 0 0

* Same LNA on ideal supplies, fed the same way
* It has its own PD and code drivers and its own output of the reference mirror.
xideal rfin_i out_i iref_i pd_i gain code3_i code2_i code1_i code0_i vdd_ideal 0 lna
videal vdd_ideal 0 {vdd}
rsrc_i gen src_i 50
lbond_i src_i bond_i 1.5n
rbond_i bond_i rfin_i 0.5
rpad_i rfin_i pad_i 10
cpad_i pad_i 0 0.5p
xref_mi iref_i ref_gate ref_vdd ref_vdd sky130_fd_pr__pfet_01v8 l=2 w=160 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
vpd_i pd_drive_i 0 0
rpd_i pd_drive_i pd_i 1k
vcode3_i code3_drive_i 0 {code3 * 1.8}
vcode2_i code2_drive_i 0 {code2 * 1.8}
vcode1_i code1_drive_i 0 {code1 * 1.8}
vcode0_i code0_drive_i 0 {code0 * 1.8}
rcode3_i code3_drive_i code3_i 1k
rcode2_i code2_drive_i code2_i 1k
rcode1_i code1_drive_i code1_i 1k
rcode0_i code0_drive_i code0_i 1k
xmixer_i 0 out_i 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcmix_i out_i 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

.control
ac lin 2201 0.3g 2.5g

* Gain on package supplies against ideal ones
let gain = db(v(out) / v(rfin))
let gain_ideal = db(v(out_i) / v(rfin_i))
meas ac gain_package find gain at=868.3meg
meas ac gain_ideal_db find gain_ideal at=868.3meg
let supply_loss_db = abs(gain_package - gain_ideal_db)
print supply_loss_db

* Count the peaks of the drain voltage above half the largest
let drain = mag(v(xdut.drain))
let top = vecmax(drain)
let peaks = 0
let index = 1
let count = length(drain)
while index < count - 1
  if drain[index] > drain[index - 1] and drain[index] >= drain[index + 1] and drain[index] > 0.5 * top
    let peaks = peaks + 1
  end
  let index = index + 1
end
meas ac peak_freq max_at drain
let peak_offset_pct = abs(peak_freq / 868.3e6 - 1) * 100
let drain_peaks = peaks
print drain_peaks peak_offset_pct
.endc

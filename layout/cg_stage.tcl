# Common-gate stage layout

units internal
snap internal

# Paint layers over a box given in um
proc rect {layers x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    foreach layer $layers {
        paint $layer
    }
}

# Move an instance so that its centre, the generator's origin, lands on x y
proc place {instance x y} {
    select cell $instance
    lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# Print progress
proc report {text} {
    puts "cg_stage: $text"
}

# Draw a substrate tap ring on local interconnect and metal 1
proc tap_ring {x0 y0 x1 y1} {
    foreach {xa ya xb yb} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect {li psd} [expr {$xa - 0.085}] [expr {$ya - 0.085}] [expr {$xb + 0.085}] [expr {$yb + 0.085}]
        rect m1 [expr {$xa - 0.115}] [expr {$ya - 0.115}] [expr {$xb + 0.115}] [expr {$yb + 0.115}]
        if {$ya == $yb} {
            rect {psc mcon} [expr {$xa + 0.3}] [expr {$ya - 0.085}] [expr {$xb - 0.3}] [expr {$yb + 0.085}]
        } else {
            rect {psc mcon} [expr {$xa - 0.085}] [expr {$ya + 0.3}] [expr {$xb + 0.085}] [expr {$yb - 0.3}]
        }
    }
}

# Put a via1 on a thin resistor head, widening its metal 1 to hold the cut
proc head_via {x y} {
    rect {m1 m2} [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Floor plan, in um
# M1 and M1C share a row centred on yc, under the MIM arrays whose bottom plates start at ys.
# M1C sits under C_C's top-plate stub, so its gate strap meets C_C directly.
set pitch 0.48
set yc 6.0
set ys 12.3
set x1c 79.835
set x2c 114.38
set left1 [expr {$x1c - 26.0}]
set right1 [expr {$x1c + 26.0}]
set left2 [expr {$x2c - 7.4}]
set right2 [expr {$x2c + 7.4}]

# MIM unit as the generator draws it: column and row pitch, bottom-plate width, top-plate stub offset
set cap_dx 33.06
set cap_dy 31.6
set cap_plate 31.86
set cap_stub 15.2
set cc_x0 [expr {3 * $cap_dx}]
set cc_top [expr {$ys + 3 * $cap_dy - 1.2}]
set cg_top [expr {$ys + 5 * $cap_dy - 1.2}]
set edge [expr {$cc_x0 + $cap_plate}]
set top [expr {$cg_top + 0.6}]

# Shunt band below the transistor row, its MIM plates from yb down
# C_Q lies under C_C and hangs from the DRAIN bar. C_I lies 8 um left of the C_G columns above,
# which keeps its bottom-plate stripe 9.6 um from C_Q's top plate: at the arrays' own 1.2 um
# gap the two couple DRAIN to Y_I by 2.6 fF.
set yb -1.2
set band_y [expr {$yb - $cap_dy + 0.6}]
set ci_x [expr {$cap_dx - 8.0}]
set strap_x [expr {$ci_x + $cap_dx + 1.1}]
set bus_bottom -88.0
set bus_top -83.0

# Shunt switch, resistor and inverter centres
# R_GI's and R_GQ's heads lie 9.5 um from their centres, R_BI's and R_BQ's 18.5 um.
set xi 12.5
set yi -30.0
set xq [expr {$cc_x0 + $cap_plate / 2.0}]
set yq -78.2
set ri_x 20.4
set rq_y -68.8
set rgi_x 5.0
set rbi_x 15.0
set rgq_x 98.5
set rbq_x 86.5
set gx 103.5
set gy 160.0

# Resistor, M_PD2 and terminal centres; a resistor's contact centre lies 1 um past its body
set rg_end [expr {1.4 / 2.0 + 1.0}]
set rg_x [expr {19.91 - $rg_end}]
set rg_y 9.6
set rc_y 121.0
set rc_end [expr {21 / 2.0 + 1.0}]
set pd_x 121.0
set pd_y [expr {$rc_y - $rc_end}]

# Finger and stripe centres of the generated transistors
proc m1_finger {i} { return [expr {$::x1c + ($i - 50.5) * $::pitch}] }
proc m1_stripe {j} { return [expr {$::x1c + ($j - 51) * $::pitch}] }
proc m1c_finger {k} { return [expr {$::x2c + ($k - 12) * $::pitch}] }
proc m1c_stripe {j} { return [expr {$::x2c + ($j - 12.5) * $::pitch}] }

# Generate devices
# Each starts at a spot of its own, because Magic will not lay a second use of a cell exactly
# over the first.
report "generating devices"
set spot 0
foreach {instance device parameters} {
    xm1 nfet_01v8 {w 4 l 0.15 nf 102 guard 0}
    xm1c nfet_01v8 {w 5 l 0.15 nf 25 guard 0}
    xm_pd2 nfet_01v8 {w 1 l 0.15 nf 1}
    xc_g cap_mim_m3_1 {w 30 l 30 nx 3 ny 5}
    xc_c cap_mim_m3_1 {w 30 l 30 nx 1 ny 3}
    xr_g res_high_po_1p41 {l 1.4}
    xr_c res_high_po_1p41 {l 21}
    xc_q cap_mim_m3_1 {w 30 l 30 nx 1 ny 2}
    xc_i cap_mim_m3_1 {w 30 l 30 nx 2 ny 2}
    xr_q res_high_po_5p73 {l 4.5 nx 4}
    xr_i res_high_po_5p73 {l 3 nx 4}
    xm_sq nfet_01v8 {w 5 l 0.15 nf 8 guard 0}
    xm_si nfet_01v8 {w 5 l 0.15 nf 8 guard 0}
    xr_bq res_xhigh_po_0p35 {l 35}
    xr_bi res_xhigh_po_0p35 {l 35}
    xr_gq res_xhigh_po_0p35 {l 17}
    xr_gi res_xhigh_po_0p35 {l 17}
    xm_gn nfet_01v8 {w 1 l 0.15 nf 1 botc 0}
    xm_gp pfet_01v8 {w 2 l 0.5 nf 1 botc 0}
} {
    box ${spot}um 0um ${spot}um 0um
    magic::gencell sky130::sky130_fd_pr__$device $instance {*}$parameters
    incr spot 200
}

# Place devices
report "placing devices"
place xm1 $x1c $yc
place xm1c $x2c $yc
place xc_g [expr {($cc_x0 - 1.2) / 2.0}] [expr {($ys - 0.6 + $top) / 2.0}]
place xc_c [expr {$cc_x0 + $cap_plate / 2.0}] [expr {($ys + $cc_top) / 2.0}]
select cell xr_g
rotate 90
select clear
place xr_g $rg_x $rg_y
place xr_c $x2c $rc_y
place xm_pd2 $pd_x $pd_y
foreach instance {xr_i xr_gq xr_bq} {
    select cell $instance
    rotate 90
    select clear
}
place xc_i [expr {$ci_x + $cap_plate + 0.6}] $band_y
place xc_q $xq $band_y
place xr_i $ri_x $band_y
place xr_q $xq $rq_y
place xm_si $xi $yi
place xm_sq $xq $yq
place xr_gi $rgi_x [expr {$yi + 12.36}]
place xr_bi $rbi_x [expr {$yi - 32.0}]
place xr_gq $rgq_x [expr {$yq + 2.86}]
place xr_bq $rbq_x [expr {$yq + 0.6}]
place xm_gn $gx $gy
place xm_gp [expr {$gx + 5.0}] $gy

# Tie each M1 end dummy's head and outer stripe to RFIN
# Finger 0 has its head at the bottom and finger 101 at the top, so LVS finds gate, source and
# drain on one net and drops them.
report "wiring M1 dummies"
set xd [m1_finger 0]
set xs [m1_stripe 0]
rect m1 [expr {$xs - 0.115}] [expr {$yc - 2.39}] [expr {$xd + 0.145}] [expr {$yc - 2.16}]
rect m1 [expr {$xs - 0.115}] [expr {$yc - 2.39}] [expr {$xs + 0.115}] [expr {$yc - 1.9}]
set xd [m1_finger 101]
set xs [m1_stripe 102]
rect m1 [expr {$xd - 0.145}] [expr {$yc + 2.16}] [expr {$xs + 0.115}] [expr {$yc + 2.39}]
rect m1 [expr {$xs - 0.115}] [expr {$yc + 1.9}] [expr {$xs + 0.115}] [expr {$yc + 2.39}]

# Strap the M1 finger ends
# At L 0.15 the generator contacts alternate ends, so a poly bar joins every end and a cut lands
# on each end without one. The cuts next to the dummy heads sit 0.12 um inward, which keeps the
# bar 0.21 um from those heads.
report "strapping M1 gates"
rect poly [expr {[m1_finger 1] - 0.165}] [expr {$yc + 2.08}] [expr {[m1_finger 100] + 0.075}] [expr {$yc + 2.44}]
rect li [expr {[m1_finger 1] - 0.165}] [expr {$yc + 2.19}] [expr {[m1_finger 100] + 0.045}] [expr {$yc + 2.36}]
rect poly [expr {[m1_finger 1] - 0.075}] [expr {$yc - 2.44}] [expr {[m1_finger 100] + 0.165}] [expr {$yc - 2.08}]
rect li [expr {[m1_finger 1] - 0.045}] [expr {$yc - 2.36}] [expr {[m1_finger 100] + 0.165}] [expr {$yc - 2.19}]
for {set i 1} {$i <= 100} {incr i} {
    if {$i % 2 == 0} {
        set x [expr {[m1_finger $i] - ($i == 100 ? 0.12 : 0.0)}]
        rect {pc mcon} [expr {$x - 0.085}] [expr {$yc + 2.19}] [expr {$x + 0.085}] [expr {$yc + 2.36}]
    } else {
        set x [expr {[m1_finger $i] + ($i == 1 ? 0.12 : 0.0)}]
        rect {pc mcon} [expr {$x - 0.085}] [expr {$yc - 2.36}] [expr {$x + 0.085}] [expr {$yc - 2.19}]
    }
}

# Cover the M1 straps in metal, clear of the dummy heads, and join them at both sides
rect m1 $left1 [expr {$yc + 2.53}] $right1 [expr {$yc + 4.3}]
rect m1 $left1 [expr {$yc + 2.16}] [expr {[m1_finger 101] - 0.285}] [expr {$yc + 2.53}]
rect m1 $left1 [expr {$yc - 4.3}] $right1 [expr {$yc - 2.53}]
rect m1 [expr {[m1_finger 0] + 0.285}] [expr {$yc - 2.53}] $right1 [expr {$yc - 2.16}]
rect m1 $left1 [expr {$yc - 4.3}] [expr {$x1c - 24.8}] [expr {$yc + 4.3}]
rect m1 [expr {$x1c + 24.8}] [expr {$yc - 4.3}] $right1 [expr {$yc + 4.3}]
rect {m2 m3} $left1 [expr {$yc + 2.16}] $right1 [expr {$yc + 4.3}]
rect m2 $left1 [expr {$yc - 4.3}] $right1 [expr {$yc - 2.16}]
rect {via1 via2} [expr {$left1 + 0.1}] [expr {$yc + 2.7}] [expr {$right1 - 0.1}] [expr {$yc + 4.2}]
rect via3 [expr {$left1 + 0.1}] [expr {$yc + 3.1}] [expr {$right1 - 0.1}] [expr {$yc + 4.2}]
rect via1 [expr {$left1 + 0.1}] [expr {$yc - 4.2}] [expr {$right1 - 0.1}] [expr {$yc - 2.7}]

# Strap the M1C finger ends the same way, with no dummies in the way
report "strapping M1C gates"
rect poly [expr {[m1c_finger 0] - 0.3}] [expr {$yc + 2.58}] [expr {[m1c_finger 24] + 0.3}] [expr {$yc + 2.94}]
rect li [expr {[m1c_finger 0] - 0.165}] [expr {$yc + 2.69}] [expr {[m1c_finger 24] + 0.165}] [expr {$yc + 2.86}]
rect poly [expr {[m1c_finger 0] - 0.3}] [expr {$yc - 2.94}] [expr {[m1c_finger 24] + 0.3}] [expr {$yc - 2.58}]
rect li [expr {[m1c_finger 0] - 0.165}] [expr {$yc - 2.86}] [expr {[m1c_finger 24] + 0.165}] [expr {$yc - 2.69}]
for {set k 0} {$k <= 24} {incr k} {
    set x [m1c_finger $k]
    if {$k % 2 == 0} {
        rect {pc mcon} [expr {$x - 0.085}] [expr {$yc + 2.69}] [expr {$x + 0.085}] [expr {$yc + 2.86}]
    } else {
        rect {pc mcon} [expr {$x - 0.085}] [expr {$yc - 2.86}] [expr {$x + 0.085}] [expr {$yc - 2.69}]
    }
}
rect {m1 m2 m3} $left2 [expr {$yc + 2.66}] $right2 [expr {$yc + 4.3}]
rect {m1 m2} $left2 [expr {$yc - 4.3}] $right2 [expr {$yc - 2.66}]
rect m1 $left2 [expr {$yc - 4.3}] [expr {$x2c - 6.4}] [expr {$yc + 4.3}]
rect m1 [expr {$x2c + 6.4}] [expr {$yc - 4.3}] $right2 [expr {$yc + 4.3}]
rect {via1 via2} [expr {$left2 + 0.1}] [expr {$yc + 2.8}] [expr {$right2 - 0.1}] [expr {$yc + 4.2}]
rect via3 [expr {$left2 + 0.1}] [expr {$yc + 3.1}] [expr {$right2 - 0.1}] [expr {$yc + 4.2}]
rect via1 [expr {$left2 + 0.1}] [expr {$yc - 4.2}] [expr {$right2 - 0.1}] [expr {$yc - 2.8}]

# Collect the source and drain stripes
# RFIN takes the odd M1 stripes and both outer ones, MID the even M1 stripes and the even M1C
# stripes, DRAIN the odd M1C stripes; RFIN and DRAIN in the lower half, MID in the upper.
# A stripe widens to 0.26 um a little past its via, as via.5a asks.
report "wiring RFIN, MID and DRAIN"
proc stripe_via {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}
for {set j 0} {$j <= 102} {incr j} {
    if {$j % 2 == 1 || $j == 0 || $j == 102} {
        stripe_via [m1_stripe $j] [expr {$yc - 1.9}] [expr {$yc - 0.2}]
    } else {
        stripe_via [m1_stripe $j] [expr {$yc + 0.2}] [expr {$yc + 1.9}]
    }
}
for {set j 0} {$j <= 25} {incr j} {
    if {$j % 2 == 1} {
        stripe_via [m1c_stripe $j] [expr {$yc - 1.9}] [expr {$yc - 0.2}]
    } else {
        stripe_via [m1c_stripe $j] [expr {$yc + 0.2}] [expr {$yc + 1.9}]
    }
}
rect m2 [expr {[m1_stripe 2] - 0.2}] [expr {$yc + 0.2}] [expr {[m1c_stripe 24] + 0.2}] [expr {$yc + 1.9}]

# Bring RFIN down below M1 on metal 3 and 4
rect m2 [expr {[m1_stripe 0] - 0.2}] [expr {$yc - 1.9}] [expr {[m1_stripe 102] + 0.2}] [expr {$yc - 0.2}]
rect {via2 via3} [expr {$x1c - 24.5}] [expr {$yc - 1.8}] [expr {$x1c + 24.5}] [expr {$yc - 0.3}]
rect {m3 m4} [expr {$x1c - 24.6}] 0 [expr {$x1c + 24.6}] [expr {$yc - 0.2}]

# Bring DRAIN out to the right edge on metal 3 and 4, widening past M1C
rect m2 [expr {[m1c_stripe 1] - 0.2}] [expr {$yc - 1.9}] [expr {[m1c_stripe 25] + 0.2}] [expr {$yc - 0.2}]
rect {via2 via3} [m1c_stripe 1] [expr {$yc - 1.8}] [m1c_stripe 25] [expr {$yc - 0.3}]
rect {m3 m4} [expr {[m1c_stripe 1] - 0.2}] [expr {$yc - 2.2}] $edge [expr {$yc - 0.2}]
rect {m3 m4} [expr {$x2c + 6.4}] [expr {$yc - 5.0}] $edge [expr {$yc - 0.2}]

# Run the gate bars under the MIM arrays and feed them from the top-plate stubs
report "wiring the gate capacitors"
rect m4 1.0 [expr {$yc + 3.0}] $right1 [expr {$yc + 5.0}]
rect m4 $left2 [expr {$yc + 3.0}] [expr {$edge - 0.04}] [expr {$yc + 5.0}]
foreach x [list $cap_stub [expr {$cap_stub + $cap_dx}] [expr {$cap_stub + 2 * $cap_dx}] $x2c] {
    rect m4 [expr {$x - 0.75}] [expr {$yc + 4.5}] [expr {$x + 0.75}] [expr {$ys - 0.5}]
}

# Join the bottom plates of both arrays into one VSS plane on metal 3
rect m3 0 $ys $edge $cc_top
rect m3 0 $cc_top [expr {$cc_x0 - 1.2}] $cg_top

# Ring both transistors with substrate taps and tie the ring's top side to the VSS plane
report "drawing the substrate ring"
set ring_left [expr {$x1c - 27.5}]
set ring_right [expr {$x2c + 9.0}]
set ring_bottom [expr {$yc - 5.3}]
set ring_top [expr {$yc + 5.5}]
tap_ring $ring_left $ring_bottom $ring_right $ring_top
rect {m1 m2} [expr {$ring_left + 0.5}] [expr {$ring_top - 0.3}] [expr {$ring_right - 0.5}] [expr {$ring_top + 0.3}]
rect {via1 via2} [expr {$ring_left + 0.6}] [expr {$ring_top - 0.2}] [expr {$ring_right - 0.6}] [expr {$ring_top + 0.2}]
rect m3 [expr {$ring_left + 0.4}] [expr {$ring_top - 0.3}] [expr {$ring_right - 0.4}] [expr {$ys + 0.5}]

# Wire R_G: VBIAS from the left edge, GATE1 up to the gate bar
report "wiring R_G, R_C and M_PD2"
set x [expr {$rg_x - $rg_end}]
rect m1 0 [expr {$rg_y - 0.4}] [expr {$x - 0.7}] [expr {$rg_y + 0.4}]
set x [expr {$rg_x + $rg_end}]
rect {m2 m3} [expr {$x - 1.05}] [expr {$rg_y - 0.655}] [expr {$x + 1.05}] [expr {$rg_y + 0.655}]
rect {via1 via2 via3} [expr {$x - 0.8}] [expr {$rg_y - 0.5}] [expr {$x + 0.8}] [expr {$rg_y + 0.5}]

# Wire R_C: GATE2 down to C_C's top-plate stub, VCAS up to the top edge
set y [expr {$rc_y - $rc_end}]
rect {m2 m3} [expr {$x2c - 0.655}] [expr {$y - 1.05}] [expr {$x2c + 0.655}] [expr {$y + 1.05}]
rect {via1 via2 via3} [expr {$x2c - 0.48}] [expr {$y - 0.8}] [expr {$x2c + 0.48}] [expr {$y + 0.8}]
rect m4 [expr {$x2c - 0.75}] [expr {$cc_top - 0.6}] [expr {$x2c + 0.75}] [expr {$y + 1.05}]
set y [expr {$rc_y + $rc_end}]
rect m2 [expr {$x2c - 0.655}] [expr {$y - 1.05}] [expr {$x2c + 0.655}] [expr {$y + 1.05}]
rect via1 [expr {$x2c - 0.48}] [expr {$y - 0.8}] [expr {$x2c + 0.48}] [expr {$y + 0.8}]
rect m2 [expr {$x2c - 0.5}] $y [expr {$x2c + 0.5}] $top

# Wire M_PD2: drain to GATE2, source down to the VSS plane, gate up to the top edge
# The unused lower gate pad grows to the minimum metal 1 area.
rect m1 [expr {$x2c + 0.5}] [expr {$pd_y - 0.2}] [expr {$pd_x - 0.105}] [expr {$pd_y + 0.2}]
rect m1 [expr {$pd_x + 0.105}] [expr {$pd_y - 0.2}] [expr {$pd_x + 3.5}] [expr {$pd_y + 0.2}]
rect {m1 m2} [expr {$pd_x + 2.5}] [expr {$pd_y - 0.7}] [expr {$pd_x + 3.5}] [expr {$pd_y + 0.7}]
rect {via1 via2} [expr {$pd_x + 2.6}] [expr {$pd_y - 0.6}] [expr {$pd_x + 3.4}] [expr {$pd_y + 0.6}]
rect m3 [expr {$pd_x + 2.5}] [expr {$cc_top - 0.6}] [expr {$pd_x + 3.5}] [expr {$pd_y + 0.7}]
rect m1 [expr {$pd_x - 0.145}] [expr {$pd_y + 0.66}] [expr {$pd_x + 0.145}] [expr {$pd_y + 2.8}]
rect {m1 m2} [expr {$pd_x - 0.2}] [expr {$pd_y + 2.0}] [expr {$pd_x + 0.2}] [expr {$pd_y + 2.8}]
rect via1 [expr {$pd_x - 0.2}] [expr {$pd_y + 2.1}] [expr {$pd_x + 0.2}] [expr {$pd_y + 2.7}]
rect m2 [expr {$pd_x - 0.2}] [expr {$pd_y + 2.0}] [expr {$pd_x + 0.2}] $top
rect m1 [expr {$pd_x - 0.145}] [expr {$pd_y - 1.2}] [expr {$pd_x + 0.145}] [expr {$pd_y - 0.66}]

# Hang C_I on the RFIN bar and C_Q on the DRAIN bar by their top-plate stubs
report "wiring the shunts"
rect m4 [expr {$ci_x + $cap_stub - 0.75}] [expr {$yb + 0.5}] [expr {$x1c - 24.2}] 0.8
rect m4 [expr {$ci_x + $cap_dx + $cap_stub - 0.75}] [expr {$yb + 0.5}] [expr {$ci_x + $cap_dx + $cap_stub + 0.75}] 0.5
rect m4 [expr {$x2c - 0.75}] [expr {$yb + 0.5}] [expr {$x2c + 0.75}] [expr {$yc - 2.0}]

# Join each array's bottom plates on metal 3
set y0 [expr {$yb - 2 * $cap_dy + 1.2}]
rect m3 $ci_x $y0 [expr {$ci_x + 2 * $cap_dx - 1.2}] $yb
rect m3 $cc_x0 $y0 $edge $yb

# Take RFIN to the bottom edge on metal 5 over C_I's own top plate
# The strap stays clear of the bottom-plate stripes at the column edges, and narrows where it
# crosses G_LO and the VSS bus.
rect via4 [expr {$strap_x + 0.4}] 0.6 [expr {$strap_x + 5.4}] 5.2
rect m5 $strap_x $bus_bottom [expr {$strap_x + 5.8}] 5.6
rect m5 $strap_x [expr {$y0 + 0.4}] [expr {$ci_x + $cap_dx + 29.6}] [expr {$yb - 0.4}]

# Draw a shunt switch in a substrate ring, its drains on an m2 bar above the middle and its
# sources on one below
# A poly bar joins the finger tops, as on M1C, and the gate leaves by a via at the upper left.
proc shunt_switch {x y} {
    rect poly [expr {$x - 1.98}] [expr {$y + 2.58}] [expr {$x + 1.98}] [expr {$y + 2.94}]
    rect li [expr {$x - 1.845}] [expr {$y + 2.69}] [expr {$x + 1.845}] [expr {$y + 2.86}]
    foreach dx {-1.68 -0.72 0.24 1.2} {
        rect {pc mcon} [expr {$x + $dx - 0.085}] [expr {$y + 2.69}] [expr {$x + $dx + 0.085}] [expr {$y + 2.86}]
    }
    rect m1 [expr {$x - 3.3}] [expr {$y + 2.66}] [expr {$x + 1.98}] [expr {$y + 3.06}]
    rect m1 [expr {$x - 1.825}] [expr {$y - 2.89}] [expr {$x + 1.345}] [expr {$y - 2.66}]
    rect {m1 m2} [expr {$x - 3.3}] [expr {$y + 2.56}] [expr {$x - 2.6}] [expr {$y + 3.16}]
    rect via1 [expr {$x - 3.08}] [expr {$y + 2.73}] [expr {$x - 2.82}] [expr {$y + 2.99}]
    for {set k 0} {$k <= 8} {incr k} {
        if {$k % 2} {
            stripe_via [expr {$x + ($k - 4) * 0.48}] [expr {$y + 0.2}] [expr {$y + 1.9}]
        } else {
            stripe_via [expr {$x + ($k - 4) * 0.48}] [expr {$y - 1.9}] [expr {$y - 0.2}]
        }
    }
    rect m2 [expr {$x - 1.64}] [expr {$y + 0.2}] [expr {$x + 1.64}] [expr {$y + 1.9}]
    rect m2 [expr {$x - 2.12}] [expr {$y - 1.9}] [expr {$x + 2.12}] [expr {$y - 0.2}]
    tap_ring [expr {$x - 4.2}] [expr {$y - 3.5}] [expr {$x + 3.2}] [expr {$y + 3.8}]
}

# Draw the input shunt outward from C_I, so that R_I stands between C_I and M_SI
shunt_switch $xi $yi

# Join R_I's right heads to C_I's bottom plate
set y0 [expr {$band_y - 12.16}]
set y1 [expr {$band_y + 12.16}]
rect {m1 m2} [expr {$ri_x + 1.475}] $y0 [expr {$ri_x + 3.52}] $y1
rect {via1 via2} [expr {$ri_x + 1.575}] [expr {$y0 + 0.1}] [expr {$ri_x + 3.42}] [expr {$y1 - 0.1}]
rect m3 [expr {$ri_x + 1.475}] $y0 [expr {$ci_x + 0.44}] $y1

# Join Z_I: R_I's left heads, M_SI's drain and R_BI's upper head
rect {m1 m2} [expr {$ri_x - 3.52}] $y0 [expr {$ri_x - 1.475}] $y1
rect via1 [expr {$ri_x - 3.42}] [expr {$y0 + 0.1}] [expr {$ri_x - 1.575}] [expr {$y1 - 0.1}]
rect m2 [expr {$xi + 1.0}] [expr {$yi + 0.2}] [expr {$ri_x - 1.475}] [expr {$yi + 1.9}]
head_via $rbi_x [expr {$yi - 13.5}]
rect m2 [expr {$rbi_x - 0.2}] [expr {$yi - 13.8}] [expr {$ri_x - 1.475}] [expr {$yi - 13.2}]

# Join M_SI's gate to R_GI's lower head
head_via $rgi_x [expr {$yi + 2.86}]
rect m2 [expr {$rgi_x - 0.2}] [expr {$yi + 2.56}] [expr {$xi - 2.6}] [expr {$yi + 3.16}]

# Tie M_SI's source and ring to the VSS strap
rect m2 4.5 [expr {$yi - 3.2}] [expr {$xi + 2.12}] [expr {$yi - 0.2}]
rect m1 [expr {$xi - 4.4}] [expr {$yi - 3.0}] [expr {$xi - 4.0}] [expr {$yi - 0.4}]
rect via1 [expr {$xi - 4.33}] [expr {$yi - 2.9}] [expr {$xi - 4.07}] [expr {$yi - 0.5}]
rect via2 4.6 [expr {$yi - 3.1}] 7.2 [expr {$yi - 0.3}]

# Draw the drain shunt under C_Q: R_Q, M_SQ in its ring below, R_GQ and R_BQ to the left
shunt_switch $xq $yq

# Join R_Q's upper heads to C_Q's bottom plate
set x0 [expr {$xq - 12.16}]
set x1 [expr {$xq + 12.16}]
rect {m1 m2} $x0 [expr {$rq_y + 2.225}] $x1 [expr {$rq_y + 4.27}]
rect {via1 via2} [expr {$x0 + 0.1}] [expr {$rq_y + 2.325}] [expr {$x1 - 0.1}] [expr {$rq_y + 4.17}]
rect m3 $x0 [expr {$rq_y + 2.225}] $x1 [expr {$yb - 2 * $cap_dy + 1.4}]

# Join Z_Q: R_Q's lower heads, M_SQ's drain and R_BQ's right head
rect {m1 m2} $x0 [expr {$rq_y - 4.27}] $x1 [expr {$rq_y - 2.225}]
rect via1 [expr {$x0 + 0.1}] [expr {$rq_y - 4.17}] [expr {$x1 - 0.1}] [expr {$rq_y - 2.325}]
rect m2 [expr {$xq - 1.6}] [expr {$yq + 0.2}] [expr {$xq + 1.6}] [expr {$rq_y - 2.225}]
set x [expr {$rbq_x + 18.5}]
head_via $x [expr {$yq + 0.6}]
rect m2 [expr {$x - 0.3}] [expr {$yq + 0.3}] [expr {$x + 0.3}] [expr {$rq_y - 2.225}]

# Join R_GQ's right head to M_SQ's gate
set x [expr {$rgq_x + 9.5}]
head_via $x [expr {$yq + 2.86}]
rect m2 [expr {$x - 0.2}] [expr {$yq + 2.56}] [expr {$xq - 2.6}] [expr {$yq + 3.16}]

# Tie M_SQ's source and ring down to the VSS bus
rect m2 [expr {$xq - 2.12}] [expr {$bus_bottom + 0.2}] [expr {$xq + 2.12}] [expr {$yq - 0.2}]
rect m1 [expr {$xq - 2.0}] [expr {$yq - 3.7}] [expr {$xq + 2.0}] [expr {$yq - 3.3}]
rect via1 [expr {$xq - 1.9}] [expr {$yq - 3.63}] [expr {$xq + 1.9}] [expr {$yq - 3.37}]
rect via2 [expr {$xq - 2.0}] [expr {$bus_bottom + 0.3}] [expr {$xq + 2.0}] [expr {$bus_top - 0.3}]

# Tie the bleeders' lower heads to the VSS bus
foreach {x y} [list $rbi_x [expr {$yi - 50.5}] [expr {$rbq_x - 18.5}] [expr {$yq + 0.6}]] {
    head_via $x $y
    rect m2 [expr {$x - 0.3}] [expr {$bus_top - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m2 [expr {$x - 1.0}] [expr {$bus_bottom + 0.2}] [expr {$x + 1.0}] [expr {$bus_top - 0.2}]
    rect via2 [expr {$x - 0.9}] [expr {$bus_bottom + 0.3}] [expr {$x + 0.9}] [expr {$bus_top - 0.3}]
}

# Run the VSS bus along the bottom and up the left edge into the C_G plane
# The switches' sources reach the plane on metal 3 of their own, clear of the M1 ring.
rect m3 0 $bus_bottom $edge $bus_top
rect m3 0 $bus_bottom 7.5 [expr {$ys + 0.2}]

# Ring the gain inverter, away from the RF side
report "drawing the gain inverter"
tap_ring [expr {$gx - 2.5}] [expr {$gy - 3.1}] [expr {$gx + 7.4}] [expr {$gy + 3.0}]

# Take GAIN from both gates up to the top edge
rect m1 [expr {$gx - 0.145}] [expr {$gy + 0.505}] [expr {$gx + 0.145}] [expr {$gy + 2.3}]
rect m1 [expr {$gx + 4.77}] [expr {$gy + 1.025}] [expr {$gx + 5.23}] [expr {$gy + 2.3}]
rect m1 [expr {$gx - 0.145}] [expr {$gy + 1.9}] [expr {$gx + 5.23}] [expr {$gy + 2.3}]
rect via1 [expr {$gx + 2.3}] [expr {$gy + 1.97}] [expr {$gx + 2.56}] [expr {$gy + 2.23}]
rect m2 [expr {$gx + 2.23}] [expr {$gy + 1.9}] [expr {$gx + 2.63}] $top

# Join both drains under the devices
rect m1 [expr {$gx + 0.105}] [expr {$gy - 2.3}] [expr {$gx + 0.335}] [expr {$gy - 0.655}]
rect m1 [expr {$gx + 4.49}] [expr {$gy - 2.3}] [expr {$gx + 4.72}] [expr {$gy - 1.18}]
rect m1 [expr {$gx + 0.105}] [expr {$gy - 2.3}] [expr {$gx + 4.72}] [expr {$gy - 1.9}]
rect via1 [expr {$gx + 2.3}] [expr {$gy - 2.23}] [expr {$gx + 2.56}] [expr {$gy - 1.97}]

# Tie M_GN's source and guard ring to the outer ring and the C_G plane
rect m1 [expr {$gx - 2.5}] [expr {$gy - 0.4}] [expr {$gx - 0.105}] [expr {$gy - 0.1}]
rect mcon [expr {$gx - 0.875}] [expr {$gy - 0.335}] [expr {$gx - 0.705}] [expr {$gy - 0.165}]
rect {m1 m2} [expr {$gx - 3.6}] [expr {$gy - 0.7}] [expr {$gx - 2.385}] [expr {$gy + 0.3}]
rect {via1 via2} [expr {$gx - 3.5}] [expr {$gy - 0.6}] [expr {$gx - 2.5}] [expr {$gy + 0.2}]
rect m3 [expr {$cc_x0 - 1.7}] [expr {$gy - 0.7}] [expr {$gx - 2.385}] [expr {$gy + 0.3}]

# Take M_GP's source and well ring to VDD at the top edge
rect m1 [expr {$gx + 5.28}] [expr {$gy - 0.5}] [expr {$gx + 6.6}] $gy
rect mcon [expr {$gx + 5.88}] [expr {$gy - 0.335}] [expr {$gx + 6.05}] [expr {$gy - 0.165}]
rect via1 [expr {$gx + 6.27}] [expr {$gy - 0.38}] [expr {$gx + 6.53}] [expr {$gy - 0.12}]
rect m2 [expr {$gx + 6.2}] [expr {$gy - 0.5}] [expr {$gx + 6.6}] $top

# Run G_LO on metal 2 under the C_G plane and the VSS strap, which shield it, down the left
# edge and along the band to R_GI and R_GQ
rect m2 2.7 [expr {$gy - 2.4}] [expr {$gx + 2.63}] [expr {$gy - 1.8}]
rect m2 2.7 [expr {$yq + 2.56}] 3.3 [expr {$gy - 1.8}]
rect m2 2.7 [expr {$yq + 2.56}] [expr {$rgq_x - 9.3}] [expr {$yq + 3.16}]
head_via [expr {$rgq_x - 9.5}] [expr {$yq + 2.86}]
head_via $rgi_x [expr {$yi + 21.86}]
rect m2 2.7 [expr {$yi + 21.56}] [expr {$rgi_x + 0.2}] [expr {$yi + 22.16}]

# Label the ports in the schematic's order
report "labelling ports"
set index 0
foreach {name layer x0 y0 x1 y1} [list \
        RFIN metal5 $strap_x $bus_bottom [expr {$strap_x + 5.8}] [expr {$bus_bottom + 0.5}] \
        DRAIN metal4 [expr {$edge - 0.5}] [expr {$yc - 5.0}] $edge [expr {$yc - 0.2}] \
        VBIAS metal1 0 [expr {$rg_y - 0.4}] 0.4 [expr {$rg_y + 0.4}] \
        VCAS metal2 [expr {$x2c - 0.5}] [expr {$top - 0.5}] [expr {$x2c + 0.5}] $top \
        PD metal2 [expr {$pd_x - 0.2}] [expr {$top - 0.5}] [expr {$pd_x + 0.2}] $top \
        GAIN metal2 [expr {$gx + 2.23}] [expr {$top - 0.5}] [expr {$gx + 2.63}] $top \
        VDD metal2 [expr {$gx + 6.2}] [expr {$top - 0.5}] [expr {$gx + 6.6}] $top \
        VSS metal3 0 20.0 1.0 22.0] {
    rect {} $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr index]
}

# Save the cell and its generated subcells
select top cell
lassign [lmap value [box values] {magic::i2u $value}] x0 y0 x1 y1
report [format "cell %.2f x %.2f um, %.0f um2" [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
save cg_stage
writeall force
report "saved"
quit -noprompt

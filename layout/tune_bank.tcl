# tune_bank layout

# Start from an empty cell
# Delete the cells of an earlier run first: load would read them back and draw over them.
foreach old [glob -nocomplain *.mag *.ext] { file delete $old }
drc off
snap internal
units microns
load tune_bank
cellname delete (UNNAMED)
box 0um 0um 0um 0um

proc um {value} { return [format %.3fum $value] }

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Label a net on a rectangle of metal
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# Place a kit device by its centre, or by its lower-left corner
proc place {name device x y parameters {turn 0} {corner 0}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters
    select cell $name
    if {$turn} { rotate 90 }
    findbox
    lassign [box values] x1 y1 x2 y2
    if {$corner} {
        move to [um $x] [um $y]
    } else {
        move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    }
    select clear
}

# Stack vias from one metal to another
proc stack {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3 via4}
    rect metal$from $x1 $y1 $x2 $y2
    for {set level $from} {$level < $to} {incr level} {
        rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# Floor plan
set bottom 1.0
set row_width 184.87
set row_pitch 21.57
set damp_x 2.5
set ret_x [expr {$damp_x + $row_width + 14.96}]
set vss_edge [expr {$ret_x + $row_width + 2.035}]
set vdd_edge [expr {$vss_edge + 2.965}]
set centre_y [expr {$bottom + 75.76}]
set mim_y [expr {$bottom + 0.76}]

# Return capacitor block
# Each of the seven rows of 80 fingers keeps its own guard ring, because no active may lie
# 15 um or more from a substrate tap (LU.2); the MIM units sit over the rows.
proc capacitor_block {name left gate_side gate_net} {
    global row_width row_pitch centre_y mim_y
    puts "drawing block $name"
    set centre_x [expr {$left + $row_width / 2.0}]
    set guard_via [expr {$gate_side eq "left" ? "viagr" : "viagl"}]
    for {set row 0} {$row < 7} {incr row} {
        set row_y [expr {$centre_y + ($row - 3) * $row_pitch}]
        place M_${name}_$row nfet_01v8 $centre_x $row_y [list w 20 l 2 nf 80 $guard_via 100]
    }
    set mim_x [expr {$left + 0.795}]
    place C_$name cap_mim_m3_1 $mim_x $mim_y {w 20 l 20 nx 8 ny 7 bconnect 0 tconnect 0} 0 1

    set row_low [expr {$centre_y - 3 * $row_pitch}]
    set row_high [expr {$centre_y + 3 * $row_pitch}]
    set gate_low [expr {$row_low - 10.41}]
    set gate_high [expr {$row_high + 10.41}]
    if {$gate_side eq "left"} {
        set bus_x1 [expr {$left - 3.2}]
        set bus_x2 [expr {$left - 1.2}]
        set strap_x1 $bus_x1
        set strap_x2 [expr {$centre_x + 91.435}]
        set plate_x1 [expr {$centre_x - 92.1}]
        set plate_x2 [expr {$left + $row_width + 2.035}]
        set vss_x1 [expr {$left + $row_width - 0.38}]
        set vss_x2 $plate_x2
        set via_x1 [expr {$vss_x1 + 0.4}]
        set via_x2 [expr {$vss_x2 - 0.1}]
    } else {
        set bus_x1 [expr {$left + $row_width + 1.2}]
        set bus_x2 [expr {$left + $row_width + 3.2}]
        set strap_x1 [expr {$centre_x - 91.435}]
        set strap_x2 $bus_x2
        set plate_x1 [expr {$left - 2.035}]
        set plate_x2 [expr {$centre_x + 92.1}]
        set vss_x1 $plate_x1
        set vss_x2 [expr {$left + 0.38}]
        set via_x1 [expr {$vss_x1 + 0.1}]
        set via_x2 [expr {$vss_x2 - 0.4}]
    }

    # Strap the gate contacts, one strap over each guard ring between rows
    set straps [list [expr {$row_low - 10.41}] [expr {$row_low - 10.14}] [expr {$row_low - 10.875}] [expr {$row_low - 9.675}]]
    for {set row 0} {$row < 6} {incr row} {
        set row_y [expr {$centre_y + ($row - 3) * $row_pitch}]
        lappend straps [expr {$row_y + 10.14}] [expr {$row_y + 11.43}] [expr {$row_y + 9.675}] [expr {$row_y + 11.895}]
    }
    lappend straps [expr {$row_high + 10.14}] [expr {$row_high + 10.41}] [expr {$row_high + 9.675}] [expr {$row_high + 10.875}]
    foreach {y1 y2 wide1 wide2} $straps {
        rect metal1 $strap_x1 $y1 $strap_x2 $y2
        rect metal2 $strap_x1 $wide1 $strap_x2 $wide2
        set middle [expr {($y1 + $y2) / 2.0}]
        set half [expr {max(0.13, ($y2 - $y1) / 2.0 - 0.1)}]
        rect via1 [expr {$centre_x - 90.9}] [expr {$middle - $half}] [expr {$centre_x + 90.9}] [expr {$middle + $half}]
    }

    # Run the gate bus up to m5
    rect metal1 $bus_x1 $gate_low $bus_x2 $gate_high
    rect metal2 $bus_x1 $gate_low $bus_x2 $gate_high
    rect via1 [expr {$bus_x1 + 0.1}] [expr {$gate_low + 0.1}] [expr {$bus_x2 - 0.1}] [expr {$gate_high - 0.1}]
    stack 2 5 $bus_x1 $row_low $bus_x2 $row_high

    # Join the sources and drains on m2 plates
    # Their via2 go down the gaps between MIM columns, as none may lie under a MIM.
    for {set row 0} {$row < 7} {incr row} {
        set row_y [expr {$centre_y + ($row - 3) * $row_pitch}]
        rect metal2 $plate_x1 [expr {$row_y - 9.3}] $plate_x2 [expr {$row_y + 9.3}]
        for {set stripe 0} {$stripe <= 80} {incr stripe} {
            set stripe_x [expr {$centre_x + ($stripe - 40) * 2.29}]
            rect via1 [expr {$stripe_x - 0.13}] [expr {$row_y - 9.0}] [expr {$stripe_x + 0.13}] [expr {$row_y + 9.0}]
        }
        for {set column 0} {$column < 7} {incr column} {
            set gap_x [expr {$mim_x + $column * 23.06 + 22.16}]
            rect via2 $gap_x [expr {$row_y - 9.0}] [expr {$gap_x + 0.6}] [expr {$row_y + 9.0}]
        }
    }

    # Tie the plates and guard rings to the VSS bus
    rect metal1 $vss_x1 $gate_low $vss_x2 $gate_high
    rect metal2 $vss_x1 $gate_low $vss_x2 $gate_high
    rect via1 $via_x1 [expr {$gate_low + 0.1}] $via_x2 [expr {$gate_high - 0.1}]
    rect via2 [expr {$vss_x1 + 0.4}] [expr {$gate_low + 0.1}] [expr {$vss_x2 - 0.4}] [expr {$gate_high - 0.1}]

    # Merge the bottom plates into one m3 plate
    set m3_x1 [expr {min($mim_x, $vss_x1)}]
    set m3_x2 [expr {max($mim_x + 183.28, $vss_x2)}]
    rect metal3 $m3_x1 $mim_y $m3_x2 [expr {$mim_y + 150.0}]

    # Take each top plate up to the m5 plate
    for {set column 0} {$column < 8} {incr column} {
        for {set unit 0} {$unit < 7} {incr unit} {
            set unit_x [expr {$mim_x + $column * 23.06}]
            set unit_y [expr {$mim_y + $unit * 21.6}]
            rect via4 [expr {$unit_x + 1.0}] [expr {$unit_y + 1.0}] [expr {$unit_x + 19.4}] [expr {$unit_y + 19.4}]
        }
    }
    set m5_x1 [expr {min($mim_x, $bus_x1)}]
    set m5_x2 [expr {max($mim_x + 183.28, $bus_x2)}]
    rect metal5 $m5_x1 $mim_y $m5_x2 [expr {$mim_y + 150.0}]
    pin $gate_net metal5 [expr {$mim_x + 80}] [expr {$mim_y + 70}] [expr {$mim_x + 82}] [expr {$mim_y + 72}]
    return [list $m5_x1 $m5_x2]
}

capacitor_block DAMP $damp_x right DAMP
set ret_m5 [capacitor_block RET $ret_x left VDD]

# Place R_DAMP between the gate buses
puts "drawing R_DAMP"
set damp_bus [expr {$damp_x + $row_width + 3.2}]
set ret_bus [expr {$ret_x - 3.2}]
set resistor_x [expr {$damp_x + $row_width + 7.48}]
place R_DAMP res_generic_po $resistor_x $centre_y {w 14 l 1 lmin 1} 1
rect metal1 [expr {$damp_bus - 2.0}] [expr {$centre_y - 6.0}] [expr {$resistor_x - 1.0}] [expr {$centre_y + 6.0}]
rect metal1 [expr {$resistor_x + 1.0}] [expr {$centre_y - 6.0}] [expr {$ret_bus + 2.0}] [expr {$centre_y + 6.0}]

# Join both VSS plates past the gate buses
rect metal3 [expr {$damp_x + 180}] $mim_y [expr {$ret_x + 4}] [expr {$mim_y + 2.1}]
rect metal3 [expr {$damp_x + 180}] [expr {$mim_y + 147.9}] [expr {$ret_x + 4}] [expr {$mim_y + 150.0}]

# Extend the VDD plate towards the bank
rect metal5 [lindex $ret_m5 1] $mim_y $vdd_edge [expr {$mim_y + 150.0}]
pin VDD metal5 [expr {$vdd_edge - 3}] [expr {$mim_y + 140}] [expr {$vdd_edge - 1}] [expr {$mim_y + 142}]
pin VSS metal3 389.5 140.0 391.0 141.5

# Bank coordinates
set array_x 397.0
set array_y 90.2
set row_a 85.0
set row_b 76.0
set nmos_y 34.0
set pmos_y 30.8

# Draw the unit array
# Every unit is a 5.9 um square at one pitch, so that each sees the same surroundings.
# Column 0 holds B0, B1 and a dummy tied to DRAIN; B1 leaves on the left, since the
# bottom-plate taps close the right side of each unit.
puts "drawing the unit array"
set nets {{MID0 MID1 MID1 DRAIN} {MID3 MID3 MID3 MID3} {MID3 MID3 MID3 MID3} {MID2 MID2 MID2 MID2}}
for {set column 0} {$column < 4} {incr column} {
    for {set unit 0} {$unit < 4} {incr unit} {
        set unit_x [expr {$array_x + $column * 8.96}]
        set unit_y [expr {$array_y + $unit * 7.5}]
        place C_UNIT_${column}_$unit cap_mim_m3_1 $unit_x $unit_y {w 5.9 l 5.9} 0 1
        if {$unit < 3 && [lindex $nets $column $unit] eq [lindex $nets $column [expr {$unit + 1}]]} {
            rect metal4 [expr {$unit_x + 1.5}] [expr {$unit_y + 5.5}] [expr {$unit_x + 4.8}] [expr {$unit_y + 8.3}]
        }
    }
}
rect metal3 $array_x $array_y [expr {$array_x + 34.64}] 122.5
rect metal4 [expr {$array_x - 2.05}] [expr {$array_y + 9.9}] [expr {$array_x + 2.0}] [expr {$array_y + 11.4}]
rect metal4 [expr {$array_x + 1.5}] [expr {$array_y + 28.0}] [expr {$array_x + 4.8}] 119.9

# Draw C_FIX with its DRAIN tongue and its VSS plate
# Offset every shape from the corner given to the generator, which draws the MIM 0.2 um inside
# it and the top plate's m4 0.195 um further in.
puts "drawing C_FIX"
set fix_size 20.4
set fix_x [expr {$array_x + 2.0}]
set fix_y 124.0
set fix_right [expr {$fix_x + $fix_size}]
set fix_top [expr {$fix_y + $fix_size}]
place C_FIX cap_mim_m3_1 $fix_x $fix_y [list w $fix_size l $fix_size] 0 1
rect metal4 [expr {$fix_x - 1.0}] 119.4 $fix_right 124.9
rect via3 [expr {$fix_x + 1.0}] 119.7 [expr {$fix_right - 0.6}] 122.2
rect via4 [expr {$fix_x + 2.0}] [expr {$fix_y + 2.0}] [expr {$fix_right - 1.6}] [expr {$fix_top - 1.6}]
rect metal5 [expr {$fix_x + 1.0}] [expr {$fix_y + 1.0}] [expr {$fix_right - 0.6}] [expr {$fix_top - 0.6}]
set pin_x [expr {$fix_x + $fix_size / 2.0 - 0.55}]
pin DRAIN metal5 [expr {$pin_x - 1.0}] [expr {$fix_top - 5.1}] [expr {$pin_x + 1.0}] [expr {$fix_top - 3.1}]
rect metal3 389.0 125.0 [expr {$fix_x + 0.3}] [expr {$fix_top + 0.2}]

# Switch with its gate straps, CODE lane, and VSS and MID straps
proc draw_switch {name centre_x centre_y fingers lane_bottom} {
    set half [expr {(1.67 + 0.48 * $fingers) / 2.0}]
    set last_pad [expr {($fingers - 1) / 2.0 * 0.48 + 0.145}]
    set lane [expr {$centre_x - $half - 0.6}]
    set first [expr {$centre_x - $fingers / 2.0 * 0.48}]
    set last [expr {$centre_x + $fingers / 2.0 * 0.48}]
    place $name nfet_01v8 $centre_x $centre_y [list w 4.8 l 0.15 nf $fingers viagb 100]

    # Join the gate pads at both ends
    rect metal1 $lane [expr {$centre_y + 2.56}] [expr {$centre_x + $last_pad}] [expr {$centre_y + 2.86}]
    rect metal1 $lane [expr {$centre_y - 2.86}] [expr {$centre_x + $last_pad}] [expr {$centre_y - 2.56}]
    rect metal1 $lane [expr {$centre_y - 3.9}] [expr {$lane + 0.4}] [expr {$centre_y + 2.86}]
    rect metal2 $lane $lane_bottom [expr {$lane + 0.4}] [expr {$centre_y - 3.5}]
    rect via1 [expr {$lane + 0.07}] [expr {$centre_y - 3.8}] [expr {$lane + 0.33}] [expr {$centre_y - 3.54}]

    # Strap the drains to MID and the sources to VSS
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set stripe_x [expr {$first + $stripe * 0.48}]
        if {$stripe % 2} {
            rect via1 [expr {$stripe_x - 0.13}] [expr {$centre_y + 0.4}] [expr {$stripe_x + 0.13}] [expr {$centre_y + 2.1}]
        } else {
            rect via1 [expr {$stripe_x - 0.13}] [expr {$centre_y - 2.1}] [expr {$stripe_x + 0.13}] [expr {$centre_y - 0.4}]
        }
    }
    rect metal2 [expr {$first + 0.28}] [expr {$centre_y + 0.3}] [expr {$last - 0.28}] [expr {$centre_y + 2.2}]
    rect metal2 [expr {$first - 0.2}] [expr {$centre_y - 2.2}] [expr {$last + 0.2}] [expr {$centre_y - 0.3}]

    # Tie the guard ring to the VSS strap
    rect metal1 [expr {$centre_x - $half + 0.4}] [expr {$centre_y - 3.36}] [expr {$centre_x + $half - 0.4}] [expr {$centre_y - 3.01}]
    rect via1 [expr {$centre_x - $half + 0.5}] [expr {$centre_y - 3.315}] [expr {$centre_x + $half - 0.5}] [expr {$centre_y - 3.055}]
    rect metal2 [expr {$centre_x - $half + 0.45}] [expr {$centre_y - 3.36}] [expr {$centre_x + $half - 0.45}] [expr {$centre_y - 0.3}]
}

# Draw the switches, six 4.8 um fingers per unit
puts "drawing the switches"
draw_switch M_SW1 [expr {$array_x - 2.4}] $row_a 12 1.2
draw_switch M_SW0 [expr {$array_x + 4.6}] $row_a 6 1.2
draw_switch M_SW3 [expr {$array_x + 22.655}] $row_a 48 1.2
draw_switch M_SW2 [expr {$array_x + 29.595}] $row_b 24 1.2
rect metal2 388.0 [expr {$row_a - 2.2}] [expr {$array_x + 37.6}] [expr {$row_a - 0.3}]
rect metal2 [expr {$array_x + 23.0}] [expr {$row_b - 2.2}] [expr {$array_x + 37.6}] [expr {$row_b - 0.3}]
rect metal2 [expr {$array_x + 36.6}] [expr {$row_b - 2.2}] [expr {$array_x + 37.6}] [expr {$row_a - 0.3}]

# Bring the MID lines down to the switch straps
foreach {net x1 x2 top row mid_x} [list \
        MID1 [expr {$array_x - 2.05}] [expr {$array_x - 1.05}] [expr {$array_y + 11.4}] $row_a [expr {$array_x - 1.55}] \
        MID0 [expr {$array_x + 1.5}] [expr {$array_x + 4.8}] [expr {$array_y + 1.0}] $row_a [expr {$array_x + 4.3}] \
        MID3 [expr {$array_x + 10.46}] [expr {$array_x + 13.76}] [expr {$array_y + 1.0}] $row_a [expr {$array_x + 12.58}] \
        MID3 [expr {$array_x + 19.42}] [expr {$array_x + 22.72}] [expr {$array_y + 1.0}] $row_a [expr {$array_x + 21.07}] \
        MID2 [expr {$array_x + 28.38}] [expr {$array_x + 31.68}] [expr {$array_y + 1.0}] $row_b [expr {$array_x + 30.03}]] {
    rect metal4 $x1 [expr {$row + 0.3}] $x2 $top
    stack 2 4 [expr {$mid_x - 0.5}] [expr {$row + 0.3}] [expr {$mid_x + 0.5}] [expr {$row + 2.2}]
    pin $net metal4 $x1 [expr {$row + 3.0}] $x2 [expr {$row + 4.0}]
}

# Contact a bias resistor end up to m2, or to m3
proc terminal {x y1 y2 up} {
    rect metal1 [expr {$x - 0.2}] [expr {$y1 + 0.06}] [expr {$x + 0.2}] [expr {$y2 - 0.06}]
    rect viali [expr {$x - 0.095}] [expr {$y1 + 0.1}] [expr {$x + 0.095}] [expr {$y2 - 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$y1 + 0.06}] [expr {$x + 0.2}] [expr {$y2 - 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.25}] [expr {$x + 0.13}] [expr {$y2 - 0.25}]
    if {$up} {
        rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.36}] [expr {$x + 0.14}] [expr {$y2 - 0.36}]
    }
}

# Inverter on VOFF, nfet above pfet
# Each device has its gate contact on the side facing the other one, which moves the
# channel off the cell centre: the nfet's 0.155 um up, the pfet's 0.18 um down.
proc inverter {bit x lane codeb_top} {
    global nmos_y pmos_y
    place M_INVN$bit nfet_01v8 $x $nmos_y {w 0.5 l 0.15 topc 0 viagt 100}
    place M_INVP$bit pfet_01v8 $x $pmos_y {w 1 l 0.15 botc 0 viagb 100}

    # Join both gates to the CODE lane
    set stub [expr {($pmos_y + $nmos_y + 0.27) / 2.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$pmos_y + 0.525}] [expr {$x + 0.145}] [expr {$nmos_y - 0.255}]
    rect metal1 $lane [expr {$stub - 0.2}] [expr {$x + 0.145}] [expr {$stub + 0.2}]
    rect via1 [expr {$lane + 0.07}] [expr {$stub - 0.13}] [expr {$lane + 0.33}] [expr {$stub + 0.13}]

    # Tie the nfet source and guard ring to the VSS rail
    rect metal1 [expr {$x - 0.335}] [expr {$nmos_y + 0.405}] [expr {$x - 0.105}] [expr {$nmos_y + 0.765}]
    rect metal1 [expr {$x - 0.765}] [expr {$nmos_y + 0.7}] [expr {$x - 0.3}] [expr {$nmos_y + 1.1}]
    rect metal2 [expr {$x - 0.765}] [expr {$nmos_y + 0.7}] [expr {$x - 0.3}] [expr {$nmos_y + 1.1}]
    rect via1 [expr {$x - 0.7}] [expr {$nmos_y + 0.77}] [expr {$x - 0.36}] [expr {$nmos_y + 1.03}]
    rect via2 [expr {$x - 0.67}] [expr {$nmos_y + 0.76}] [expr {$x - 0.39}] [expr {$nmos_y + 1.04}]

    # Join both drains on one CODEB line
    # Each drain via is wider than its 0.23 um stripe, so m1 is widened beside it; the pfet's
    # source and drain vias sit at different heights to keep that m1 apart.
    rect metal1 [expr {$x + 0.06}] [expr {$nmos_y + 0.025}] [expr {$x + 0.38}] [expr {$nmos_y + 0.285}]
    rect via1 [expr {$x + 0.09}] [expr {$nmos_y + 0.025}] [expr {$x + 0.35}] [expr {$nmos_y + 0.285}]
    rect metal1 [expr {$x + 0.06}] [expr {$pmos_y - 0.07}] [expr {$x + 0.38}] [expr {$pmos_y + 0.19}]
    rect via1 [expr {$x + 0.09}] [expr {$pmos_y - 0.07}] [expr {$x + 0.35}] [expr {$pmos_y + 0.19}]
    rect metal2 [expr {$x + 0.09}] [expr {$pmos_y - 0.14}] [expr {$x + 0.35}] [expr {$codeb_top + 0.2}]

    # Take the pfet source to the VOFF rail
    rect metal1 [expr {$x - 0.38}] [expr {$pmos_y - 0.55}] [expr {$x - 0.06}] [expr {$pmos_y - 0.29}]
    rect via1 [expr {$x - 0.35}] [expr {$pmos_y - 0.55}] [expr {$x - 0.09}] [expr {$pmos_y - 0.29}]
    rect metal2 [expr {$x - 1.0}] [expr {$pmos_y - 0.62}] [expr {$x - 0.09}] [expr {$pmos_y + 0.1}]
    rect via2 [expr {$x - 0.95}] [expr {$pmos_y - 0.2}] [expr {$x - 0.6}] [expr {$pmos_y + 0.08}]

    # Tie the well's guard ring to the VDD rail
    rect metal1 [expr {$x - 0.6}] [expr {$pmos_y - 1.38}] [expr {$x + 0.6}] [expr {$pmos_y - 0.93}]
    rect metal2 [expr {$x - 0.6}] [expr {$pmos_y - 1.38}] [expr {$x + 0.6}] [expr {$pmos_y - 0.93}]
    rect via1 [expr {$x - 0.5}] [expr {$pmos_y - 1.285}] [expr {$x + 0.5}] [expr {$pmos_y - 1.025}]
    rect via2 [expr {$x - 0.5}] [expr {$pmos_y - 1.295}] [expr {$x + 0.5}] [expr {$pmos_y - 1.015}]
}

# Draw R_Bn, folded in three, with its inverter below
puts "drawing the bias resistors and inverters"
foreach {bit lane mid_x resistor_y} [list 1 [expr {$array_x - 6.715}] [expr {$array_x - 1.55}] 62.0 \
        0 [expr {$array_x + 1.725}] [expr {$array_x + 4.3}] 62.0 \
        3 [expr {$array_x + 9.7}] [expr {$array_x + 12.58}] 62.0 \
        2 [expr {$array_x + 22.4}] [expr {$array_x + 30.03}] 55.0] {
    set resistor_x [expr {$mid_x - 0.83}]
    set codeb_x [expr {$resistor_x - 0.83}]
    set inverter_x [expr {$lane + 1.6}]
    set jog [expr {$resistor_y - 14.57}]
    set row [expr {$bit == 2 ? $row_b : $row_a}]
    place R_B$bit res_high_po_0p35 $resistor_x $resistor_y {l 31.3 nx 3 snake 1}
    terminal $mid_x [expr {$resistor_y + 13.49}] [expr {$resistor_y + 15.65}] 1
    terminal $codeb_x [expr {$resistor_y - 15.65}] [expr {$resistor_y - 13.49}] 0
    rect metal3 [expr {$mid_x - 0.25}] [expr {$resistor_y + 13.55}] [expr {$mid_x + 0.25}] [expr {$row + 0.4}]
    inverter $bit $inverter_x $lane $jog
    rect metal2 [expr {min($codeb_x - 0.2, $inverter_x + 0.09)}] [expr {$jog - 0.2}] \
        [expr {max($codeb_x + 0.2, $inverter_x + 0.35)}] [expr {$jog + 0.2}]
    pin CODE$bit metal2 $lane 1.3 [expr {$lane + 0.4}] 2.3
}

# Run the inverter rails, with VDD taken down from the m5 plate
rect metal3 389.0 [expr {$nmos_y + 0.6}] [expr {$array_x + 25.0}] [expr {$nmos_y + 1.2}]
rect metal3 390.8 [expr {$pmos_y - 0.3}] [expr {$array_x + 25.0}] [expr {$pmos_y + 0.3}]
rect metal3 390.0 [expr {$pmos_y - 1.45}] [expr {$array_x + 25.0}] [expr {$pmos_y - 0.9}]
rect metal3 390.0 [expr {$pmos_y - 3.6}] 392.0 [expr {$pmos_y - 0.9}]
stack 3 5 390.0 [expr {$pmos_y - 3.6}] 392.0 [expr {$pmos_y - 2.0}]
pin VOFF metal3 [expr {$array_x + 24.4}] [expr {$pmos_y - 0.3}] [expr {$array_x + 24.9}] [expr {$pmos_y + 0.3}]

puts "writing tune_bank"
writeall force
quit -noprompt

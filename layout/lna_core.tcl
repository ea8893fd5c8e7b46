# lna_core macro layout

drc off
snap internal
units microns

# Start from an empty cell
# Delete the macro of an earlier run first: load would read it back and draw over it.
file delete -force lna_core.mag lna_core.lef

# Find the leaves in their own build folders
foreach leaf {cg_stage bias_mirror follower tune_bank esd_rf} {
    addpath ../$leaf
}
load lna_core -force
cellname delete (UNNAMED)

proc um {value} { return [format %.3fum $value] }

# Paint layers over a box given in um
proc rect {layers x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers { paint $layer }
}

# Stack metals and vias from one metal up to another over a box
proc stack {from to x1 y1 x2 y2} {
    set cuts {via1 via2 via3 via4}
    set inset {0.05 0.06 0.08 0.15}
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set margin [lindex $inset [expr {$level - 1}]]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
            [expr {$x2 - $margin}] [expr {$y2 - $margin}]
    }
}

# Lift a leaf pin from metal2 to metal4 on a small pad centred on x y
# The via2 stays inside the pin's 0.3 um metal2 line, so that no metal2 notch is left beside it.
proc lift {x y} {
    rect {metal2 via2} [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect {metal3 metal4} [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Place a leaf by the lower-left corner of its box, after turning it
proc place {cell instance x y turn} {
    box 0um 0um 0um 0um
    getcell $cell
    identify $instance
    switch $turn {
        180 { clockwise 180 }
        90 { clockwise 90 }
    }
    select cell $instance
    move to [um $x] [um $y]
    select clear
    puts "lna_core: placed $instance at $x $y"
}

# Label a port on a metal box at the macro's edge
proc pin {name layer index x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make $index
}

# Floor plan, in um
# The bank's DRAIN plate (C_FIX) sits near its top right corner. The stage is turned by 180
# degrees, so that its DRAIN strip faces that plate across a 6 um gap at the same height.
set top 284.0
set bank_x 2.0
set bank_y 36.0
set stage_x 442.0
set stage_y 10.0
set follower_x 396.75
set follower_y 190.0
set mirror_x 330.0
set mirror_y 193.0
set esd_x 496.82
set esd_y 271.0

# Map a point of a leaf's own drawing to the macro
proc stage {x y} { global stage_x stage_y; list [expr {$stage_x + 131.04 - $x}] [expr {$stage_y + 169.7 - $y}] }
proc bank {x y} { global bank_x bank_y; list [expr {$bank_x - 0.465 + $x}] [expr {$bank_y - 1.0 + $y}] }
proc follower {x y} { global follower_x follower_y; list [expr {$follower_x - 0.35 + $x}] [expr {$follower_y - 0.19 + $y}] }
proc mirror {x y} { global mirror_x mirror_y; list [expr {$mirror_x + 0.11 + $x}] [expr {$mirror_y + 21.6 + $y}] }

# Place the leaves
puts "lna_core: placing the leaves"
place tune_bank bank $bank_x $bank_y 0
place cg_stage stage $stage_x $stage_y 180
place follower follow $follower_x $follower_y 0
place bias_mirror bias $mirror_x $mirror_y 0
place esd_rf esd $esd_x $esd_y 90

# Join DRAIN: the stage's metal4 strip, a via into metal5 in the gap, and a metal5 strip over C_FIX
# Keep metal4 out of the bank, where a thin metal4 line beside C_FIX is VSS.
puts "lna_core: wiring DRAIN"
rect metal4 436.6 173.9 442.5 178.7
rect via4 436.9 174.2 442.2 178.4
rect metal5 412.0 173.4 442.5 179.2

# Run DRAIN up to the top edge over the follower, and take in the follower's gate stub
lassign [follower 18.6 52.6] x y
rect metal5 412.0 173.4 416.5 $top
rect metal4 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.6}]
rect via4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 1.4}]

# Run RFIN from the stage's metal5 strip straight up across the ESD diodes to the top edge
# The strip keeps the stage pin's 5.8 um width all the way, and drops to the diodes' metal3 plate.
puts "lna_core: wiring RFIN"
lassign [stage 65.02 -88.0] x1 y1
lassign [stage 59.22 -88.0] x2 y2
rect metal5 $x1 [expr {$y1 - 0.5}] $x2 $top
rect metal4 $x1 272.0 $x2 281.0
rect via4 [expr {$x1 + 0.3}] 272.3 [expr {$x2 - 0.3}] 280.7
rect via3 [expr {$x1 + 0.3}] 272.3 [expr {$x2 - 0.3}] 280.7

# Tie the mirror's SENSE to RFIN: down under the mirror, up beside it, and in over the ESD plate
lassign [mirror 14.8 -21.3] x y
rect metal2 [expr {$x - 0.16}] 190.8 [expr {$x + 0.16}] [expr {$y + 0.3}]
rect metal2 [expr {$x - 0.16}] 190.8 390.8 191.4
stack 2 4 390.0 190.6 390.8 191.6
rect metal4 390.0 190.6 390.6 264.6
stack 3 4 390.0 263.7 390.8 264.6
rect metal3 390.0 263.7 439.1 264.3
stack 3 4 438.5 263.7 439.3 264.6
rect metal4 438.5 263.7 439.1 276.0
stack 3 4 438.5 275.0 439.3 276.0
rect metal3 438.5 275.0 500.5 276.0

# Bring the mirror's pins up to metal4
puts "lna_core: wiring the bias nets"
foreach {net x y} {VDD 3.75 30.20 VSS 6.52 0.39 VB_SF 17.50 27.60 VBIAS 27.1 34.40 VCAS 29.39 21.01 IREF 31.65 29.60 PD 34.52 38.70} {
    lassign [mirror $x $y] px py
    lift $px $py
    set lifted($net) [list $px $py]
}

# Bring the follower's pins up to metal4; OUT rises from its metal3 plate
foreach {net x y} {VB_SF 3.15 42.39 PD 26.10 46.50 VDD 13.00 48.20} {
    lassign [follower $x $y] px py
    lift $px $py
    set raised($net) [list $px $py]
}
lassign [follower 20.9 43.0] x y
stack 3 4 [expr {$x - 0.6}] [expr {$y - 2.5}] [expr {$x + 0.6}] [expr {$y + 2.5}]
set raised(OUT) [list $x $y]

# Run the bias tracks on metal3 above the mirror, with metal4 risers from the pins
# VCAS, PD, VB_SF and VBIAS each take one track; the risers cross the others on metal4.
foreach {net track end} {VCAS 256.0 437.6 PD 258.0 439.6 VB_SF 260.0 0 VBIAS 262.0 441.1} {
    lassign $lifted($net) x y
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$track + 0.3}]
    stack 3 4 [expr {$x - 0.4}] [expr {$track - 0.4}] [expr {$x + 0.4}] [expr {$track + 0.4}]
    set track_y($net) $track
    set track_x($net) $x
}
foreach net {PD VB_SF} {
    lassign $raised($net) x y
    set track $track_y($net)
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$track + 0.3}]
    stack 3 4 [expr {$x - 0.4}] [expr {$track - 0.4}] [expr {$x + 0.4}] [expr {$track + 0.4}]
}
rect metal3 $track_x(VCAS) 255.7 437.6 256.3
rect metal3 $track_x(PD) 257.7 439.6 258.3
rect metal3 $track_x(VB_SF) 259.7 [lindex $raised(VB_SF) 0] 260.3
rect metal3 $track_x(VBIAS) 261.7 441.1 262.3

# Take VCAS down the gap to the bank's VOFF rail and along the bottom to the stage
lassign [bank 422.0 30.8] x y
rect metal3 437.0 3.0 437.6 256.3
rect metal3 [expr {$x - 0.5}] [expr {$y - 0.3}] 437.6 [expr {$y + 0.3}]
lassign [stage 114.38 169.7] x y
rect metal3 437.0 3.0 [expr {$x + 0.5}] 3.6
stack 2 3 [expr {$x - 0.5}] 3.0 [expr {$x + 0.5}] 3.7
rect metal2 [expr {$x - 0.5}] 3.0 [expr {$x + 0.5}] $y

# Take PD down the gap and along the bottom to the stage, and up to the top edge
lassign [stage 121.0 169.7] x y
rect metal3 439.0 6.0 439.6 258.3
rect metal3 439.0 6.0 [expr {$x + 0.3}] 6.6
stack 2 3 [expr {$x - 0.3}] 5.9 [expr {$x + 0.3}] 6.7
rect metal2 [expr {$x - 0.2}] 5.9 [expr {$x + 0.2}] $y
stack 3 4 387.9 257.6 388.7 258.4
rect metal4 388.0 257.6 388.6 $top

# Carry VBIAS over the stage's top edge on metal4 and down its right side to the pin
lassign [stage 0.2 9.6] x y
rect metal4 440.5 261.7 441.1 268.8
stack 3 4 440.4 261.6 441.2 262.4
rect metal4 440.5 268.2 575.4 268.8
rect metal4 574.8 [expr {$y - 0.4}] 575.4 268.8
rect metal1 [expr {$x - 0.2}] [expr {$y - 0.4}] 575.4 [expr {$y + 0.4}]
stack 1 4 574.6 [expr {$y - 0.4}] 575.4 [expr {$y + 0.4}]

# Run IREF and OUT straight up to the top edge
lassign $lifted(IREF) x y
rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $top
lassign $raised(OUT) x y
rect metal4 [expr {$x - 0.6}] $y [expr {$x + 0.6}] $top

# Run the code lines and GAIN straight down to the bottom edge
puts "lna_core: wiring the controls"
foreach lane {390.285 398.725 406.7 419.4} {
    lassign [bank $lane 1.3] x y
    rect metal2 $x 0 [expr {$x + 0.4}] [expr {$y + 0.5}]
}
lassign [stage 105.93 169.7] x y
rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y

# Spread VSS: a plate on the left, a strap on the bank's top edge and one on the stage's top edge
# The stage's metal3 along its top edge and the bank's metal3 along its top edge are both VSS.
# The plate's metal4 starts clear of the bank's top edge, whose metal4 is the DAMP plates.
puts "lna_core: wiring VSS"
rect metal3 2.0 186.2 200.0 $top
rect metal4 2.0 188.5 200.0 $top
rect via3 2.5 190.0 199.5 [expr {$top - 0.5}]
rect metal3 2.0 186.2 392.0 189.0
rect metal3 2.0 267.3 573.04 270.0

# Tie the follower's VSS rail down to the bank strap
lassign [follower 4.4 1.05] x1 y1
rect metal1 $x1 188.0 433.5 [expr {$y1 + 0.5}]
rect metal2 389.0 188.0 434.0 189.4
rect via1 [expr {$x1 + 0.3}] 188.2 433.2 189.2
rect via2 389.3 188.15 391.7 188.85

# Tie the mirror's VSS up to the stage strap, and the ESD's VSS rail down to it
lassign $lifted(VSS) x y
rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 270.0
rect via3 [expr {$x - 0.22}] 267.5 [expr {$x + 0.22}] 269.8
rect metal2 $esd_x 267.5 [expr {$esd_x + 2.0}] 272.0
rect via2 [expr {$esd_x + 0.2}] 267.7 [expr {$esd_x + 1.8}] 269.8

# Spread VDD: a metal5 column off the bank's plate to a strap along the top edge
puts "lna_core: wiring VDD"
rect metal5 205.0 185.0 325.0 $top
rect metal5 205.0 277.5 410.2 $top
foreach net {VDD} {
    lassign $lifted($net) x y
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 283.0
    stack 4 5 [expr {$x - 0.9}] 278.0 [expr {$x + 0.9}] 283.0
    lassign $raised($net) x y
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] 283.0
    stack 4 5 [expr {$x - 1.2}] 278.0 [expr {$x + 0.3}] 283.0
}

# Feed the stage and the ESD from under the bank, along the bottom and up the right edge
rect metal5 300.0 20.0 390.0 37.5
rect metal5 300.0 20.0 434.0 26.0
stack 4 5 428.0 20.0 434.0 26.0
rect metal4 428.0 8.0 434.0 26.0
rect metal4 428.0 8.0 578.0 9.6
lassign [stage 109.9 169.7] x y
stack 2 4 [expr {$x - 0.5}] 8.0 [expr {$x + 0.5}] 9.6
rect metal2 [expr {$x - 0.2}] 8.0 [expr {$x + 0.2}] $y
stack 3 4 577.0 8.0 578.0 9.6
rect metal3 577.0 8.0 578.0 273.5
rect metal3 [expr {$esd_x + 27.5}] 272.5 578.0 273.5
rect via2 [expr {$esd_x + 27.7}] 272.6 [expr {$esd_x + 29.3}] 273.4

# Label the ports on the edges in the schematic's order
puts "lna_core: labelling the ports"
lassign [stage 65.02 -88.0] x1 y1
lassign [stage 59.22 -88.0] x2 y2
pin RFIN metal5 1 $x1 [expr {$top - 1.0}] $x2 $top
lassign $raised(OUT) x y
pin OUT metal4 2 [expr {$x - 0.6}] [expr {$top - 1.0}] [expr {$x + 0.6}] $top
lassign $lifted(IREF) x y
pin IREF metal4 3 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
pin PD metal4 4 388.0 [expr {$top - 1.0}] 388.6 $top
lassign [stage 105.93 169.7] x y
pin GAIN metal2 5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
set index 6
foreach {bit lane} {3 406.7 2 419.4 1 390.285 0 398.725} {
    lassign [bank $lane 1.3] x y
    pin CODE$bit metal2 $index $x 0 [expr {$x + 0.4}] 1.0
    incr index
}
pin VDD metal5 10 240.0 [expr {$top - 1.0}] 290.0 $top
pin VSS metal3 11 2.0 [expr {$top - 1.0}] 200.0 $top
pin DRAIN metal5 12 412.0 [expr {$top - 1.0}] 416.5 $top

# Save the macro and write its LEF
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "lna_core: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
save lna_core
lef write lna_core
puts "lna_core: saved"
quit -noprompt

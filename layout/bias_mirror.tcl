# Bias mirror layout

drc off
snap internal
cellname rename (UNNAMED) bias_mirror

# Size of Magic's internal unit, in um
set unit 0.005

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Paint a square centred on a point, in um
proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack the cuts from one metal to the next at a point
proc via1 {x y} {
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.37
    square metal3 $x $y 0.37
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.38
    square via3 $x $y 0.32
}

# Tie a guard ring's local interconnect to metal1 and metal2
proc ring_tie {x y} {
    square mcon $x $y 0.17
    via1 $x $y
}

# Place a kit device with its origin on a point, in um
proc place {name device x y args} {
    global unit
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args

    # Shift the device: the generator puts the corner of its fixed box, not its origin, on the cursor
    set bounds [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set dx [expr {$x + [lindex $bounds 0] * $unit}]
    set dy [expr {$y + [lindex $bounds 1] * $unit}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear

    puts "placed $name at $x $y"
}

# Label a port on a metal shape
proc pin {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# Place the devices
puts "bias_mirror: placing devices"
place r_bdeg sky130_fd_pr__res_high_po_0p69 1.0 19.0 w 0.69 l 31
place mb sky130_fd_pr__nfet_01v8 4.0 32.0 w 4 l 1 nf 1
place ms_in sky130_fd_pr__pfet_01v8 7.375 32.0 w 8 l 0.5 nf 2
place mp sky130_fd_pr__pfet_01v8_lvt 21.575 32.0 w 8 l 2 nf 10
place mrc sky130_fd_pr__nfet_01v8 4.5 18.3 w 4 l 0.15 nf 3
place mn_cc sky130_fd_pr__nfet_01v8 8.6 18.3 w 4 l 0.15 nf 3
place mf sky130_fd_pr__nfet_01v8_lvt 12.6 18.3 w 5 l 0.15 nf 4
place mr sky130_fd_pr__nfet_01v8 4.5 9.9 w 4 l 0.15 nf 4
place mn_c sky130_fd_pr__nfet_01v8 8.6 9.9 w 4 l 0.15 nf 4
place md sky130_fd_pr__nfet_01v8 12.6 9.9 w 2 l 0.15 nf 1
place ms_pair sky130_fd_pr__nfet_01v8 10.0 4.3 w 1 l 0.5 nf 2 botc 0
place ms_sf sky130_fd_pr__nfet_01v8 13.0 4.3 w 1 l 0.5 nf 1 botc 0
place c_x sky130_fd_pr__cap_mim_m3_1 29.43 10.9 w 20 l 20

# Wire MB as a diode over R_BDEG
puts "bias_mirror: wiring the follower sink bias"
rect metal1 4.48 34.0 4.76 34.39
rect metal1 3.85 25.25 4.15 29.84
via1 4.0 25.45
via1 3.355 31.0
rect metal2 0.84 30.84 3.515 31.16
rect metal2 0.84 30.84 1.16 35.2
via1 1.0 35.0
rect locali 1.9 30.0 2.8 30.4
rect locali 0.85 0.9 1.15 1.45

# Wire the IREF switch
puts "bias_mirror: wiring the IREF switch"
rect metal1 6.75 27.565 8.0 27.795
rect metal1 7.21 26.0 7.53 27.795
via1 7.37 26.2
via1 6.585 34.0
via1 8.165 34.0
rect metal2 6.425 33.84 8.325 34.16
via1 7.375 30.0
rect metal2 7.215 29.215 7.535 30.16
via2 7.375 29.4
rect metal3 7.225 23.2 7.525 29.4
via2 7.375 23.2

# Wire the PMOS mirror: fingers 1 to 8 run ABBAABBA between a dummy at each end
puts "bias_mirror: wiring the PMOS mirror"
rect metal1 10.29 36.205 32.86 36.435
rect metal1 10.29 27.565 32.86 27.795
rect metal1 10.01 36.0 10.29 36.435
rect metal1 10.01 27.565 10.29 28.0
rect metal1 32.86 36.0 33.14 36.435
rect metal1 32.86 27.565 33.14 28.0
foreach k {0 1 5 9 10} {via1 [expr {10.125 + 2.29 * $k}] 34.6}
rect metal2 9.965 34.44 33.185 34.76
foreach k {3 7} {via1 [expr {10.125 + 2.29 * $k}] 32.0}
rect metal2 16.835 31.84 26.315 32.16
foreach k {2 4 6 8} {via1 [expr {10.125 + 2.29 * $k}] 29.4}
rect metal2 9.395 29.24 28.605 29.56
ring_tie 9.555 29.4
rect locali 8.7 31.8 9.55 32.2
rect nwell 8.9 26.905 9.4 37.095
via2 11.3 34.6
rect metal3 11.15 24.7 11.45 34.6
via2 11.3 24.7
via2 19.0 32.0
rect metal3 18.85 25.45 19.15 32.0
via2 19.0 25.45

# Run the lanes between the PMOS row and the NMOS rows
puts "bias_mirror: wiring the upper lanes"
rect metal2 7.21 26.0 16.585 26.4
rect metal2 3.84 25.25 19.185 25.65
rect metal2 8.915 24.5 11.485 24.9
rect metal2 3.815 23.0 15.185 23.4

# Wire MRC as a diode with its dummies
# Each dummy's gate goes to the net on both its sides, as LVS drops a dummy only when gate, drain
# and source share one net.
puts "bias_mirror: wiring the replica cascode and its copy"
rect metal1 3.665 15.91 3.895 16.3
rect metal1 4.145 20.3 4.375 20.69
rect metal1 5.105 15.91 5.335 16.3
via1 3.78 19.0
via1 4.26 19.0
rect metal2 3.62 18.84 4.42 19.16
rect metal2 3.815 18.84 4.185 19.785
via2 4.0 19.6
rect metal3 3.85 19.6 4.15 23.2
via2 4.0 23.2
via1 4.74 17.6
via1 5.22 17.6
rect metal2 4.58 17.44 5.38 17.76
rect metal2 4.815 16.815 5.185 17.76
via2 5.0 17.0
rect metal3 4.85 10.55 5.15 17.0

# Wire MN_CC with its dummies
rect metal1 7.765 15.91 7.995 16.3
rect metal1 9.205 15.91 9.435 16.3
rect metal1 8.455 20.46 8.745 23.36
via1 8.6 23.2
via1 7.88 17.6
via1 8.36 17.6
rect metal2 7.72 17.44 8.52 17.76
rect metal2 7.915 16.815 8.285 17.76
via2 8.1 17.0
rect metal3 7.95 10.55 8.25 17.0
via1 8.84 19.0
via1 9.32 19.0
rect metal2 8.68 18.84 9.48 19.16
rect metal2 8.915 18.84 9.285 19.785
via2 9.1 19.6
rect metal3 8.95 19.6 9.25 24.7
via2 9.1 24.7

# Wire MF, gates strapped at both ends
puts "bias_mirror: wiring the VBIAS follower"
rect metal1 10.5 20.96 13.465 21.19
rect metal1 10.5 15.41 12.985 15.64
rect metal1 10.5 15.41 10.8 21.19
rect metal1 12.25 20.96 12.55 23.36
via1 12.4 23.2
foreach x {11.64 12.6 13.56} {via1 $x 16.6}
rect metal2 11.48 16.44 13.72 16.76
rect metal2 11.715 15.815 12.085 16.76
via2 11.9 16.0
rect metal3 11.75 12.22 12.05 16.0
via2 11.9 12.22
foreach x {12.12 13.08} {via1 $x 20.0}
rect metal2 11.96 19.84 13.485 20.16
via2 13.3 20.0
rect metal3 13.15 20.0 13.45 29.4
via2 13.3 29.4

# Tie the middle row's guard rings to the lower row's
rect locali 3.2 12.7 3.5 15.5
rect locali 7.3 12.7 7.6 15.5
rect locali 11.8 11.7 12.1 15.0

# Wire MR and MN_C, each with a grounded dummy at both ends
puts "bias_mirror: wiring the replica and its copy"
foreach x0 {4.5 8.6} {
    rect metal1 [expr {$x0 - 1.075}] 7.51 [expr {$x0 - 0.845}] 7.9
    rect metal1 [expr {$x0 + 0.845}] 11.9 [expr {$x0 + 1.075}] 12.29
    via1 [expr {$x0 - 0.24}] 12.22
    via1 [expr {$x0 + 0.24}] 7.58
    foreach k {-0.96 -0.48 0.48 0.96} {via1 [expr {$x0 + $k}] 9.25}
    via1 $x0 10.55
}
rect metal2 4.34 10.39 5.185 10.71
via2 5.0 10.55
rect metal2 7.915 10.39 8.76 10.71
via2 8.1 10.55

# Wire MD as a diode
rect metal1 12.265 10.9 12.495 11.29
rect metal1 12.455 8.42 12.745 8.74
rect metal1 12.455 11.06 12.745 12.38
via1 12.6 12.22
via1 12.82 9.25

# Join the sources and guard rings of the lower row
rect metal2 2.09 9.09 13.6 9.41
foreach x {2.97 6.03 7.07 10.13 11.81 13.39} {ring_tie $x 9.25}
via1 2.25 9.25
rect metal1 2.09 0.24 2.41 9.41
via1 2.25 0.4

# Join the VBIAS gate straps
rect metal2 4.1 12.06 17.285 12.38
rect metal2 4.58 7.42 9.0 7.74
via1 6.55 12.22
via1 6.55 7.58
rect metal1 6.42 7.42 6.68 12.38

# Wire the power-down switches
puts "bias_mirror: wiring the power-down switches"
rect metal1 9.375 4.805 10.625 5.035
rect metal1 9.85 4.805 10.15 6.46
via1 10.0 6.3
rect metal1 9.095 2.49 9.325 3.645
via1 9.21 2.65
rect metal1 9.885 0.24 10.115 3.645
via1 10.0 0.4
square mcon 10.0 3.17 0.17
rect metal1 10.675 1.74 10.905 3.645
via1 10.79 1.9
rect metal1 12.85 4.805 13.15 6.46
via1 13.0 6.3
rect metal1 12.49 0.24 12.72 3.645
via1 12.605 0.4
square mcon 12.605 3.17 0.17
rect metal1 13.28 0.99 13.51 3.645
via1 13.395 1.15

# Run the lower lanes and the trunks beside the capacitor
puts "bias_mirror: wiring the lower lanes and trunks"
rect metal1 0.84 0.24 1.16 1.5
via1 1.0 0.4
rect metal2 0.84 0.24 39.485 0.56

# Reach the bottom plate inside its own margin, as unrelated metal3 must keep 1.34 um from the MIM
rect metal2 39.115 0.24 39.485 1.685
via2 39.3 1.5
rect metal2 13.235 0.99 15.885 1.31
rect metal2 10.63 1.74 17.285 2.06
rect metal2 9.05 2.49 15.185 2.81
rect metal2 9.84 6.14 16.585 6.46
via2 15.0 2.65
via2 15.0 23.2
rect metal3 14.85 2.65 15.15 23.2
via2 15.7 1.15
via2 15.7 25.45
rect metal3 15.55 1.15 15.85 25.45
via2 16.4 6.3
via2 16.4 26.2
rect metal3 16.25 6.3 16.55 26.2
via2 17.1 1.9
via2 17.1 12.22
rect metal3 16.95 1.9 17.25 12.22
via3 15.0 11.0
rect metal4 14.81 10.81 19.3 11.19

# Label the ports
puts "bias_mirror: labelling the ports"
pin IREF metal2 6.425 33.84 8.325 34.16
pin VBIAS metal2 13.8 12.06 14.6 12.38
pin VCAS metal2 13.6 23.0 14.4 23.4
pin VB_SF metal2 10.0 25.25 11.0 25.65
pin PD metal2 14.0 26.0 15.0 26.4
pin VDD metal2 15.0 29.24 16.0 29.56
pin VSS metal2 4.0 0.24 5.0 0.56

# Save the cell and the generated devices beside it
select top cell
writeall force
puts "bias_mirror: saved"
quit -noprompt

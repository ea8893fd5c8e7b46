# Follower layout

drc off
snap internal
cellname rename (UNNAMED) follower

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

# Run a column of metal1 to metal2 cuts along a source or drain strip
proc via1_column {x y0 y1} {
    rect metal1 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect metal2 [expr {$x - 0.16}] [expr {$y0 - 0.03}] [expr {$x + 0.16}] [expr {$y1 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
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
puts "follower: placing devices"
place r_deg sky130_fd_pr__res_high_po_0p69 18.6 18.6 w 0.69 l 31 nx 25
place m_sk sky130_fd_pr__nfet_01v8 18.6 40.2 w 4 l 1 nf 27 botc 0
place m_sf sky130_fd_pr__nfet_01v8_lvt 18.6 47.0 w 5 l 0.15 nf 12
place ms_sink sky130_fd_pr__nfet_01v8 26.0 45.0 w 1 l 0.5 nf 1 botc 0

# Join the 25 units of R_DEG at both ends
puts "follower: wiring R_DEG"
rect metal1 1.07 35.5 33.55 36.15
rect metal1 4.265 1.05 37.6 1.7
rect locali 4.4 0.5 4.7 1.05
rect locali 3.6 36.75 3.9 37.6

# Wire M_SK: fingers 1 to 25 active, finger 0 a dummy on SINK_SOURCE and finger 26 one on OUT
# Each dummy's gate goes to the net on both its sides, as LVS drops a dummy only when gate, drain
# and source share one net.
puts "follower: wiring the current sink"
foreach k {0 1 3 5 7 9 11 13 15 17 19 21 23 25} {
    set x [expr {18.6 + ($k - 13.5) * 1.29}]
    rect metal1 [expr {$x - 0.115}] 35.5 [expr {$x + 0.115}] 38.045
}
foreach k {2 4 6 8 10 12 14 16 18 20 22 24 26 27} {
    via1_column [expr {18.6 + ($k - 13.5) * 1.29}] 39.9 41.1
}
rect metal2 0.94 39.8 36.26 41.2
rect metal1 2.64 42.205 34.56 42.6
rect metal1 1.07 42.045 1.35 42.435
rect metal1 35.85 42.045 36.13 42.435
via1 3.0 42.4
rect metal2 2.7 42.24 3.6 42.56

# Strap every finger of M_SF at both ends with poly, contacts, local interconnect and metal1
puts "follower: strapping the gate of M_SF"
foreach y {49.775 44.225} {
    rect poly 15.795 [expr {$y - 0.185}] 21.405 [expr {$y + 0.165}]
    rect locali 15.795 [expr {$y - 0.085}] 21.405 [expr {$y + 0.085}]
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {15.96 + 0.48 * $k}]
        square polycont $x $y 0.17
        square mcon $x $y 0.17
    }
    rect metal1 14.55 [expr {$y - 0.115}] 22.65 [expr {$y + 0.115}]
}
rect metal1 14.55 44.11 14.85 49.89
rect metal1 22.35 44.11 22.65 49.89

# Wire the drain and source strips of M_SF
for {set k 0} {$k <= 12} {incr k 2} {via1_column [expr {15.72 + 0.48 * $k}] 47.6 48.9}
for {set k 1} {$k <= 11} {incr k 2} {via1_column [expr {15.72 + 0.48 * $k}] 45.1 46.4}
rect metal2 12.5 47.5 21.8 49.0
rect metal2 15.45 45.0 21.75 46.5

# Join OUT of both transistors on metal3
puts "follower: wiring OUT and DRAIN on upper metal"
rect metal2 15.555 45.155 21.645 46.345
rect via2 15.6 45.2 21.6 46.3
rect via2 15.6 40.0 21.6 41.0
rect metal3 15.5 39.8 21.7 46.5

# Lift DRAIN from the top strap to metal4
rect metal1 18.45 49.66 18.75 51.0
via1 18.6 50.8
rect metal2 18.415 50.64 18.785 51.485
via2 18.6 51.3
rect metal3 18.415 51.115 18.785 52.09
via3 18.6 51.9
rect metal4 17.6 51.6 19.6 52.6

# Wire MS_SINK
puts "follower: wiring the power-down switch"
rect metal1 26.28 42.205 26.51 44.345
rect metal1 25.49 43.72 25.72 44.345
square mcon 25.605 43.87 0.17
via1 25.605 44.845
rect metal2 25.445 44.685 37.56 45.005
rect metal1 25.85 45.505 26.15 46.7
via1 26.0 46.5
rect metal2 25.7 46.3 26.6 46.7

# Tie the guard rings to VSS
rect locali 15.2 42.8 15.5 43.75
rect locali 25.2 42.8 25.5 43.9
square mcon 36.585 40.5 0.17
rect metal1 36.44 40.38 37.6 40.62
rect metal1 37.2 1.05 37.6 45.005
via1 37.4 44.845

# Label the ports
puts "follower: labelling the ports"
pin DRAIN metal4 17.6 51.6 19.6 52.6
pin OUT metal3 16.0 42.0 21.0 43.5
pin VB_SF metal2 2.7 42.24 3.6 42.56
pin PD metal2 25.7 46.3 26.6 46.7
pin VDD metal2 12.5 47.5 13.5 49.0
pin VSS metal1 5.0 1.05 6.0 1.7

# Save the cell and the generated devices beside it
select top cell
writeall force
puts "follower: saved"
quit -noprompt

# ESD diode layout

drc off
snap internal
cellname rename (UNNAMED) esd_rf

# Size of Magic's internal unit, in um
set unit 0.005

# Paint one rectangle, in um
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Run a column of metal1 to metal2 cuts along a diode stripe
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

# Set the cell width, the column of both diodes and the centres of D_N and D_P
set width 11.0
set xc 5.5
set yn 7.81
set yp 20.38
set top [expr {$yp + 9.1}]
set stripes {-3.25 -1.95 -0.65 0.65 1.95 3.25}

# Place the diodes, six stripes of 0.45 x 10 um each
# Contact only the side strips of the tap rings. The generator's contacted top and bottom rows
# overlap where neighbouring stripes share a ring, and break the mcon and metal1 spacing rules.
puts "esd_rf: placing devices"
set strips {viagl 100 viagr 100}
place d_n sky130_fd_pr__diode_pw2nd_05v5 $xc $yn w 0.45 l 10 nx 6 doverlap 1 {*}$strips
place d_p sky130_fd_pr__diode_pd2nw_05v5 $xc $yp w 0.45 l 10 nx 6 doverlap 1 {*}$strips

# Join the tap strips of each ring at both ends on metal1
foreach yc [list $yn $yp] {
    rect metal1 [expr {$xc - 4.015}] [expr {$yc - 5.55}] [expr {$xc + 4.015}] [expr {$yc - 5.3}]
    rect metal1 [expr {$xc - 4.015}] [expr {$yc + 5.3}] [expr {$xc + 4.015}] [expr {$yc + 5.55}]
}

# Lay the VSS rail along the bottom edge on metal1 and metal2
puts "esd_rf: wiring VSS"
rect metal1 0 0 $width 2.4
rect metal2 0 0 $width 2.5
rect via1 0.3 0.3 [expr {$width - 0.3}] 2.1

# Join the tap ring of D_N to the sides of the guard ring of D_P
rect metal1 [expr {$xc - 4.705}] [expr {$yn + 5.3}] [expr {$xc + 4.705}] [expr {$yp - 6.03}]

# Lift the tap ring of D_P to a metal2 strap up to the VDD rail along the top edge
puts "esd_rf: wiring VDD"
rect metal1 [expr {$xc - 4.015}] [expr {$yp + 5.3}] [expr {$xc + 4.015}] [expr {$yp + 5.72}]
rect via1 [expr {$xc - 3.8}] [expr {$yp + 5.385}] [expr {$xc + 3.8}] [expr {$yp + 5.645}]
rect metal2 [expr {$xc - 3.9}] [expr {$yp + 5.33}] [expr {$xc + 3.9}] [expr {$yp + 6.7}]
rect metal1 0 [expr {$yp + 6.6}] $width $top
rect metal2 0 [expr {$yp + 6.6}] $width $top
rect via1 0.3 [expr {$yp + 6.9}] [expr {$width - 0.3}] [expr {$top - 0.3}]

# Strap the stripes of both diodes on metal2, and join them on a metal3 plate that reaches both sides
puts "esd_rf: wiring RFIN"
foreach yc [list $yn $yp] {
    foreach dx $stripes {via1_column [expr {$xc + $dx}] [expr {$yc - 4.9}] [expr {$yc + 4.9}]}
    rect metal2 [expr {$xc - 3.45}] [expr {$yc - 4.95}] [expr {$xc + 3.45}] [expr {$yc + 4.95}]
    rect via2 [expr {$xc - 3.3}] [expr {$yc - 4.8}] [expr {$xc + 3.3}] [expr {$yc + 4.8}]
}
rect metal3 0 [expr {$yn - 4.95}] $width [expr {$yp + 4.95}]

# Label the ports
puts "esd_rf: labelling the ports"
pin RFIN metal3 0 [expr {($yn + $yp) / 2 - 2}] $width [expr {($yn + $yp) / 2 + 2}]
pin VDD metal2 0 [expr {$top - 2}] $width $top
pin VSS metal2 0 0 $width 2

# Save the cell and the generated devices beside it
select top cell
writeall force
puts "esd_rf: saved"
quit -noprompt

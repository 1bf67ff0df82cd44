# lna_core layout

# Work in build/gds, because gds write takes only the cell name
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build gds]
cd [file join $root build gds]
load lna_core

# Draw with the shared procedures
source [file join $root layout draw.tcl]

# Read finger positions of the kit's MOS generator
set pitch 0.51
proc strip_x {x0 i} { return [expr {$x0 + 0.05 + $::pitch * $i}] }

# Tie alternate strips to a Metal3 bus on the lower or upper part of the fingers
proc bus {x0 y0 fingers parity part} {
    if {$part eq "lower"} {
        set cut [list 0.655 4.985]
        set sheet [list 0.6 5.035]
    } else {
        set cut [list 5.755 10.085]
        set sheet [list 5.705 10.2]
    }
    lassign $cut c1 c2
    lassign $sheet s1 s2
    for {set i $parity} {$i <= $fingers} {incr i 2} {
        set x [strip_x $x0 $i]
        rect metal1 [expr {$x - 0.03}] [expr {$y0 + $c1 - 0.1}] [expr {$x + 0.23}] [expr {$y0 + $c2 + 0.1}]
        rect via2 $x [expr {$y0 + $c1}] [expr {$x + 0.2}] [expr {$y0 + $c2}]
    }
    set x2 [expr {$x0 + $fingers * $::pitch + 0.3}]
    rect metal3 $x0 [expr {$y0 + $s1}] $x2 [expr {$y0 + $s2}]
    rect via3 [expr {$x0 + 0.1}] [expr {$y0 + $s1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y0 + $s2 - 0.1}]
}

# Join the gate contacts along one end of the fingers
proc gate_bar {x0 fingers y} {
    set last [expr {$x0 + $::pitch * ($fingers - 1)}]
    rect metal1 [expr {$x0 + 0.19}] [expr {$y + 0.04}] [expr {$last + 0.62}] [expr {$y + 0.25}]
    rect metal2 [expr {$x0 + 0.305}] $y [expr {$last + 0.505}] [expr {$y + 0.29}]
    rect via2 [expr {$x0 + 0.305}] $y [expr {$last + 0.505}] [expr {$y + 0.29}]
}

# Cover a dummy so that all its terminals sit on one net
proc dummy_sheet {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
}

# Size the devices as in the schematic
set w1 10.0
set w3 6.1
set half 22
set cascode 11
set y_m3 [expr {($w1 - $w3) / 2}]
set y_m2 14.0

# Place the input row about the axis: dummy, M1 half, dummies, M3, dummies, M1 half, dummy
set x_m3 -0.405
set x_d6 0.705
set x_d10 1.815
set x_m1b 2.925
set x_end 14.745
set width1 [expr {$half * $pitch + 0.3}]
set x_m1a [expr {-$x_m1b - $width1}]
place sg13_lv_nmos m3 $x_m3 $y_m3 w $w3 l 0.13 nf 1
foreach side {-1 1} name {a b} {
    place sg13_lv_nmos dummy_m3$name [expr {$side > 0 ? $x_d6 : -$x_d6 - 0.81}] $y_m3 w $w3 l 0.13 nf 1
    place sg13_lv_nmos dummy_in$name [expr {$side > 0 ? $x_d10 : -$x_d10 - 0.81}] 0 w $w1 l 0.13 nf 1
    place sg13_lv_nmos m1$name [expr {$side > 0 ? $x_m1b : $x_m1a}] 0 w $w1 l 0.13 nf $half \
        viasrc -45 viadrn +45
    place sg13_lv_nmos dummy_out$name [expr {$side > 0 ? $x_end : -$x_end - 0.81}] 0 w $w1 l 0.13 nf 1
}

# Place the cascode halves over the M1 halves
# Their contacts cover only the middle fifth of each finger, so the drain
# and cascode strips run side by side over 2 um instead of 10 um.
set width2 [expr {$cascode * $pitch + 0.3}]
set x_m2b [expr {$x_m1b + ($width1 - $width2) / 2}]
set x_m2a [expr {-$x_m2b - $width2}]
place sg13_lv_nmos m2a $x_m2a $y_m2 w $w1 l 0.13 nf $cascode viasrc -45 viadrn +45 diffcov 20
place sg13_lv_nmos m2b $x_m2b $y_m2 w $w1 l 0.13 nf $cascode viasrc +45 viadrn -45 diffcov 20

# Place the capacitors and the gate bias resistor
# The kit's MIM generator stops at 30 um a side, so C1 raises its wmax and
# lmax. The rule deck allows a MIM of up to 5625 um2.
set c1 [expr {44.0 + 1.2}]
set c4 [expr {25.6 + 1.2}]
set c3 [expr {16.8 + 1.2}]
set c2 [expr {25.8 + 1.2}]
set y_c1 [expr {-9.0 - $c1}]
set y_c3 29.0
set y_c4 [expr {$y_c3 + $c3 + 2.0}]
place cap_cmim c1 [expr {-$c1 / 2}] $y_c1 w 44 l 44 wmax 44 lmax 44
place cap_cmim c4 [expr {-$c4 / 2}] $y_c4 w 25.6 l 25.6
place cap_cmim c3 [expr {-$c3 / 2}] $y_c3 w 16.8 l 16.8
place cap_cmim c2 [expr {-$c1 / 2 - 4.0 - $c2}] [expr {-9.0 - $c2}] w 25.8 l 25.8
place rppd r1 [expr {-$c1 / 2 - 2.2}] -26.5 w 0.5 l 15.5 bar 0 guard 0

# Draw the guard ring around both rows and tie it to vss
set ring_x 16.2
set ring_bottom -2.0
set ring_top 25.8
set outer_x [expr {$ring_x + 0.6}]
set outer_bottom [expr {$ring_bottom - 0.6}]
set outer_top [expr {$ring_top + 0.6}]
foreach side [list \
        [list -$outer_x $outer_bottom $outer_x $ring_bottom] \
        [list -$outer_x $ring_top $outer_x $outer_top] \
        [list -$outer_x $outer_bottom -$ring_x $outer_top] \
        [list $ring_x $outer_bottom $outer_x $outer_top]] {
    lassign $side x1 y1 x2 y2
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# Tie the dummies to the ring
foreach side {-1 1} {
    dummy_sheet [expr {$side * $x_end}] 0 [expr {$side * ($x_end + 0.81)}] [expr {$w1 + 0.74}]
    rect metal1 [expr {$side * ($x_end + 0.81)}] 4.0 [expr {$side * $ring_x}] 6.0
    dummy_sheet [expr {$side * ($x_d10 + 0.81)}] 0 [expr {$side * $x_d6}] [expr {$w1 + 0.74}]
    rect metal1 [expr {$side * ($x_d10 + 0.81)}] $ring_bottom [expr {$side * $x_d10}] 0
}

# Tie the M3 source to the dummy sheet
rect metal1 -$x_d6 4.5 [expr {$x_m3 + 0.28}] 5.5

# Join the M3 gate and drain at both ends of the finger
foreach y [list $y_m3 [expr {$y_m3 + $w3 + 0.44}]] {
    rect metal1 [expr {$x_m3 + 0.19}] [expr {$y + 0.045}] [expr {$x_m3 + 0.79}] [expr {$y + 0.255}]
    rect metal2 [expr {$x_m3 + 0.305}] [expr {$y + 0.005}] [expr {$x_m3 + 0.76}] [expr {$y + 0.295}]
}
rect metal1 [expr {$x_m3 + 0.53}] [expr {$y_m3 + 0.045}] [expr {$x_m3 + 0.79}] [expr {$y_m3 + $w3 + 0.695}]
rect metal2 [expr {$x_m3 + 0.56}] -7.6 [expr {$x_m3 + 0.76}] [expr {$y_m3 + $w3 + 0.735}]

# Feed the M1 gates from both ends
foreach x0 [list $x_m1a $x_m1b] {
    gate_bar $x0 $half 0.005
    gate_bar $x0 $half [expr {$w1 + 0.445}]
}
rect metal3 -15.6 -1.2 15.6 0.295
foreach side {-1 1} {
    rect metal3 [expr {$side * 15.6}] -1.2 [expr {$side * 14.9}] [expr {$w1 + 0.735}]
    rect metal3 [expr {$side * 15.6}] [expr {$w1 + 0.445}] [expr {$side * 3.23}] [expr {$w1 + 0.735}]
}

# Tie the M2 gates to vdd
foreach x0 [list $x_m2a $x_m2b] {
    gate_bar $x0 $cascode [expr {$y_m2 + 0.005}]
    gate_bar $x0 $cascode [expr {$y_m2 + $w1 + 0.445}]
}
foreach side {-1 1} {
    rect metal3 [expr {$side * 13.0}] [expr {$y_m2 - 0.4}] [expr {$side * 6.035}] [expr {$y_m2 + 0.295}]
    rect metal3 [expr {$side * 13.0}] [expr {$y_m2 - 0.4}] [expr {$side * 12.2}] [expr {$y_m2 + $w1 + 1.2}]
}
rect metal3 -20.0 [expr {$y_m2 + $w1 + 0.445}] 13.0 [expr {$y_m2 + $w1 + 1.2}]

# Spread the source, cascode and drain sheets on Metal4
foreach x0 [list $x_m1a $x_m1b] {
    rect metal4 $x0 -6.0 [expr {$x0 + $width1}] 5.035
    rect metal4 $x0 5.705 [expr {$x0 + $width1}] 10.2
}
rect metal4 $x_m1a -6.0 [expr {$x_m1b + $width1}] -3.0
foreach x0 [list $x_m2a $x_m2b] {
    rect metal4 $x0 5.705 [expr {$x0 + $width2}] [expr {$y_m2 + 5.035}]
}
rect metal4 $x_m2a 11.2 [expr {$x_m2b + $width2}] 13.2
rect metal4 $x_m2a [expr {$y_m2 + 5.705}] [expr {$x_m2b + $width2}] [expr {$y_m2 + 10.2}]
rect metal4 -3.0 [expr {$y_m2 + 5.705}] 3.0 [expr {$y_c3 - 1.0}]

# Collect the source and drain strips
foreach x0 [list $x_m1a $x_m1b] {
    bus $x0 0 $half 0 lower
    bus $x0 0 $half 1 upper
}
bus $x_m2a $y_m2 $cascode 0 lower
bus $x_m2a $y_m2 $cascode 1 upper
bus $x_m2b $y_m2 $cascode 1 lower
bus $x_m2b $y_m2 $cascode 0 upper

# Bring sense from the C1 bottom plate up both sides of the axis
stack -3.5 -9.2 3.5 -8.4 3 5
foreach side {-1 1} {
    rect metal3 [expr {$side * 3.5}] -9.2 [expr {$side * 2.5}] -1.2
}

# Take the drain up the axis to the C3 and C4 top plates
stack -3.0 [expr {$y_c3 - 2.4}] 3.0 [expr {$y_c3 - 0.6}] 4 6
rect metal6 -3.0 [expr {$y_c3 - 2.4}] 3.0 [expr {$y_c4 + 1.5}]

# Tie the C3 bottom plate to the ring on both sides
foreach side {-1 1} {
    set x1 [expr {$side * 7.0}]
    set x2 [expr {$side * 8.0}]
    stack [expr {min($x1, $x2)}] $ring_top [expr {max($x1, $x2)}] [expr {$ring_top + 0.6}] 1 5
    rect metal5 $x1 $ring_top $x2 [expr {$y_c3 + 0.5}]
}

# Route ib to R1 and the C2 top plate, and sense to R1 through the C1 bottom plate
set x_r1 [expr {-$c1 / 2 - 2.2}]
rect metal2 -29.0 -7.6 [expr {$x_m3 + 0.76}] -7.2
rect metal2 [expr {$x_r1 - 0.1}] -10.515 [expr {$x_r1 + 0.5}] -7.2
stack -29.0 -8.4 -27.0 -6.4 2 6
rect metal6 -29.0 -10.5 -27.0 -6.4
stack [expr {$x_r1 - 0.1}] -26.6 [expr {$x_r1 + 0.6}] -25.9 2 5
rect metal5 [expr {$x_r1 - 0.1}] -26.6 -22.0 -25.9

# Tie the C2 bottom plate to the ring
stack [expr {-$ring_x - 0.6}] [expr {$ring_bottom - 0.6}] -$ring_x $ring_bottom 1 5
rect metal5 -35.0 -9.5 -33.0 $ring_bottom
rect metal5 -35.0 [expr {$ring_bottom - 0.6}] -$ring_x $ring_bottom

# Label the ports on metal
rect metal5 -2.0 [expr {$y_c4 + $c4 - 1.0}] 2.0 [expr {$y_c4 + $c4 + 2.0}]
tag gate_in metal6 0 [expr {$y_c1 + $c1 / 2}]
tag sense metal3 0 -0.5
tag src metal4 -8.0 -4.5
tag drain metal4 0 [expr {$y_m2 + 11.5}]
tag rfout metal5 0 [expr {$y_c4 + $c4 + 1.0}]
tag ib metal2 -10.0 -7.4
tag vdd metal3 -19.0 [expr {$y_m2 + $w1 + 0.8}]
tag vss metal1 [expr {-$ring_x - 0.3}] 10.0

select top cell
gds write lna_core
quit -noprompt

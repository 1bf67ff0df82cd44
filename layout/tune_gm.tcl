# tune_gm layout

# Work in build/gds, because gds write takes only the cell name
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build gds]
cd [file join $root build gds]
load tune_gm

# Draw with the shared procedures
source [file join $root layout draw.tcl]

# Read strip and gate positions of the kit's MOS generator
proc pitch {l} { return [expr {$l + 0.38}] }
proc strip {type x0 l i} {
    set offset [expr {$type eq "p" ? 0.36 : 0.05}]
    return [expr {$x0 + $offset + [pitch $l] * $i}]
}
proc gate {type x0 l j} {
    set offset [expr {$type eq "p" ? 0.65 : 0.34}]
    return [expr {$x0 + $offset + $l / 2.0 + [pitch $l] * $j}]
}
proc width {type l nf} {
    return [expr {$nf * [pitch $l] + ($type eq "p" ? 0.92 : 0.3)}]
}

# Join the gate contacts along one end of the fingers
proc gate_bar {type x0 l nf y {join 1}} {
    set first [gate $type $x0 $l 0]
    set last [gate $type $x0 $l [expr {$nf - 1}]]
    set half1 [expr {max($l / 2.0 - 0.06, 0.215)}]
    set half2 [expr {max($l / 2.0 - 0.11, 0.1)}]
    rect metal1 [expr {$first - $half1}] [expr {$y + 0.04}] [expr {$last + $half1}] [expr {$y + 0.25}]
    if {$join} {
        rect metal2 [expr {$first - $half2}] $y [expr {$last + $half2}] [expr {$y + 0.29}]
    }
}

# Tie alternate strips of a radio-frequency device to a Metal3 sheet
proc sheet {x0 y0 nf parity y1 y2 {x2 ""}} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [strip n $x0 0.13 $i]
        rect via2 $x [expr {$y0 + $y1}] [expr {$x + 0.2}] [expr {$y0 + $y2}]
    }
    if {$x2 eq ""} { set x2 [expr {$x0 + [width n 0.13 $nf]}] }
    rect metal3 $x0 [expr {$y0 + $y1 - 0.05}] $x2 [expr {$y0 + $y2 + 0.05}]
}

# Cover a dummy so that all its terminals sit on one net
proc dummy_sheet {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
}

# Run a strip down on Metal2 to a Metal3 track or a via stack
proc drop {x y_from y_to {top 3}} {
    rect metal2 $x $y_to [expr {$x + 0.2}] $y_from
    if {$top == 1} {
        rect via1 $x [expr {$y_to - 0.15}] [expr {$x + 0.2}] [expr {$y_to + 0.15}]
        return
    }
    rect via2 $x [expr {$y_to - 0.15}] [expr {$x + 0.2}] [expr {$y_to + 0.15}]
    if {$top >= 4} {
        rect metal3 [expr {$x - 0.15}] [expr {$y_to - 0.2}] [expr {$x + 0.35}] [expr {$y_to + 0.2}]
        rect via3 [expr {$x - 0.1}] [expr {$y_to - 0.15}] [expr {$x + 0.3}] [expr {$y_to + 0.15}]
        rect metal4 [expr {$x - 0.15}] [expr {$y_to - 0.2}] [expr {$x + 0.35}] [expr {$y_to + 0.2}]
    }
}

# Raise a gate contact on Metal2 to a Metal3 track
proc riser {x y_from y_to} {
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] [expr {$y_to + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y_to - 0.15}] [expr {$x + 0.1}] [expr {$y_to + 0.15}]
}

proc track {x1 x2 y} { rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }

# Run Metal4 between two tracks with a cut at each end
proc column {x1 x2 y1 y2} {
    rect metal4 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
    foreach y [list $y1 $y2] {
        rect via3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# Draw a guard ring of the given diffusion and contact
proc ring {diff cut x1 y1 x2 y2} {
    set w 0.6
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
            [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] \
            [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect metal1 $a $b $c $d
        rect $cut [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
}

# Rows and tracks
set track_stp -0.75
set track_stn -1.35
set track_ib -1.95
set track_gate_p -2.55
set track_fast -3.15
set track_fast_n -3.75
set small_top -4.3
set track_sst -9.6
set track_vtune_p -10.2
set track_gate_p_low -10.8
set track_vtune_n -11.4
set track_gate_n -12.0
set ring_n {-18.1 -20.6 18.1 7.2}
set ring_p {-13.6 -33.0 9.2 -22.4}
set track_pb -23.6
set track_pa -24.2
set track_fast_p -24.8
set pmos_top -25.35
set stub_p -30.6

# Place the common-gate pair as one strip of eight fingers, A B B A A B B A
# The four source strips are all inner ones, shared by two fingers, and the
# drains take the two end strips. The A fingers keep only their lower gate
# contacts and the B fingers only their upper ones, because neighbouring
# contacts of the two gates would sit 0.08 um apart on Metal1 (M1.b).
set w_rf 5.0
set pitch_rf 0.51
set x_pair -2.19
set fingers_a {0 3 4 7}
set fingers_b {1 2 5 6}
place sg13_lv_nmos m1pair $x_pair 0 w $w_rf l 0.13 nf 8 viasrc -45 viadrn 45

# Erase the unused gate contacts of the pair
select cell m1pair
edit
foreach {fingers y} [list $fingers_a [expr {$w_rf + 0.44}] $fingers_b 0.0] {
    foreach j $fingers {
        set x [gate n $x_pair 0.13 $j]
        box [um [expr {$x - 0.22}]] [um $y] [um [expr {$x + 0.22}]] [um [expr {$y + 0.3}]]
        erase m2
        erase via1
        erase m1
        erase pc
        box [um [expr {$x - 0.15}]] [um $y] [um [expr {$x + 0.15}]] [um [expr {$y + 0.3}]]
        paint poly
    }
}
select top cell
edit

# Place the pair's dummies
set x_dummy [expr {$x_pair - 1.11}]
place sg13_lv_nmos dummy_pl $x_dummy 0 w $w_rf l 0.13 nf 1
place sg13_lv_nmos dummy_pr [expr {-$x_dummy - 0.81}] 0 w $w_rf l 0.13 nf 1

# Place the common-source device and its cascode
set x_m8c 4.5
set x_m8 8.46
place sg13_lv_nmos m8c $x_m8c 0 w 4 l 0.13 nf 6 viasrc 45 viadrn -45
place sg13_lv_nmos m8 $x_m8 0 w $w_rf l 0.13 nf 12 viasrc -45 viadrn 45

# Place the small devices with their gates on top, aligned at the top
# The left group holds the mirrors, the diodes sit on the axis under the pair,
# and the right group holds the vtune switches and the inverter.
proc small {type name x0 w l nf top} {
    set height [expr {$w + ($type eq "p" ? 0.675 : 0.545)}]
    set y0 [expr {$top - $height}]
    place sg13_lv_${type}mos $name $x0 $y0 w $w l $l nf $nf botc 0
    return $y0
}
set small_devices {
    m11 -10.19 4 1 1   m12 -7.91 4 1 1   m6 -5.63 4 0.5 1   m6b -3.85 4 0.5 1
    dummy_dl -2.07 0.8 0.13 1   md1 -0.96 0.8 0.13 1   md2 0.15 0.8 0.13 1   dummy_dr 1.26 0.8 0.13 1
    m5 4.6 2 0.13 1   m15 5.71 1 0.13 1   m7 7.12 2 0.13 1   m16 8.23 1 0.13 1
}
foreach {name x0 w l nf} $small_devices {
    set y0 [small n $name $x0 $w $l $nf $small_top]
    set at($name) [list $x0 $y0 $w $l $nf]
}

# The generator's strip vias on a 0.5 um finger come too close to the gate
# contact (M2.b), so M18 has none and its strips leave on Metal1 below.
set y0 [expr {$small_top - 1.045}]
place sg13_lv_nmos m18 9.64 $y0 w 0.5 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0
set at(m18) [list 9.64 $y0 0.5 0.13 1]
foreach i {0 1} {
    set x [strip n 9.64 0.13 $i]
    rect metal1 [expr {$x - 0.03}] [expr {$y0 - 0.55}] [expr {$x + 0.23}] [expr {$y0 + 0.5}]
    rect via1 $x [expr {$y0 - 0.5}] [expr {$x + 0.2}] [expr {$y0 - 0.2}]
}

# Place the PMOS mirrors and the inverter's PMOS
set pmos_devices {
    m13 -12.0 4 1 2   mpf -8.32 3.415 1 3   mpa -2.66 4 1 2   mpb 1.02 4 1 2   m17 5.6 1 0.13 1
}
foreach {name x0 w l nf} $pmos_devices {
    set y0 [small p $name $x0 $w $l $nf $pmos_top]
    set at($name) [list $x0 $y0 $w $l $nf]
}

# Place the resistors
set x_r1 -6.5
set y_r1 3.6
# The kit's rules ask for a poly resistor of at least 0.5 um (Rppd.a, Rppd.e),
# so R1 is drawn 0.5 um long and 1.15 um wide, which keeps the kit model's
# 260 ohm a square plus 35 ohm um at each end at the 0.4 by 1 um value.
place rppd r1 $x_r1 $y_r1 w 1.15 l 0.5 bar 0 guard 0
set x_rq -12.0
set y_rq [expr {0.85 - 8.27}]
place rppd rq $x_rq $y_rq w 0.5 l 7.6 bar 0 guard 0
set x_rs 14.0
set y_rs [expr {$track_sst - 8.17}]
place rppd rs $x_rs $y_rs w 0.5 l 7.5 bar 0 guard 0
set filter_l 1.2
set x_r5 20.0
set y_r5 [expr {$track_vtune_p - 0.19}]
place rhigh r5 $x_r5 $y_r5 w 0.5 l $filter_l bar 0 guard 0
set x_r7 22.0
set y_r7 [expr {$track_vtune_n - 0.19}]
place rhigh r7 $x_r7 $y_r7 w 0.5 l $filter_l bar 0 guard 0

# Widen the Metal2 pads of the narrow resistors to the area rule
proc pads {x0 y0 l} {
    rect metal2 [expr {$x0 + 0.07}] [expr {$y0 - 0.05}] [expr {$x0 + 0.43}] [expr {$y0 + 0.375}]
    rect metal2 [expr {$x0 + 0.07}] [expr {$y0 + $l + 0.485}] [expr {$x0 + 0.43}] [expr {$y0 + $l + 0.91}]
}
pads $x_rq $y_rq 7.6
pads $x_rs $y_rs 7.5
pads $x_r5 $y_r5 $filter_l
pads $x_r7 $y_r7 $filter_l

# Place the capacitors
# The kit's MIM generator stops at 30 um a side, so CP and CN raise its wmax and lmax.
place cap_cmim c1 -16.0 9.0 w 12 l 12
place cap_cmim c6 2.8 9.0 w 12 l 12
place cap_cmim c4 24.0 -9.4 w 8.2 l 8.2
place cap_cmim cn -38.5 -74.7 w 36.5 l 36.5 wmax 40 lmax 40
place cap_cmim cp 0.8 -74.7 w 36.5 l 36.5 wmax 40 lmax 40

# Draw the guard rings
ring psd psc {*}$ring_n
lassign $ring_p x1 y1 x2 y2
rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
ring nsd nsc {*}$ring_p
set ring_n_bottom [expr {[lindex $ring_n 1] + 0.3}]
set ring_p_top [expr {[lindex $ring_p 3] - 0.3}]
set ring_p_bottom [expr {[lindex $ring_p 1] + 0.3}]

# Join the gate contacts of the radio-frequency row at both ends
gate_bar n $x_pair 0.13 1 0.005
gate_bar n [expr {$x_pair + 3 * $pitch_rf}] 0.13 2 0.005
gate_bar n [expr {$x_pair + 7 * $pitch_rf}] 0.13 1 0.005
gate_bar n [expr {$x_pair + 1 * $pitch_rf}] 0.13 2 [expr {$w_rf + 0.445}]
gate_bar n [expr {$x_pair + 5 * $pitch_rf}] 0.13 2 [expr {$w_rf + 0.445}]
foreach {x0 nf w} [list $x_m8c 6 4 $x_m8 12 $w_rf] {
    gate_bar n $x0 0.13 $nf 0.005
    gate_bar n $x0 0.13 $nf [expr {$w + 0.445}]
}

# Collect the pair's sources on top and its drains below
# The source sheet leaves upwards to C1 and C6.
sheet $x_pair 0 8 1 4.0 5.0
rect metal3 $x_r1 4.4 $x_pair 5.05
foreach i {0 2 4 6 8} {
    set x [strip n $x_pair 0.13 $i]
    rect via2 $x 1.9 [expr {$x + 0.2}] 2.9
}
set x_vdd1 [expr {[strip n $x_pair 0.13 2] - 0.15}]
set x_vdd2 [expr {[strip n $x_pair 0.13 6] + 0.35}]
foreach i {2 6} {
    set x [strip n $x_pair 0.13 $i]
    rect metal3 [expr {$x - 0.15}] 1.85 [expr {$x + 0.35}] 2.95
    rect via3 [expr {$x - 0.1}] 1.9 [expr {$x + 0.3}] 2.9
}

# Join the M1A drains and the cascode drain on pri
foreach i {0 4 8} {
    set x [strip n $x_pair 0.13 $i]
    rect metal3 [expr {$x - 0.15}] 0.55 [expr {$x + 0.35}] 2.95
}
rect metal3 [expr {$x_rq - 0.1}] 0.55 [expr {$x_m8c + [width n 0.13 6]}] 1.15

# Collect the cascode and common-source strips
sheet $x_m8c 0 6 1 1.6 2.6
sheet $x_m8c 0 6 0 3.2 4.0
rect metal3 $x_m8c 0.55 [expr {$x_m8c + [width n 0.13 6]}] 2.65
sheet $x_m8 0 12 0 1.9 2.9 [lindex $ring_n 2]
sheet $x_m8 0 12 1 4.0 5.0
rect metal3 7.5 3.4 8.9 5.05
stack 17.5 1.85 18.1 2.95 1 3

# Feed the A gates from the lower bars and the B gates from the upper bar
# The middle A bar meets the MD1 riser, which is stp as well.
drop [expr {[gate n $x_pair 0.13 0] - 0.1}] 0.2 $track_stp
drop [expr {[gate n $x_pair 0.13 7] - 0.1}] 0.2 $track_stp
set x [expr {[gate n $x_pair 0.13 3] - 0.1}]
rect metal2 -0.655 0.005 $x 0.295
foreach j {1 5} {
    set x [expr {[gate n $x_pair 0.13 $j] - 0.1}]
    rect via2 $x [expr {$w_rf + 0.445}] [expr {$x + 0.2}] [expr {$w_rf + 0.735}]
}
rect metal3 [expr {[gate n $x_pair 0.13 1] - 0.1}] [expr {$w_rf + 0.445}] 3.8 [expr {$w_rf + 0.945}]
rect via3 3.4 [expr {$w_rf + 0.495}] 3.8 [expr {$w_rf + 0.895}]
column 3.4 3.8 $track_stn $track_stn
rect metal4 3.4 $track_stn 3.8 [expr {$w_rf + 0.945}]
track [expr {$x_pair + 0.3}] 3.05 $track_stp
track -3.9 3.8 $track_stn

# Tie the pair's dummies to vss
dummy_sheet $x_dummy 0 [expr {$x_dummy + 0.81}] [expr {$w_rf + 0.74}]
dummy_sheet [expr {-$x_dummy - 0.81}] 0 [expr {-$x_dummy}] [expr {$w_rf + 0.74}]
rect metal1 [expr {$x_r1 + 0.02}] 3.645 $x_dummy 3.935
rect metal1 [lindex $ring_n 0] 3.645 [expr {$x_r1 + 0.5}] 3.935
drop [expr {-$x_dummy - 0.5}] 0.2 $ring_n_bottom 1

# Take the B drains to vdd below
column -0.4 0.4 $ring_p_top $ring_p_top
rect metal4 -0.4 $ring_p_top 0.4 2.95
rect metal4 $x_vdd1 1.85 $x_vdd2 2.95
stack -0.5 [expr {$ring_p_top - 0.3}] 0.5 [expr {$ring_p_top + 0.3}] 1 4

# Take the sources up to the C1 bottom plate and the C6 top plate
rect via3 -0.6 4.0 0.6 5.0
rect metal4 -0.6 4.0 0.6 15.5
stack -1.0 13.5 1.0 15.5 4 6
rect metal5 -2.9 13.5 1.0 15.5
rect metal6 -1.0 13.5 4.0 15.5

# Tie R1 to the source sheet
rect via2 [expr {$x_r1 + 0.15}] [expr {$y_r1 + 1.03}] [expr {$x_r1 + 1.0}] [expr {$y_r1 + 1.31}]

# Tie RQ to pri and to the vdd ring
rect via2 [expr {$x_rq + 0.15}] [expr {$y_rq + 8.13}] [expr {$x_rq + 0.35}] [expr {$y_rq + 8.41}]
rect metal3 [expr {$x_rq + 0.07}] [expr {$y_rq + 8.08}] [expr {$x_rq + 0.43}] 1.15
rect via2 [expr {$x_rq + 0.15}] [expr {$y_rq + 0.05}] [expr {$x_rq + 0.35}] [expr {$y_rq + 0.33}]
rect via3 [expr {$x_rq + 0.05}] [expr {$y_rq + 0.05}] [expr {$x_rq + 0.45}] [expr {$y_rq + 0.33}]
rect metal3 [expr {$x_rq - 0.05}] [expr {$y_rq - 0.05}] [expr {$x_rq + 0.55}] [expr {$y_rq + 0.38}]
rect metal4 [expr {$x_rq + 0.05}] [expr {$y_rq + 0.33}] [expr {$x_rq + 0.45}] $ring_p_top
stack [expr {$x_rq - 0.1}] [expr {$ring_p_top - 0.3}] [expr {$x_rq + 0.6}] [expr {$ring_p_top + 0.3}] 1 4

# Feed the cascode gate from vdd and the common-source gate from gate_n
rect via2 7.1 0.005 7.5 0.295
rect metal3 7.1 -0.3 7.5 0.295
rect via3 7.1 -0.3 7.5 0.295
rect metal4 7.1 -0.3 7.5 $ring_p_top
stack 6.95 [expr {$ring_p_top - 0.3}] 7.65 [expr {$ring_p_top + 0.3}] 1 4
rect via2 11.9 0.005 12.4 0.295
rect metal3 11.9 -0.3 12.4 0.295
rect via3 11.9 -0.3 12.4 0.295
column 11.9 12.4 $track_gate_n $track_gate_n
rect metal4 11.9 $track_gate_n 12.4 0.295
rect via2 10.5 [expr {$w_rf + 0.445}] 11.5 [expr {$w_rf + 0.735}]
rect metal3 10.5 [expr {$w_rf + 0.445}] 11.5 6.5
rect via3 10.5 5.6 11.5 6.5
rect metal4 10.5 5.6 11.5 10.0
rect via4 10.6 6.0 11.4 9.0
rect metal5 10.5 5.9 11.5 10.0

# Wire the small devices
proc lower {name} { lassign $::at($name) x0 y0; return $y0 }
proc gate_of {type name j} {
    lassign $::at($name) x0 y0 w l nf
    return [gate $type $x0 $l $j]
}
proc strip_of {type name i} {
    lassign $::at($name) x0 y0 w l nf
    return [strip $type $x0 $l $i]
}
proc pad_y {type name} {
    lassign $::at($name) x0 y0 w l nf
    return [expr {$y0 + $w + ($type eq "p" ? 0.53 : 0.4)}]
}
proc diode {type name i} {
    lassign $::at($name) x0 y0 w l nf
    set x [strip $type $x0 $l $i]
    set center [gate $type $x0 $l 0]
    if {$type eq "p"} {
        set top [expr {$y0 + $w + 0.24}]
        rect metal1 [expr {$x - 0.03}] [expr {$top - 0.1}] [expr {$x + 0.23}] [expr {$y0 + $w + 0.635}]
        rect metal2 $x [expr {$top - 0.1}] [expr {$x + 0.2}] [expr {$y0 + $w + 0.5}]
    } else {
        set top [expr {$y0 + $w + 0.11}]
        rect metal1 [expr {$x - 0.03}] [expr {$top - 0.1}] [expr {$x + 0.23}] [expr {$y0 + $w + 0.505}]
        rect metal1 [expr {$x - 0.03}] [expr {$y0 + $w + 0.295}] $center [expr {$y0 + $w + 0.505}]
        rect metal2 $x [expr {$top - 0.1}] [expr {$x + 0.2}] [expr {$y0 + $w + 0.545}]
        rect metal2 $x [expr {$y0 + $w + 0.255}] [expr {$center + 0.1}] [expr {$y0 + $w + 0.545}]
    }
}

# Mirrors M11 and M12
riser [gate_of n m11 0] [pad_y n m11] $track_ib
riser [gate_of n m12 0] [pad_y n m12] $track_ib
track -10.2 -6.2 $track_ib
diode n m11 0
foreach name {m11 m12 m6 m6b m18} {
    drop [strip_of n $name 1] [expr {[lower $name] + ($name eq "m18" ? -0.5 : 0.5)}] $ring_n_bottom 1
}
drop [strip_of n m12 0] [expr {[lower m12] + 0.5}] $track_sst 4
column -7.91 -7.51 $track_pb $track_sst

# Mirrors M6 and M6B
riser [gate_of n m6 0] [pad_y n m6] $track_gate_p
riser [gate_of n m6b 0] [pad_y n m6b] $track_gate_p
track -5.6 5.4 $track_gate_p
drop [strip_of n m6 0] [expr {[lower m6] + 0.5}] $track_sst 4
column -5.63 -5.23 $track_pa $track_sst
drop [strip_of n m6b 0] [expr {[lower m6b] + 0.5}] $track_sst 4

# Steering diodes with their dummies
set x [gate_of n md1 0]
rect metal2 [expr {$x - 0.1}] [pad_y n md1] [expr {$x + 0.1}] 0.295
rect via2 [expr {$x - 0.1}] [expr {$track_stp - 0.15}] [expr {$x + 0.1}] [expr {$track_stp + 0.15}]
riser [gate_of n md2 0] [pad_y n md2] $track_stn
foreach name {md1 md2} {
    diode n $name 0
    rect metal2 [strip_of n $name 0] [expr {[lower $name] - 0.1}] [expr {[strip_of n $name 0] + 0.2}] [expr {[lower $name] + 0.6}]
    drop [strip_of n $name 1] [expr {[lower $name] + 0.5}] $track_sst
}
track -0.45 [expr {$x_rs + 0.45}] $track_sst
rect via2 [expr {$x_rs + 0.15}] [expr {$track_sst - 0.15}] [expr {$x_rs + 0.35}] [expr {$track_sst + 0.15}]
foreach name {dummy_dl dummy_dr} {
    lassign $at($name) x0 y0
    dummy_sheet $x0 $y0 [expr {$x0 + 0.81}] $small_top
    drop [expr {$x0 + 0.3}] [expr {$y0 + 0.2}] $ring_n_bottom 1
}
rect metal1 [expr {$x_rs + 0.02}] [lindex $ring_n 1] [expr {$x_rs + 0.48}] [expr {$y_rs + 0.3}]

# Switches, charge dummies and inverter
riser [gate_of n m5 0] [pad_y n m5] $track_fast
riser [gate_of n m7 0] [pad_y n m7] $track_fast
riser [gate_of n m18 0] [pad_y n m18] $track_fast
riser [gate_of n m15 0] [pad_y n m15] $track_fast_n
riser [gate_of n m16 0] [pad_y n m16] $track_fast_n
track 4.6 10.5 $track_fast
track 5.7 10.1 $track_fast_n
drop [strip_of n m5 0] [expr {[lower m5] + 0.5}] $track_vtune_p
drop [strip_of n m5 1] [expr {[lower m5] + 0.5}] $track_gate_p_low
drop [strip_of n m15 0] [expr {[lower m15] + 0.5}] $track_gate_p_low
drop [strip_of n m15 1] [expr {[lower m15] + 0.5}] $track_gate_p_low
drop [strip_of n m7 0] [expr {[lower m7] + 0.5}] $track_vtune_n
drop [strip_of n m7 1] [expr {[lower m7] + 0.5}] $track_gate_n
drop [strip_of n m16 0] [expr {[lower m16] + 0.5}] $track_gate_n
drop [strip_of n m16 1] [expr {[lower m16] + 0.5}] $track_gate_n
drop [strip_of n m18 0] [expr {[lower m18] - 0.5}] -6.2 4
column 9.6 10.0 $track_fast_n -6.2
column 5.0 5.4 $track_gate_p_low $track_gate_p
track 4.6 [expr {$x_r5 + 0.6}] $track_vtune_p
track 5.0 [expr {$x_r5 + 0.6}] $track_gate_p_low
track 7.1 [expr {$x_r7 + 0.6}] $track_vtune_n
track 7.6 [expr {$x_r7 + 0.6}] $track_gate_n

# Filter resistors R5 and R7 and the C4 tap
foreach {x0 y0 low} [list $x_r5 $y_r5 $track_gate_p_low $x_r7 $y_r7 $track_gate_n] {
    set top [expr {$y0 + $filter_l + 0.53}]
    rect via2 [expr {$x0 + 0.15}] [expr {$y0 + 0.05}] [expr {$x0 + 0.35}] [expr {$y0 + 0.33}]
    rect via2 [expr {$x0 + 0.15}] $top [expr {$x0 + 0.35}] [expr {$top + 0.28}]
    rect metal3 [expr {$x0 + 0.05}] [expr {$top - 0.05}] [expr {$x0 + 0.45}] [expr {$top + 0.33}]
    rect via3 [expr {$x0 + 0.05}] $top [expr {$x0 + 0.45}] [expr {$top + 0.28}]
    column $x0 [expr {$x0 + 0.5}] $low $low
    rect metal4 $x0 $low [expr {$x0 + 0.5}] [expr {$top + 0.33}]
}

# Carry gate_p up the R5 column to the C4 strap
# The strap runs 12.7 um above the resistor's foot, clear of the short body.
rect metal4 $x_r5 [expr {$y_r5 + $filter_l + 0.86}] [expr {$x_r5 + 0.5}] [expr {$y_r5 + 13.06}]
rect via3 [expr {$x_r5 + 0.05}] [expr {$y_r5 + 12.73}] [expr {$x_r5 + 0.45}] [expr {$y_r5 + 13.01}]
rect metal3 $x_r5 [expr {$y_r5 + 12.68}] 26.5 [expr {$y_r5 + 13.06}]
stack 24.5 0.8 26.5 2.8 3 6
rect metal6 24.5 -1.5 26.5 2.8

# PMOS mirrors M13 with MPF and MPA with MPB
foreach name {m13 mpf mpa mpb} {
    lassign $at($name) x0 y0 w l nf
    gate_bar p $x0 $l $nf [expr {$y0 + $w + 0.385}] [expr {$name in {m13 mpa}}]
}
riser [gate_of p m13 0] [pad_y p m13] $track_pb
riser [gate_of p mpf 1] [pad_y p mpf] $track_pb
riser [gate_of p mpa 0] [pad_y p mpa] $track_pa
riser [gate_of p mpb 1] [pad_y p mpb] $track_pa
riser [gate_of p m17 0] [pad_y p m17] $track_fast_p
track -12.0 -3.3 $track_pb
track -5.63 4.7 $track_pa
track 5.6 8.8 $track_fast_p
column 8.4 8.8 $track_fast $track_fast_p
diode p m13 1
diode p mpa 1
foreach {name strips} {m13 {0 2} mpf {0 2} mpa {0 2} mpb {0 2} m17 {0}} {
    foreach i $strips {
        drop [strip_of p $name $i] [expr {[lower $name] + 0.5}] $ring_p_bottom 1
    }
}
foreach i {1 3} {
    drop [strip_of p mpf $i] [expr {[lower mpf] + 0.5}] $stub_p
}
track [strip_of p mpf 1] [expr {[strip_of p mpf 3] + 0.2}] $stub_p
drop [strip_of p mpb 1] [expr {[lower mpb] + 0.5}] $stub_p 4
drop [strip_of p m17 1] [expr {[lower m17] + 0.5}] $stub_p 4

# Take stn, stp and fast_n up from the PMOS drains
column -3.85 -3.45 $stub_p $track_stn
rect via3 -3.85 [expr {$track_sst - 0.15}] -3.45 [expr {$track_sst + 0.15}]
column 2.6 3.0 $stub_p $track_stp
column 6.3 6.7 $stub_p $track_fast_n

# Take stn and stp down to the CN and CP top plates
foreach {x1 x2} {-3.85 -3.45 2.6 3.0} {
    rect metal4 $x1 -35.2 $x2 $stub_p
    stack [expr {$x1 - 0.8}] -36.0 [expr {$x2 + 0.8}] -34.4 4 6
    rect metal6 [expr {$x1 - 0.8}] -38.5 [expr {$x2 + 0.8}] -34.4
}

# Tie the capacitor bottom plates to the vss ring
foreach {x1 x2} {-16.2 -15.2 15.2 16.2} {
    rect metal5 $x1 -37.2 $x2 [lindex $ring_n 1]
    stack $x1 [lindex $ring_n 1] $x2 [expr {[lindex $ring_n 1] + 0.6}] 1 5
}
rect metal5 18.1 -5.0 24.2 -4.0
stack 17.5 -5.0 18.1 -4.0 1 5

# Label the ports on metal
tag sense metal6 -9.4 15.6
tag pri metal3 -6.0 0.85
tag vtune_p metal3 19.0 $track_vtune_p
tag vtune_n metal3 21.0 $track_vtune_n
tag fast metal3 9.2 $track_fast
tag ib metal3 -9.0 $track_ib
tag vdd metal1 -13.3 -28.0
tag vss metal1 -17.8 -5.0

select top cell
gds write tune_gm
quit -noprompt

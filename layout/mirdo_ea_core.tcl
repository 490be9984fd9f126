snap internal
load mirdo_ea_core -silent

proc um {x} {expr {int(round($x * 200))}}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.23
    square m2 $x $y 0.23
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.3
    square m3 $x $y 0.3
    square via2 $x $y 0.15
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# a kit device of the 5 V kind with its own guard ring, centred on x y
proc device {name kind w l x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name w $w l $l guard 1 {*}$args
    select cell $name
    set b [box values]
    move to [expr {[um $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[um $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
}

# metal1 down to a guard ring's local interconnect
proc tie {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port $name make $index
}

# The generator puts the drain strip on the left and the source strip on the
# right, each 0.145 um outside the gate, and no device here is turned. Its
# NMOS rings are moved 0.035 um further out, because two units on a shared
# ring side would otherwise have their n-tip implants 0.68 um apart
# (hvntm.2 wants 0.7 um). Where two kinds of device share a ring side, one
# of them draws no contacts there, because their contacts do not line up.
set nring 0.56

# input pair array, M1 in the centre
set col [expr {2 * (10.29 + $nring)}]
set row 2.93
proc col_x {c} {expr {$::col * $c}}
proc row_y {r} {expr {$::row * $r}}

set names {
    {MD1  MD2  MD3  MD4  MD5}
    {MD6  M2A  M2B  M2C  MD7}
    {MD8  M2D  M1   M2E  MD9}
    {MD10 M2F  M2G  M2H  MD11}
    {MD12 MD13 MD14 MD15 MD16}
}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set name [lindex $names $r $c]
        device $name nfet 1 20 [col_x $c] [row_y $r] set_x_to_guard $nring
        set unit($r,$c) $name
    }
}

# dummies strapped to their gates, tied to the ring below (above in the top row)
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        if {![string match MD* $unit($r,$c)]} continue
        set x [col_x $c]
        set y [row_y $r]
        if {$r == 4} {set side 1} else {set side -1}
        set g [expr {$y + $side * 0.775}]
        foreach dx {-1 1} {
            rect m1 [expr {$x + $dx * 10.26}] [expr {$y - $side * 0.3}] \
                [expr {$x + $dx * 9.8}] [expr {$g + $side * 0.115}]
        }
        rect m1 [expr {$x - 0.3}] $g [expr {$x + 0.3}] [expr {$y + $side * 1.61}]
        tie $x [expr {$y + $side * 1.465}]
    }
}

# source and drain lines of the core columns
for {set c 1} {$c <= 3} {incr c} {
    set x [col_x $c]
    rect m1 [expr {$x + 10.19}] [expr {[row_y 1] - 0.5}] [expr {$x + 10.49}] [expr {[row_y 3] + 0.5}]
    if {$c != 2} {
        rect m1 [expr {$x - 10.49}] [expr {[row_y 1] - 0.5}] [expr {$x - 10.19}] [expr {[row_y 3] + 0.5}]
    } else {
        for {set r 1} {$r <= 3} {incr r} {
            rect m1 [expr {$x - 10.49}] [expr {[row_y $r] - 0.5}] [expr {$x - 10.19}] [expr {[row_y $r] + 0.5}]
        }
    }
}

# D2 buses and PU
foreach r {1 3} {
    set y [row_y $r]
    foreach c {1 2 3} {stack [expr {[col_x $c] - 10.34}] $y}
    rect m3 [expr {[col_x 1] - 10.34}] [expr {$y - 0.17}] [expr {[col_x 3] - 10.34}] [expr {$y + 0.17}]
}
label D2 center m3
set pu_x -12.5
stack [expr {[col_x 2] - 10.34}] [row_y 2]
rect m3 [expr {$pu_x - 0.17}] [expr {[row_y 2] - 0.17}] [expr {[col_x 2] - 10.34}] [expr {[row_y 2] + 0.17}]

# INN and INP
set inn_y 14.4
set inp_y 15.2
set right_x 101.5
for {set c 1} {$c <= 3} {incr c} {
    set x [expr {[col_x $c] - 5}]
    for {set r 1} {$r <= 3} {incr r} {
        if {$unit($r,$c) eq "M1"} continue
        via1 $x [expr {[row_y $r] + 0.775}]
    }
    rect m2 [expr {$x - 0.2}] [expr {[row_y 1] + 0.775}] [expr {$x + 0.2}] $inn_y
    via2 $x $inn_y
}
rect m3 [expr {[col_x 1] - 5}] [expr {$inn_y - 0.17}] $right_x [expr {$inn_y + 0.17}]
set x [expr {[col_x 2] + 5}]
via1 $x [expr {[row_y 2] + 0.775}]
rect m2 [expr {$x - 0.2}] [expr {[row_y 2] + 0.775}] [expr {$x + 0.2}] $inp_y
via2 $x $inp_y
rect m3 $x [expr {$inp_y - 0.17}] $right_x [expr {$inp_y + 0.17}]

# tail row and MVCS
set tail_y [expr {-$row}]
set tail_pitch [expr {2 * (4.29 + $nring)}]
set tail_x0 [expr {2 * $col - 4 * $tail_pitch}]
set tail_ring [expr {$tail_pitch / 2}]
proc tail_x {k} {expr {$::tail_x0 + $::tail_pitch * $k}}
set tail_names {MT1 MT2 MT3 MT4 MT5 MT6 MT7 MT8 MVCS}
for {set k 0} {$k < 9} {incr k} {
    device [lindex $tail_names $k] nfet 1 8 [tail_x $k] $tail_y set_x_to_guard $nring gtc 0
    # source to the ring
    set x [tail_x $k]
    rect m1 [expr {$x + 4.03}] [expr {$tail_y - 0.2}] [expr {$x + $tail_ring + 0.15}] [expr {$tail_y + 0.2}]
    tie [expr {$x + $tail_ring}] $tail_y
}

# VB rail
set vb_y [expr {$tail_y + 0.775}]
rect m1 -13.0 [expr {$vb_y - 0.115}] [expr {[tail_x 8] + 3.98}] [expr {$vb_y + 0.115}]

# S to the tail drains
for {set k 0} {$k < 8} {incr k} {via1 [expr {[tail_x $k] - 4.145}] $tail_y}
set s_right [expr {[col_x 3] + 10.34}]
rect m2 [expr {[tail_x 0] - 4.145}] [expr {$tail_y - 0.2}] [expr {$s_right + 0.2}] [expr {$tail_y + 0.2}]
label S center m2
for {set c 1} {$c <= 3} {incr c} {
    set x [expr {[col_x $c] + 10.34}]
    via1 $x [row_y 1]
    rect m2 [expr {$x - 0.2}] $tail_y [expr {$x + 0.2}] [row_y 1]
}

# VSS rail
set vss_y [expr {$tail_y - 1.465}]
rect m1 -13.0 [expr {$vss_y - 0.15}] [expr {[tail_x 8] + $tail_ring + 0.2}] [expr {$vss_y + 0.15}]
for {set k 0} {$k <= 9} {incr k} {tie [expr {[tail_x $k] - $tail_ring}] $vss_y}

# PMOS loads: MP2 and MP3 in A B B A, each cascode left of its load, then
# MP1 and MVC in the loads' n-well, with their bottom rings in line
set p_y 23.0
set p_x0 -8.035
set p_pitch 5.63
set p_half 6.01
proc p_x {k} {expr {$::p_x0 + $::p_pitch * $k}}
set p_names {MP2CA MP2A MP3CA MP3A MP3CB MP3B MP2CB MP2B}
for {set k 0} {$k < 8} {incr k} {
    device [lindex $p_names $k] pfet 10 4 [p_x $k] $p_y
}
set mp1_top [expr {$p_y - $p_half + 22.02}]
device MP1 pfet 20 4 [p_x 8] [expr {$mp1_top - 11.01}] glc 0
set mvc_x [expr {[p_x 8] + 2.815 + 10.815}]
set mvc_y [expr {$p_y - $p_half + 1.51}]
device MVC pfet 1 20 $mvc_x $mvc_y glc 0

# cascode sources to their loads' drains
foreach k {0 2 4 6} net {D2IA A3IA A3IB D2IB} {
    set x [p_x $k]
    rect m1 [expr {$x + 2.03}] [expr {$p_y - 1.0}] [expr {$x + $p_pitch - 2.03}] [expr {$p_y + 1.0}]
    label $net center m1
}

# MP1 and MVC are diodes
rect m1 [expr {[p_x 8] - 2.26}] [expr {$p_y - $p_half + 0.575}] [expr {[p_x 8] - 1.8}] [expr {$p_y - $p_half + 1.21}]
rect m1 [expr {$mvc_x - 10.26}] [expr {$mvc_y + 0.1}] [expr {$mvc_x - 9.8}] [expr {$mvc_y + 0.935}]

# VIN rails on the loads and over MP1, joined along MP1's left ring side,
# and n-well ties
set vin_y [expr {$p_y + $p_half}]
set mp1_left [expr {[p_x 8] - 2.815}]
foreach k {1 3 5 7 8} {
    set x [p_x $k]
    if {$k == 8} {set top $mp1_top} else {set top $vin_y}
    rect m1 [expr {$x + 2.03}] [expr {$top - 1.51}] [expr {$x + 2.5}] [expr {$top - 1.01}]
    rect m1 [expr {$x + 2.19}] [expr {$top - 1.51}] [expr {$x + 2.5}] $top
}
rect m1 [expr {[p_x 0] - 2.96}] [expr {$vin_y - 0.15}] [expr {$mp1_left + 0.15}] [expr {$vin_y + 0.15}]
rect m1 [expr {$mp1_left - 0.15}] [expr {$vin_y - 0.15}] [expr {$mp1_left + 0.15}] [expr {$mp1_top + 0.15}]
rect m1 [expr {$mp1_left - 0.15}] [expr {$mp1_top - 0.15}] [expr {$mvc_x + 10.5}] [expr {$mp1_top + 0.15}]
rect m1 [expr {$mvc_x + 10.19}] [expr {$mvc_y - 0.5}] [expr {$mvc_x + 10.5}] $mp1_top
for {set k 0} {$k < 8} {incr k} {tie [p_x $k] $vin_y}
tie [p_x 8] $mp1_top

# D2 at the loads
set d2_y [expr {$p_y - $p_half + 0.69}]
foreach k {1 3 5 7} {via1 [p_x $k] $d2_y}
foreach k {0 6} {
    set x [expr {[p_x $k] - 2.145}]
    via1 $x [expr {$d2_y + 0.62}]
    rect m2 [expr {$x - 0.2}] [expr {$d2_y - 0.2}] [expr {$x + 0.2}] [expr {$d2_y + 0.62}]
}
rect m2 [expr {[p_x 0] - 2.345}] [expr {$d2_y - 0.2}] [expr {[p_x 7] + 0.2}] [expr {$d2_y + 0.2}]
set x [expr {[col_x 1] - 10.34}]
rect m2 [expr {$x - 0.2}] [row_y 3] [expr {$x + 0.2}] $d2_y

# PU at MP1
set pu_y [expr {$p_y + 2.0}]
stack [expr {[p_x 8] - 2.145}] $pu_y
rect m3 [expr {$pu_x - 0.17}] [expr {[row_y 2] - 0.17}] [expr {$pu_x + 0.17}] [expr {$pu_y + 0.17}]
rect m3 [expr {$pu_x - 0.17}] [expr {$pu_y - 0.17}] [expr {[p_x 8] - 2.145}] [expr {$pu_y + 0.17}]

# VC, along the top of the row, over MP1 and down through the gate of MVC
set vc_top [expr {$p_y + $p_half - 0.69}]
set vc_low 16.3
set vc_right 99.5
foreach k {0 2 4 6} {via1 [p_x $k] $vc_top}
via1 $mvc_x [expr {$mvc_y + 0.82}]
rect m2 [p_x 0] [expr {$vc_top - 0.2}] [expr {$mvc_x + 0.2}] [expr {$vc_top + 0.2}]
rect m2 [expr {$mvc_x - 0.2}] [expr {$vc_low - 0.2}] [expr {$mvc_x + 0.2}] [expr {$vc_top + 0.2}]
rect m2 [expr {$mvc_x - 0.2}] [expr {$vc_low - 0.2}] [expr {$vc_right + 0.2}] [expr {$vc_low + 0.2}]
rect m2 [expr {$vc_right - 0.2}] [expr {$tail_y - 0.2}] [expr {$vc_right + 0.2}] [expr {$vc_low + 0.2}]
set x [expr {[tail_x 8] - 4.145}]
via1 $x $tail_y
rect m2 $x [expr {$tail_y - 0.2}] $vc_right [expr {$tail_y + 0.2}]

# node-a diode
set nat_x [expr {$mvc_x + 15.35}]
set nat_y [expr {$p_y - $p_half + 11.01}]
device MNAT nfet 20 2 $nat_x $nat_y set_x_to_guard $nring
set na_x [expr {$nat_x + 1.29 + 10.29 + 2 * $nring}]
set na_y [expr {$nat_y - 10.965 + 1.965}]
device MNA nfet 2 20 $na_x $na_y set_x_to_guard $nring glc 0

# MNAT diode, NAI, MNA source
rect m1 [expr {$nat_x - 1.26}] [expr {$nat_y + 9.7}] [expr {$nat_x - 0.8}] [expr {$nat_y + 10.39}]
rect m1 [expr {$nat_x + 1.03}] [expr {$na_y - 0.5}] [expr {$na_x - 10.03}] [expr {$na_y + 0.5}]
rect m1 [expr {$na_x + 10.03}] [expr {$na_y - 0.3}] [expr {$na_x + 10.29 + $nring + 0.15}] [expr {$na_y + 0.3}]
tie [expr {$na_x + 10.29 + $nring}] $na_y

# A, from both MP3C drains to MNAT and the gate of MNA
set a_y [expr {$na_y + 1.275}]
foreach k {2 4} {stack [expr {[p_x $k] - 2.145}] $a_y}
stack [expr {$nat_x - 1.145}] $a_y
rect m3 [expr {[p_x 2] - 2.145}] [expr {$a_y - 0.17}] [expr {$nat_x - 1.145}] [expr {$a_y + 0.17}]
via1 [expr {$na_x - 6.0}] $a_y
rect m2 [expr {$nat_x - 1.145}] [expr {$a_y - 0.2}] [expr {$na_x - 6.0}] [expr {$a_y + 0.2}]

# node-a ring to the array's ring
set x [expr {$na_x + 5.8}]
tie $x [expr {$na_y - 1.965}]
tie $x [expr {[row_y 4] + 1.465}]
rect m1 [expr {$x - 0.2}] [expr {[row_y 4] + 1.465}] [expr {$x + 0.2}] [expr {$na_y - 1.965}]

# ports
pin VIN m1 [expr {[p_x 0] - 2.96}] [expr {$vin_y - 0.15}] [expr {[p_x 0] - 1.0}] [expr {$vin_y + 0.15}] 1
pin VSS m1 -13.0 [expr {$vss_y - 0.15}] -11.0 [expr {$vss_y + 0.15}] 2
pin VB m1 -13.0 [expr {$vb_y - 0.115}] -11.0 [expr {$vb_y + 0.115}] 3
pin INP m3 [expr {$right_x - 1.0}] [expr {$inp_y - 0.17}] $right_x [expr {$inp_y + 0.17}] 4
pin INN m3 [expr {$right_x - 1.0}] [expr {$inn_y - 0.17}] $right_x [expr {$inn_y + 0.17}] 5
pin PU m3 [expr {$pu_x - 0.17}] 20.0 [expr {$pu_x + 0.17}] 21.0 6
pin A m3 [expr {$nat_x - 4.0}] [expr {$a_y - 0.17}] [expr {$nat_x - 3.0}] [expr {$a_y + 0.17}] 7

gds write mirdo_ea_core.gds
quit -noprompt

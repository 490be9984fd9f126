snap internal
load mirdo_trim -silent

proc um {x} {expr {int(round($x * 200))}}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

proc place {name x y} {
    select cell $name
    set b [box values]
    move to [expr {[um $x] - ([lindex $b 2] - [lindex $b 0]) / 2}] \
        [expr {[um $y] - ([lindex $b 3] - [lindex $b 1]) / 2}]
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port $name make $index
}

# resistor array, 3 rows of 38 units centred on the origin
# the kit's generator spaces the units 1.89 um across and 24.68 um down and
# rings them with a 5 V p+ tap in li alone
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_1p41 xres \
    w 1.41 l 20 nx 38 m 3 guard 1 hv_guard 1
place xres 0 0

set columns 38
proc column_x {k} {expr {-34.965 + 1.89 * $k}}
proc row_y {row} {expr {24.68 * (1 - $row)}}
proc pad_y {row side} {
    if {$side eq "top"} {return [expr {[row_y $row] + 11.0}]}
    return [expr {[row_y $row] - 11.0}]
}
# net of every unit end, pad(row,column,side); a run fills one row from
# column first to last (counted without the dummy column), starting at the
# entry side, and returns the nets it left over
array set pad {}

proc other {side} {expr {$side eq "top" ? "bottom" : "top"}}

proc run {row first last entry nets} {
    global pad
    set step [expr {$last >= $first ? 1 : -1}]
    set side $entry
    set i 0
    for {set a $first} {1} {incr a $step} {
        set k [expr {$a + 1}]
        set pad($row,$k,$side) [lindex $nets $i]
        set pad($row,$k,[other $side]) [lindex $nets [expr {$i + 1}]]
        set side [other $side]
        incr i
        if {$a == $last} break
    }
    return [lrange $nets $i end]
}

# trim segments in the top row, R1 and R2 in parallel at the right
set trim {TOP below1 below2 seg4_1 below4 seg8_1 seg8_2 seg8_3 below8
    seg16_1 seg16_2 seg16_3 seg16_4 seg16_5 seg16_6 seg16_7 TAPU}
set pad(0,26,bottom) TOP
set pad(0,26,top) below1
run 0 24 9 bottom $trim

# tap span in the middle of the middle row
set tap TAPU
for {set i 1} {$i <= 17} {incr i} {lappend tap tap_$i}
lappend tap TAPL
run 1 9 26 top $tap

# lower span, from TAPL round the array to BOT
set lower TAPL
for {set i 1} {$i <= 70} {incr i} {lappend lower low_$i}
lappend lower BOT
set lower [run 0 26 35 bottom $lower]
set lower [run 1 35 27 top $lower]
set lower [run 2 27 33 top $lower]
set lower [run 2 26 0 bottom $lower]
set lower [run 1 0 8 bottom $lower]
set lower [run 0 8 0 bottom $lower]

# dummies: both end columns and the two spare places of the bottom row
for {set row 0} {$row < 3} {incr row} {
    foreach k {0 37} {
        set pad($row,$k,top) VSS
        set pad($row,$k,bottom) VSS
    }
}
foreach k {35 36} {
    set pad(2,$k,top) VSS
    set pad(2,$k,bottom) VSS
}

# straps between neighbours on one net
foreach side {top bottom} {
    for {set row 0} {$row < 3} {incr row} {
        for {set k 0} {$k < $columns - 1} {incr k} {
            set kn [expr {$k + 1}]
            if {$pad($row,$k,$side) ne $pad($row,$kn,$side)} continue
            set y [pad_y $row $side]
            rect m1 [expr {[column_x $k] + 0.5}] [expr {$y - 0.75}] \
                [expr {[column_x $kn] - 0.5}] [expr {$y + 0.75}]
        }
    }
}

# bridges between rows
for {set row 0} {$row < 2} {incr row} {
    set below [expr {$row + 1}]
    for {set k 0} {$k < $columns} {incr k} {
        if {$pad($row,$k,bottom) ne $pad($below,$k,top)} continue
        set x [column_x $k]
        rect m1 [expr {$x - 0.4}] [expr {[row_y $row] - 12.8}] \
            [expr {$x + 0.4}] [expr {[row_y $row] - 11.9}]
    }
}

# dummies tied to the ring
for {set row 0} {$row < 3} {incr row} {
    foreach side {top bottom} {
        set y [pad_y $row $side]
        rect m1 -36.44 [expr {$y - 0.6}] [expr {[column_x 0] - 0.5}] [expr {$y + 0.6}]
        rect mcon -36.38 [expr {$y - 0.5}] -36.21 [expr {$y + 0.5}]
        rect m1 [expr {[column_x 37] + 0.5}] [expr {$y - 0.6}] 36.44 [expr {$y + 0.6}]
        rect mcon 36.21 [expr {$y - 0.5}] 36.38 [expr {$y + 0.5}]
    }
}

# lower span crosses from column 34 to 27 under the bottom row
set y [pad_y 2 bottom]
via1 [column_x 34] $y
via1 [column_x 27] $y
rect m2 [expr {[column_x 27] - 0.25}] [expr {$y - 0.25}] \
    [expr {[column_x 34] + 0.25}] [expr {$y + 0.25}]

# switches M4 to M0 from left to right, their n-well rings overlapping
set switch_y 47.0
set switch_x0 -20.14
set pitch 10.82
for {set j 0} {$j < 5} {incr j} {
    set switch_x($j) [expr {$switch_x0 + $pitch * (4 - $j)}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 xm$j w 10 l 0.5 nf 12
    place xm$j $switch_x($j) $switch_y
}

# M_j joins net j (sources) to net j + 1 (drains) of TOP, below1, below2,
# below4, below8 and TAPU; even nets take the upper bar and odd ones the
# lower, so the two switches on a net share one bar
set bar_y(0) [expr {$switch_y + 2.0}]
set bar_y(1) [expr {$switch_y - 2.0}]
for {set j 0} {$j < 5} {incr j} {
    set c $switch_x($j)
    for {set i 0} {$i <= 12} {incr i} {
        set x [expr {$c - 4.74 + 0.79 * $i}]
        set level [expr {($j + $i % 2) % 2}]
        via1 $x $bar_y($level)
    }
    # gate fingers joined along the top
    rect m1 [expr {$c - 4.575}] [expr {$switch_y + 5.205}] \
        [expr {$c + 4.575}] [expr {$switch_y + 5.435}]
    via1 $c [expr {$switch_y + 5.45}]
    pin G$j m2 [expr {$c - 0.2}] [expr {$switch_y + 5.2}] \
        [expr {$c + 0.2}] [expr {$switch_y + 7.5}] [expr {$j + 5}]
}

# each bar reaches down at the ring line on the left of its switch (TOP at
# the right of M0), where no bar of the other level runs
for {set n 0} {$n < 6} {incr n} {
    set level [expr {$n % 2}]
    set drop($n) [expr {$switch_x0 - $pitch / 2 + $pitch * (5 - $n)}]
    if {$n == 0} {
        set left [expr {$switch_x(0) - 4.9}]
        set right [expr {$drop(0) + 0.2}]
    } elseif {$n == 5} {
        set left [expr {$drop(5) - 0.2}]
        set right [expr {$switch_x(4) + 4.9}]
    } else {
        set left [expr {$switch_x($n) - 4.9}]
        set right [expr {$switch_x([expr {$n - 1}]) + 4.9}]
    }
    rect m2 $left [expr {$bar_y($level) - 0.25}] $right [expr {$bar_y($level) + 0.25}]
}

# top-row pad of each switch net, and two metal3 tracks along the array's
# top edge from there to the bar
set switch_pad(0) {25 bottom}
set switch_pad(1) {24 top}
set switch_pad(2) {22 bottom}
set switch_pad(3) {20 bottom}
set switch_pad(4) {17 bottom}
set switch_pad(5) {9 bottom}
set track(0) 38.6
set track(1) 39.8
for {set n 0} {$n < 6} {incr n} {
    lassign $switch_pad($n) a side
    set x [column_x [expr {$a + 1}]]
    set y0 [pad_y 0 $side]
    set t $track([expr {($n + 1) % 2}])
    via1 $x $y0
    rect m2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$t + 0.2}]
    via2 $x $t
    via2 $drop($n) $t
    rect m2 [expr {$drop($n) - 0.2}] [expr {$t - 0.2}] [expr {$drop($n) + 0.2}] $bar_y([expr {$n % 2}])
    set x1 [expr {min($x, $drop($n)) - 0.25}]
    set x2 [expr {max($x, $drop($n)) + 0.25}]
    rect m3 $x1 [expr {$t - 0.25}] $x2 [expr {$t + 0.25}]
}

# n-well tied to TOP on the right side of M0
set x $drop(0)
rect mcon [expr {$x - 0.085}] [expr {$switch_y - 0.4}] [expr {$x + 0.085}] [expr {$switch_y + 0.4}]
rect m1 [expr {$x - 0.2}] [expr {$switch_y - 0.5}] [expr {$x + 0.2}] [expr {$switch_y + 0.5}]
via1 $x $switch_y
pin TOP m2 [expr {$x - 0.2}] [expr {$bar_y(0) - 0.2}] [expr {$x + 0.2}] [expr {$switch_y + 7.5}] 1

# ports at the bottom edge on metal3, from the top row's pads
proc bottom_port {name a side index} {
    set x [column_x [expr {$a + 1}]]
    set y [pad_y 0 $side]
    via1 $x [expr {$y - 0.5}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.7}] [expr {$x + 0.25}] [expr {$y + 0.7}]
    via2 $x [expr {$y + 0.45}]
    pin $name m3 [expr {$x - 0.25}] -39.0 [expr {$x + 0.25}] [expr {$y + 0.7}] $index
}
bottom_port BOT 0 top 2
bottom_port TAPU 9 bottom 3
bottom_port TAPL 26 bottom 4

# VSS on the ring's bottom side
rect mcon -0.5 -37.47 0.5 -37.3
pin VSS m1 -0.6 -39.0 0.6 -37.24 10

gds write mirdo_trim.gds
quit -noprompt

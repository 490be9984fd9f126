package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib warmstart.tcl]

proc case {name} {
    set chan [open [file join $::here cases $name]]
    set text [read $chan]
    close $chan
    return $text
}

set grid {}
for {set t -40} {$t <= 85} {incr t 5} { lappend grid $t }

# node voltages from wrnodev

test nodes-1 {every node of a point, in order} -body {
    set nodes [warm::read_nodes [case wrnodev_point.txt]]
    list [dict size $nodes] [lindex [dict keys $nodes] 0] [dict get $nodes xcore.tf0_n] \
        [dict get $nodes pin_f1]
} -result {9 supply 2.81638e-08 3.7}

test nodes-2 {a value that is not a number fails} -body {
    warm::read_nodes [case wrnodev_garbled.txt]
} -returnCodes error -result {node xcore.pb at '-nan'}

test nodes-3 {a line that is no node voltage fails} -body {
    warm::read_nodes [case wrnodev_unparsed.txt]
} -returnCodes error -result {unparsed node line '.ic pin_f0 = 3.7'}

test nodes-4 {a node given twice fails} -body {
    warm::read_nodes [case wrnodev_twice.txt]
} -returnCodes error -result {node xcore.xtin_f0.sense given twice}

test nodes-5 {comments alone fail} -body {
    warm::read_nodes "* Intermediate Transient Solution\n* Circuit: x\n"
} -returnCodes error -result {no node voltages}

# nodesets moved by parameters

test nodeset-1 {one parameter a node} -body {
    warm::nodeset_lines {vout 1.6 xcore.emit 0.69}
} -result {{.param ns1=1.6} {.nodeset v(vout)={ns1}} {.param ns2=0.69} {.nodeset v(xcore.emit)={ns2}}}

test alter-1 {values follow the names, whatever the order of the solution} -body {
    warm::alter_commands {vout xcore.emit} {xcore.emit 0.7 vout 1.59}
} -result {{alterparam ns1=1.59} {alterparam ns2=0.7}}

test alter-2 {a solution without one of the nodes fails} -body {
    warm::alter_commands {vout xcore.emit} {vout 1.59 xcore.tapu 1.5}
} -returnCodes error -result {no voltage of node xcore.emit}

test alter-3 {nodes without a nodeset are left out} -body {
    warm::alter_commands {vout} {xcore.emit 0.7 vout 1.59 pin_f0 3.3}
} -result {{alterparam ns1=1.59}}

test without-1 {nodes that match are dropped, the rest keep their order} -body {
    warm::without {supply 3.3 pin_f0 3.3 vout 1.6 xcore.xtin_f0.sense 0.001 xcore.tf0 3.3 xcore.tapu 1.5} \
        {^(pin_|xcore\.(xtin_|tf\d))}
} -result {supply 3.3 vout 1.6 xcore.tapu 1.5}

test without-2 {a pattern that matches nothing keeps every node} -body {
    warm::without {vout 1.6 xcore.emit 0.7} {^drive_}
} -result {vout 1.6 xcore.emit 0.7}

# starting solution

test nearest-1 {nearest in temperature, given first or last} -body {
    list [warm::nearest {{-40 a} {25 b} {85 c}} 20] [warm::nearest {{85 c} {25 b} {-40 a}} -30]
} -result {{25 b} {-40 a}}

test nearest-2 {a tie goes to the later solution} -body {
    lmap solutions {{{20 a} {30 b}} {{30 b} {20 a}} {{27 a} {27 b}}} {
        lindex [warm::nearest $solutions 25] 1
    }
} -result {b a b}

test nearest-3 {no solution fails} -body {
    warm::nearest {} 27
} -returnCodes error -result {no solution to start from}

test nearest-4 {the first number outweighs the rest, in both orders} -body {
    set solutions {{{0 27 0} unloaded} {{1e-4 -40 3} loaded}}
    lmap {list point} [list $solutions {1e-4 25 0} [lreverse $solutions] {1e-4 25 0} $solutions {0 -40 3}] {
        lindex [warm::nearest $list $point] 1
    }
} -result {loaded loaded unloaded}

test nearest-5 {a tie in the first number goes to the second} -body {
    list [warm::nearest {{{0 27 3 0} a} {{0 27 0 0} b} {{0 27 1 -16} c}} {0 27 0 -16}] \
        [warm::nearest {{{0 27 0 5} a} {{0 27 0 0} b}} {0 27 0 4}]
} -result {{{0 27 0 0} b} {{0 27 0 5} a}}

test nearest-6 {points of another length fail} -body {
    warm::nearest {{{0 27} a}} {0 27 0}
} -returnCodes error -result {point {0 27} against {0 27 0}}

# blocks of a sweep

test blocks-1 {the 5 C grid from 27 C, down first, seven points down and twelve up} -body {
    warm::blocks $grid 27 7 12
} -result {{25 20 15 10 5 0 -5} {-10 -15 -20 -25 -30 -35 -40} {30 35 40 45 50 55 60 65 70 75 80 85}}

test blocks-2 {unsorted temperatures give the same blocks} -body {
    warm::blocks [lreverse $grid] 27 7 12
} -result {{25 20 15 10 5 0 -5} {-10 -15 -20 -25 -30 -35 -40} {30 35 40 45 50 55 60 65 70 75 80 85}}

test blocks-3 {an anchor on a point takes it into the first block down; unequal sizes} -body {
    list [warm::blocks {-40 -20 0 20 40} 0 2 1] [warm::blocks {-40 -20 0 20 40} 0 1 2]
} -result {{{0 -20} -40 20 40} {0 -20 -40 {20 40}}}

test blocks-4 {a change of step starts a block} -body {
    warm::blocks {-40 -30 -20 80 85} -45 6 6
} -result {{-40 -30 -20} {80 85}}

test blocks-5 {an anchor beyond the range sweeps one way} -body {
    warm::blocks {-40 -35 -30} 27 2 12
} -result {{-30 -35} -40}

test blocks-6 {a temperature given twice fails} -body {
    warm::blocks {-40 0 0 85} 27 6 6
} -returnCodes error -result {a temperature given twice in -40 0 0 85}

test blocks-7 {blocks of no points fail, on either side} -body {
    list [catch {warm::blocks $grid 27 0 6} one] $one [catch {warm::blocks $grid 27 6 0} two] $two
} -result {1 {26 temperatures in blocks of 0 and 6} 1 {26 temperatures in blocks of 6 and 0}}

test blocks-8 {a garbled temperature fails} -body {
    warm::blocks {-40 x 85} 27 6 6
} -returnCodes error -result {'x' is not a number}

test blocks-9 {no temperatures fail} -body {
    warm::blocks {} 27 6 6
} -returnCodes error -result {0 temperatures in blocks of 6 and 6}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib rawfile.tcl]
set work [file join $root build test settled]
file mkdir $work

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# an ascii rawfile of two points, written by hand
set known "Title: known\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(x.b)\tvoltage\n\t3\ti(vsup)\tcurrent\nValues:\n 0\t0.0\n\t0.0\n\t0.0\n\t0.0\n 1\t1e-6\n\t1.25\n\t-0.5\n\t2e-3\n"
write_file [file join $work known.raw] $known
write_file [file join $work cut.raw] [string range $known 0 end-12]
write_file [file join $work garbled.raw] [string map {-0.5 x0.5} $known]

test raw-1 {last point of each voltage, currents left out} -body {
    raw::last_voltages [file join $work known.raw]
} -result {v(a) 1.25 v(x.b) -0.5}

test raw-2 {nodeset lines name the nodes without v()} -body {
    raw::node_lines [raw::last_voltages [file join $work known.raw]]
} -result ".nodeset v(a)=1.25\n.nodeset v(x.b)=-0.5"

test raw-2b {ic lines on request} -body {
    raw::node_lines [raw::last_voltages [file join $work known.raw]] .ic
} -result ".ic v(a)=1.25\n.ic v(x.b)=-0.5"

test raw-3 {a cut values section fails} -body {
    raw::last_voltages [file join $work cut.raw]
} -returnCodes error -match glob -result {*cut or garbled*}

test raw-4 {a value that is no number fails} -body {
    raw::last_voltages [file join $work garbled.raw]
} -returnCodes error -match glob -result {*not a number*}

test raw-5 {a missing file fails} -body {
    raw::last_voltages [file join $work none.raw]
} -returnCodes error -match glob -result {*no such file*}

# the whole wrapper on the latch, with an empty header and the cell as netlist
write_file [file join $work header.spice] "* no models\n"
proc settled {args} {
    global root work
    set env [list SIGNOFF_HEADER=[file join $work header.spice] \
        SIGNOFF_NETLIST=[file join $root tests cases settled_latch_cell.spice] SIGNOFF_DIR=$work]
    set status [catch {exec env {*}$env tclsh [file join $root benches settled.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

cd $root

test settled-1 {the operating point keeps the powered-up state} -body {
    lassign [settled tests/cases/settled_latch.sp a b] status output
    regexp -line {^latch_a = (\S+)$} $output -> a
    regexp -line {^latch_b = (\S+)$} $output -> b
    list $status [expr {abs($a - 1.8) < 1e-3}] [expr {abs($b) < 1e-3}]
} -result {0 1 1}

test settled-1b {the same deck alone sits at the metastable point} -body {
    catch {exec ngspice -b tests/cases/settled_latch.sp 2>@1} output
    regexp -line {^latch_a = (\S+)$} $output -> a
    expr {abs($a - 0.9) < 1e-3}
} -result 1

test settled-2 {no nodes to hold fails} -body {
    lindex [settled tests/cases/settled_latch.sp] 0
} -result 1

test settled-3 {a node the power-up does not have fails} -body {
    lindex [settled tests/cases/settled_latch.sp nowhere] 0
} -result 1

test settled-4 {a missing deck fails} -body {
    lindex [settled tests/cases/none.sp a] 0
} -result 1

test settled-5 {a missing environment fails} -body {
    catch {exec env -u SIGNOFF_HEADER tclsh [file join $root benches settled.tcl] tests/cases/settled_latch.sp a 2>@1} output
} -result 1

test settled-6 {a node outside 0 V to VIN in every power-up fails} -body {
    lassign [settled tests/cases/settled_outside.sp a high] status output
    list $status [regexp {every power-up ended outside} $output]
} -result {1 1}

cleanupTests

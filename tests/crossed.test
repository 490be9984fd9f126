package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# runs the crossed-corner runner in a scratch folder against the stand-in
# signoff of tests/cases/crossed; returns its exit status, output and summary
proc crossed {corners args} {
    set work [makeDirectory crossed_run]
    file delete -force [file join $work build]
    file mkdir [file join $work benches crossed]
    if {$corners} {
        file copy -force [file join $::root tests cases crossed corners.toml] \
            [file join $work benches crossed corners.toml]
    } else {
        file delete -force [file join $work benches crossed corners.toml]
    }
    set path [file join $::root tests cases crossed]:$::env(PATH)
    set here [pwd]
    cd $work
    set status [catch {exec env PATH=$path tclsh [file join $::root benches crossed run.tcl] {*}$args 2>@1} output]
    cd $here
    set summary {}
    set file [file join $work build crossed summary.txt]
    if {[file exists $file]} {
        set handle [open $file]
        set summary [read $handle]
        close $handle
    }
    return [list $status $output $summary]
}

test crossed-1 {a missed row counts, a stretch row does not} -body {
    lassign [crossed 1 2 trim loop] status output summary
    list $status [regexp -line {^crossed corners: 2 lines missed} $output] \
        [regexp -all -line {^trim \S+: row drift_stretch} $summary]
} -result {0 1 2}

test crossed-2 {a failed run and a run with no row count, with the run's last line} -body {
    lassign [crossed 1 1 function startup] status output summary
    list $status [regexp -line {^crossed corners: 4 lines missed} $output] \
        [regexp -all -line {^function \S+: run failed: ngspice stopped$} $summary] \
        [regexp -all -line {^startup \S+: no row judged this bench$} $summary]
} -result {0 1 2 2}

test crossed-3 {the summary keeps the benches' order} -body {
    lassign [crossed 1 3 loop trim] status output summary
    set benches [regexp -all -inline -line {^\S+} $summary]
    expr {[lsearch $benches loop] < [lsearch $benches trim] && [lsearch -start [lsearch $benches trim] $benches loop] < 0}
} -result 1

test crossed-4 {an unknown bench name fails} -body {
    lindex [crossed 1 1 nobench] 0
} -result 1

test crossed-5 {no corners file fails} -body {
    lindex [crossed 0 1 trim] 0
} -result 1

test crossed-6 {a job count that is not a positive integer fails} -body {
    lindex [crossed 1 zero trim] 0
} -result 1

cleanupTests

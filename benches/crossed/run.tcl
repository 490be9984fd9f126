# each block's shortest bench once at every crossed corner; prints the rows'
# verdicts and keeps each run's whole output under build/crossed/
# usage: tclsh benches/crossed/run.tcl ?jobs? ?bench ...?

set benches {
    mirdo function
    mirdo startup
    mirdo loop
    mirdo bias_startup
    mirdo trim_pin
    mirdo trim
    mirdo_trim trim_steps
    mirdo_ea_core ea_balance
}

proc corner_names {path} {
    set chan [open $path]
    set names [regexp -all -inline -line {^name = "([^"]+)"} [read $chan]]
    close $chan
    return [lmap {line name} $names {set name}]
}

proc run_lines {bench corner status output} {
    set rows [regexp -all -inline -line {^row .*$} $output]

    # signoff sim exits non-zero on a missed row, which the row already reports
    if {$status && ![regexp {, missed} $rows]} {
        lappend rows "run failed: [lindex [split [string trim $output] \n] end]"
    }
    if {[llength $rows] == 0} {
        lappend rows "no row judged this bench"
    }
    return [lmap row $rows {string cat "$bench $corner: " $row}]
}

# one signoff sim a job, each on one thread
proc start_next {} {
    global queue running
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue config bench corner]
    set command [list signoff sim benches/crossed/$config.toml $bench --corner $corner \
        --out build/crossed/$bench-$corner --samples 0 -j 1 2>@1]
    set chan [open |$command r]
    fconfigure $chan -blocking 0
    dict set running $chan [list $bench $corner ""]
    fileevent $chan readable [list collect $chan]
}

proc collect {chan} {
    global running results done
    lassign [dict get $running $chan] bench corner output
    append output [read $chan]
    if {![eof $chan]} {
        dict set running $chan [list $bench $corner $output]
        return
    }
    fconfigure $chan -blocking 1
    set status [catch {close $chan} message]
    if {$status && [string trim $output] eq ""} {
        set output $message
    }
    dict unset running $chan
    foreach line [run_lines $bench $corner $status $output] {
        puts $line
        dict lappend results "$bench $corner" $line
    }
    start_next
    if {[dict size $running] == 0} {
        set done 1
    }
}

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 1}]
set only [lrange $argv 1 end]
foreach name $only {
    if {$name ni [lmap {config bench} $benches {set bench}]} {
        error "no crossed bench named $name"
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    error "jobs must be a positive integer, not $jobs"
}
set corners [corner_names benches/crossed/corners.toml]
if {[llength $corners] == 0} {
    error "no corners in benches/crossed/corners.toml"
}
file mkdir build/crossed

set queue {}
foreach {config bench} $benches {
    if {[llength $only] > 0 && $bench ni $only} {
        continue
    }
    foreach corner $corners {
        lappend queue $config $bench $corner
    }
}
set order [lmap {config bench corner} $queue {string cat "$bench $corner"}]
set running {}
set results {}
for {set i 0} {$i < $jobs} {incr i} {
    start_next
}
vwait done

# summary in the benches' order, whatever order the runs ended in
set failures 0
set summary [open build/crossed/summary.txt w]
foreach key $order {
    foreach line [dict get $results $key] {
        puts $summary $line

        # stretch rows are reported, never counted
        if {[regexp {: row \S*stretch} $line]} {
            continue
        }
        if {[regexp {: (row .*(missed|failed)|run failed|no row)} $line]} {
            incr failures
        }
    }
}
close $summary
puts "crossed corners: $failures lines missed or failed; build/crossed/summary.txt"

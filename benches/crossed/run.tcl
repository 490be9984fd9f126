# each block's shortest bench once at every crossed corner; prints the rows'
# verdicts and keeps each run's whole output under build/crossed/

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

set corners [corner_names benches/crossed/corners.toml]
if {[llength $corners] == 0} {
    error "no corners in benches/crossed/corners.toml"
}
file mkdir build/crossed
set summary [open build/crossed/summary.txt w]
set failures 0

foreach {config bench} $benches {
    foreach corner $corners {
        set out build/crossed/$bench-$corner
        set status [catch {exec signoff sim benches/crossed/$config.toml $bench --corner $corner \
            --out $out -j 1 2>@1} output]
        set rows [regexp -all -inline -line {^row .*$} $output]
        if {$status} {
            lappend rows "run failed: [lindex [split [string trim $output] \n] end]"
        }
        if {[llength $rows] == 0} {
            lappend rows "no row judged this bench"
        }
        foreach row $rows {
            if {[regexp {missed|failed|no row} $row]} {
                incr failures
            }
            set line "$bench $corner: $row"
            puts $line
            puts $summary $line
        }
        flush $summary
    }
}
close $summary
puts "crossed corners: $failures lines missed or failed; build/crossed/summary.txt"

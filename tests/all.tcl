package require tcltest 2.5

# Each file runs in its own interpreter and must report its own summary,
# so a file that stops early or never reaches cleanupTests counts as failed.
set directory [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $directory"
    exit 1
}

set failed {}
set total 0
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    set summary [format {^%s:\s+Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+(\d+)} \
        [string map {. \\.} $name]]
    if {$status || ![regexp -line $summary $output -> count failures] || $count == 0 || $failures > 0} {
        lappend failed $name
        continue
    }
    incr total $count
}

if {[llength $failed] > 0} {
    puts "failed: [join $failed {, }]"
    exit 1
}
puts "all [llength $files] test files passed, $total tests"

set here [file dirname [file normalize [info script]]]
foreach library {ngspipe trimsearch warmstart regulator benchdeck} {
    source [file join $here lib $library.tcl]
}

set target 1.6
set search_vin 3.3

# VOUT at 27 C, 3.3 V and no load, Vb code 0, cached by F code
proc search_vout {f vb} {
    global search_vin rows
    if {![dict exists $rows $f]} {
        dict set rows $f [lindex [reg::solve_points [list $search_vin 0 $f $vb] 27] 0]
    }
    return [lindex [dict get $rows $f] 1]
}

proc main {bench} {
    global target search_vin rows
    set root [pwd]
    if {$bench eq "" || ![file readable $bench]} {
        error "no bench deck given or readable: '$bench'"
    }
    set chan [open $bench]
    lassign [deck::parts [read $chan]] title body control
    close $chan
    set header [reg::require_file SIGNOFF_HEADER]
    set netlist [reg::require_file SIGNOFF_NETLIST]
    set work [reg::require_file SIGNOFF_DIR]

    # F code nearest 1.6 V at 27 C for the corner, as the trim search finds
    # it at Vb code 0; the bisection measures the bottom code first
    set bottom [lindex $trim::f_codes 0]
    set rows [dict create $bottom [reg::start search [list $search_vin 0 $bottom 0]]]
    lassign [trim::scan_f search_vout 0 $target] codes vouts
    set choice [trim::choose_f $codes $vouts $target]
    reg::stop
    set code [dict get $choice code]
    puts stderr [format "F code %d, VOUT %.5f V at 27 C, %d operating points, %d from a power-up" \
        $code [dict get $choice vout] [dict size $rows] $reg::repeats]

    # the bench as written, at the row's temperature, with that code
    set body [deck::rooted [deck::set_code $body $code] $root]
    set deck [file join $work [file rootname [file tail $bench]].sp]
    set log [file join $work [file rootname [file tail $bench]].log]
    set chan [open $deck w]
    puts $chan "$title\n.include $header\n.include $netlist\n$body\n.control\nset num_threads=1\n$control\n.endc\n.end"
    close $chan
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set chan [open $log]
    set text [read $chan]
    close $chan
    if {$failed} {
        error "ngspice failed on $deck: $message, see $log"
    }
    set errors [deck::errors $text]
    if {[llength $errors] > 0} {
        error "ngspice reported '[lindex $errors 0]' on $deck, see $log"
    }
    dict for {name value} [deck::figures $text] {
        puts "$name = $value"
    }
    puts "code_f = $code"
}

if {[catch {main [lindex $argv 0]} message]} {
    puts stderr "peak bench failed: $message"
    exit 1
}

# operating points of mirdo_core at a trim state {vin iload f vb}
namespace eval reg {
    variable pnp_current {@q.xcore.xvbe.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]}

    # Points of one dc temp analysis, all started from one set of nodesets.
    # At tt, 3.7 V, points 58 C above the nodesets converged in a dozen
    # iterations, but those 42 C below needed gmin stepping (at sf, 35 C
    # below), so blocks below the start end 30 C from their nodesets.
    variable block_down 6
    variable block_up 12

    # nodes that the codes set (pins, their buffers and the buffers' outputs)
    # get no nodesets: from another code, such nodesets kept Newton from
    # converging
    variable state_nodes {^(drive_|pin_|xcore\.(xtin_|tf\d|tvb\d))}

    variable session {}
    variable solutions {}
    variable node_names {}
    variable repeats 0
    variable retries 0
}

proc reg::deck_text {header netlist core fixtures {nodesets {}}} {
    variable pnp_current
    variable divider_current
    set lines [list "mirdo core at a trim state" \
        ".include $header" \
        ".include $netlist" \
        ".include $core" \
        ".include $fixtures" \
        "" \
        ".param vin=3.3 iload=0" \
        ".param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0 tvb0=0 tvb1=0 tvb2=0" \
        "" \
        "* the dc analyses take {vin}; a power-up ramps to it in 10 us, as the start-up row does" \
        "vvin supply 0 dc {vin} pwl(0 0 10u {vin})" \
        "rvin supply vin 10" \
        "xcore vin vout sense 0 pin_f0 pin_f1 pin_f2 pin_f3 pin_f4 pin_vb0 pin_vb1 pin_vb2 mirdo_core" \
        "vsense vout sense 0" \
        "xload vout 0 bench_load" \
        ""]
    foreach pin {f0 f1 f2 f3 f4 vb0 vb1 vb2} {
        lappend lines "vt$pin drive_$pin 0 {vin*t$pin}" "rt$pin drive_$pin pin_$pin 10k"
    }
    lappend lines "" {*}$nodesets "" \
        ".save v(vout) v(xcore.emit) v(xcore.tapu) v(xcore.tapl) i(vvin) $pnp_current $divider_current" \
        ".option reltol=1e-5" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set width=240" \
        "set nobreak" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc reg::require_file {variable} {
    if {![info exists ::env($variable)]} {
        error "$variable is not set"
    }
    if {![file exists $::env($variable)]} {
        error "$variable names $::env($variable), which does not exist"
    }
    return [file normalize $::env($variable)]
}

proc reg::write_deck {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Starts the session in SIGNOFF_DIR, decks and logs named after name, and
# returns the row of state at 27 C. That first point starts from junction
# guesses. Every later one starts from nodesets on every node, moved to a
# solution nearby, because in HSPICE mode ngspice restarts every point of a dc
# sweep from junction guesses, which takes a thousand iterations or more.
proc reg::start {name state} {
    variable session
    variable solutions {}
    variable node_names {}
    variable repeats 0
    variable retries 0
    variable work
    variable divider_current
    variable divider_sign
    variable state_nodes

    set root [pwd]
    set header [require_file SIGNOFF_HEADER]
    set netlist [require_file SIGNOFF_NETLIST]
    set work [require_file SIGNOFF_DIR]
    set core [file join $root spice mirdo_core.spice]
    set fixtures [file join $root benches lib fixtures.spice]
    foreach path [list $core $fixtures] {
        if {![file exists $path]} {
            error "$path does not exist"
        }
    }
    set chan [open $netlist]
    lassign [trim::divider_bottom [read $chan] mirdo_trim xcore.xtrim] divider_current divider_sign
    close $chan

    set deck [file join $work $name.sp]
    write_deck $deck [deck_text $header $netlist $core $fixtures]
    set session [ngspice::start $deck [file join $work $name.log]]
    set row [lindex [solve_points $state 27] 0]

    set nodes [warm::without [lindex $solutions 0 1] $state_nodes]
    set node_names [dict keys $nodes]
    ngspice::stop $session
    set deck [file join $work ${name}_warm.sp]
    write_deck $deck [deck_text $header $netlist $core $fixtures [warm::nodeset_lines $nodes]]
    set session [ngspice::start $deck [file join $work ${name}_warm.log]]
    return $row
}

proc reg::stop {} {
    variable session
    ngspice::stop $session
}

# where a solution lies, weighed in this order: the load first, because from
# the nodesets of another load Newton often failed, then temperature, codes
# and input
proc reg::solution_point {state t} {
    lassign $state vin iload f vb
    return [list $iload $t $vb $f $vin]
}

# state by alterparam, with the nodesets moved to the stored solution nearest
# t where the deck has them; reset applies both
proc reg::set_state {state t} {
    variable session
    variable node_names
    variable solutions
    lassign $state vin iload f vb
    set commands {}
    foreach name {vin iload} value [list $vin $iload] {
        lappend commands "alterparam $name=$value"
    }
    foreach bit [trim::bits $f 5] i {0 1 2 3 4} {
        lappend commands "alterparam tf$i=$bit"
    }
    foreach bit [trim::bits $vb 3] i {0 1 2} {
        lappend commands "alterparam tvb$i=$bit"
    }
    ngspice::run $session $commands
    set commands {}
    if {[llength $node_names] > 0} {
        set nearest [warm::nearest $solutions [solution_point $state $t]]
        set commands [warm::alter_commands $node_names [lindex $nearest 1]]
    }
    ngspice::run $session [list {*}$commands reset]
}

proc reg::vectors {} {
    variable pnp_current
    variable divider_current
    return [list v(vout) v(xcore.tapu) v(xcore.tapl) v(xcore.emit) i(vvin) $pnp_current $divider_current]
}

# {temp vout upper lower emitter input pnp divider}, currents positive as they
# flow through the regulator
proc reg::make_row {t vout upper lower emitter input pnp divider} {
    variable divider_sign
    return [list $t $vout $upper $lower $emitter [expr {-$input}] $pnp [expr {$divider_sign * $divider}]]
}

proc reg::check_row {vin row} {
    lassign $row t vout upper lower emitter input pnp divider
    set what "$vin V, $t C"
    trim::check_point $what $vin [dict create VOUT $vout "upper tap" $upper "lower tap" $lower \
        emitter $emitter] $input $pnp $divider
    trim::check_divider $what $vout $upper $lower $emitter
}

# node voltages of the circuit's present solution, the last point analysed
proc reg::last_nodes {} {
    variable session
    variable work
    set path [file join $work nodes.txt]
    file delete $path
    ngspice::run $session [list "wrnodev $path"]
    set chan [open $path]
    set text [read $chan]
    close $chan
    return [warm::read_nodes $text]
}

# a one-point analysis gives scalars, which ngspice refuses to index
proc reg::index {name i count} {
    return [expr {$count > 1 ? "$name\[$i\]" : $name}]
}

# A dc temp analysis over evenly spaced temperatures, started from the
# nodesets that set_state placed. Returns {ok row} or {error message} for
# each point. Such a sweep prints name = value lines for indexed vectors.
proc reg::analyse {state temps} {
    variable session
    variable solutions
    set vin [lindex $state 0]
    set first [lindex $temps 0]
    set count [llength $temps]
    set step [expr {$count > 1 ? [lindex $temps 1] - $first : 1}]
    set vectors [list {"temp-sweep"} {*}[vectors]]
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        foreach name $vectors {
            lappend names [index $name $i $count]
        }
    }
    set text [ngspice::run $session [list "destroy all" "dc temp $first [lindex $temps end] $step" \
        "print [join $names]"]]
    set values [ngspice::parse_values $text $names]
    set results {}
    set i 0
    foreach t $temps {
        set row [make_row {*}[lmap name $vectors {dict get $values [index $name $i $count]}]]
        if {abs([lindex $row 0] - $t) > 1e-6} {
            lappend results [list error "asked for $t C, got [lindex $row 0] C"]
        } elseif {[catch {check_row $vin $row} message]} {
            lappend results [list error $message]
        } else {
            lappend results [list ok $row]
        }
        incr i
    }
    if {[lindex $results end 0] eq "ok"} {
        lappend solutions [list [solution_point $state [lindex $temps end]] [last_nodes]]
    }
    return $results
}

# the regulator powered up at t from all nodes at 0 V, as in silicon, and read
# 600 us later; VOUT must have moved less than 0.1 mV over the last 100 us
proc reg::power_up {state t} {
    variable session
    variable solutions
    set vin [lindex $state 0]
    set names [lmap name [vectors] {string cat $name {[last]}}]
    set text [ngspice::run $session [list "option temp=$t" "destroy all" "tran 1u 600u 0 500n uic" \
        "let last = length(v(vout)) - 1" "meas tran vout_settling find v(vout) at=500u" \
        "print [join $names]"]]
    set values [ngspice::parse_values $text [list vout_settling {*}$names]]
    set row [make_row $t {*}[lmap name $names {dict get $values $name}]]
    set moved [expr {abs([lindex $row 1] - [dict get $values vout_settling])}]
    if {$moved > 1e-4} {
        error "$vin V, $t C: VOUT still moving by $moved V after 500 us"
    }
    check_row $vin $row
    lappend solutions [list [solution_point $state $t] [last_nodes]]
    return $row
}

# Operating points at one state over the temperatures, each block of them one
# dc analysis from the nodesets of the solution before it (the first from the
# solution nearest the anchor). Where that solution is at another load, the
# block's first point is taken alone first. A false or failed operating point
# depends on the path ngspice takes to it, so a point that fails in a block is
# taken again alone, and a point that fails alone is taken from a power-up
# transient. A point that fails every way fails the run. Returns the rows in
# the order of temps.
proc reg::solve_points {state temps {anchor 27}} {
    variable block_down
    variable block_up
    variable solutions
    set rows [dict create]
    foreach block [warm::blocks $temps $anchor $block_down $block_up] {
        set first [lindex $block 0]
        set load [lindex $state 1]
        if {[llength $solutions] > 0} {
            set load [lindex [warm::nearest $solutions [solution_point $state $first]] 0 0]
        }
        if {[llength $block] > 1 && $load != [lindex $state 1]} {
            set parts [list [list $first] [lrange $block 1 end]]
        } else {
            set parts [list $block]
        }
        foreach part $parts {
            foreach t $part row [solve_block $state $part] {
                dict set rows $t $row
            }
        }
    }
    return [lmap t $temps {dict get $rows $t}]
}

proc reg::solve_block {state block} {
    variable retries
    set_state $state [lindex $block 0]
    if {[catch {analyse $state $block} results]} {
        set results [lmap t $block {list error $results}]
    }
    set rows {}
    foreach t $block result $results {
        lassign $result status row
        if {$status ne "ok" && [llength $block] > 1} {
            incr retries
            set_state $state $t
            if {[catch {analyse $state [list $t]} single]} {
                set row $single
            } else {
                lassign [lindex $single 0] status row
            }
        }
        if {$status ne "ok"} {
            set row [power_up_point $state $t $row]
        }
        lappend rows $row
    }
    return $rows
}

# Each transient is put between resets, because after a uic transient
# ngspice keeps uic for later dc analyses, which then settle up to 0.8 mV away.
proc reg::power_up_point {state t reason} {
    variable session
    variable repeats
    incr repeats
    ngspice::run $session reset
    set failed [catch {power_up $state $t} row]
    ngspice::run $session reset
    if {$failed} {
        error "no sane operating point at [lindex $state 0] V, $t C: $reason; $row"
    }
    return $row
}

# Every point at one F code must give one divider ratio. A point more than 1%
# away from the reference (the median where none is given) is taken from a
# power-up transient, and must then agree. States are those of each row.
# Returns the rows and the reference.
proc reg::mend_ratios {states rows {reference {}}} {
    set ratios [lmap row $rows {trim::divider_ratio [lindex $row 1] [lindex $row 2] [lindex $row 4]}]
    if {$reference eq {}} {
        set reference [trim::median $ratios]
    }
    foreach i [trim::ratio_outliers $ratios $reference 0.01] {
        set state [lindex $states $i]
        set vin [lindex $state 0]
        set t [lindex $rows $i 0]
        set_state $state $t
        set row [power_up_point $state $t "divider ratio [lindex $ratios $i] against $reference"]
        set ratio [trim::divider_ratio [lindex $row 1] [lindex $row 2] [lindex $row 4]]
        if {[trim::ratio_outliers [list $ratio] $reference 0.01] ne {}} {
            error "$vin V, $t C: divider ratio $ratio against $reference after a power-up"
        }
        lset rows $i $row
    }
    return [list $rows $reference]
}

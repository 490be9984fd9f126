set here [file dirname [file normalize [info script]]]
source [file join $here lib ngspipe.tcl]
source [file join $here lib trimsearch.tcl]

set target 1.6
set search_vin 3.3
set sweep_vins {1.9 3.7}
set sweep_loads {0 1e-4}
set sweep_temps {}
for {set t -40} {$t <= 85} {incr t 5} { lappend sweep_temps $t }

# design value of the bias part b x(0), in A: the tt fit of the schematic
# from signoff sim signoff/mirdo.toml trim --corner tt --samples 0
set design_bias 2.679e-6

set pnp_current {@q.xcore.xvbe.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]}

proc deck_text {header netlist core fixtures} {
    global pnp_current divider_current
    set lines [list "mirdo trim search and temperature sweeps" \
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
    lappend lines "" \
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

proc require_file {variable} {
    if {![info exists ::env($variable)]} {
        error "$variable is not set"
    }
    if {![file exists $::env($variable)]} {
        error "$variable names $::env($variable), which does not exist"
    }
    return [file normalize $::env($variable)]
}

proc set_state {vin iload f vb} {
    global session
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
    lappend commands reset
    ngspice::run $session $commands
}

proc vectors {} {
    global pnp_current divider_current
    return [list v(vout) v(xcore.tapu) v(xcore.tapl) v(xcore.emit) i(vvin) $pnp_current $divider_current]
}

# {temp vout upper lower emitter input pnp divider}, currents positive as they
# flow through the regulator
proc make_row {t vout upper lower emitter input pnp divider} {
    global divider_sign
    return [list $t $vout $upper $lower $emitter [expr {-$input}] $pnp [expr {$divider_sign * $divider}]]
}

proc check_row {vin row} {
    lassign $row t vout upper lower emitter input pnp divider
    set what "$vin V, $t C"
    trim::check_point $what $vin [dict create VOUT $vout "upper tap" $upper "lower tap" $lower \
        emitter $emitter] $input $pnp $divider
    trim::check_divider $what $vout $upper $lower $emitter
}

# one operating point, as a dc sweep of one temperature; such a sweep prints
# name = value lines, with the temperature only where it is asked for
proc operating_point {vin t} {
    global session
    set names [list {"temp-sweep"} {*}[vectors]]
    set text [ngspice::run $session [list "destroy all" "dc temp $t $t 1" "print [join $names]"]]
    set values [ngspice::parse_values $text $names]
    set row [make_row {*}[lmap name $names {dict get $values $name}]]
    if {abs([lindex $row 0] - $t) > 1e-6} {
        error "asked for $t C, got [lindex $row 0] C"
    }
    check_row $vin $row
    return $row
}

# the regulator powered up at t from all nodes at 0 V, as in silicon, and read
# 300 us later; VOUT must have moved less than 0.1 mV over the last 50 us
proc power_up {vin t} {
    global session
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
    return $row
}

# A false or failed operating point depends on the path ngspice takes to it,
# so a point that fails is taken from a power-up transient instead. A point
# that fails both ways fails the run. Each transient is put between resets,
# because a false point is the next point's first guess, and because after
# a uic transient ngspice keeps uic for later dc analyses, which then settle
# up to 0.8 mV away.
proc solve_point {vin t} {
    if {![catch {operating_point $vin $t} first]} {
        return $first
    }
    return [power_up_point $vin $t $first]
}

proc power_up_point {vin t reason} {
    global session repeats
    incr repeats
    ngspice::run $session reset
    set failed [catch {power_up $vin $t} row]
    ngspice::run $session reset
    if {$failed} {
        error "no sane operating point at $vin V, $t C: $reason; $row"
    }
    return $row
}

# Every point at one F code must give one divider ratio. A point more than 1%
# away from the reference (the median where none is given) is taken from a
# power-up transient, and must then agree. States are {vin iload f vb} of each
# row. Returns the rows and the reference.
proc mend_ratios {states rows {reference {}}} {
    set ratios [lmap row $rows {trim::divider_ratio [lindex $row 1] [lindex $row 2] [lindex $row 4]}]
    if {$reference eq {}} {
        set reference [trim::median $ratios]
    }
    foreach i [trim::ratio_outliers $ratios $reference 0.01] {
        set state [lindex $states $i]
        set vin [lindex $state 0]
        set t [lindex $rows $i 0]
        set_state {*}$state
        set row [power_up_point $vin $t "divider ratio [lindex $ratios $i] against $reference"]
        set ratio [trim::divider_ratio [lindex $row 1] [lindex $row 2] [lindex $row 4]]
        if {[trim::ratio_outliers [list $ratio] $reference 0.01] ne {}} {
            error "$vin V, $t C: divider ratio $ratio against $reference after a power-up"
        }
        lset rows $i $row
    }
    return [list $rows $reference]
}

# rows at 27 C, 3.3 V and no load, cached by code
proc search_point {f vb} {
    global search_vin points
    if {![dict exists $points "$f $vb"]} {
        set_state $search_vin 0 $f $vb
        dict set points "$f $vb" [solve_point $search_vin 27]
    }
    return [dict get $points "$f $vb"]
}

proc search_vout {f vb} {
    return [lindex [search_point $f $vb] 1]
}

proc main {} {
    global session points repeats target search_vin sweep_vins sweep_loads sweep_temps
    global design_bias divider_current divider_sign
    set started [clock milliseconds]

    set root [pwd]
    set header [require_file SIGNOFF_HEADER]
    set netlist [require_file SIGNOFF_NETLIST]
    set dir [require_file SIGNOFF_DIR]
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

    set deck [file join $dir trim.sp]
    set out [open $deck w]
    puts -nonewline $out [deck_text $header $netlist $core $fixtures]
    close $out
    set session [ngspice::start $deck [file join $dir trim.log]]
    set points [dict create]
    set repeats 0

    # Vb code from the bias part of the input current
    set rows [lmap vb $trim::vb_codes {search_point 0 $vb}]
    set states [lmap vb $trim::vb_codes {list $search_vin 0 0 $vb}]
    lassign [mend_ratios $states $rows] rows
    foreach vb $trim::vb_codes row $rows {
        dict set points "0 $vb" $row
    }
    set vb_vouts [lmap row $rows {lindex $row 1}]
    set vb_currents [lmap row $rows {lindex $row 5}]
    set untrimmed [lindex $vb_vouts [lsearch -exact $trim::vb_codes 0]]
    lassign [trim::fit_vb $trim::vb_codes $vb_currents] fit_a fit_b fit_rms
    set vb_start [trim::choose_vb $trim::vb_codes $fit_b $design_bias]
    set vb_sign [trim::slope_sign $trim::vb_codes $vb_vouts]
    puts stderr [format "vb fit: a %.4g A, b %.4g A, rms %.3g A, start code %d" \
        $fit_a $fit_b $fit_rms $vb_start]

    # F code, stepping Vb where F runs out
    set choice [trim::search search_vout $vb_start $vb_sign $target]
    set code_f [dict get $choice code]
    set code_vb [dict get $choice vb]
    puts stderr [format "search: Vb codes %s, F %d, VOUT %.5f V" \
        [dict get $choice visited] $code_f [dict get $choice vout]]

    # temperature sweeps at the chosen codes, one point at a time, because
    # ngspice restarts nearly every point of a dc sweep from junction guesses
    # after a failed attempt to continue, which costs more than the point
    set sweeps [dict create]
    set all_vouts {}
    set reference {}
    foreach vin $sweep_vins {
        foreach iload $sweep_loads {
            set state [list $vin $iload $code_f $code_vb]
            set_state {*}$state
            set rows [lmap t $sweep_temps {solve_point $vin $t}]
            lassign [mend_ratios [lrepeat [llength $rows] $state] $rows $reference] rows reference
            set temps [lmap row $rows {lindex $row 0}]
            set vouts [lmap row $rows {lindex $row 1}]
            dict set sweeps "$vin V, $iload A" [list $temps $vouts]
            lappend all_vouts {*}$vouts
            puts stderr [format "sweep %s V, %s A: %.5f to %.5f V, %.1f ppm/C" $vin $iload \
                [tcl::mathfunc::min {*}$vouts] [tcl::mathfunc::max {*}$vouts] \
                [trim::box_drift_ppm $temps $vouts]]
        }
    }
    lassign [trim::worst_drift $sweeps] worst_sweep drift
    puts stderr "worst drift at $worst_sweep"

    # divider and pnp currents at the ends of the range
    set state [list $search_vin 0 $code_f $code_vb]
    set_state {*}$state
    set rows [list [solve_point $search_vin -40] [solve_point $search_vin 85]]
    lassign [mend_ratios [list $state $state] $rows $reference] rows
    lassign $rows cold hot

    ngspice::stop $session
    if {$repeats > 0} {
        puts stderr "operating points taken from a power-up transient: $repeats"
    }

    set figures [list \
        vout_min [format %.6f [tcl::mathfunc::min {*}$all_vouts]] \
        vout_max [format %.6f [tcl::mathfunc::max {*}$all_vouts]] \
        drift_ppm [format %.3f $drift] \
        vout_untrimmed [format %.6f $untrimmed] \
        code_f $code_f \
        code_vb $code_vb \
        vb_fit_bias_na [format %.3f [expr {1e9 * $fit_b * [trim::vb_x $code_vb]}]] \
        idiv_m40_ua [format %.5f [expr {1e6 * [lindex $cold 7]}]] \
        idiv_85_ua [format %.5f [expr {1e6 * [lindex $hot 7]}]] \
        ipnp_m40_ua [format %.5f [expr {1e6 * [lindex $cold 6]}]] \
        ipnp_85_ua [format %.5f [expr {1e6 * [lindex $hot 6]}]]]
    foreach {name value} $figures {
        puts "$name = $value"
    }
    puts stderr [format "trim bench: %d search points, %.1f s" [dict size $points] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[catch main message]} {
    puts stderr "trim bench failed: $message"
    exit 1
}

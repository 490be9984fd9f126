set here [file dirname [file normalize [info script]]]
foreach library {ngspipe trimsearch warmstart regulator} {
    source [file join $here lib $library.tcl]
}

set target 1.6
set search_vin 3.3
set sweep_vins {1.9 3.7}
set sweep_loads {0 1e-4}
set sweep_temps {}
for {set t -40} {$t <= 85} {incr t 5} { lappend sweep_temps $t }

# Each sweep starts from its own point at 25 C, and these are taken first,
# each from the one before. From no load to 100 uA, Newton converged from
# the nodesets at 3.7 V but not at 1.9 V, hence the order.
set sweep_start 25
set sweep_order {3.7 0 3.7 1e-4 1.9 1e-4 1.9 0}

# design value of the bias part b x(0), in A: the tt fit of the schematic
# from signoff sim signoff/mirdo.toml trim --corner tt --samples 0
set design_bias 2.679e-6

# rows at 27 C, 3.3 V and no load, cached by code
proc search_point {f vb} {
    global search_vin points
    if {![dict exists $points "$f $vb"]} {
        dict set points "$f $vb" [lindex [reg::solve_points [list $search_vin 0 $f $vb] 27] 0]
    }
    return [dict get $points "$f $vb"]
}

proc search_vout {f vb} {
    return [lindex [search_point $f $vb] 1]
}

proc main {} {
    global points target search_vin sweep_vins sweep_loads sweep_temps sweep_start sweep_order
    global design_bias
    set started [clock milliseconds]

    set first_vb [lindex $trim::vb_codes 0]
    set points [dict create "0 $first_vb" [reg::start trim [list $search_vin 0 0 $first_vb]]]

    # Vb code from the bias part of the input current
    set rows [lmap vb $trim::vb_codes {search_point 0 $vb}]
    set states [lmap vb $trim::vb_codes {list $search_vin 0 0 $vb}]
    lassign [reg::mend_ratios $states $rows] rows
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

    # temperature sweeps at the chosen codes
    set starts [dict create]
    foreach {vin iload} $sweep_order {
        set state [list $vin $iload $code_f $code_vb]
        dict set starts $state [lindex [reg::solve_points $state $sweep_start] 0]
    }
    set others [lmap t $sweep_temps {expr {$t == $sweep_start ? [continue] : $t}}]
    set sweeps [dict create]
    set all_vouts {}
    set reference {}
    foreach vin $sweep_vins {
        foreach iload $sweep_loads {
            set state [list $vin $iload $code_f $code_vb]
            set found [dict create $sweep_start [dict get $starts $state]]
            foreach t $others row [reg::solve_points $state $others $sweep_start] {
                dict set found $t $row
            }
            set rows [lmap t $sweep_temps {dict get $found $t}]
            lassign [reg::mend_ratios [lrepeat [llength $rows] $state] $rows $reference] rows reference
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
    set rows [lmap t {-40 85} {lindex [reg::solve_points $state $t] 0}]
    lassign [reg::mend_ratios [list $state $state] $rows $reference] rows
    lassign $rows cold hot

    reg::stop
    puts stderr "operating points taken again alone: $reg::retries, from a power-up transient: $reg::repeats"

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

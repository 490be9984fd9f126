set here [file dirname [file normalize [info script]]]
foreach library {ngspipe trimsearch warmstart regulator benchdeck modelfit} {
    source [file join $here lib $library.tcl]
}

set target 1.6
set search_vin 3.3
set sense_level 1.6
set fit_order 2

# 27 C points for the line and load transfer, in the order they are solved:
# each load's first point starts from the nodesets of the same load
set line_states {3.3 0 3.3 1e-4 3.7 1e-4 1.9 1e-4 3.7 0 1.9 0}

# temperature sweeps in the trim bench's order
set sweep_vins {1.9 3.7}
set sweep_loads {0 1e-4}
set sweep_temps {}
for {set t -40} {$t <= 85} {incr t 5} { lappend sweep_temps $t }
set sweep_start 25
set sweep_order {3.7 0 3.7 1e-4 1.9 1e-4 1.9 0}

# Dropout points at 27 C, each load's from the top down so that every point
# starts from its neighbour above. They stop at 1.525 V, because at ss and fs
# the bias generator stops near 1.5 V and the output then follows the input.
set dropout_states {
    0 {1.7 1.65 1.6125}
    1e-4 {1.7 1.675 1.65 1.625 1.6 1.575 1.55 1.525}
}
set vin_head 1.65

# the dropout row's definition: the input where VOUT is 2% below its 3.3 V
# value at 100 uA
set dropout_load 1e-4
set dropout_fraction 0.98
set crossing_tolerance 50e-6

# regulator nodes that seed the block decks, as regulator name and block
# name; a name ending in a dot is a prefix
set seeds {
    output {
        xcore.xbias. xbias. xcore.xtrim. xtrim. xcore.xvbe. xvbe.
        xcore.emit emit xcore.tapu tapu xcore.tapl tapl
        xcore.vb vb xcore.pb pb xcore.xn xn
    }
    amplifier {
        xcore.xbias. xbias. xcore.xea. xea.
        xcore.xdrv.gd1 gd1 xcore.xdrv.gd2 gd2 xcore.xdrv.gd3 gd3
        xcore.vb vb xcore.pb pb xcore.xn xn xcore.a a xcore.pu pu xcore.gate pass_gate
    }
}

namespace eval model {}

proc model::nodesets {nodes pairs} {
    set lines {}
    foreach {from to} $pairs {
        set found 0
        dict for {node value} $nodes {
            if {[string index $from end] eq "."} {
                if {[string first $from $node] != 0} {
                    continue
                }
                set name $to[string range $node [string length $from] end]
            } elseif {$node eq $from} {
                set name $to
            } else {
                continue
            }
            lappend lines ".nodeset v($name)=$value"
            incr found
        }
        if {$found == 0} {
            error "no regulator node $from to seed $to"
        }
    }
    return $lines
}

# sets name=value entries of the deck's .param lines; each name must be
# there exactly once
proc model::set_params {body values} {
    set lines [split $body \n]
    dict for {name value} $values {
        set count 0
        set i 0
        foreach line $lines {
            if {[regexp -nocase {^\.param\s} $line]} {
                incr count [regsub -all "(\\s)$name=\\S+" $line "\\1$name=$value" line]
                lset lines $i $line
            }
            incr i
        }
        if {$count != 1} {
            error "parameter $name set $count times in the deck, 1 wanted"
        }
    }
    return [join $lines \n]
}

# Writes the deck with the corner's header and cells in the run folder, runs
# ngspice there and returns what it printed. Its messages go to a log of their
# own, so that they cannot split a printed line. A non-zero exit or an error
# line fails.
proc model::run_deck {name title body control} {
    global work header netlist
    set deck [file join $work $name.sp]
    set log [file join $work $name.log]
    set messages [file join $work $name.messages]
    set chan [open $deck w]
    puts $chan "$title\n.include $header\n.include $netlist\n$body\n.control\n$control\n.endc\n.end"
    close $chan
    set failed [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $work $deck > $log 2> $messages} message]
    set text {}
    foreach path [list $log $messages] {
        set chan [open $path]
        append text [read $chan] \n
        close $chan
    }
    if {$failed} {
        error "ngspice failed on $deck: $message, see $log"
    }
    set errors [deck::errors $text]
    if {[llength $errors] > 0} {
        error "ngspice reported '[lindex $errors 0]' on $deck, see $log"
    }
    set chan [open $log]
    set text [read $chan]
    close $chan
    return $text
}

proc model::template {name} {
    global here
    set chan [open [file join $here model $name.sp]]
    set text [read $chan]
    close $chan
    return [deck::parts $text]
}

proc model::table {name} {
    global work
    set path [file join $work $name]
    if {![file exists $path]} {
        error "$path was not written"
    }
    set chan [open $path]
    set columns [fit::read_table [read $chan]]
    close $chan
    return $columns
}

proc model::column {columns name count} {
    if {![dict exists $columns $name]} {
        error "no column $name"
    }
    set values [dict get $columns $name]
    if {[llength $values] != $count} {
        error "column $name of [llength $values] values, $count wanted"
    }
    return $values
}

proc model::point {points kind key name} {
    if {![dict exists $points $kind $key]} {
        error "no point $kind $key"
    }
    set fields [dict get $points $kind $key]
    if {![dict exists $fields $name]} {
        error "point $kind $key has no $name"
    }
    return [dict get $fields $name]
}

proc model::check_temps {what values temps} {
    foreach value $values t $temps {
        if {abs($value - $t) > 1e-6} {
            error "$what swept at $value C where $t C was wanted"
        }
    }
}

proc model::check_range {what value low high} {
    fit::require_numbers $what [list $value]
    if {$value < $low || $value > $high} {
        error "$what at $value, outside $low to $high"
    }
}

# VOUT at 27 C, 3.3 V and no load, Vb code 0, cached by F code
proc search_vout {f vb} {
    global search_vin searched
    if {![dict exists $searched $f]} {
        dict set searched $f [lindex [reg::solve_points [list $search_vin 0 $f $vb] 27] 0]
    }
    return [lindex [dict get $searched $f] 1]
}

# node voltages that the regulator library keeps for the point last solved,
# which must be the point of row
proc model::stored_nodes {row} {
    set nodes [lindex $reg::solutions end 1]
    foreach name {vin vout xcore.gate} {
        if {![dict exists $nodes $name]} {
            error "no node $name in the regulator's solution"
        }
    }
    # wrnodev writes six digits
    if {abs([dict get $nodes vout] - [lindex $row 1]) > 2e-5} {
        error "stored solution at VOUT [dict get $nodes vout] V against the point's [lindex $row 1] V"
    }
    return $nodes
}

# A regulator point at 27 C, checked for its divider ratio against the
# reference. Returns the row, the input at the pin and the pass gate.
proc model::dropout_point {state reference} {
    set row [lindex [reg::solve_points $state 27] 0]
    set row [lindex [reg::mend_ratios [list $state] [list $row] $reference] 0 0]
    set nodes [stored_nodes $row]
    return [list $row [dict get $nodes vin] [dict get $nodes xcore.gate]]
}

proc main {} {
    global target search_vin sense_level fit_order line_states seeds
    global sweep_vins sweep_loads sweep_temps sweep_start sweep_order
    global dropout_states vin_head dropout_load dropout_fraction crossing_tolerance
    global searched work header netlist here
    set started [clock milliseconds]
    set root [pwd]
    set header [reg::require_file SIGNOFF_HEADER]
    set netlist [reg::require_file SIGNOFF_NETLIST]
    set work [reg::require_file SIGNOFF_DIR]

    # F code nearest 1.6 V at 27 C, as the peak benches take it
    set bottom [lindex $trim::f_codes 0]
    set searched [dict create $bottom [reg::start model [list $search_vin 0 $bottom 0]]]
    lassign [trim::scan_f search_vout 0 $target] codes vouts
    set choice [trim::choose_f $codes $vouts $target]
    set code [dict get $choice code]
    puts stderr [format "F code %d, VOUT %.5f V at 27 C" $code [dict get $choice vout]]

    # line and load points at 27 C; node voltages with no load seed the blocks
    set points27 [dict create]
    set gates [dict create]
    set pins [dict create]
    foreach {vin iload} $line_states {
        set state [list $vin $iload $code 0]
        set row [lindex [reg::solve_points $state 27] 0]
        dict set points27 "$vin $iload" $row
        dict set pins "$vin $iload" [dict get [model::stored_nodes $row] vin]
        if {$vin == $search_vin} {
            set nodes [reg::last_nodes]
            foreach name {vin xcore.gate} {
                if {![dict exists $nodes $name]} {
                    error "no node $name in the regulator's solution"
                }
            }
            dict set gates $iload [expr {[dict get $nodes vin] - [dict get $nodes xcore.gate]}]
            if {$iload == 0} {
                set seed_nodes $nodes
            }
        }
    }

    # temperature sweeps, as the trim bench takes them
    set starts [dict create]
    foreach {vin iload} $sweep_order {
        set state [list $vin $iload $code 0]
        dict set starts $state [lindex [reg::solve_points $state $sweep_start] 0]
    }
    set others [lmap t $sweep_temps {expr {$t == $sweep_start ? [continue] : $t}}]
    set sweeps [dict create]
    set reference {}
    foreach vin $sweep_vins {
        foreach iload $sweep_loads {
            set state [list $vin $iload $code 0]
            set found [dict create $sweep_start [dict get $starts $state]]
            foreach t $others row [reg::solve_points $state $others $sweep_start] {
                dict set found $t $row
            }
            set rows [lmap t $sweep_temps {dict get $found $t}]
            lassign [reg::mend_ratios [lrepeat [llength $rows] $state] $rows $reference] rows reference
            dict set sweeps "$vin $iload" $rows
        }
    }
    set states27 [lmap {vin iload} $line_states {list $vin $iload $code 0}]
    set rows27 [lmap {vin iload} $line_states {dict get $points27 "$vin $iload"}]
    lassign [reg::mend_ratios $states27 $rows27 $reference] rows27
    foreach {vin iload} $line_states row $rows27 {
        dict set points27 "$vin $iload" $row
    }

    # dropout points at 27 C
    set dropout_rows [dict create]
    set loaded_pins {}
    set loaded_vouts {}
    set loaded_sources {}
    foreach {iload vins} $dropout_states {
        foreach vin $vins {
            lassign [model::dropout_point [list $vin $iload $code 0] $reference] row pin gate
            dict set dropout_rows "$vin $iload" $row
            dict set pins "$vin $iload" $pin
            puts stderr [format "dropout point %s V, %s A: VOUT %.6f V, pass gate %.4f V" $vin $iload [lindex $row 1] $gate]
            if {$iload == $dropout_load} {
                lappend loaded_sources $vin
                lappend loaded_pins $pin
                lappend loaded_vouts [lindex $row 1]
            }
        }
    }

    # the regulator's input where VOUT is 2% below its 3.3 V value, by regula
    # falsi on further points between the two around it
    set dropout_level [expr {$dropout_fraction * [lindex [dict get $points27 "$search_vin $dropout_load"] 1]}]
    for {set i 0} {1} {incr i} {
        set nearest [lindex [lsort -real [lmap vout $loaded_vouts {expr {abs($vout - $dropout_level)}}]] 0]
        if {$nearest < $crossing_tolerance} {
            break
        }
        if {$i == 4} {
            error "no regulator point within [expr {1e6 * $crossing_tolerance}] uV of the dropout level"
        }
        set vin [format %.6f [fit::falling_crossing $loaded_sources $loaded_vouts $dropout_level]]
        lassign [model::dropout_point [list $vin $dropout_load $code 0] $reference] row pin
        puts stderr [format "crossing point %s V: VOUT %.6f V against %.6f V" $vin [lindex $row 1] $dropout_level]
        lappend loaded_sources $vin
        lappend loaded_pins $pin
        lappend loaded_vouts [lindex $row 1]
    }
    set dropout_regulator [expr {[fit::falling_crossing $loaded_pins $loaded_vouts $dropout_level] - $dropout_level}]
    reg::stop
    puts stderr "operating points taken again alone: $reg::retries, from a power-up transient: $reg::repeats"

    # pnp, divider, bias and pass device alone
    lassign [model::template output] title body control
    set body [model::set_params $body [dict create vin $search_vin vsense $sense_level code $code vbcode 0]]
    set body [join [list $body {*}[model::nodesets $seed_nodes [dict get $seeds output]]] \n]
    set text [model::run_deck model_output $title $body $control]
    set count [llength $sweep_temps]
    set columns [model::table output_sweep.txt]
    set temps [model::column $columns temp-sweep $count]
    model::check_temps "pnp and divider" $temps $sweep_temps
    foreach name {emit tapu tapl ratio iunit idiv ipnp rpass} {
        set block($name) [model::column $columns $name $count]
    }
    foreach t $temps emit $block(emit) upper $block(tapu) lower $block(tapl) {
        trim::check_divider "pnp and divider at $t C" $sense_level $upper $lower $emit
    }
    set output_points [fit::read_points $text]
    set f_codes {}
    set ratios {}
    set emits {}
    foreach k $trim::f_codes {
        lappend f_codes $k
        lappend ratios [model::point $output_points code $k ratio]
        lappend emits [model::point $output_points code $k emit]
    }
    set vb_currents [lmap k $trim::vb_codes {model::point $output_points vb $k iunit}]
    set vb_emits [lmap k $trim::vb_codes {model::point $output_points vb $k emit}]

    # fits of the output block
    set dts [lmap t $temps {expr {$t - 27.0}}]
    set vbe_fit [fit::poly $dts $block(emit) $fit_order]
    set vbe_residual [fit::residual $dts $block(emit) $vbe_fit]
    lassign [fit::poly $dts $block(tapl) 1] inn_27 inn_tc
    lassign [fit::f_code $f_codes $ratios] f0 f_step f_residual
    set vbe_code [fit::slope $f_codes $emits]
    lassign [trim::fit_vb $trim::vb_codes $vb_currents] bias_a bias_b
    set bias_share [expr {$bias_a / ($bias_a + $bias_b)}]
    set unit0 [lindex $vb_currents [lsearch -exact $trim::vb_codes 0]]
    set logs [lmap i $vb_currents {expr {log($i / $unit0)}}]
    set vbe_bias [fit::slope $logs $vb_emits]
    model::check_range "VBE at 27 C and code $code against the sweep" \
        [expr {[lindex $emits [lsearch -exact $f_codes $code]] - [fit::value $vbe_fit 0]}] -1e-3 1e-3
    model::check_range "F at 27 C and code $code against the sweep" \
        [expr {[lindex $ratios [lsearch -exact $f_codes $code]] / [fit::value [fit::poly $dts $block(ratio) 2] 0] - 1}] \
        -1e-3 1e-3
    set r_pass_vss [fit::value [fit::poly $dts $block(rpass) 1] 0]
    set ipass_fit [fit::poly $dts $block(ipnp) 2]
    set at27 [lsearch -exact $f_codes $code]
    set idiv27 [fit::value [fit::poly $dts $block(idiv) 2] 0]
    set rdiv [expr {($sense_level - [fit::value $vbe_fit 0]) / $idiv27}]

    # error amplifier alone, INN at the lower tap and the pass gate at the
    # level that the pass device needs for the current of the sense point, then
    # for the regulator's load as well
    set idle27 [dict get $points27 "$search_vin 0"]
    set load27 [dict get $points27 "$search_vin 1e-4"]
    set load_current [expr {[lindex $load27 5] - [lindex $idle27 5]}]
    lassign [model::template amplifier] title body control
    set body [model::set_params $body [dict create vin $search_vin vbcode 0 \
        inn_27 [format %.6f $inn_27] inn_tc [format %.6e $inn_tc] \
        ipass_27 [format %.6e [lindex $ipass_fit 0]] ipass_tc [format %.6e [lindex $ipass_fit 1]] \
        ipass_tc2 [format %.6e [lindex $ipass_fit 2]] iload 0 iload_test [format %.6e $load_current]]]
    set body [join [list $body {*}[model::nodesets $seed_nodes [dict get $seeds amplifier]]] \n]
    set text [model::run_deck model_amplifier $title $body $control]
    set columns [model::table amplifier_sweep.txt]
    model::check_temps amplifier [model::column $columns temp-sweep $count] $sweep_temps
    set dvgs [model::column $columns dvgs $count]
    set vsgs [model::column $columns vsg $count]
    foreach t $temps value $dvgs unbalance [model::column $columns unbalance $count] \
            vsg $vsgs current [model::column $columns ipass $count] target $block(ipnp) {
        model::check_range "dVGS at $t C" $value 0.05 0.4
        model::check_range "unbalance at $t C" $unbalance -1e-10 1e-10
        model::check_range "pass device VSG at $t C" $vsg 0.2 $search_vin
        model::check_range "pass device current at $t C" $current [expr {0.99 * $target}] [expr {1.01 * $target}]
    }
    set amp_points [fit::read_points $text]
    set dvgs_idle [model::point $amp_points load idle dvgs]
    set dvgs_load [model::point $amp_points load test dvgs]
    set vsg_idle [model::point $amp_points load idle vsg]
    set vsg_load [model::point $amp_points load test vsg]
    set ipass_idle [model::point $amp_points load idle ipass]
    set ipass_load [model::point $amp_points load test ipass]
    set dvgs_fit [fit::poly $dts $dvgs $fit_order]
    set dvgs_residual [fit::residual $dts $dvgs $dvgs_fit]
    model::check_range "dVGS at 27 C against the sweep" \
        [expr {$dvgs_idle - [fit::value $dvgs_fit 0]}] -0.2e-3 0.2e-3
    set gain [expr {($vsg_load - $vsg_idle) / ($dvgs_idle - $dvgs_load)}]
    model::check_range "amplifier gain" $gain 1 1e7
    set r_gate [expr {($vsg_load - $vsg_idle) / ($ipass_load - $ipass_idle)}]
    puts stderr [format "pass device VSG %.5f V and %.5f V, regulator's %.5f V and %.5f V" \
        $vsg_idle $vsg_load [dict get $gates 0] [dict get $gates 1e-4]]
    set amp_currents [lmap k $trim::vb_codes {model::point $amp_points vb $k iunit}]
    set amp_dvgs [lmap k $trim::vb_codes {model::point $amp_points vb $k dvgs}]
    set unit0 [lindex $amp_currents [lsearch -exact $trim::vb_codes 0]]
    set logs [lmap i $amp_currents {expr {log($i / $unit0)}}]
    set dvgs_bias [fit::slope $logs $amp_dvgs]

    # input current against the line at 27 C
    set line_vins {}
    set line_inputs {}
    foreach {vin iload} $line_states {
        if {$iload == 0} {
            set row [dict get $points27 "$vin $iload"]
            lappend line_vins $vin
            lappend line_inputs [lindex $row 5]
        }
    }
    set iq_line [fit::slope $line_vins $line_inputs]

    # Line, headroom rise and dropout from the 27 C points and the dropout
    # points, each against the regulator's own VOUT at 3.3 V and its load.
    # The model sees the input at its pin, 1 mV below the source at 100 uA.
    set fit_points {}
    dict for {key row} [dict merge $points27 $dropout_rows] {
        lassign $key vin iload
        set regulated [lindex [dict get $points27 "$search_vin $iload"] 1]
        lappend fit_points [list [dict get $pins $key] [expr {$iload > 0 ? $load_current : 0}] \
            [lindex $row 1] $regulated]
    }
    set dropout_fit [fit::dropout $fit_points $search_vin $vin_head]
    set line [dict get $dropout_fit line]
    puts stderr [format "dropout fit: largest residual %.3f mV" [expr {1e3 * [dict get $dropout_fit worst]}]]

    set iq_27 [lindex $idle27 5]
    set f_code [expr {$f0 + $f_step * $code}]
    set rout [expr {$f_code * $r_gate / $gain}]
    set rout_regulator [expr {([lindex $idle27 1] - [lindex $load27 1]) / $load_current}]
    set cold [lindex [dict get $sweeps "3.7 0"] 0]
    set hot [lindex [dict get $sweeps "3.7 0"] end]
    set iq_tc [expr {([lindex $hot 5] - [lindex $cold 5]) / ([lindex $hot 0] - [lindex $cold 0]) / $iq_27}]

    set parameters [dict create \
        vbe_27 [lindex $vbe_fit 0] vbe_tc [lindex $vbe_fit 1] vbe_tc2 [lindex $vbe_fit 2] \
        vbe_code $vbe_code \
        dvgs_27 [lindex $dvgs_fit 0] dvgs_tc [lindex $dvgs_fit 1] dvgs_tc2 [lindex $dvgs_fit 2] \
        f0 $f0 f_step $f_step code_fit $code \
        bias_a $bias_share vb_step $trim::vb_step vbe_bias $vbe_bias dvgs_bias $dvgs_bias \
        gain $gain r_gate $r_gate line $line vin_ref $search_vin \
        headroom [dict get $dropout_fit headroom] vin_head $vin_head \
        head_scale [dict get $dropout_fit head_scale] collapse [dict get $dropout_fit collapse] \
        vin_collapse [dict get $dropout_fit vin_collapse] \
        collapse_width [dict get $dropout_fit collapse_width] r_pass [dict get $dropout_fit r_pass] \
        v_knee [dict get $dropout_fit v_knee] knee_load [dict get $dropout_fit knee_load] \
        iq_27 $iq_27 iq_tc $iq_tc iq_line $iq_line]
    set instance [join [dict values [dict map {name value} $parameters {
        format %s=%.9g $name $value
    }]]]
    puts stderr "model parameters: $instance"
    puts stderr [format "divider: F at code %d %.5f (fit %.5f), %.4f Mohm, rout %.2f ohm from the gain against %.2f ohm of the regulator" \
        $code [lindex $ratios $at27] $f_code [expr {$rdiv / 1e6}] $rout $rout_regulator]

    # the Verilog-A model at the same code, inputs, loads and temperatures
    lassign [model::template regulator] title body control
    set bits [trim::bits $code 5]
    set values [dict create]
    foreach bit $bits i {0 1 2 3 4} {
        dict set values tf$i $bit
    }
    set body [model::set_params $body $values]
    set body [deck::rooted $body $root]
    set instances [regsub -line {^(ndut\s.*mirdo_va)$} $body "\\1 $instance" body]
    if {$instances != 1} {
        error "$instances model instances in the model deck, 1 wanted"
    }
    set control [split $control \n]
    set i 0
    foreach vin $sweep_vins {
        foreach iload $sweep_loads {
            lappend control "alterparam vin=$vin" "alterparam iload=$iload" reset \
                "dc temp [lindex $sweep_temps 0] [lindex $sweep_temps end] 5" \
                "wrdata model_sweep_$i.txt vout"
            incr i
        }
    }
    foreach {vin iload} $line_states {
        lappend control "alterparam vin=$vin" "alterparam iload=$iload" reset "option temp=27" op \
            "echo point line $vin/$iload" "print vout"
    }
    dict for {key row} $dropout_rows {
        lassign $key vin iload
        lappend control "alterparam vin=$vin" "alterparam iload=$iload" reset "option temp=27" op \
            "echo point dropout $vin/$iload" "print vout"
    }
    # The model's sweep runs on to 1.0 V, below the regulator's points, so that
    # a fit whose dropout lies low still crosses the 2% level in it.
    lappend control "alterparam vin=$search_vin" "alterparam iload=$dropout_load" reset "option temp=27" \
        "dc vvin 1.7 1.0 -0.5m" "wrdata model_dropout.txt vin vout"
    set text [model::run_deck model_regulator $title $body [join $control \n]]
    set model_points [fit::read_points $text]

    # comparison over every point
    set labels {}
    set model_vouts {}
    set transistor_vouts {}
    set i 0
    foreach vin $sweep_vins {
        foreach iload $sweep_loads {
            set columns [model::table model_sweep_$i.txt]
            model::check_temps "model at $vin V, $iload A" [model::column $columns temp-sweep $count] $sweep_temps
            foreach t $sweep_temps value [model::column $columns vout $count] row [dict get $sweeps "$vin $iload"] {
                if {abs([lindex $row 0] - $t) > 1e-6} {
                    error "regulator row at [lindex $row 0] C against $t C"
                }
                lappend labels "$vin V, $iload A, $t C"
                lappend model_vouts $value
                lappend transistor_vouts [lindex $row 1]
            }
            incr i
        }
    }
    foreach {vin iload} $line_states {
        lappend labels "$vin V, $iload A, 27 C"
        lappend model_vouts [model::point $model_points line $vin/$iload vout]
        lappend transistor_vouts [lindex [dict get $points27 "$vin $iload"] 1]
    }
    lassign [fit::worst_point $labels $model_vouts $transistor_vouts] worst error_mv

    # dropout points, and the model's input at the dropout level
    set dropout_labels {}
    set dropout_model {}
    set dropout_transistors {}
    dict for {key row} $dropout_rows {
        lassign $key vin iload
        lappend dropout_labels "$vin V, $iload A, 27 C"
        lappend dropout_model [model::point $model_points dropout $vin/$iload vout]
        lappend dropout_transistors [lindex $row 1]
    }
    lassign [fit::worst_point $dropout_labels $dropout_model $dropout_transistors] dropout_worst dropout_error_mv
    set columns [model::table model_dropout.txt]
    set model_level [expr {$dropout_fraction * [model::point $model_points line $search_vin/$dropout_load vout]}]
    set sweep_count [llength [dict get $columns vin]]
    set dropout_model_v [expr {[fit::falling_crossing [model::column $columns vin $sweep_count] \
        [model::column $columns vout $sweep_count] $model_level] - $model_level}]
    puts stderr [format "largest model error %.3f mV at %s (model %.6f V, transistors %.6f V)" \
        $error_mv $worst [lindex $model_vouts [lsearch -exact $labels $worst]] \
        [lindex $transistor_vouts [lsearch -exact $labels $worst]]]
    foreach label $labels a $model_vouts b $transistor_vouts {
        puts stderr [format "  %-22s model %.6f V, transistors %.6f V, %+.3f mV" $label $a $b [expr {1000 * ($a - $b)}]]
    }
    puts stderr [format "largest dropout error %.3f mV at %s" $dropout_error_mv $dropout_worst]
    foreach label $dropout_labels a $dropout_model b $dropout_transistors {
        puts stderr [format "  %-22s model %.6f V, transistors %.6f V, %+.3f mV" $label $a $b [expr {1000 * ($a - $b)}]]
    }
    puts stderr [format "dropout at %.5f V: model %.3f mV, regulator %.3f mV" \
        $model_level [expr {1e3 * $dropout_model_v}] [expr {1e3 * $dropout_regulator}]]

    set figures [list \
        error_mv [format %.4f $error_mv] \
        dropout_error_mv [format %.4f $dropout_error_mv] \
        dropout_mv_model [format %.3f [expr {1e3 * $dropout_model_v}]] \
        dropout_mv_regulator [format %.3f [expr {1e3 * $dropout_regulator}]] \
        code_f $code \
        code_vb 0 \
        vbe_27_v [format %.6f [lindex $vbe_fit 0]] \
        vbe_tc_mv_per_k [format %.5f [expr {1e3 * [lindex $vbe_fit 1]}]] \
        vbe_tc2_uv_per_k2 [format %.5f [expr {1e6 * [lindex $vbe_fit 2]}]] \
        vbe_fit_uv [format %.2f [expr {1e6 * $vbe_residual}]] \
        vbe_code_uv [format %.3f [expr {1e6 * $vbe_code}]] \
        vbe_bias_mv [format %.4f [expr {1e3 * $vbe_bias}]] \
        dvgs_27_mv [format %.5f [expr {1e3 * [lindex $dvgs_fit 0]}]] \
        dvgs_tc_uv_per_k [format %.4f [expr {1e6 * [lindex $dvgs_fit 1]}]] \
        dvgs_tc2_nv_per_k2 [format %.4f [expr {1e9 * [lindex $dvgs_fit 2]}]] \
        dvgs_fit_uv [format %.2f [expr {1e6 * $dvgs_residual}]] \
        dvgs_bias_mv [format %.4f [expr {1e3 * $dvgs_bias}]] \
        f0 [format %.6f $f0] \
        f_step [format %.7f $f_step] \
        f_fit_ppm [format %.1f [expr {1e6 * $f_residual / $f0}]] \
        rdiv_mohm [format %.5f [expr {$rdiv / 1e6}]] \
        bias_a [format %.5f $bias_share] \
        gain_db [format %.3f [expr {20 * log10($gain)}]] \
        r_gate_kohm [format %.4f [expr {$r_gate / 1e3}]] \
        rout_ohm [format %.3f $rout] \
        line_uv_per_v [format %.3f [expr {1e6 * $line}]] \
        headroom_mv [format %.4f [expr {1e3 * [dict get $dropout_fit headroom]}]] \
        head_scale_mv [format %.2f [expr {1e3 * [dict get $dropout_fit head_scale]}]] \
        collapse_per_v [format %.4f [dict get $dropout_fit collapse]] \
        vin_collapse_v [format %.5f [dict get $dropout_fit vin_collapse]] \
        collapse_width_mv [format %.3f [expr {1e3 * [dict get $dropout_fit collapse_width]}]] \
        r_pass_ohm [format %.3f [dict get $dropout_fit r_pass]] \
        r_pass_vss_ohm [format %.3f $r_pass_vss] \
        v_knee_mv [format %.4f [expr {1e3 * [dict get $dropout_fit v_knee]}]] \
        knee_load_mv [format %.4f [expr {1e3 * sqrt([dict get $dropout_fit v_knee] ** 2
            + [dict get $dropout_fit knee_load] * $load_current)}]] \
        dropout_fit_uv [format %.1f [expr {1e6 * [dict get $dropout_fit worst]}]] \
        iq_ua [format %.5f [expr {1e6 * $iq_27}]]]
    foreach {name value} $figures {
        puts "$name = $value"
    }
    puts stderr [format "model bench: %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[catch main message]} {
    puts stderr "model bench failed: $message"
    exit 1
}

namespace eval trim {
    variable f_codes {}
    variable vb_codes {}
    for {set k -16} {$k <= 15} {incr k} { lappend f_codes $k }
    for {set k -4} {$k <= 3} {incr k} { lappend vb_codes $k }

    # R4 grows 6.5% a Vb step
    variable vb_step 0.065

    # divider units, and the instance inside each that holds the kit's body
    variable unit_models {
        sky130_fd_pr__res_xhigh_po {}
        sky130_fd_pr__res_xhigh_po_1p41 .x0
    }
}

proc trim::require_numbers {what values {least 1}} {
    if {[llength $values] < $least} {
        error "$what: [llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$what: '$value' is not a number"
        }
    }
}

# two's complement bits, least significant first
proc trim::bits {code width} {
    if {![string is integer -strict $code]} {
        error "code '$code' is not an integer"
    }
    set low [expr {-(1 << ($width - 1))}]
    set high [expr {(1 << ($width - 1)) - 1}]
    if {$code < $low || $code > $high} {
        error "code $code outside $low..$high"
    }
    set word [expr {$code & ((1 << $width) - 1)}]
    set result {}
    for {set i 0} {$i < $width} {incr i} {
        lappend result [expr {($word >> $i) & 1}]
    }
    return $result
}

# The divider current is read from the head resistor of the res_xhigh_po
# unit at the divider bottom (the second port of the divider cell), because
# the sense point also feeds the pnp. The cell may be the schematic or a flat
# extracted netlist, whose units may be the kit's w=1.41 wrapper, which puts
# the unit one instance (x0) deeper. A unit with both ends on one net is a
# dummy. Returns {vector sign}, where sign turns the vector into the current
# flowing down into the bottom.
proc trim::divider_bottom {netlist cell instance} {
    variable unit_models
    set ports {}
    set units {}
    set inside 0
    regsub -all {\n[ \t]*\+} [string map {"\r" ""} $netlist] " " joined
    foreach line [split $joined \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            if {$inside} {
                set ports [lmap field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0} break
                    set field
                }]
            }
            continue
        }
        if {[string match .ends* $first]} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set words [lmap field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} break
            set field
        }]
        set model [string tolower [lindex $words end]]
        if {[dict exists $unit_models $model] && [llength $words] >= 3} {
            lappend units [list $first {*}[lrange $words 0 1] [dict get $unit_models $model]]
        }
    }
    if {[llength $ports] < 2} {
        error "no subcircuit $cell with a bottom port"
    }
    set bottom [lindex $ports 1]
    set found {}
    foreach unit $units {
        lassign $unit name low high inner
        if {[string equal -nocase $low $high]} {
            continue
        }
        if {[string equal -nocase $low $bottom]} {
            lappend found [list $name$inner rend1 -1]
        } elseif {[string equal -nocase $high $bottom]} {
            lappend found [list $name$inner rend2 1]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] res_xhigh_po units of $cell on its bottom port $bottom, 1 wanted"
    }
    lassign [lindex $found 0] path head sign
    return [list "@r.$instance.$path.$head\[i\]" $sign]
}

# every voltage of the run must lie between 0 and the input, the pnp, fed
# from VOUT alone, cannot carry more than the input supplies, and the divider
# current is part of the pnp current
proc trim::check_point {what vin voltages iin ipnp idiv} {
    require_numbers $what [list $vin $iin $ipnp $idiv {*}[dict values $voltages]] 5
    dict for {name value} $voltages {
        if {$value <= 0 || $value >= $vin} {
            error "$what: $name at $value V, outside 0 to $vin V"
        }
    }
    if {$iin <= 0 || $iin > 10e-3} {
        error "$what: input current $iin A"
    }
    if {$ipnp <= 0 || $ipnp >= $iin} {
        error "$what: pnp current $ipnp A against input current $iin A"
    }
    if {$idiv <= 0 || $idiv > $ipnp} {
        error "$what: divider current $idiv A against pnp current $ipnp A"
    }
}

# the divider runs from VOUT down to the pnp emitter with both taps between,
# so its node voltages must fall in that order
proc trim::check_divider {what vout upper lower emitter} {
    require_numbers $what [list $vout $upper $lower $emitter] 4
    if {!($vout > $upper && $upper > $lower && $lower > $emitter)} {
        error "$what: divider out of order, VOUT $vout V, taps $upper V and $lower V, emitter $emitter V"
    }
}

# (VOUT - emitter) / (upper tap - emitter), fixed by the divider and the F
# code alone, so every point taken at one code must give the same ratio
proc trim::divider_ratio {vout upper emitter} {
    require_numbers ratio [list $vout $upper $emitter] 3
    if {$upper <= $emitter} {
        error "upper tap $upper V not above emitter $emitter V"
    }
    return [expr {($vout - $emitter) / ($upper - $emitter)}]
}

proc trim::median {values} {
    require_numbers median $values 1
    set sorted [lsort -real $values]
    set n [llength $sorted]
    set middle [expr {$n / 2}]
    if {$n % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# indices of the ratios more than tolerance (a fraction) from the reference
proc trim::ratio_outliers {ratios reference tolerance} {
    require_numbers ratios $ratios 1
    require_numbers reference [list $reference $tolerance] 2
    if {$reference <= 0 || $tolerance <= 0} {
        error "reference $reference and tolerance $tolerance must be positive"
    }
    set outliers {}
    set i 0
    foreach ratio $ratios {
        if {abs($ratio / $reference - 1) > $tolerance} {
            lappend outliers $i
        }
        incr i
    }
    return $outliers
}

proc trim::box_drift_ppm {temps values} {
    require_numbers temperatures $temps 2
    require_numbers outputs $values 2
    if {[llength $temps] != [llength $values]} {
        error "[llength $temps] temperatures against [llength $values] outputs"
    }
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    if {$span <= 0} {
        error "temperature span $span C"
    }
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set centre [expr {($high + $low) / 2.0}]
    if {$centre <= 0} {
        error "box centre $centre V"
    }
    return [expr {1e6 * ($high - $low) / ($centre * $span)}]
}

# sweeps: name -> {temps values}; returns {name drift}
proc trim::worst_drift {sweeps} {
    if {[dict size $sweeps] == 0} {
        error "no sweeps"
    }
    set worst {}
    dict for {name sweep} $sweeps {
        if {[llength $sweep] != 2} {
            error "sweep $name is not a pair of lists"
        }
        set drift [box_drift_ppm {*}$sweep]
        if {$worst eq {} || $drift > [lindex $worst 1]} {
            set worst [list $name $drift]
        }
    }
    return $worst
}

proc trim::vb_x {code} {
    variable vb_step
    return [expr {1.0 / (1.0 + $vb_step * $code)}]
}

# least squares of current = a + b x(code); returns {a b rms}
proc trim::fit_vb {codes currents} {
    require_numbers codes $codes 3
    require_numbers currents $currents 3
    if {[llength $codes] != [llength $currents]} {
        error "[llength $codes] codes against [llength $currents] currents"
    }
    set n [llength $codes]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach code $codes current $currents {
        set x [vb_x $code]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $current}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $current}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {abs($det) < 1e-12 * $n * $sxx} {
        error "codes do not span the fit"
    }
    set b [expr {($n * $sxy - $sx * $sy) / $det}]
    set a [expr {($sy - $b * $sx) / $n}]
    set squares 0.0
    foreach code $codes current $currents {
        set residual [expr {$current - $a - $b * [vb_x $code]}]
        set squares [expr {$squares + $residual * $residual}]
    }
    return [list $a $b [expr {sqrt($squares / $n)}]]
}

# ties go to the code nearer zero, then to the lower code
proc trim::nearest {codes values target} {
    require_numbers codes $codes 1
    require_numbers values $values 1
    require_numbers target [list $target] 1
    if {[llength $codes] != [llength $values]} {
        error "[llength $codes] codes against [llength $values] values"
    }
    set best {}
    foreach code $codes value $values {
        set distance [expr {abs($value - $target)}]
        set key [list $distance [expr {abs($code)}] $code]
        if {$best eq {} || [keyless $key $bestkey]} {
            set best [list $code $value]
            set bestkey $key
        }
    }
    return $best
}

proc trim::keyless {left right} {
    foreach l $left r $right {
        if {$l < $r} { return 1 }
        if {$l > $r} { return 0 }
    }
    return 0
}

# the Vb code whose bias part b x(k) is nearest the design value
proc trim::choose_vb {codes b design} {
    require_numbers b [list $b $design] 2
    if {$b <= 0} {
        error "bias part $b of the fit is not positive"
    }
    set parts {}
    foreach code $codes {
        lappend parts [expr {$b * [vb_x $code]}]
    }
    return [lindex [nearest $codes $parts $design] 0]
}

# F choice at one Vb code; action is ok, or raise or lower when the best
# code is an end of the F range more than half a step from target. The codes
# may be a subset of the range, but must hold the neighbour of a chosen end.
proc trim::choose_f {codes vouts target} {
    variable f_codes
    lassign [nearest $codes $vouts $target] code vout
    set action ok
    set ends [list [lindex $f_codes 0] [lindex $f_codes end]]
    if {$code in $ends} {
        set neighbour [expr {$code == [lindex $ends 0] ? $code + 1 : $code - 1}]
        set position [lsearch -exact $codes $neighbour]
        if {$position < 0} {
            error "F code $code chosen without its neighbour $neighbour"
        }
        set step [expr {abs($vout - [lindex $vouts $position])}]
        if {abs($vout - $target) > $step / 2.0} {
            set action [expr {$vout < $target ? "raise" : "lower"}]
        }
    }
    return [dict create code $code vout $vout action $action]
}

# Bisection on the F code, which assumes VOUT monotonic in it: the two ends,
# then the pair of adjacent codes either side of target, or the neighbour of
# the end nearer target. Returns {codes vouts} of the points measured.
proc trim::scan_f {measure vb target} {
    variable f_codes
    set low [lindex $f_codes 0]
    set high [lindex $f_codes end]
    set measured [dict create]
    foreach code [list $low $high] {
        dict set measured $code [{*}$measure $code $vb]
    }
    require_numbers outputs [dict values $measured] 2
    set rising [expr {[dict get $measured $high] > [dict get $measured $low]}]
    if {[dict get $measured $high] == [dict get $measured $low]} {
        error "F code does not move VOUT at Vb code $vb"
    }

    set below [expr {$rising ? $low : $high}]
    set above [expr {$rising ? $high : $low}]
    if {$target <= [dict get $measured $below]} {
        set extra [expr {$below == $low ? $low + 1 : $high - 1}]
        dict set measured $extra [{*}$measure $extra $vb]
    } elseif {$target >= [dict get $measured $above]} {
        set extra [expr {$above == $low ? $low + 1 : $high - 1}]
        dict set measured $extra [{*}$measure $extra $vb]
    } else {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            set vout [{*}$measure $middle $vb]
            require_numbers outputs [list $vout] 1
            dict set measured $middle $vout
            if {($vout < $target) == $rising} {
                set low $middle
            } else {
                set high $middle
            }
        }
    }

    set codes [lsort -integer [dict keys $measured]]
    set vouts [lmap code $codes {dict get $measured $code}]
    require_numbers outputs $vouts 3
    foreach a [lrange $vouts 0 end-1] b [lrange $vouts 1 end] {
        if {($b > $a) != $rising || $b == $a} {
            error "VOUT is not monotonic in the F code at Vb code $vb: $codes give $vouts"
        }
    }
    return [list $codes $vouts]
}

# sign of dVOUT/dcode from a least-squares slope
proc trim::slope_sign {codes vouts} {
    require_numbers codes $codes 2
    require_numbers outputs $vouts 2
    if {[llength $codes] != [llength $vouts]} {
        error "[llength $codes] codes against [llength $vouts] outputs"
    }
    set n [llength $codes]
    set mean_code [expr {[tcl::mathop::+ {*}$codes] / double($n)}]
    set mean_vout [expr {[tcl::mathop::+ {*}$vouts] / double($n)}]
    set slope 0.0
    foreach code $codes vout $vouts {
        set slope [expr {$slope + ($code - $mean_code) * ($vout - $mean_vout)}]
    }
    return [expr {$slope > 0 ? 1 : ($slope < 0 ? -1 : 0)}]
}

# measure is a command prefix called with an F code and a Vb code, returning VOUT;
# vb_sign is the sign of dVOUT/dcode, needed only where F runs out
proc trim::search {measure vb_start vb_sign target} {
    variable vb_codes
    if {$vb_start ni $vb_codes} {
        error "Vb code $vb_start outside [lindex $vb_codes 0]..[lindex $vb_codes end]"
    }
    set vb $vb_start
    set visited {}
    set tried {}
    while 1 {
        lassign [scan_f $measure $vb $target] codes vouts
        set choice [choose_f $codes $vouts $target]
        dict set choice vb $vb
        lappend visited $choice
        lappend tried $vb
        if {[dict get $choice action] eq "ok"} {
            break
        }
        if {$vb_sign ni {-1 1}} {
            error "F runs out at Vb code $vb, and the Vb code does not move VOUT"
        }
        set move [expr {[dict get $choice action] eq "raise" ? $vb_sign : -$vb_sign}]
        set next [expr {$vb + $move}]
        if {$next ni $vb_codes || $next in $tried} {
            break
        }
        set vb $next
    }

    # a reversal ends the search on the nearest visited point
    set result [lindex $visited end]
    foreach choice $visited {
        if {abs([dict get $choice vout] - $target) < abs([dict get $result vout] - $target)} {
            set result $choice
        }
    }
    dict set result visited $tried
    return $result
}

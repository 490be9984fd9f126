package require tcltest 2.5
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib modelfit.tcl]

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $e]} {
            if {$e ne $a} {
                return 0
            }
        } elseif {![string is double -strict $a] || abs($e - $a) > 1e-9 * max(abs($e), 1e-12)} {
            return 0
        }
    }
    return 1
}}}

customMatch within {apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}}

proc case {name} {
    set chan [open [file join $::root tests cases model $name]]
    set text [read $chan]
    close $chan
    return $text
}

# temperatures of the bench less 27 C
set dts {}
for {set t -40} {$t <= 85} {incr t 5} { lappend dts [expr {$t - 27}] }

proc quadratic {a b c} {
    lmap x $::dts {expr {$a + $b * $x + $c * $x * $x}}
}

# polynomial fits

test poly-1 {a quadratic in temperature is recovered} -body {
    fit::poly $::dts [quadratic 0.6913 -1.9068e-3 -9.6e-7] 2
} -match near -result {0.6913 -1.9068e-3 -9.6e-7}

test poly-2 {a cubic is recovered} -body {
    fit::poly $::dts [lmap x $::dts {expr {0.1698 + 3.5e-4 * $x - 4.5e-7 * $x * $x + 2e-9 * $x * $x * $x}}] 3
} -match near -result {0.1698 3.5e-4 -4.5e-7 2e-9}

test poly-3 {a straight line through integer points} -body {
    fit::poly {0 1 2 3} {1 3 5 7} 1
} -match near -result {1 2}

test poly-4 {a line fitted to a quadratic leaves the known residual} -body {
    set xs {-1 0 1}
    set coefficients [fit::poly $xs {1 0 1} 1]
    list {*}$coefficients [fit::residual $xs {1 0 1} $coefficients]
} -match near -result {0.6666666666666666 0 0.6666666666666667}

test poly-5 {too few points for the order fail} -body {
    fit::poly {0 1 2} {1 2 3} 2
} -returnCodes error -result {fit of order 2, abscissae: 3 values, at least 4 needed}

test poly-6 {unequal lists fail} -body {
    fit::poly {0 1 2 3} {1 2 3} 1
} -returnCodes error -result {fit of order 1: 4 abscissae against 3 values}

test poly-7 {a value that is no number fails} -body {
    fit::poly {0 1 2 3} {1 2 x 4} 1
} -returnCodes error -result {fit of order 1, values: 'x' is not a number}

test poly-8 {nan fails} -body {
    fit::poly {0 1 2 3} {1 2 nan 4} 1
} -returnCodes error -result {fit of order 1, values: 'nan' is not a number}

test poly-9 {points at one abscissa do not determine a line} -body {
    fit::poly {2 2 2} {1 2 3} 1
} -returnCodes error -result {the points do not determine the fit}

test poly-10 {an empty list fails} -body {
    fit::poly {} {} 1
} -returnCodes error -result {fit of order 1, abscissae: 0 values, at least 3 needed}

test value-1 {a polynomial is evaluated from the constant term up} -body {
    fit::value {1 -2 3} 2
} -match near -result {9}

# F against the code

test f_code-1 {a rising line of F is recovered} -body {
    set codes {}
    for {set k -16} {$k <= 15} {incr k} { lappend codes $k }
    lassign [fit::f_code $codes [lmap k $codes {expr {5.3904 + 0.027745 * $k}}]] f0 step residual
    list $f0 $step [expr {$residual < 1e-12}]
} -match near -result {5.3904 0.027745 1}

test f_code-2 {a falling line keeps its sign} -body {
    lrange [fit::f_code {-2 0 2} {5.5 5.4 5.3}] 0 1
} -match near -result {5.4 -0.05}

test f_code-3 {a code that is no integer fails} -body {
    fit::f_code {-1 0.5 1} {5.3 5.4 5.5}
} -returnCodes error -result {F against code: code '0.5' is not an integer}

test f_code-4 {a ratio that is not positive fails} -body {
    fit::f_code {-1 0 1} {5.3 0 5.5}
} -returnCodes error -result {F against code: ratio 0 is not positive}

test f_code-5 {two codes are too few} -body {
    fit::f_code {0 1} {5.4 5.43}
} -returnCodes error -result {F against code, abscissae: 2 values, at least 3 needed}

test slope-1 {slope of a line, either sign} -body {
    list [fit::slope {0 1 2} {1 3 5}] [fit::slope {-1 0 1} {0.7 0.69 0.68}]
} -match near -result {2 -0.01}

# error measure

test worst-1 {the larger error given second} -body {
    fit::worst_point {a b} {1.6000 1.6040} {1.6010 1.6000}
} -match near -result {b 4.0}

test worst-2 {the larger error given first} -body {
    fit::worst_point {b a} {1.6040 1.6000} {1.6000 1.6010}
} -match near -result {b 4.0}

test worst-3 {a model below the transistors counts as much as one above} -body {
    fit::worst_point {a b} {1.5950 1.6030} {1.6000 1.6000}
} -match near -result {a 5.0}

test worst-4 {the first of equal errors is kept} -body {
    fit::worst_point {a b} {1.5 2.5} {1.0 3.0}
} -match near -result {a 500.0}

test worst-5 {unequal lists fail} -body {
    fit::worst_point {a b} {1.6 1.6} {1.6}
} -returnCodes error -result {2 points, 2 model values, 1 reference values}

test worst-6 {no points fail} -body {
    fit::worst_point {} {} {}
} -returnCodes error -result {no points to compare}

test worst-7 {a model value that is no number fails} -body {
    fit::worst_point {a b} {1.6 garbled} {1.6 1.6}
} -returnCodes error -result {model values: 'garbled' is not a number}

# ngspice output

test table-1 {columns of a sweep} -body {
    set columns [fit::read_table [case sweep.txt]]
    list [dict keys $columns] [dict get $columns emit]
} -result {{temp-sweep emit dvgs} {8.1469733980e-01 6.9132268600e-01 5.7756701396e-01}}

test table-2 {a short row fails} -body {
    fit::read_table [case sweep_short_row.txt]
} -returnCodes error -match glob -result {row of 2 values under 3 names: *}

test table-3 {nan fails} -body {
    fit::read_table [case sweep_nan.txt]
} -returnCodes error -result {table row: 'nan' is not a number}

test table-4 {a column named twice fails} -body {
    fit::read_table [case sweep_twice.txt]
} -returnCodes error -result {column emit twice}

test table-5 {an empty table fails} -body {
    fit::read_table [case sweep_empty.txt]
} -returnCodes error -result {table of 0 lines, a header and rows wanted}

test table-6 {a header without rows fails} -body {
    fit::read_table [case sweep_header_only.txt]
} -returnCodes error -result {table of 1 lines, a header and rows wanted}

test points-1 {points among other output} -body {
    set points [fit::read_points [case points.txt]]
    list [dict get $points code -1] [dict get $points code 0 ratio] [dict get $points vb -4 iunit]
} -result {{ratio 5.3622826040e+00 emit 6.9131103294e-01} 5.3908300000e+00 3.4449426035e-08}

test points-2 {a point given twice fails} -body {
    fit::read_points [case points_twice.txt]
} -returnCodes error -result {point code 0 given twice}

test points-3 {a garbled value fails} -body {
    fit::read_points [case points_garbled.txt]
} -returnCodes error -result {point code 0, ratio: '5.39083O0000e+00' is not a number}

test points-4 {a value given twice in one point fails} -body {
    fit::read_points [case points_field_twice.txt]
} -returnCodes error -result {point code 0 gives ratio twice}

# dropout region

proc dropout_parameters {args} {
    dict merge {line 0 headroom 0 head_scale 0.2 collapse 0 vin_collapse 1.5 collapse_width 0.02
        r_pass 150 v_knee 6e-3 knee_load 0} $args
}

test dropout_vout-1 {deep in dropout the input less the pass device's drop} -body {
    fit::dropout_vout [dropout_parameters v_knee 1e-3] 1.5 1e-4 1.6 3.3 1.65
} -match within -result {1.485 3e-6}

test dropout_vout-2 {at the join the knee takes half its width off} -body {
    fit::dropout_vout [dropout_parameters knee_load 1.44] 1.615 1e-4 1.6 3.3 1.65
} -match within -result {1.5932918 1e-7}

test dropout_vout-3 {the headroom rise lifts VOUT at low input, nothing at vin_ref} -body {
    set parameters [dropout_parameters headroom 5e-3]
    list [fit::dropout_vout $parameters 1.65 0 1.6 3.3 1.65] [fit::dropout_vout $parameters 3.3 0 1.6 3.3 1.65]
} -match near -result {1.6047995805108821 1.59999470589884}

test dropout_vout-4 {the line about vin_ref} -body {
    fit::dropout_vout [dropout_parameters line 1e-3 v_knee 1e-6] 2.3 0 1.6 3.3 1.65
} -match within -result {1.599 1e-9}

# 20 times the square of 51.58 mV takes 53.21 mV off the regulated level
test dropout_vout-5 {the collapse lowers VOUT below vin_collapse} -body {
    fit::dropout_vout [dropout_parameters collapse 20 vin_collapse 1.6 v_knee 1e-3] 1.55 0 1.6 3.3 1.65
} -match within -result {1.5467184 1e-7}

test dropout_vout-6 {a missing parameter fails} -body {
    fit::dropout_vout [dict remove [dropout_parameters] knee_load] 1.6 0 1.6 3.3 1.65
} -returnCodes error -result {no dropout parameter knee_load}

test softplus-1 {w ln 2 at zero, the argument far above, zero far below} -body {
    list [fit::softplus 0 0.02] [fit::softplus 1 0.02] [fit::softplus -100 0.01] [fit::softplus 0.05 0.02]
} -match near -result {0.013862943611198907 1 0 0.051577794685851}

# points at the bench's inputs and loads from known parameters
proc dropout_points {parameters} {
    set points {}
    foreach {vins iload reference} {
        {3.3 3.7 1.9 1.7 1.65 1.6125} 0 1.6018
        {3.3 3.7 1.9 1.7 1.675 1.65 1.625 1.6 1.575 1.55 1.525} 101.46e-6 1.5963
    } {
        foreach vin $vins {
            lappend points [list $vin $iload [fit::dropout_vout $parameters $vin $iload $reference 3.3 1.65] $reference]
        }
    }
    return $points
}

customMatch relative {apply {{expected actual} {
    dict for {name e} $expected {
        if {abs([dict get $actual $name] - $e) > 1e-4 * abs($e)} {
            return 0
        }
    }
    expr {[dict get $actual worst] < 1e-9}
}}}

test dropout-1 {parameters near the tt fit are recovered} -body {
    set known {line 1.3e-3 headroom 6.6e-3 head_scale 0.18 collapse 16 vin_collapse 1.608
        collapse_width 0.022 r_pass 102 v_knee 3e-3 knee_load 1.9}
    fit::dropout [dropout_points $known] 3.3 1.65
} -match relative -result {line 1.3e-3 headroom 6.6e-3 head_scale 0.18 collapse 16 vin_collapse 1.608
    collapse_width 0.022 r_pass 102 v_knee 3e-3 knee_load 1.9}

test dropout-2 {a falling line and reference, a steep collapse, twice the pass resistance} -body {
    set known {line -4e-4 headroom -3e-3 head_scale 0.04 collapse 96 vin_collapse 1.596
        collapse_width 0.045 r_pass 204 v_knee 2e-3 knee_load 3.7}
    fit::dropout [dropout_points $known] 3.3 1.65
} -match relative -result {line -4e-4 headroom -3e-3 head_scale 0.04 collapse 96 vin_collapse 1.596
    collapse_width 0.045 r_pass 204 v_knee 2e-3 knee_load 3.7}

test dropout-3 {a steep rise and no collapse} -body {
    set known {line 1e-3 headroom 0.0475 head_scale 0.0436 collapse 0 vin_collapse 1.5
        collapse_width 0.02 r_pass 139 v_knee 4e-3 knee_load 2.0}
    set fitted [fit::dropout [dropout_points $known] 3.3 1.65]
    if {[dict get $fitted collapse] > 1e-9} {
        error "collapse fitted at [dict get $fitted collapse]"
    }
    dict remove $fitted collapse vin_collapse collapse_width
} -match relative -result {line 1e-3 headroom 0.0475 head_scale 0.0436 r_pass 139 v_knee 4e-3 knee_load 2.0}

test dropout-4 {too few points fail} -body {
    fit::dropout [lrange [dropout_points [dropout_parameters]] 0 8] 3.3 1.65
} -returnCodes error -result {dropout: 9 points, at least 10 needed}

test dropout-5 {a garbled VOUT fails} -body {
    set points [dropout_points [dropout_parameters]]
    lset points 3 2 1.59x
    fit::dropout $points 3.3 1.65
} -returnCodes error -result {dropout, point: '1.59x' is not a number}

test dropout-6 {a point without its reference fails} -body {
    set points [dropout_points [dropout_parameters]]
    lset points 5 [lrange [lindex $points 5] 0 2]
    fit::dropout $points 3.3 1.65
} -returnCodes error -match glob -result {dropout: point '*' is not {vin iload vout reference}}

test dropout-7 {points without a load fail} -body {
    set points [dropout_points [dropout_parameters]]
    fit::dropout [concat [lrange $points 0 5] [lrange $points 0 5]] 3.3 1.65
} -returnCodes error -result {dropout: no point with a load}

test dropout-8 {VOUT above the input fails} -body {
    set points [dropout_points [dropout_parameters]]
    lset points 5 2 1.62
    fit::dropout $points 3.3 1.65
} -returnCodes error -match glob -result {dropout: point '1.6125 0 1.62 *' has no load from 0 up or VOUT outside 0 to VIN}

test least_squares-1 {a decay and its rate} -body {
    set xs {0 0.5 1 1.5 2 3}
    set ys [lmap x $xs {expr {2.5 * exp(-1.3 * $x)}}]
    proc decay {xs ys parameters} {
        lassign $parameters a b
        lmap x $xs y $ys {expr {$a * exp(-$b * $x) - $y}}
    }
    lassign [lindex [fit::least_squares [list decay $xs $ys] {1 1} {1 1}] 0] a b
    expr {abs($a - 2.5) < 1e-8 && abs($b - 1.3) < 1e-8}
} -result 1 -cleanup {rename decay {}}

test least_squares-2 {a bound holds the rate, and the amplitude follows} -body {
    set xs {0 0.5 1 1.5 2 3}
    set ys [lmap x $xs {expr {2.5 * exp(-1.3 * $x)}}]
    proc decay {xs ys parameters} {
        lassign $parameters a b
        lmap x $xs y $ys {expr {$a * exp(-$b * $x) - $y}}
    }
    lassign [lindex [fit::least_squares [list decay $xs $ys] {1 1} {1 1} {{{} {}} {{} 1.0}}] 0] a b
    list $b [expr {$a > 2 && $a < 2.5}]
} -result {1.0 1} -cleanup {rename decay {}}

test least_squares-5 {out of iterations, the best point so far and a lower cost than the start} -body {
    set xs {0 0.5 1 1.5 2 3}
    set ys [lmap x $xs {expr {2.5 * exp(-1.3 * $x)}}]
    proc decay {xs ys parameters} {
        lassign $parameters a b
        lmap x $xs y $ys {expr {$a * exp(-$b * $x) - $y}}
    }
    set start_rms [expr {sqrt([fit::sum_squares [decay $xs $ys {1 1}]] / 6)}]
    lassign [fit::least_squares [list decay $xs $ys] {1 1} {1 1} {} 2] parameters rms
    list [llength $parameters] [expr {$rms < $start_rms}] [expr {abs([lindex $parameters 0] - 2.5) > 1e-3}]
} -result {2 1 1} -cleanup {rename decay {}}

test least_squares-3 {scales must match the parameters} -body {
    fit::least_squares list {1 2} {1}
} -returnCodes error -result {least squares, scales: 1 values, at least 2 needed}

test least_squares-4 {bounds must be pairs} -body {
    fit::least_squares list {1 2} {1 1} {{0 {}} 0}
} -returnCodes error -result {least squares: bounds '0' are not {lower upper}}

# crossings

test crossing-1 {a falling curve crosses between its points, in any order} -body {
    list [fit::falling_crossing {1.6 1.55 1.65} {1.585 1.535 1.599} 1.5644] \
        [fit::falling_crossing {1.55 1.6 1.65} {1.535 1.585 1.599} 1.5644]
} -match near -result {1.5794 1.5794}

test crossing-2 {the first crossing from the top} -body {
    fit::falling_crossing {1 2 3 4} {0 2 0 2} 1
} -match near -result {3.5}

test crossing-3 {a curve that stays above fails} -body {
    fit::falling_crossing {1 2 3} {2 2 2} 1
} -returnCodes error -result {crossing: never below 1}

test crossing-4 {a curve that starts below fails} -body {
    fit::falling_crossing {1 2 3} {0 0 0} 1
} -returnCodes error -result {crossing: already below 1 at the largest abscissa 3}

test crossing-5 {a garbled value fails} -body {
    fit::falling_crossing {1 2 3} {0 nan 2} 1
} -returnCodes error -result {crossing, values: 'nan' is not a number}

# The model compiled by openvaf and run in ngspice at the parameters of
# model_known.sp; a missing tool fails the test.
proc run_model {} {
    foreach tool {openvaf ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base mirdo_model_[pid]_[clock milliseconds]]
    file mkdir $folder
    try {
        exec openvaf [file join $::root model mirdo.va] -o [file join $folder mirdo.osdi] 2>@1
        file copy [file join $::root tests cases model model_known.sp] $folder
        set output [exec sh -c {cd "$1" && exec ngspice -b model_known.sp 2>&1} sh $folder]
    } finally {
        file delete -force $folder
    }
    if {[regexp -line {^\s*[Ee]rror.*$} $output line]} {
        error "ngspice: $line"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set figures {}
proc figure {name} {
    if {$::figures eq {}} {
        set ::figures [run_model]
    }
    if {![dict exists $::figures $name]} {
        error "the model run printed no $name"
    }
    return [dict get $::figures $name]
}

# the smooth join with the dropout line takes 4 uV off at 1.7 V headroom
test model-1 {no load: VBE + F dVGS} -body {
    figure vout_nominal
} -match within -result {1.618 10e-6}

test model-2 {input current with no load} -body {
    figure iin_nominal
} -match within -result {2.5e-6 1e-12}

test model-3 {code +1 adds one step of F times dVGS} -body {
    expr {[figure vout_code_plus] - [figure vout_nominal]}
} -match within -result {4.59e-3 1e-6}

test model-4 {code -1 (every pin high) takes one step off} -body {
    expr {[figure vout_code_minus] - [figure vout_nominal]}
} -match within -result {-4.59e-3 1e-6}

test model-5 {Vb code +1 lowers the bias, VBE and dVGS} -body {
    expr {[figure vout_vb_plus] - [figure vout_nominal]}
} -match within -result {-21.663e-3 2e-6}

test model-6 {100 uA moves the gate, divided by the gain} -body {
    expr {[figure vout_load] - [figure vout_nominal]}
} -match within -result {-5.4e-3 1e-6}

test model-7 {dropout at 1.5 V: the input less the pass device's drop} -body {
    figure vout_dropout
} -match within -result {1.45 0.1e-3}

test model-8 {85 C through both temperature slopes} -body {
    figure vout_hot
} -match within -result {1.61162 10e-6}

# the second instance of model_known.sp, whose regulated level at 3.3 V is
# 1.618 V less 54 ohm times the load
test model-9 {the dropout region as the fit library writes it} -body {
    set parameters {line 1e-3 headroom 4e-3 head_scale 0.2 collapse 20 vin_collapse 1.6
        collapse_width 0.02 r_pass 150 v_knee 6e-3 knee_load 1.5}
    set worst 0.0
    foreach {vin iload} {1.7 0 1.6 0 1.65 1e-4 1.6 1e-4 1.55 1e-4} suffix {a b c d e} {
        set expected [fit::dropout_vout $parameters $vin $iload [expr {1.618 - 54 * $iload}] 3.3 1.65]
        set worst [expr {max($worst, abs([figure vout_drop_$suffix] - $expected))}]
    }
    set worst
} -match within -result {0 1e-7}

cleanupTests

source [file join [file dirname [file normalize [info script]]] trimsearch.tcl]

namespace eval fit {}

interp alias {} fit::require_numbers {} trim::require_numbers

proc fit::require_pairs {what xs ys least} {
    require_numbers "$what, abscissae" $xs $least
    require_numbers "$what, values" $ys $least
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] abscissae against [llength $ys] values"
    }
}

# Least squares of ys on a polynomial in xs; returns the coefficients from the
# constant term up. The columns are scaled by the largest |x| before the normal
# equations are solved, so that temperatures of 100 C and their cubes stay well
# conditioned.
proc fit::poly {xs ys order} {
    if {![string is integer -strict $order] || $order < 0} {
        error "polynomial order '$order'"
    }
    set size [expr {$order + 1}]
    require_pairs "fit of order $order" $xs $ys [expr {$size + 1}]
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs(double($x)))}]
    }
    if {$scale == 0} {
        set scale 1.0
    }

    # normal equations
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set powers {}
        set p 1.0
        for {set i 0} {$i < $size} {incr i} {
            lappend powers $p
            set p [expr {$p * $u}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set pi [lindex $powers $i]
            lset vector $i [expr {[lindex $vector $i] + $pi * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $pi * [lindex $powers $j]}]
            }
        }
    }

    set solution [solve $matrix $vector]
    set coefficients {}
    set factor 1.0
    foreach c $solution {
        lappend coefficients [expr {$c / $factor}]
        set factor [expr {$factor * $scale}]
    }
    return $coefficients
}

# Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set n [llength $vector]
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) <= 1e-12 * $largest} {
            error "the points do not determine the fit"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set m [expr {double([lindex $matrix $i $k]) / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $m * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $m * [lindex $vector $k]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {double($sum) / [lindex $matrix $i $i]}]
    }
    return $result
}

proc fit::value {coefficients x} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $x + $c}]
    }
    return $sum
}

# largest |y - fit| over the points
proc fit::residual {xs ys coefficients} {
    require_pairs residual $xs $ys 1
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - [value $coefficients $x]))}]
    }
    return $worst
}

# F against the code as a straight line; returns {f0 step residual}
proc fit::f_code {codes ratios} {
    require_pairs "F against code" $codes $ratios 3
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "F against code: code '$code' is not an integer"
        }
    }
    foreach ratio $ratios {
        if {$ratio <= 0} {
            error "F against code: ratio $ratio is not positive"
        }
    }
    lassign [poly $codes $ratios 1] f0 step
    return [list $f0 $step [residual $codes $ratios [list $f0 $step]]]
}

# Slope of ys against xs through their means, for sensitivities taken from
# a few points
proc fit::slope {xs ys} {
    require_pairs slope $xs $ys 2
    return [lindex [poly $xs $ys 1] 1]
}

# Largest |model - reference| over labelled points, in mV from values in V.
# The first of equal errors is kept. Returns {label error_mv}.
proc fit::worst_point {labels model reference} {
    if {[llength $labels] == 0} {
        error "no points to compare"
    }
    if {[llength $labels] != [llength $model] || [llength $labels] != [llength $reference]} {
        error "[llength $labels] points, [llength $model] model values, [llength $reference] reference values"
    }
    require_numbers "model values" $model 1
    require_numbers "reference values" $reference 1
    set worst {}
    foreach label $labels a $model b $reference {
        set error_mv [expr {1000.0 * abs($a - $b)}]
        if {$worst eq {} || $error_mv > [lindex $worst 1]} {
            set worst [list $label $error_mv]
        }
    }
    return $worst
}

# Columns of a table that ngspice's wrdata writes with wr_vecnames and
# wr_singlescale set: a header of names, then rows of numbers. Returns a dict
# name -> list.
proc fit::read_table {text} {
    set lines [lmap line [split [string trim $text] \n] {
        set line [string trim $line]
        expr {$line eq "" ? [continue] : $line}
    }]
    if {[llength $lines] < 2} {
        error "table of [llength $lines] lines, a header and rows wanted"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        if {[dict exists $columns $name]} {
            error "column $name twice"
        }
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "row of [llength $values] values under [llength $names] names: '$line'"
        }
        require_numbers "table row" $values 1
        foreach name $names value $values {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# "point KIND KEY" lines that a deck echoes, each followed by the
# "name = value" lines of a print; returns a dict KIND -> KEY -> {name value ...}
proc fit::read_points {text} {
    set points [dict create]
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^point\s+(\S+)\s+(\S+)$} $line -> kind key]} {
            if {[dict exists $points $kind $key]} {
                error "point $kind $key given twice"
            }
            dict set points $kind $key {}
            set current [list $kind $key]
        } elseif {[regexp {^point\M} $line]} {
            error "unparsed point line '$line'"
        } elseif {$current ne {} && [regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            require_numbers "point $current, $name" [list $value]
            set fields [dict get $points {*}$current]
            if {[dict exists $fields $name]} {
                error "point $current gives $name twice"
            }
            dict set points {*}$current [dict replace $fields $name $value]
        }
    }
    return $points
}

# The model's output near dropout, as model/mirdo.va writes it: the regulated
# level (reference at vin_ref and the same load, the line, the headroom rise
# and the collapse of the bias) joined to the pass device's drop by a smooth
# minimum whose width grows with the load. parameters holds the names of
# dropout_fit (below) with v_knee in place of knee.
proc fit::dropout_vout {parameters vin iload reference vin_ref vin_head} {
    foreach name {line headroom head_scale collapse vin_collapse collapse_width r_pass v_knee knee_load} {
        if {![dict exists $parameters $name]} {
            error "no dropout parameter $name"
        }
        set $name [dict get $parameters $name]
    }
    set rise [expr {$headroom * (exp(($vin_head - $vin) / $head_scale)
        - exp(($vin_head - $vin_ref) / $head_scale))}]
    set shortfall [softplus [expr {$vin_collapse - $vin}] $collapse_width]
    set regulated [expr {$reference + $line * ($vin - $vin_ref) + $rise - $collapse * $shortfall ** 2}]
    set drop [expr {$vin - $r_pass * $iload}]
    set knee [expr {$v_knee * $v_knee + $knee_load * max($iload, 0.0)}]
    return [expr {0.5 * ($regulated + $drop - sqrt(($regulated - $drop) ** 2 + $knee))}]
}

# w ln(1 + exp(x / w)), written so that it cannot overflow
proc fit::softplus {x width} {
    return [expr {max($x, 0.0) + $width * log(1 + exp(-abs($x) / $width))}]
}

# Levenberg-Marquardt. residuals is a command prefix that takes a parameter
# list and returns the residuals; scales gives each parameter's typical size,
# in which the derivatives are taken, and bounds its {lower upper} bounds,
# either of them "" for none. A parameter on a bound that the descent pushes
# past it is held for that step. A trial whose residuals cannot be computed is
# treated as a worse one. Returns {parameters rms}.
proc fit::least_squares {residuals start scales {bounds {}} {iterations 400}} {
    set size [llength $start]
    require_numbers "least squares, start" $start
    require_numbers "least squares, scales" $scales $size
    if {[llength $scales] != $size} {
        error "least squares: $size parameters against [llength $scales] scales"
    }
    if {$bounds eq {}} {
        set bounds [lrepeat $size {{} {}}]
    } elseif {[llength $bounds] != $size} {
        error "least squares: $size parameters against [llength $bounds] bounds"
    }
    foreach pair $bounds {
        if {[llength $pair] != 2} {
            error "least squares: bounds '$pair' are not {lower upper}"
        }
        foreach bound $pair {
            if {$bound ne {}} {
                require_numbers "least squares, bounds" [list $bound]
            }
        }
    }
    set parameters [bounded $start $bounds]
    set r [{*}$residuals $parameters]
    require_numbers "least squares, residuals" $r [expr {$size + 1}]
    set cost [sum_squares $r]
    set history [list $cost]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {

        # derivatives against the scaled parameters
        set columns {}
        foreach p $parameters s $scales {
            set trial $parameters
            lset trial [llength $columns] [expr {$p + 1e-6 * $s}]
            set shifted [{*}$residuals $trial]
            lappend columns [lmap a $shifted b $r {expr {($a - $b) / 1e-6}}]
        }
        set normal [lrepeat $size [lrepeat $size 0.0]]
        set gradient [lrepeat $size 0.0]
        for {set i 0} {$i < $size} {incr i} {
            set ci [lindex $columns $i]
            lset gradient $i [expr {-[dot $ci $r]}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [dot $ci [lindex $columns $j]]
            }
        }

        # parameters held on their bounds
        set mean 0.0
        for {set i 0} {$i < $size} {incr i} {
            set mean [expr {$mean + [lindex $normal $i $i] / $size}]
        }
        for {set i 0} {$i < $size} {incr i} {
            lassign [lindex $bounds $i] low high
            set p [lindex $parameters $i]
            set g [lindex $gradient $i]
            if {($low ne {} && $p <= $low && $g < 0) || ($high ne {} && $p >= $high && $g > 0)} {
                for {set j 0} {$j < $size} {incr j} {
                    lset normal $i $j 0.0
                    lset normal $j $i 0.0
                }
                lset normal $i $i $mean
                lset gradient $i 0.0
            }
        }

        # Damped steps until one lowers the cost. The diagonal gets 1e-9 of
        # its mean as well, so that a parameter that has lost its effect stays
        # put instead of making the equations singular.
        while 1 {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {([lindex $normal $i $i] + 1e-9 * $mean) * (1 + $damping)}]
            }
            set step [solve $damped $gradient]
            set trial [bounded [lmap p $parameters d $step s $scales {expr {$p + $d * $s}}] $bounds]
            if {![catch {{*}$residuals $trial} shifted]
                    && ![catch {require_numbers residuals $shifted $size}]
                    && [set trial_cost [sum_squares $shifted]] < $cost} {
                break
            }
            set damping [expr {$damping * 10}]
            if {$damping > 1e12} {
                return [list $parameters [expr {sqrt($cost / [llength $r])}]]
            }
        }
        set parameters $trial
        set r $shifted
        set cost $trial_cost
        set damping [expr {max($damping / 10, 1e-12)}]

        # converged once ten steps have gained less than 1e-8 of the cost,
        # which also ends a slow walk along a flat valley
        lappend history $cost
        if {[llength $history] > 10} {
            set history [lrange $history end-10 end]
            if {[lindex $history 0] - $cost <= 1e-8 * $cost} {
                return [list $parameters [expr {sqrt($cost / [llength $r])}]]
            }
        }
    }
    # Out of iterations on a slow walk: the parameters are the best found, and
    # the bench judges the model they give against the transistors as always.
    puts stderr "least squares: still falling after $iterations iterations, best point kept"
    return [list $parameters [expr {sqrt($cost / [llength $r])}]]
}

proc fit::bounded {values bounds} {
    return [lmap value $values pair $bounds {
        lassign $pair low high
        if {$low ne {} && $value < $low} {
            set value $low
        }
        if {$high ne {} && $value > $high} {
            set value $high
        }
        set value
    }]
}

proc fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc fit::dot {left right} {
    set sum 0.0
    foreach a $left b $right {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Parameters of the dropout fit, each with its first guess (near the tt fit),
# its scale and its bounds. The knee is fitted as its square, which keeps its
# derivative where the width nears zero. The bounds keep the collapse from
# walking off to stand in for the line where the bias never gives way.
namespace eval fit {
    variable dropout_fit {
        line 0.0 1e-3 {{} {}}
        headroom 5e-3 1e-3 {{} {}}
        head_scale 0.2 0.1 {0.01 1}
        collapse 10.0 10 {0 {}}
        vin_collapse 1.55 0.05 {1.3 1.8}
        collapse_width 0.03 0.01 {0.005 0.1}
        r_pass 130.0 100 {1 {}}
        knee 25e-6 1e-5 {1e-8 {}}
        knee_load 1.0 1 {0 {}}
    }
}

# Fit of dropout_vout to the regulator's points, each {vin iload vout
# reference} with reference its VOUT at vin_ref and the same load. Returns a
# dict of the parameters and the largest residual (worst, V).
proc fit::dropout {points vin_ref vin_head} {
    variable dropout_fit
    require_numbers "dropout, inputs" [list $vin_ref $vin_head] 2
    if {[llength $points] < 10} {
        error "dropout: [llength $points] points, at least 10 needed"
    }
    set loaded 0
    foreach point $points {
        if {[llength $point] != 4} {
            error "dropout: point '$point' is not {vin iload vout reference}"
        }
        require_numbers "dropout, point" $point 4
        lassign $point vin iload vout reference
        if {$iload < 0 || $vout <= 0 || $vout >= $vin} {
            error "dropout: point '$point' has no load from 0 up or VOUT outside 0 to VIN"
        }
        if {$iload > 0} {
            incr loaded
        }
    }
    if {$loaded == 0} {
        error "dropout: no point with a load"
    }
    set start {}
    set scales {}
    set bounds {}
    foreach {name guess scale pair} $dropout_fit {
        lappend start $guess
        lappend scales $scale
        lappend bounds $pair
    }
    lassign [least_squares [list fit::dropout_residuals $points $vin_ref $vin_head] \
        $start $scales $bounds] values
    set parameters [dropout_parameters $values]
    set worst 0.0
    foreach r [dropout_residuals $points $vin_ref $vin_head $values] {
        set worst [expr {max($worst, abs($r))}]
    }
    dict set parameters worst $worst
    return $parameters
}

# the fit's values as parameters of dropout_vout
proc fit::dropout_parameters {values} {
    variable dropout_fit
    set parameters [dict create]
    foreach {name guess scale pair} $dropout_fit value $values {
        dict set parameters $name $value
    }
    set knee [dict get $parameters knee]
    if {$knee <= 0} {
        error "dropout: knee with no load fitted at $knee V^2, not positive"
    }
    dict set parameters v_knee [expr {sqrt($knee)}]
    return [dict remove $parameters knee]
}

proc fit::dropout_residuals {points vin_ref vin_head values} {
    set parameters [dropout_parameters $values]
    return [lmap point $points {
        lassign $point vin iload vout reference
        expr {[dropout_vout $parameters $vin $iload $reference $vin_ref $vin_head] - $vout}
    }]
}

# Where ys first falls through level, walking xs from the largest down, by
# linear interpolation between the two points around it
proc fit::falling_crossing {xs ys level} {
    require_pairs "crossing" $xs $ys 2
    require_numbers "crossing level" [list $level]
    set order [lsort -real -decreasing -indices $xs]
    set previous {}
    foreach i $order {
        set x [lindex $xs $i]
        set y [lindex $ys $i]
        if {$previous ne {}} {
            lassign $previous px py
            if {$x == $px} {
                error "crossing: abscissa $x given twice"
            }
            if {$py >= $level && $y < $level} {
                return [expr {$px + double($level - $py) * ($x - $px) / ($y - $py)}]
            }
        } elseif {$y < $level} {
            error "crossing: already below $level at the largest abscissa $x"
        }
        set previous [list $x $y]
    }
    error "crossing: never below $level"
}

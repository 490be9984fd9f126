namespace eval fit {}

proc fit::require_numbers {what values {least 1}} {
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

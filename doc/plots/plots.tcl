#!/usr/bin/env tclsh
# writes the datasheet curves to doc/plots/*.png; needs gnuplot and signoff.
# Every curve simulates mirdo_ea_core and mirdo_trim extracted from their
# layouts and the other cells from their schematics: the models, temperature
# and cells are those of a signoff trim run at the curve's corner.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library {ngspipe trimsearch warmstart regulator benchdeck} {
    source [file join $root benches lib $library.tcl]
}

set work [file join $root build plots]
set pictures [file join $root doc plots]
set corners {tt ss ff sf fs}
set source_name "extracted core and trim array, rest schematic"

# corner runs

# The trim run gives the corner's codes and the header and cells that every
# later deck of the corner includes. Its mismatch samples are left out. A
# finished run is kept, so delete build/plots to start again.
proc corner_run {corner} {
    global work
    set folder [file join $work $corner trim]
    set report [file join $work $corner trim.txt]
    if {![file exists $report]} {
        file delete -force $folder
        file mkdir [file dirname $folder]
        if {[catch {exec signoff sim signoff/mirdo.toml trim --corner $corner --samples 0 \
                --out $folder -j 1 2>@1} output]} {
            error "trim run at $corner failed:\n$output"
        }
        set chan [open $report w]
        puts $chan $output
        close $chan
    }
    set chan [open $report]
    set output [read $chan]
    close $chan
    if {![regexp -line "^trim $corner: (.*)\$" $output -> line]} {
        error "no figures of the trim run at $corner in $report"
    }
    set run [dict create corner $corner]
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set run $name $value
    }
    set spec [file join $folder spec trim $corner]
    dict set run header [file join $spec header.spice]
    dict set run cells [file join $spec cells.spice]
    dict set run init [file join $folder spice]
    foreach key {header cells init} {
        if {![file exists [dict get $run $key]]} {
            error "the trim run at $corner has no [dict get $run $key]"
        }
    }
    foreach key {code_f code_vb} {
        if {![dict exists $run $key] || ![string is integer -strict [dict get $run $key]]} {
            error "the trim run at $corner printed no $key"
        }
    }
    return $run
}

# decks and sessions of this run read its header and cells, with signoff's
# start-up file
proc use_run {run folder} {
    global env
    file mkdir $folder
    set env(SIGNOFF_HEADER) [dict get $run header]
    set env(SIGNOFF_NETLIST) [dict get $run cells]
    set env(SIGNOFF_DIR) $folder
    set env(SPICE_USERINIT_DIR) [dict get $run init]
}

proc write_text {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# sweeps by operating point

# VOUT over temperature at the trimmed codes, as the trim bench sweeps it,
# then the F staircase at 27 C where asked. The sweeps must span what the
# trim run printed. Returns the no-load point at 27 C, 3.3 V.
proc operating_points {run staircase} {
    global work
    set corner [dict get $run corner]
    set f [dict get $run code_f]
    set vb [dict get $run code_vb]
    use_run $run [file join $work $corner points]

    set temps {}
    for {set t -40} {$t <= 85} {incr t 5} {
        lappend temps $t
    }
    set others [lmap t $temps {expr {$t == 25 ? [continue] : $t}}]
    set nominal [reg::start points [list 3.3 0 $f $vb]]

    # the 25 C starts in the trim bench's order, each from the one before
    set starts [dict create]
    foreach {vin load} {3.7 0 3.7 1e-4 1.9 1e-4 1.9 0} {
        set state [list $vin $load $f $vb]
        dict set starts $state [lindex [reg::solve_points $state 25] 0]
    }
    set reference {}
    set blocks {}
    set vouts {}
    foreach vin {1.9 3.7} {
        foreach load {0 1e-4} {
            set state [list $vin $load $f $vb]
            set found [dict create 25 [dict get $starts $state]]
            foreach t $others row [reg::solve_points $state $others 25] {
                dict set found $t $row
            }
            set rows [lmap t $temps {dict get $found $t}]
            lassign [reg::mend_ratios [lrepeat [llength $rows] $state] $rows $reference] rows reference
            lappend vouts {*}[lmap row $rows {lindex $row 1}]
            lappend blocks [join [lmap row $rows {format "%g %.6f" [lindex $row 0] [lindex $row 1]}] \n]
        }
    }
    write_text [file join $work $corner temperature.dat] "[join $blocks \n\n\n]\n"
    foreach name {vout_min vout_max} value [list [tcl::mathfunc::min {*}$vouts] [tcl::mathfunc::max {*}$vouts]] {
        if {abs($value - [dict get $run $name]) > 1e-4} {
            error "$corner: $name of the sweeps is $value V, the trim run printed [dict get $run $name] V"
        }
    }

    if {$staircase} {
        set lines {}
        foreach code $trim::f_codes {
            set row [lindex [reg::solve_points [list 3.3 0 $code $vb] 27] 0]
            lappend lines [format "%d %.6f" $code [lindex $row 1]]
        }
        write_text [file join $work $corner staircase.dat] "[join $lines \n]\n"
    }
    reg::stop
    return [lindex $nominal 1]
}

# transients from the bench decks

proc run_batch {deck log} {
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
    return [deck::figures $text]
}

# A peak bench at the corner's trimmed F code, with more lines at the end of
# its control section. Those decks hold TRIM_VB low, so the Vb code must be 0.
proc bench_transient {run bench name load more} {
    global work root
    set corner [dict get $run corner]
    if {[dict get $run code_vb] != 0} {
        error "$bench holds TRIM_VB low, but the Vb code at $corner is [dict get $run code_vb]"
    }
    set folder [file join $work $corner $name]
    use_run $run $folder
    set chan [open [file join $root benches $bench.sp]]
    lassign [deck::parts [read $chan]] title body control
    close $chan
    set body [deck::rooted [deck::set_code $body [dict get $run code_f]] $root]
    if {$load ne ""} {
        set body ".param iload=$load\n$body"
    }
    set deck [file join $folder $name.sp]
    write_text $deck "$title\n.include [dict get $run header]\n.include [dict get $run cells]\n$body\n.control\nset num_threads=1\n$control\nset wr_singlescale\n$more\n.endc\n.end\n"
    return [run_batch $deck [file join $folder $name.log]]
}

# small-signal runs from a settled power-up

proc settled_run {run name text nodes} {
    global work
    set folder [file join $work [dict get $run corner] $name]
    use_run $run $folder
    set deck [file join $folder $name.sp]
    write_text $deck $text
    if {[catch {exec tclsh benches/settled.tcl $deck {*}$nodes 2>@1} output]} {
        error "$name at [dict get $run corner] failed:\n$output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc loop_gain {run load} {
    global work root
    set name loop_$load
    set data [file join $work [dict get $run corner] $name.dat]
    set chan [open [file join $root benches loop.sp]]
    lassign [deck::parts [read $chan]] title body control
    close $chan
    set text "$title\n.param iload=$load\n$body\n.control\n$control\nset wr_singlescale\nwrdata $data loop_db loop_ph\n.endc\n.end\n"
    return [settled_run $run $name $text {out sense xdut.tapu xdut.tapl xdut.gate xdut.vb xdut.pb}]
}

# every trim pin at the input times its bit through 10 kohm, as the peak
# benches strap the F pins
proc pin_lines {run} {
    set lines {}
    foreach {field width code} [list f 5 [dict get $run code_f] b 3 [dict get $run code_vb]] {
        foreach bit [trim::bits $code $width] i [lrange {0 1 2 3 4} 0 [expr {$width - 1}]] {
            lappend lines "e$field$i drive_$field$i 0 vin 0 $bit" "r$field$i drive_$field$i $field$i 10k"
        }
    }
    return [join $lines \n]
}

# ac on the input source behind its 1 ohm, rejection referred to VIN
proc supply_rejection {run load} {
    global work
    set name psr_$load
    set data [file join $work [dict get $run corner] $name.dat]
    set text "mirdo supply rejection, ac on the input
.include spice/mirdo.spice
.include benches/lib/fixtures.spice
.param iload=$load

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
rsup sup vin 1
xdut vin out 0 f0 f1 f2 f3 f4 b0 b1 b2 mirdo
xload out 0 bench_load
[pin_lines $run]

.control
save out vin
ac dec 40 10 1meg
let psr = -db(v(out)/v(vin))
meas ac psr_10k find psr at=10k
let psr_10k_db = psr_10k
echo \"psr_10k_db = \$&psr_10k_db\"
set wr_singlescale
wrdata $data psr
.endc
.end
"
    return [settled_run $run $name $text {out xdut.xcore.tapu xdut.xcore.tapl xdut.xcore.gate xdut.xcore.vb xdut.xcore.pb}]
}

# pictures

proc gnuplot {picture script} {
    global pictures
    set text "set terminal pngcairo size 720,440 font 'Sans,10'
set output '[file join $pictures $picture]'
set grid
set key bottom right
$script
"
    if {[catch {exec gnuplot << $text} message]} {
        error "gnuplot on $picture: $message"
    }
}

proc microamps {load} {
    return [expr {$load == 0 ? "no load" : "[format %g [expr {$load * 1e6}]] uA"}]
}

# corners, codes and the temperature sweeps

set runs [dict create]
set nominal [dict create]
foreach corner $corners {
    set run [corner_run $corner]
    dict set runs $corner $run
    dict set nominal $corner [operating_points $run [expr {$corner in {tt sf}}]]
    puts [format "%s: F %d, Vb %d, VOUT %.5f V at 27 C, 3.3 V, no load" $corner \
        [dict get $run code_f] [dict get $run code_vb] [dict get $nominal $corner]]
}

foreach corner $corners {
    set run [dict get $runs $corner]
    set data [file join $work $corner temperature.dat]
    set curves {}
    foreach title {{1.9 V, no load} {1.9 V, 100 uA} {3.7 V, no load} {3.7 V, 100 uA}} index {0 1 2 3} {
        lappend curves "'$data' index $index using 1:2 with linespoints pointsize 0.5 title '$title'"
    }
    gnuplot vout_temperature_$corner.png "set title 'VOUT after trim, $corner (F [dict get $run code_f], Vb [dict get $run code_vb]), $source_name'
set xlabel 'temperature (C)'
set ylabel 'VOUT (V)'
set xrange \[-40:85\]
set format y '%.3f'
set key bottom center
plot [join $curves {, }]"
}

set curves {}
foreach corner {tt sf} color {1 2} {
    set run [dict get $runs $corner]
    set data [file join $work $corner staircase.dat]
    lappend curves "'$data' using 1:2 with linespoints linecolor $color pointsize 0.6 title '$corner, Vb [dict get $run code_vb]'"
    lappend curves "'$data' using 1:(\$1 == [dict get $run code_f] ? \$2 : 1/0) with points linecolor $color pointtype 7 pointsize 1.5 notitle"
}
gnuplot trim_codes.png "set title \"VOUT over the F code at 27 C, 3.3 V, no load (trimmed code marked),\\n$source_name\"
set xlabel 'F code'
set ylabel 'VOUT (V)'
set xrange \[-16:15\]
set xtics 4
set key top left
plot [join $curves {, }], 1.6 with lines dashtype 2 linecolor 'gray' notitle"

# start-up, line and load transients at tt

set tt [dict get $runs tt]
set figures [dict create]
foreach load {0 1e-4} {
    set data [file join $work tt startup_$load.dat]
    dict set figures startup_$load [bench_transient $tt startup startup_$load $load "wrdata $data v(out) v(vin)"]
    set data [file join $work tt line_$load.dat]
    dict set figures line_$load [bench_transient $tt line_step line_$load $load "wrdata $data v(out) v(vin)"]
}
set data [file join $work tt load_step.dat]
dict set figures load_step [bench_transient $tt load_release load_step {} "meas tran m_held find v(out) at=299.9u
meas tran m_low min v(out) from=300u to=450u
meas tran m_low_at min_at v(out) from=300u to=450u
let droop_mv = (m_held - m_low) * 1000
let droop_at_us = (m_low_at - 300u) * 1e6
let droop_low = time * (time gt 300u) * (v(out) lt 0.98 * m_held)
let droop_back_us = (vecmax(droop_low) - 300u) * 1e6
let release_high = time * (time gt 150u) * (time lt 300u) * (v(out) gt 1.02 * m_before)
let release_back_us = (vecmax(release_high) - 150u) * 1e6
echo \"droop_mv = \$&droop_mv\"
echo \"droop_at_us = \$&droop_at_us\"
echo \"droop_back_us = \$&droop_back_us\"
echo \"release_back_us = \$&release_back_us\"
wrdata $data v(out) v(vin)"]

set curves {}
foreach load {0 1e-4} {
    lappend curves "'[file join $work tt startup_$load.dat]' using (\$1*1e6):2 with lines title 'VOUT, [microamps $load]'"
}
lappend curves "'[file join $work tt startup_0.dat]' using (\$1*1e6):3 with lines dashtype 2 title 'VIN'"
gnuplot startup.png "set title 'Start-up, 0 to 3.3 V in 10 us, tt, 27 C, F [dict get $tt code_f], $source_name'
set xlabel 'time (us)'
set ylabel 'V'
set xrange \[0:200\]
set yrange \[0:3.5\]
set key right center
plot [join $curves {, }]"

set curves {}
foreach load {0 1e-4} {
    lappend curves "'[file join $work tt line_$load.dat]' using (\$1*1e6):2 with lines title 'VOUT, [microamps $load]'"
}
lappend curves "'[file join $work tt line_0.dat]' using (\$1*1e6):3 axes x1y2 with lines dashtype 2 title 'VIN'"
gnuplot line_step.png "set title 'Input 3.7 V to 1.9 V and back at 0.33 V/us, tt, 27 C, F [dict get $tt code_f], $source_name'
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set y2label 'VIN (V)'
set y2tics
set ytics nomirror
set xrange \[80:300\]
set y2range \[0:4\]
plot [join $curves {, }]"

gnuplot load_step.png "set title \"Load 100 uA to 0 at 150 us and back at 300 us in 1 ns, tt, 27 C, 3.3 V, F [dict get $tt code_f],\\n$source_name\"
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set xrange \[100:450\]
set key top right
plot '[file join $work tt load_step.dat]' using (\$1*1e6):2 with lines title 'VOUT'"

# loop gain at tt and at the corner of least phase margin

set gains {}
set phases {}
set margins {}
foreach corner {tt ff} {
    set run [dict get $runs $corner]
    foreach load {0 1e-4} {
        dict set figures loop_${corner}_$load [loop_gain $run $load]
        lappend margins "$corner [microamps $load] [format %.1f [dict get $figures loop_${corner}_$load pm_deg]]"
        set data [file join $work $corner loop_$load.dat]
        lappend gains "'$data' using 1:2 with lines title '$corner, [microamps $load]'"
        lappend phases "'$data' using 1:3 with lines title '$corner, [microamps $load]'"
    }
}
gnuplot loop_gain.png "set multiplot layout 2,1 title \"Loop gain at the sense port, tt (27 C, 3.3 V) and ff (85 C, 3.7 V), nominal code,\\n$source_name\"
set logscale x
set xrange \[10:10e6\]
set format x '10^{%L}'
set ylabel 'gain (dB)'
set key top right
set label 'phase margin (deg): [join $margins {, }]' at graph 0.03, graph 0.1
plot [join $gains {, }]
unset label
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set key bottom left
set yrange \[-360:0\]
plot [join $phases {, }]
unset multiplot"

# supply rejection at tt

set curves {}
set marks {}
foreach load {0 1e-4} {
    dict set figures psr_$load [supply_rejection $tt $load]
    set data [file join $work tt psr_$load.dat]
    set value [dict get $figures psr_$load psr_10k_db]
    lappend curves "'$data' using 1:2 with lines title '[microamps $load]'"
    lappend marks "[format %.1f $value] dB at [microamps $load]"
    lappend curves "'+' using (1e4):($value) every ::0::0 with points pointtype 7 linecolor 'black' notitle"
}
gnuplot psr.png "set title \"Supply rejection, ac source on the 3.3 V input behind 1 ohm, tt, 27 C, F [dict get $tt code_f],\\n$source_name\"
set label '10 kHz: [join $marks {, }]' at graph 0.03, graph 0.08
set logscale x
set xrange \[10:1e6\]
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'PSR (dB)'
set key top right
plot [join $curves {, }]"

dict for {name values} $figures {
    puts "$name: $values"
}

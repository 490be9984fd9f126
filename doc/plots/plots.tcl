#!/usr/bin/env tclsh
# datasheet curves of the schematic at tt: output over temperature, start-up,
# loop gain and the line step; writes doc/plots/*.png through gnuplot

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build plots]
file mkdir $work
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc header {temp} {
    global root pdk
    set text ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp $temp\n"
    foreach cell {mirdo_bias mirdo_ea_core mirdo_driver mirdo_pass mirdo_vbe mirdo_trim mirdo_trim_in} {
        append text ".include $root/build/xschem/$cell.spice\n"
    }
    append text ".include $root/spice/mirdo.spice\n.include $root/benches/lib/fixtures.spice\n"
    return $text
}

proc simulate {name deck} {
    global work
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        error "$name: ngspice failed\n$log"
    }
    if {[regexp -line {^(Error|ERROR)} $log]} {
        error "$name: ngspice reported errors\n$log"
    }
}

# the regulator at tt, 27 C, fed from the input given; writes the vectors to TAG.dat
proc regulator {tag load input analysis {vectors {v(out) v(vin)}}} {
    simulate $tag "$tag, $load A
[header 27]
.param iload=$load
vsup sup 0 $input
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load
.control
set num_threads=1
$analysis
wrdata $tag.dat $vectors
.endc
.end"
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

set terminal "set terminal png size 720,440 font ',11'\nset grid\nset key bottom right\n"
cd $work

# output over temperature, nominal code
set curves {}
foreach vin {1.9 3.7} {
    foreach load {0 1e-4} {
        set tag vt_${vin}_$load
        regulator $tag $load $vin "dc temp -40 85 5" v(out)
        lappend curves "'$tag.dat' using 1:2 with lines title '$vin V, [expr {$load * 1e6}] uA'"
    }
}
gnuplot "$terminal
set output '$root/doc/plots/vout_temperature.png'
set xlabel 'temperature (C)'
set ylabel 'VOUT (V)'
set title 'Output at the nominal code, tt, schematic'
plot [join $curves {, }]"

# start-up from a 0 to 3.3 V ramp of 10 us
set curves {}
foreach load {0 1e-4} {
    set tag startup_$load
    regulator $tag $load "pwl(0 0 1u 0 11u 3.3)" "tran 50n 120u 0 500n uic"
    lappend curves "'$tag.dat' using (\$1*1e6):2 with lines title 'VOUT, [expr {$load * 1e6}] uA'"
}
lappend curves "'startup_0.dat' using (\$1*1e6):4 with lines dashtype 2 title 'VIN'"
gnuplot "$terminal
set output '$root/doc/plots/startup.png'
set xlabel 'time (us)'
set ylabel 'V'
set key top right
set title 'Start-up, 0 to 3.3 V in 10 us, tt, 27 C, schematic'
plot [join $curves {, }]"

# loop gain at the sense port, same two injections as the loop bench
set curves {}
set phases {}
foreach load {0 1e-4} {
    set tag loop_$load
    simulate $tag "loop gain, $load A
[header 27]
.include $root/spice/mirdo_core.spice
.param iload=$load inject_voltage=1
vsup sup 0 3.3
rsup sup vin 1
xdut vin out sense 0 0 0 0 0 0 0 0 0 mirdo_core
xload out 0 bench_load
vprobe sense out dc 0 ac {inject_voltage}
iprobe 0 sense dc 0 ac {1 - inject_voltage}
.control
set num_threads=1
ac dec 40 0.1 100meg
alterparam inject_voltage=0
reset
ac dec 40 0.1 100meg
let v_driving = ac1.out
let v_driven = ac1.sense
let i_probe = i(vprobe)
source $root/benches/lib/loopgain.ctl
wrdata $tag.dat loop_db loop_ph
.endc
.end"
    lappend curves "'$tag.dat' using 1:2 axes x1y1 with lines title 'gain, [expr {$load * 1e6}] uA'"
    lappend curves "'$tag.dat' using 1:4 axes x1y2 with lines dashtype 2 title 'phase, [expr {$load * 1e6}] uA'"
}
gnuplot "$terminal
set output '$root/doc/plots/loop_gain.png'
set logscale x
set xrange \[10:10e6\]
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
set key top right
set title 'Loop gain at the sense port, tt, 27 C, 3.3 V, schematic'
plot [join $curves {, }]"

# input from 3.7 V to 1.9 V and back at 0.33 V/us
set curves {}
foreach load {0 1e-4} {
    set tag line_$load
    regulator $tag $load "pwl(0 0 11.2u 3.7 100u 3.7 105.45u 1.9 200u 1.9 205.45u 3.7)" "tran 20n 260u 0 500n uic"
    lappend curves "'$tag.dat' using (\$1*1e6):2 with lines title 'VOUT, [expr {$load * 1e6}] uA'"
}
lappend curves "'line_0.dat' using (\$1*1e6):4 axes x1y2 with lines dashtype 2 title 'VIN'"
gnuplot "$terminal
set output '$root/doc/plots/line_step.png'
set xrange \[80:260\]
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set y2label 'VIN (V)'
set y2tics
set ytics nomirror
set key bottom right
set title 'Input 3.7 V to 1.9 V and back at 0.33 V/us, tt, 27 C, schematic'
plot [join $curves {, }]"

puts "plots written to doc/plots"

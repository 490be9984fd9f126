namespace eval ngspice {
    variable marker 0

    # ngspice reports most failures as text and carries on, so a response
    # holding any of these fails the command. Once source stepping has failed,
    # ngspice falls back to a transient start that can settle anywhere, so
    # that counts as a failure too. A singular matrix alone does not, because
    # the behavioural res_xhigh_po body gives one on the first iteration of
    # every operating point, before gmin stepping solves it.
    variable failures {
        {^\s*error}
        {aborted}
        {interrupted}
        {timestep too small}
        {checkvalid}
        {no such vector}
        {not available}
        {fatal}
        {there aren't any circuits}
        {source stepping failed}
    }

    # gmin stepping tries points where a res_xhigh_po body overflows; ngspice
    # reports that and goes on. The message alone is let pass, because every
    # point that the bench keeps is held to its own checks afterwards.
    variable passing {
        {^\s*error: \S+, 2 out of range for \^$}
    }
}

proc ngspice::is_number {text} {
    return [expr {[string is double -strict $text]
        && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}]
}

# lines of the form "name = value" from print after an operating point
proc ngspice::parse_values {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
            continue
        }
        if {![is_number $value]} {
            error "value of $name is '$value'"
        }
        if {[dict exists $found $name]} {
            error "$name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value of $name in the output"
        }
    }
    return $found
}

proc ngspice::check {text} {
    variable failures
    variable passing
    foreach line [split $text \n] {
        set tolerated 0
        foreach pattern $passing {
            if {[regexp -nocase $pattern $line]} {
                set tolerated 1
            }
        }
        if {$tolerated} {
            continue
        }
        foreach pattern $failures {
            if {[regexp -nocase $pattern $line]} {
                error "ngspice: [string trim $line]"
            }
        }
    }
}

proc ngspice::start {deck log} {
    set chan [open |[list ngspice -p $deck 2>@1] r+]
    fconfigure $chan -buffering line -translation lf
    set session [dict create chan $chan log [open $log w]]
    set greeting [send $session {}]
    check $greeting
    if {![regexp -line {^Circuit: } $greeting]} {
        error "ngspice loaded no circuit from $deck"
    }
    return $session
}

# runs a list of commands and returns what they printed, without prompts
proc ngspice::send {session commands} {
    variable marker
    set chan [dict get $session chan]
    set log [dict get $session log]
    incr marker
    set end "@@end $marker"
    # a long batch (the nodesets) is logged by its ends, without its echoes
    set long [expr {[llength $commands] > 20}]
    foreach command $commands {
        if {!$long} {
            puts $log "> $command"
        }
        puts $chan $command
    }
    if {$long} {
        puts $log "> [lindex $commands 0] ... [lindex $commands end] ([llength $commands] commands)"
    }
    puts $chan "echo $end"
    set started [clock milliseconds]
    set lines {}
    while 1 {
        if {[gets $chan line] < 0} {
            puts $log "(end of output)"
            close $log
            catch {close $chan}
            error "ngspice stopped during: [join $commands {; }]"
        }
        if {$line eq $end} {
            puts $log $line
            puts $log "([expr {[clock milliseconds] - $started}] ms)"
            break
        }
        if {[regexp {^ngspice \d+ -> } $line]} {
            if {!$long} {
                puts $log $line
            }
            continue
        }
        puts $log $line
        lappend lines $line
    }
    flush $log
    return [join $lines \n]
}

# a command whose output holds a failure message raises an error
proc ngspice::run {session commands} {
    set text [send $session $commands]
    check $text
    return $text
}

proc ngspice::stop {session} {
    set chan [dict get $session chan]
    puts $chan quit
    flush $chan
    set rest [read $chan]
    puts [dict get $session log] $rest
    close [dict get $session log]
    if {[catch {close $chan} message]} {
        error "ngspice ended badly: $message"
    }
}

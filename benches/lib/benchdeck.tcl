namespace eval deck {
    # the line of a bench deck that peak.tcl sets to the chosen F code
    variable code_line {.param tf0=0 tf1=0 tf2=0 tf3=0 tf4=0}
}

# title, body and .control section of a bench deck
proc deck::parts {text} {
    if {![regexp {(?s)^([^\n]*)\n(.*?)\n\.control\n(.*?)\n\.endc} $text -> title body control]} {
        error "no title, body and .control section"
    }
    return [list $title $body $control]
}

# the body with the F pins at the bits of code, which must replace the
# default line exactly once
proc deck::set_code {body code} {
    variable code_line
    set bits [trim::bits $code 5]
    set line ".param [join [lmap bit $bits i {0 1 2 3 4} {string cat tf$i = $bit}]]"
    set count [regsub -all -line "^[string map {. \\.} $code_line]\$" $body $line body]
    if {$count != 1} {
        error "$count lines '$code_line' in the bench, 1 wanted"
    }
    return $body
}

# the bench's own includes are relative to the project root
proc deck::rooted {body root} {
    regsub -all -line {^\.include\s+(\S+)} $body ".include $root/\\1" body
    return $body
}

# lines that void a run: any error, as for a plain deck
proc deck::errors {log} {
    return [lmap line [::split $log \n] {
        expr {[regexp -nocase {^\s*error} $line] ? $line : [continue]}
    }]
}

# name = number lines, in order; a name printed twice or a value that is no
# number fails
proc deck::figures {log} {
    set figures {}
    foreach line [::split $log \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$name is '$value'"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures"
    }
    return $figures
}

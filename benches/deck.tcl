# command benches: the environment signoff gives them, and their plain decks filled in

namespace eval bench {}

# the values of NAMES from the environment, failing on any that is missing or empty
proc bench::environment {who names} {
    set values {}
    foreach v $names {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            error "$who: $v is not set"
        }
        lappend values $::env($v)
    }
    return $values
}

# writes the plain deck TEMPLATE to OUT with the signoff header and netlist included after its
# title line and its relative includes taken from ROOT. PARAMS (name value ...) replaces the
# value of each ".param name = value" line, and every one of them must be found.
proc bench::fill {root template out {params {}}} {
    if {![file readable $template]} {
        error "fill: no deck $template"
    }
    set f [open $template]
    set lines [split [read -nonewline $f] \n]
    close $f
    set text [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)"]
    foreach n $::env(SIGNOFF_NETLIST) {
        lappend text ".include $n"
    }
    set cells {}
    foreach n $::env(SIGNOFF_NETLIST) {
        lappend cells [file tail $n]
    }
    set found {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            # a built cell that the signoff netlist already holds is taken from the netlist
            if {[string match build/cells/* $path] && [file tail $path] in $cells} {
                continue
            }
            set path [file join $root $path]
            if {![file readable $path]} {
                error "fill: $template includes $path, which is missing"
            }
            set line ".include $path"
        }
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && [dict exists $params $name]} {
            set line ".param $name = [dict get $params $name]"
            lappend found $name
        }
        lappend text $line
    }
    foreach name [dict keys $params] {
        if {$name ni $found} {
            error "fill: $template has no .param $name"
        }
    }
    set f [open $out w]
    puts $f [join $text \n]
    close $f
    return $out
}

# the points of the deck's pwl source NAME as {time value ...} in SI units; continuation lines are
# joined, and a token that is no number with an optional scale letter fails
proc bench::pwl {deck name} {
    if {![file readable $deck]} {
        error "pwl: no deck $deck"
    }
    set f [open $deck]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^$name\\s+\\S+\\s+\\S+\\s+pwl\\s*\\((\[^)\]*)\\)" $text -> body]} {
        error "pwl: no pwl source $name in $deck"
    }
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set points {}
    foreach token $body {
        if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $token -> number unit] || ![string is double -strict $number]} {
            error "pwl: $name: '$token' is no number"
        }
        lappend points [expr {$unit eq "" ? $number : $number * [dict get $scale $unit]}]
    }
    if {[llength $points] % 2 || [llength $points] < 4} {
        error "pwl: $name: [llength $points] values are no list of points"
    }
    return $points
}

# ngspice raw files (ascii and binary, real and complex) and the basic reads on them

namespace eval meas {}

proc meas::read_raw {file {plot ""}} {
    if {![file readable $file]} {
        error "raw: no file $file"
    }
    set f [open $file rb]
    set data [read $f]
    close $f
    set pos 0
    set plots {}
    while {$pos < [string length $data]} {
        set header {}
        set kind ""
        while 1 {
            set eol [string first \n $data $pos]
            if {$eol < 0} {
                error "raw: $file ends inside a header"
            }
            set line [string trimright [string range $data $pos [expr {$eol - 1}]] \r]
            set pos [expr {$eol + 1}]
            if {$line eq "Values:" || $line eq "Binary:"} {
                set kind $line
                break
            }
            lappend header $line
        }
        set p [meas::raw_header $file $header]
        set nvar [dict get $p nvar]
        set npt [dict get $p npt]
        set complex [dict get $p complex]
        set width [expr {$complex ? 2 : 1}]
        if {$kind eq "Binary:"} {
            set nbytes [expr {8 * $width * $nvar * $npt}]
            if {$pos + $nbytes > [string length $data]} {
                error "raw: $file is truncated ([expr {[string length $data] - $pos}] of $nbytes bytes)"
            }
            binary scan [string range $data $pos [expr {$pos + $nbytes - 1}]] q* values
            set pos [expr {$pos + $nbytes}]
            if {$complex} {
                set flat {}
                foreach {re im} $values {lappend flat [list $re $im]}
                set values $flat
            }
        } else {
            set values {}
            set want [expr {$npt * ($nvar + 1)}]
            set tokens {}
            while {[llength $tokens] < $want} {
                set eol [string first \n $data $pos]
                if {$eol < 0} {set eol [string length $data]}
                set line [string range $data $pos [expr {$eol - 1}]]
                if {$pos >= [string length $data]} break
                set pos [expr {$eol + 1}]
                if {[string match {Title:*} $line] || [string match {Plotname:*} $line]} {
                    error "raw: $file: plot ends after [llength $tokens] of $want values"
                }
                lappend tokens {*}$line
            }
            if {[llength $tokens] < $want} {
                error "raw: $file is truncated ([llength $tokens] of $want values)"
            }
            for {set i 0} {$i < $want} {incr i} {
                if {$i % ($nvar + 1) == 0} {
                    if {![string is integer -strict [lindex $tokens $i]]} {
                        error "raw: $file: garbled point index '[lindex $tokens $i]'"
                    }
                    continue
                }
                set t [lindex $tokens $i]
                if {$complex} {
                    set t [split $t ,]
                    if {[llength $t] != 2 || ![string is double -strict [lindex $t 0]] || ![string is double -strict [lindex $t 1]]} {
                        error "raw: $file: garbled value '[lindex $tokens $i]'"
                    }
                } elseif {![string is double -strict $t]} {
                    error "raw: $file: garbled value '$t'"
                }
                lappend values $t
            }
        }
        set cols {}
        set names [dict get $p names]
        for {set v 0} {$v < $nvar} {incr v} {
            set col {}
            for {set i $v} {$i < [llength $values]} {incr i $nvar} {
                lappend col [lindex $values $i]
            }
            dict set cols [lindex $names $v] $col
        }
        lappend plots [dict create plot [dict get $p plot] names $names cols $cols]
        # trailing blank lines between plots
        while {$pos < [string length $data] && [string index $data $pos] in {"\n" "\r" " " "\t"}} {
            incr pos
        }
    }
    if {[llength $plots] == 0} {
        error "raw: $file holds no plot"
    }
    if {$plot eq ""} {
        return [lindex $plots 0]
    }
    foreach p $plots {
        if {[string match -nocase $plot* [dict get $p plot]]} {return $p}
    }
    error "raw: $file has no plot '$plot'"
}

proc meas::raw_header {file lines} {
    set nvar -1; set npt -1; set complex 0; set plot ""; set names {}
    set invars 0
    foreach l $lines {
        if {$invars} {
            if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $l -> idx name]} {
                lappend names [string tolower $name]
                continue
            }
            set invars 0
        }
        switch -glob -- $l {
            "Plotname:*" {set plot [string trim [string range $l 9 end]]}
            "Flags:*" {set complex [string match *complex* $l]}
            "No. Variables:*" {set nvar [string trim [string range $l 14 end]]}
            "No. Points:*" {set npt [string trim [string range $l 11 end]]}
            "Variables:*" {set invars 1}
        }
    }
    if {![string is integer -strict $nvar] || ![string is integer -strict $npt] || $nvar < 1} {
        error "raw: $file: garbled header"
    }
    if {[llength $names] != $nvar} {
        error "raw: $file: header lists [llength $names] of $nvar variables"
    }
    if {$npt < 1} {
        error "raw: $file: plot '$plot' has no points"
    }
    return [dict create plot $plot nvar $nvar npt $npt complex $complex names $names]
}

proc meas::vec {raw name} {
    set name [string tolower $name]
    if {![dict exists $raw cols $name]} {
        error "raw: no vector '$name' (has: [dict get $raw names])"
    }
    return [dict get $raw cols $name]
}

# linear interpolation of VALUES at time T
proc meas::at {times values t} {
    set n [llength $times]
    if {$n == 0 || $n != [llength $values]} {
        error "at: empty or unequal vectors"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "at: time $t outside [lindex $times 0] .. [lindex $times end]"
    }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} {set lo $mid} else {set hi $mid}
    }
    set t0 [lindex $times $lo]; set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]; set v1 [lindex $values $hi]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first time after AFTER where VALUES crosses LEVEL going DIR (rise, fall, either)
proc meas::cross {times values level dir {after -1e99}} {
    if {$dir ni {rise fall either}} {
        error "cross: direction '$dir' is not rise, fall or either"
    }
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} {
        error "cross: empty or unequal vectors"
    }
    set tp [lindex $times 0]; set vp [lindex $values 0]
    for {set i 1} {$i < $n} {incr i} {
        set t [lindex $times $i]; set v [lindex $values $i]
        if {$t > $after} {
            set up [expr {$vp < $level && $v >= $level}]
            set down [expr {$vp > $level && $v <= $level}]
            if {($dir ne "fall" && $up) || ($dir ne "rise" && $down)} {
                set tc [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
                if {$tc > $after} {return $tc}
            }
        }
        set tp $t; set vp $v
    }
    error "cross: no $dir crossing of $level after $after"
}

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }

drc off
snap internal
load cmp_core -silent

# drawing units are um; magic's internal grid is 5 nm
proc grid {v} { expr {round($v * 200)} }
proc um {v} { return "[grid $v]i" }
proc rect {layer x0 y0 x1 y1} {
    box [grid [expr {min($x0, $x1)}]]i [grid [expr {min($y0, $y1)}]]i \
        [grid [expr {max($x0, $x1)}]]i [grid [expr {max($y0, $y1)}]]i
    paint $layer
}

# via stacks, centred on x y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# kit device with its guard ring; its contacts are read back from the cell that magic wrote
proc device {name type body gate drains args} {
    global dev
    # a generated cell can't land on a copy of itself, so each starts at its own place
    set ox [expr {200 * [array size dev]}]
    box ${ox}i -4000i ${ox}i -4000i
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 1 topc 1 botc 0 viagb 60
    select cell $name
    set real [box values]
    set def [instance list celldef $name]
    if {![file exists $def.mag]} { writeall force $def }
    set fixed [cellname property $def FIXED_BBOX]
    lassign $fixed fx0 fy0 fx1 fy1
    set f [open $def.mag]
    set layer ""
    set sd {}
    set pads {}
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} continue
        set x0 [expr {($x0 - $fx0) / 200.0}]
        set x1 [expr {($x1 - $fx0) / 200.0}]
        set y0 [expr {($y0 - $fy0) / 200.0}]
        set y1 [expr {($y1 - $fy0) / 200.0}]
        switch -- $layer {
            ndiffc - pdiffc { lappend sd [list [expr {($x0 + $x1) / 2}] [expr {$y0 - 0.06}] [expr {$y1 + 0.06}] $x0 $x1] }
            polycont { lappend pads [list [expr {($x0 + $x1) / 2}] [expr {$y0 - 0.03}] [expr {$y1 + 0.03}] [expr {$x0 - 0.06}] [expr {$x1 + 0.06}]] }
        }
    }
    close $f
    set dev($name) [dict create body $body gate $gate drains $drains \
        sd [lsort -real -index 0 $sd] pads [lsort -real -index 0 $pads] \
        w [expr {($fx1 - $fx0) / 200.0}] h [expr {($fy1 - $fy0) / 200.0}] \
        rx [expr {([lindex $real 0] - $ox) / 200.0}] ry [expr {([lindex $real 1] + 4000) / 200.0}] \
        rt [expr {([lindex $real 3] + 4000) / 200.0 - ($fy1 - $fy0) / 200.0}]]
}

proc nmos {name gate drains w l {nf 1}} {
    device $name nfet_01v8 vssa $gate $drains w $w l $l nf $nf m 1
}
proc nlvt {name gate drains w l {nf 1}} {
    device $name nfet_01v8_lvt vssa $gate $drains w $w l $l nf $nf m 1
}
proc pmos {name gate drains w l {nf 1} {well vdda}} {
    device $name pfet_01v8 $well $gate $drains w $w l $l nf $nf m 1
}
proc plvt {name gate drains w l {nf 1}} {
    device $name pfet_01v8_lvt vdda $gate $drains w $w l $l nf $nf m 1
}

# preamplifier loads: diodes 1, 2 (14 fingers each) and cross-coupled sinks 3, 4 (11 each),
# two fingers a cell, mirrored about the centre with the halves exchanged
# the odd finger of each sink is a one-finger cell beside the axis
set loads {1 3 2 4 1 2 3 1 4 2 3 1 5 6 2 4 1 3 2 4 1 2 3 1 4 2}
set row(n1) {}
nlvt ndl vssa {vssa vssa} 0.42 0.5
lappend row(n1) ndl
set i 0
foreach k $loads {
    incr i
    switch $k {
        1 { nlvt nl$i on {vssa on vssa} 0.42 0.5 2 }
        2 { nlvt nl$i op {vssa op vssa} 0.42 0.5 2 }
        3 { nlvt nl$i op {vssa on vssa} 0.42 0.5 2 }
        4 { nlvt nl$i on {vssa op vssa} 0.42 0.5 2 }
        5 { nlvt nl$i op {vssa on} 0.42 0.5 }
        6 { nlvt nl$i on {op vssa} 0.42 0.5 }
    }
    lappend row(n1) nl$i
}
nlvt ndr vssa {vssa vssa} 0.42 0.5
nmos npd pda {pdb vssa} 0.42 0.15
lappend row(n1) ndr 3.0 npd

# input pair in common centroid, dummies at both ends
plvt pdl vdda {vdda vdda} 10 1.5
plvt pa1 inp {on tail on} 10 1.5 2
plvt pb1 inn {op tail op} 10 1.5 2
plvt pb2 inn {op tail op} 10 1.5 2
plvt pa2 inp {on tail on} 10 1.5 2
plvt pdr vdda {vdda vdda} 10 1.5
pmos pt1 ib_pre {tail vdda tail} 4 1 2
pmos pbias ib_pre {ib_pre vdda} 4 1
pmos pt2 ib_pre {tail vdda tail} 4 1 2
pmos poff pdb {ib_pre vdda} 0.42 0.15
pmos ppd pda {pdb vdda} 0.42 0.15
set row(p1) {pdl pa1 pb1 pb2 pa2 pdr 1.0 pt1 pbias pt2 1.0 poff ppd}

# auto-zero switches
nlvt nzp aza {lp vlcm} 1 0.15
nlvt nzn aza {vlcm ln} 1 0.15
plvt pzp azab {lp vlcm} 1 0.35
plvt pzn azab {vlcm ln} 1 0.35

# power-down and auto-zero level shifters in columns, vdda pmos below, nmos on the one substrate (vssa)
# above and vddd pmos on top, with vssd on nmos sources only
foreach {s in} {pd pd az az} {
    pmos ${s}_p2 ${s}_x [list ${s}_xb vdda] 0.42 0.15
    pmos ${s}_p3 ${s}_xb [list vdda ${s}_x] 0.42 0.15
    nmos ${s}_n1 $in [list ${s}_inb vssd] 0.42 0.15
    nmos ${s}_n2 $in [list ${s}_xb vssa] 1 0.15
    nmos ${s}_n3 ${s}_inb [list vssa ${s}_x] 1 0.15
    pmos ${s}_p1 $in [list ${s}_inb vddd] 0.42 0.15 1 vddd
}
pmos pd_p4 pd_xb {pda vdda} 0.84 0.15
pmos pd_p5 pd_x {vdda pdab} 0.84 0.15
pmos az_p4 az_xb {aza vdda} 0.84 0.15
pmos az_p5 az_x {vdda azab} 0.84 0.15
nmos pd_n4 pd_xb {pda vssa} 0.42 0.15
nmos pd_n5 pd_x {vssa pdab} 0.42 0.15
nmos az_n4 az_xb {aza vssa} 0.42 0.15
nmos az_n5 az_x {vssa azab} 0.42 0.15

set row(n2) {nzp 4.0 nzn}
set row(p2) {pzp 4.0 pzn 2.0 pd_p2 pd_p3 pd_p4 pd_p5 1.0 az_p2 az_p3 az_p4 az_p5}
set row(n3) {@pd_p2 pd_n2 pd_n3 pd_n4 pd_n5 pd_n1 @az_p2 az_n2 az_n3 az_n4 az_n5 az_n1}
set row(p3) {@pd_n1 pd_p1 @az_n1 az_p1}

# latch rows: the strongarm, its buffers and the sr latch mirrored about x = 0, the clock's up-shifter
# on the left and the output down-shifter on the right
# every nmos pin rises into the one channel above the nmos row, and the pmos row is drawn upside down
# so that its pins come down into it
nmos ck_n1 clkc {ck_inb vssd} 0.42 0.15
nmos ck_n2 clkc {ck_xb vssa} 1 0.15
nmos ck_n3 ck_inb {vssa ck_x} 1 0.15
nmos ck_n5 ck_x {clkab vssa} 0.42 0.15
nmos ck_n4 ck_xb {vssa clka} 0.42 0.15
nmos nsb2 q {vssa qb} 0.84 0.15
nmos nsb1 sm {qb vssa} 0.84 0.15
nmos nbm ym {vssa sm} 0.84 0.15
nmos nxp yp {ym dm} 1 0.3
nmos ninp lp {dm tl dm tl dm} 4 0.5 4
nmos ntail clka {tl vssa} 3 0.15
nmos ninn ln {dp tl dp tl dp} 4 0.5 4
nmos nxn ym {dp yp} 1 0.3
nmos nbp yp {sp vssa} 0.84 0.15
nmos nsq1 sp {vssa q} 0.84 0.15
nmos nsq2 qb {q vssa} 0.84 0.15
nmos dn_n3 qb {vssd dn_x} 2 0.15
nmos dn_n2 q {dn_xb vssd} 2 0.15
nmos dn_n4 dn_xb {cmp vssd} 0.84 0.15
nmos dn_n5 dn_x {vssd dn_xd} 0.84 0.15

pmos ck_p1 clkc {ck_inb vddd} 0.42 0.15 1 vddd
pmos ck_p2 ck_x {ck_xb vdda} 0.42 0.15
pmos ck_p3 ck_xb {vdda ck_x} 0.42 0.15
pmos ck_p5 ck_x {clkab vdda} 0.84 0.15
pmos ck_p4 ck_xb {vdda clka} 0.84 0.15
pmos psb2 q {qb sb} 1.68 0.15
pmos psb1 sm {sb vdda} 1.68 0.15
pmos pbm ym {vdda sm} 0.84 0.15
pmos ppm clka {vdda dm} 0.5 0.15
pmos pcm clka {vdda ym} 0.5 0.15
pmos pxm yp {ym vdda} 1 0.3
pmos pxp ym {vdda yp} 1 0.3
pmos pcp clka {yp vdda} 0.5 0.15
pmos ppp clka {dp vdda} 0.5 0.15
pmos pbp yp {sp vdda} 0.84 0.15
pmos psq1 sp {vdda sq} 1.68 0.15
pmos psq2 qb {sq q} 1.68 0.15
pmos dn_p3 dn_xb {vddd dn_x} 0.84 0.15 1 vddd
pmos dn_p2 dn_x {dn_xb vddd} 0.84 0.15 1 vddd
pmos dn_p4 dn_xb {cmp vddd} 1.68 0.15 1 vddd
pmos dn_p5 dn_x {vddd dn_xd} 1.68 0.15 1 vddd

set row(ln) {ck_n1 2.2 ck_n2 ck_n3 0.6 ck_n5 ck_n4 1.0 nsb2 nsb1 nbm 0.6 nxp 1.0 ninp ntail ninn 1.0 nxn 0.6
             nbp nsq1 nsq2 1.0 dn_n3 0.6 dn_n2 0.6 dn_n4 dn_n5}
set row(lp) {ck_p1 2.2 ck_p2 ck_p3 0.6 ck_p5 ck_p4 3.53 psb2 psb1 pbm ppm pcm pxm pxp pcp ppp pbp psq1 psq2
             3.53 dn_p3 0.6 dn_p2 0.6 dn_p4 dn_p5}

# x of each cell in its row, shifted so that the row's axis of symmetry is at x = 0;
# @name starts the next cell at the x of a cell in a row placed before
proc place_row {r {axis ""}} {
    global row dev xat
    set shift 0.0
    foreach pass {relative absolute} {
        set x $shift
        set last ""
        foreach item $row($r) {
            if {[string is double -strict $item]} {
                set x [expr {$x + $item}]
                set last ""
                continue
            }
            if {[string index $item 0] eq "@"} {
                if {$pass eq "absolute"} {
                    set to $xat([string range $item 1 end])
                    if {$to > $x + 0.001} {
                        set x $to
                        set last ""
                    }
                }
                continue
            }
            # abutted cells share their guard ring, whose contacts line up only between cells of one height
            if {$last ne "" && (abs([dict get $dev($last) h] - [dict get $dev($item) h]) > 0.001
                    || [dict get $dev($last) body] ne [dict get $dev($item) body])} {
                set x [expr {$x + 0.5}]
            }
            set xat($item) $x
            set x [expr {$x + [dict get $dev($item) w]}]
            set last $item
        }
        if {$axis eq ""} break
        lassign $axis name side offset
        if {$offset eq ""} { set offset 0.0 }
        set shift [expr {$offset - $xat($name) - ($side eq "right" ? [dict get $dev($name) w] : [dict get $dev($name) w] / 2.0)}]
    }
}
# the loads sit 0.35 um off the axis, so that their gate stubs clear the pair's drain stubs
place_row n1 {nl13 right 0.35}
place_row p1 {pb1 right}
place_row p2 {pzp right -2.0}
place_row n2 {nzp right -2.0}
place_row n3
place_row p3
place_row ln {ntail centre}
place_row lp {pxm right}

# rows from the bottom; channels c lie below row c, and one more above the last
set rows {n1 p1 cap n2 p2 n3 p3}
set capshift -16.1

# terminals: channel, net, x, where it comes from (below or above), and its row and height in the row
set terms {}
proc term {channel net x from r y kind} {
    global terms
    lappend terms [list $channel $net $x $from $r $y $kind]
}
set ri 0
foreach r $rows {
    if {$r ne "cap"} {
        foreach name $row($r) {
            if {![info exists xat($name)]} continue
            set d $dev($name)
            # the gate is reached at the pad nearest the axis of symmetry among the middle ones
            set pads [dict get $d pads]
            set n [llength $pads]
            set pad [lindex $pads [expr {$xat($name) + [dict get $d w] / 2 < 0 ? $n / 2 : ($n - 1) / 2}]]
            term [expr {$ri + 1}] [dict get $d gate] [expr {$xat($name) + [lindex $pad 0]}] below $r [expr {[lindex $pad 1] + 0.16}] m1
            foreach strip [dict get $d sd] net [dict get $d drains] {
                if {$net eq [dict get $d body]} continue
                term $ri $net [expr {$xat($name) + [lindex $strip 0]}] above $r [expr {([lindex $strip 1] + [lindex $strip 2]) / 2}] m1
            }
        }
    }
    incr ri
}

# coupling capacitors: bottom plates down to the preamplifier, top plates up to the latch
set capterms {ccp {-3.2 op lp} ccn {3.2 on ln}}
foreach {name terminal} $capterms {
    lassign $terminal x bottom top
    term 2 $bottom $x above cap 5.55 m2
    term 3 $top $x below cap 16.8 m2
}

# lp, ln and vssd (at both ends) climb to the top channel, where the latch takes them up
proc gapx {left} {
    global xat dev
    expr {$xat($left) + [dict get $dev($left) w] + 0.5}
}
set links [list lp [gapx nxp] ln [expr {-[gapx nxp]}] vssd [expr {$xat(ck_n1) + [dict get $dev(ck_n1) w] + 1.1}] \
    vssd [expr {$xat(dn_n5) + [dict get $dev(dn_n5) w] + 0.6}]]
foreach {net x} $links {
    term 7 $net $x above top 0 riser
}

# extent of the drawn rows
set xmin [expr {$capshift - 0.2}]
set xmax [expr {$capshift + 33.9}]
foreach r $rows {
    if {$r eq "cap"} continue
    foreach name $row($r) {
        if {![info exists xat($name)]} continue
        set xmin [expr {min($xmin, $xat($name))}]
        set xmax [expr {max($xmax, $xat($name) + [dict get $dev($name) w])}]
    }
}

# places where a met2 riser can cross a row: the shared guard rings between cells, points in the gaps,
# and beyond the ends; under the caps only beyond the ends
proc places {r} {
    global row xat dev capshift
    if {$r eq "cap"} {
        set x1 [expr {max(0.2 - $capshift, $capshift + 33.9)}]
        set x0 [expr {-$x1}]
        set edges {}
    } else {
        set cells {}
        foreach name $row($r) {
            if {![info exists xat($name)]} continue
            lappend cells [list $xat($name) [expr {$xat($name) + [dict get $dev($name) w]}]]
        }
        set cells [lsort -real -index 0 $cells]
        set x0 [lindex $cells 0 0]
        set x1 [lindex $cells end 1]
        set edges $x0
        foreach left [lrange $cells 0 end-1] right [lrange $cells 1 end] {
            set a [lindex $left 1]
            set b [lindex $right 0]
            for {set x $a} {$x < $b - 0.05} {set x [expr {$x + 0.7}]} { lappend edges $x }
            lappend edges $b
        }
        lappend edges $x1
    }
    set out $edges
    for {set k 1} {$k <= 30} {incr k} {
        lappend out [expr {$x0 - 0.7 * $k}] [expr {$x1 + 0.7 * $k}]
    }
    # a grid about the axis outside the row, so that a pair can rise past a row that sits off the axis
    for {set k -60} {$k <= 60} {incr k} {
        set x [expr {0.7 * $k}]
        if {$x < $x0 - 0.65 || $x > $x1 + 0.65} { lappend out $x }
    }
    return $out
}

# a net in more than one channel rises through each row between them at the free place nearest its terminals
set channels {}
foreach t $terms {
    lassign $t c net x
    dict lappend channels $net $c
    dict lappend netx $net $x
}
set risers {}
foreach r $rows { set taken($r) {} }

# the two halves of the comparator: each pair is drawn mirrored about x = 0, and the nets
# that reach both halves run out symmetric, so that neither half sees more coupling
set pairs {lp ln}
set centred {vlcm aza azab}
proc partner {net} {
    global pairs
    set i [lsearch -exact $pairs $net]
    if {$i < 0} { return "" }
    return [lindex $pairs [expr {$i ^ 1}]]
}

# cost of a riser of net through row c at x, or "" where the place is taken
proc riser_cost {net c x target} {
    global taken rows terms
    set r [lindex $rows $c]
    foreach u $taken($r) { if {abs($u - $x) < 0.65} { return "" } }
    # a place where the riser would meet another net's stub from the far side costs more,
    # and so does one that runs beside a net of the comparator's two halves
    global pairs
    set d [expr {abs($x - $target)}]
    foreach t $terms {
        lassign $t tc tn tx td
        if {$tn eq $net || ($tc != $c && $tc != $c + 1)} continue
        if {abs($tx - $x) < 0.5
                && (($tc == $c && $td eq "below") || ($tc == $c + 1 && $td eq "above"))} {
            set d [expr {$d + 10.0}]
        }
        if {$tn in $pairs && $net ni $pairs && abs($tx - $x) < 1.2} {
            set d [expr {$d + 5.0}]
        }
    }
    return $d
}
proc add_riser {net c x} {
    global taken rows risers
    set r [lindex $rows $c]
    lappend taken($r) $x
    lappend risers [list $net $c $x]
    term $c $net $x above $r 0 riser
    term [expr {$c + 1}] $net $x below $r 0 riser
}
proc target {net c} {
    global terms netx
    set xs {}
    foreach t $terms {
        lassign $t tc tn tx
        if {$tn eq $net && ($tc == $c || $tc == $c + 1) && [lindex $t 6] ne "riser"} { lappend xs $tx }
    }
    if {![llength $xs]} { set xs [dict get $netx $net] }
    expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}
}

dict for {net cs} $channels {
    if {$net in {vssa vdda}} continue
    set cs [lsort -integer -unique $cs]
    if {[llength $cs] < 2} continue
    set other [partner $net]
    if {$other ne "" && [lsearch -exact $pairs $net] % 2} continue
    for {set c [lindex $cs 0]} {$c < [lindex $cs end]} {incr c} {
        set r [lindex $rows $c]
        set best ""
        set cost ""
        set t [expr {$net in $centred ? 0.0 : [target $net $c]}]
        foreach x [places $r] {
            set d [riser_cost $net $c $x $t]
            if {$d eq ""} continue
            if {$other ne ""} {
                if {abs(2 * $x) < 0.65} continue
                set mirrored 0
            foreach y [places $r] { if {abs($y + $x) < 0.01} { set mirrored 1; break } }
            if {!$mirrored} continue
            set e [riser_cost $other $c [expr {-$x}] [expr {-$t}]]
                if {$e eq ""} continue
                set d [expr {$d + $e}]
            }
            if {$cost eq "" || $d < $cost} {
                set cost $d
                set best $x
            }
        }
        if {$best eq ""} { error "cmp_core: no place for $net to rise through [lindex $rows $c]" }
        add_riser $net $c $best
        if {$other ne ""} { add_riser $other $c [expr {-$best}] }
    }
}

# supplies: met2 spines left of everything, joined to every rail of their body
foreach r $rows {
    foreach x $taken($r) { set xmin [expr {min($xmin, $x)}] }
}
dict set spinex vssa [expr {$xmin - 1.5}]
dict set spinex vdda [expr {$xmin - 2.2}]

# true where a stub of net a from below meets, at the same x, a stub of net b from above:
# b's track must then be higher than a's
proc crosses {c a b} {
    global terms
    foreach t1 $terms {
        lassign $t1 c1 n1 x1 d1
        if {$c1 != $c || $n1 ne $a || $d1 ne "below"} continue
        foreach t2 $terms {
            lassign $t2 c2 n2 x2 d2
            if {$c2 == $c && $n2 eq $b && $d2 eq "above" && abs($x1 - $x2) < 0.5} { return 1 }
        }
    }
    return 0
}

# tracks: nets reached only from below lie lowest, then those reached from both sides,
# then those reached only from above; in each group the left-edge order shares tracks
set nchan [expr {[llength $rows] + 1}]
for {set c 0} {$c < $nchan} {incr c} {
    set span [dict create]
    set from [dict create]
    foreach t $terms {
        lassign $t tc net x dir
        if {$tc != $c} continue
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
        dict lappend from $net $dir
    }
    set group [dict create]
    dict for {net dirs} $from {
        set dirs [lsort -unique $dirs]
        dict set group $net [expr {[llength $dirs] > 1 ? "both" : [lindex $dirs 0]}]
    }
    dict for {net g} $group {
        set other [partner $net]
        if {$other ne "" && [dict exists $group $other] && [dict get $group $other] ne $g} {
            dict set group $net both
            dict set group $other both
        }
    }
    set used 0
    foreach g {below both above} {
        # units: a net, or both nets of a pair, which take adjacent tracks between two empty ones
        set units {}
        set items [dict create]
        dict for {net sp} $span {
            if {[dict get $group $net] ne $g} continue
            lassign $sp a b
            if {[dict exists $spinex $net]} {
                set sx [dict get $spinex $net]
                set a [expr {min($a, $sx)}]
                set b [expr {max($b, $sx)}]
            }
            if {$net in $centred} {
                set m [expr {max(abs($a), abs($b))}]
                set a [expr {-$m}]
                set b $m
            }
            dict set items $net [list [expr {$a - 0.5}] [expr {$b + 0.5}]]
            set other [partner $net]
            if {$other eq ""} {
                lappend units [list $net]
            } elseif {[dict exists $span $other] && [dict get $group $other] eq $g} {
                if {[lsearch -exact $pairs $net] % 2 == 0} { lappend units [list $net $other] }
            } else {
                lappend units [list $net]
            }
        }
        set singles {}
        set order {}
        if {$g eq "both"} {
            # ordered so that no stub from below passes a stub from above that ends lower
            set left [lsort -index 0 $units]
            while {[llength $left]} {
                set picked -1
                for {set i 0} {$i < [llength $left]} {incr i} {
                    set unit [lindex $left $i]
                    set free 1
                    foreach other $left {
                        if {$other eq $unit} continue
                        foreach n $other {
                            foreach m $unit { if {[crosses $c $n $m]} { set free 0 } }
                        }
                    }
                    if {$free} { set picked $i; break }
                }
                if {$picked < 0} {
                    set why {}
                    foreach u1 $left { foreach u2 $left { foreach n $u1 { foreach m $u2 {
                        if {$n ne $m && [crosses $c $n $m]} { lappend why "$n<$m" }
                    } } } }
                    foreach t $terms { if {[lindex $t 0] == $c && [lindex $t 1] in [concat {*}$left]} { puts stderr "  $t" } }
                    error "cmp_core: no track order in channel $c for $left: $why"
                }
                lappend order [lindex $left $picked]
                set left [lreplace $left $picked $picked]
            }
        } else {
            foreach unit $units {
                if {[llength $unit] == 2} { lappend order $unit } else { lappend singles [lindex $unit 0] }
            }
        }
        foreach unit $order {
            if {[llength $unit] == 2} {
                lassign $unit n1 n2
                if {[crosses $c $n1 $n2] && [crosses $c $n2 $n1]} { error "cmp_core: the pair $unit crosses itself in channel $c" }
                if {[crosses $c $n2 $n1]} { set unit [list $n2 $n1] }
                incr used 2
            }
            foreach net $unit {
                lassign [dict get $items $net] a b
                dict set track $c $net $used
                dict set trackspan $c $net [list [expr {$a + 0.5}] [expr {$b - 0.5}]]
                incr used [llength $unit]
            }
            if {[llength $unit] == 2} { incr used }
        }
        set ends {}
        foreach net [lsort -command {apply {{x y} {
                upvar items items
                expr {[lindex [dict get $items $x] 0] < [lindex [dict get $items $y] 0] ? -1 : 1}
            }}} $singles] {
            lassign [dict get $items $net] a b
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] > $a} { incr k }
            if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
            dict set track $c $net [expr {$used + $k}]
            dict set trackspan $c $net [list [expr {$a + 0.5}] [expr {$b - 0.5}]]
        }
        incr used [llength $ends]
    }
    # landings of two nets that meet from opposite sides at one x must not sit on neighbouring tracks,
    # whose via pads would touch: the upper net and all above it move up one track
    set moved 1
    while {$moved} {
        set moved 0
        dict for {a ka} [dict get $track $c] {
            dict for {b kb} [dict get $track $c] {
                if {$kb != $ka + 1 || !([crosses $c $a $b] || [crosses $c $b $a])} continue
                dict for {n k} [dict get $track $c] {
                    if {$k >= $kb} { dict set track $c $n [expr {$k + 1}] }
                }
                incr used
                set moved 1
                break
            }
            if {$moved} break
        }
    }
    set ntracks($c) $used
}

# a stub from below must not pass a stub from above that ends lower, at the same x
foreach t1 $terms {
    lassign $t1 c1 n1 x1 d1
    if {$d1 ne "below"} continue
    foreach t2 $terms {
        lassign $t2 c2 n2 x2 d2
        if {$d2 ne "above" || $c2 != $c1 || $n2 eq $n1 || abs($x1 - $x2) > 0.5} continue
        if {[dict get $track $c1 $n2] <= [dict get $track $c1 $n1]} {
            puts stderr "cmp_core: stubs of $n1 and $n2 cross in channel $c1 at x [format %.2f $x1]"
        }
    }
}

# rows and channels from the bottom up
# tracks alternate between met1 and met3, 0.35 um apart; a pair shares one layer, with an empty track between
set y 0.0
for {set c 0} {$c < $nchan} {incr c} {
    set chan($c) $y
    set height [expr {$ntracks($c) ? 2.0 + 0.35 * ($ntracks($c) - 1) : 2.4}]
    set y [expr {$y + $height}]
    if {$c == [llength $rows]} break
    set r [lindex $rows $c]
    set rowy($r) $y
    if {$r eq "cap"} {
        set rowh($r) 21.2
    } else {
        set rowh($r) 0.0
        foreach name $row($r) {
            if {[info exists xat($name)]} { set rowh($r) [expr {max($rowh($r), [dict get $dev($name) h])}] }
        }
    }
    set y [expr {$y + $rowh($r)}]
}
set rowy(top) $y
proc tracky {c net} {
    global chan track
    expr {$chan($c) + 1.0 + 0.35 * [dict get $track $c $net]}
}
proc tracklayer {c net} {
    global track
    expr {[dict get $track $c $net] % 2 ? "metal3" : "metal1"}
}
proc landing {layer x y} {
    if {$layer eq "metal3"} { via2 $x $y } else { via1 $x $y }
}

# devices
foreach r $rows {
    if {$r eq "cap"} continue
    foreach name $row($r) {
        if {![info exists xat($name)]} continue
        set d $dev($name)
        select cell $name
        move to [um [expr {$xat($name) + [dict get $d rx]}]] [um [expr {$rowy($r) + [dict get $d ry]}]]
    }
}
select clear

# neighbouring cells on one body share a rail and a well: groups of {body x0 x1 height}
proc extend_group {groups body x0 x1 h} {
    if {[llength $groups] && [lindex $groups end 0] eq $body} {
        lset groups end 2 $x1
        lset groups end 3 [expr {max([lindex $groups end 3], $h)}]
    } else {
        lappend groups [list $body $x0 $x1 $h]
    }
    return $groups
}

# body rails on the bottom guard rings, run out to the supply's spine; sources on the body drop to them
foreach r $rows {
    if {$r eq "cap"} continue
    set y0 $rowy($r)
    set groups {}
    foreach name $row($r) {
        if {![info exists xat($name)]} continue
        set d $dev($name)
        set body [dict get $d body]
        set x0 $xat($name)
        set x1 [expr {$x0 + [dict get $d w]}]
        set groups [extend_group $groups $body $x0 $x1 [dict get $d h]]
        foreach strip [dict get $d sd] net [dict get $d drains] {
            if {$net ne $body} continue
            lassign $strip sx sy0 sy1 cx0 cx1
            rect metal1 [expr {$x0 + $cx0 - 0.03}] [expr {$y0 + 0.1}] [expr {$x0 + $cx1 + 0.03}] [expr {$y0 + $sy0 + 0.01}]
        }
        set pads [dict get $d pads]
        if {[llength $pads] > 1} {
            rect metal1 [expr {$x0 + [lindex $pads 0 3]}] [expr {$y0 + [lindex $pads 0 1]}] \
                [expr {$x0 + [lindex $pads end 4]}] [expr {$y0 + [lindex $pads 0 2]}]
        }
    }
    foreach g $groups {
        lassign $g body x0 x1 h
        # one well over the group, so that gaps between its cells hold no well spacing
        if {$r in {p1 p2 p3}} { rect nwell [expr {$x0 - 0.4}] [expr {$y0 - 0.4}] [expr {$x1 + 0.4}] [expr {$y0 + $h + 0.4}] }
        if {[dict exists $spinex $body]} {
            set sx [dict get $spinex $body]
            set x0 [expr {min($x0, $sx - 0.16)}]
            set x1 [expr {max($x1, $sx + 0.16)}]
            rect metal1 [expr {$sx - 0.16}] [expr {$y0 - 0.16}] [expr {$sx + 0.16}] [expr {$y0 + 0.16}]
            via1 $sx $y0
            dict lappend spiney $body $y0
        } else {
            dict set railat $body [list [expr {($x0 + $x1) / 2}] $y0]
        }
        rect metal1 $x0 [expr {$y0 - 0.115}] $x1 [expr {$y0 + 0.115}]
    }
}

# stubs from each terminal to its net's track; vias of one net closer than their own spacing merge into one
foreach t $terms {
    lassign $t c net x dir r yrel kind
    set ty [tracky $c $net]
    set y [expr {$rowy($r) + $yrel}]
    if {$kind eq "m1"} { via1 $x $y }
    if {$kind ne "riser"} { rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ty }
    landing [tracklayer $c $net] $x $ty
    dict lappend landing [list $c $net] $x
}
dict for {key xs} $landing {
    set ty [tracky {*}$key]
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        # the track's pads are joined where they would leave a notch, the cuts only where they would crowd
        if {$b - $a >= 0.8} continue
        if {[tracklayer {*}$key] eq "metal3"} {
            rect metal3 [expr {$a - 0.165}] [expr {$ty - 0.165}] [expr {$b + 0.165}] [expr {$ty + 0.165}]
        } else {
            rect metal1 [expr {$a - 0.13}] [expr {$ty - 0.16}] [expr {$b + 0.13}] [expr {$ty + 0.16}]
        }
        if {$b - $a >= 0.45} continue
        rect metal2 [expr {$a - 0.14}] [expr {$ty - 0.185}] [expr {$b + 0.14}] [expr {$ty + 0.185}]
        if {[tracklayer {*}$key] eq "metal3"} {
            rect via2 [expr {$a - 0.14}] [expr {$ty - 0.14}] [expr {$b + 0.14}] [expr {$ty + 0.14}]
        } else {
            rect via1 [expr {$a - 0.13}] [expr {$ty - 0.13}] [expr {$b + 0.13}] [expr {$ty + 0.13}]
        }
    }
}

foreach riser $risers {
    lassign $riser net c x
    rect metal2 [expr {$x - 0.15}] [tracky $c $net] [expr {$x + 0.15}] [tracky [expr {$c + 1}] $net]
}

# tracks, and spines joining a net's tracks
dict for {c nets} $trackspan {
    dict for {net s} $nets {
        lassign $s a b
        set ty [tracky $c $net]
        if {[dict exists $spinex $net]} {
            set sx [dict get $spinex $net]
            set a [expr {min($a, $sx)}]
            set b [expr {max($b, $sx)}]
            landing [tracklayer $c $net] $sx $ty
            dict lappend spiney $net $ty
        }
        if {[tracklayer $c $net] eq "metal3"} {
            rect metal3 [expr {$a - 0.165}] [expr {$ty - 0.15}] [expr {$b + 0.165}] [expr {$ty + 0.15}]
        } else {
            rect metal1 [expr {$a - 0.13}] [expr {$ty - 0.115}] [expr {$b + 0.13}] [expr {$ty + 0.115}]
        }
    }
}

# latch rows above the top channel: nmos bottom-aligned, pmos upside down and top-aligned,
# one channel between them
proc rowmax {r key} {
    global row dev
    set m 0.0
    foreach name $row($r) {
        if {[info exists dev($name)]} { set m [expr {max($m, [dict get $dev($name) $key])}] }
    }
    return $m
}
set rowy(ln) [expr {$rowy(top) + 0.3}]
set bchan [expr {$rowy(ln) + [rowmax ln h]}]
set btracks 14
set ytop [expr {$bchan + 2.0 + 0.35 * ($btracks - 1) + [rowmax lp h]}]

foreach name $row(ln) {
    if {![info exists dev($name)]} continue
    set d $dev($name)
    select cell $name
    move to [um [expr {$xat($name) + [dict get $d rx]}]] [um [expr {$rowy(ln) + [dict get $d ry]}]]
}
foreach name $row(lp) {
    if {![info exists dev($name)]} continue
    set d $dev($name)
    select cell $name
    upsidedown
    move to [um [expr {$xat($name) + [dict get $d rx]}]] [um [expr {$ytop - [dict get $d h] - [dict get $d rt]}]]
}
select clear

# pins of the latch rows: net, x of the vertical into the channel, and its drawing
# a two-strip cell takes each strip out to its own edge, clear of the gate's via in the middle
set lpins {}
foreach r {ln lp} {
    foreach name $row($r) {
        if {![info exists dev($name)]} continue
        set d $dev($name)
        set x0 $xat($name)
        set pads [dict get $d pads]
        set n [llength $pads]
        set pad [lindex $pads [expr {$x0 + [dict get $d w] / 2 < 0 ? $n / 2 : ($n - 1) / 2}]]
        set px [expr {$x0 + [lindex $pad 0]}]
        if {$r eq "ln"} {
            set py [expr {$rowy(ln) + [lindex $pad 1] + 0.16}]
        } else {
            set py [expr {$ytop - [lindex $pad 1] - 0.16}]
        }
        lappend lpins [list [dict get $d gate] $px $px $py $r]
        set strips [dict get $d sd]
        set k 0
        foreach strip $strips net [dict get $d drains] {
            set sx [expr {$x0 + [lindex $strip 0]}]
            # the via sits at the strip's end nearest the channel, which keeps the stubs off the fingers
            set end [expr {[lindex $strip 2] - 0.22}]
            set sy [expr {$r eq "ln" ? $rowy(ln) + $end : $ytop - $end}]
            if {$net ne [dict get $d body]} {
                if {[llength $strips] == 2} {
                    set vx [expr {$k == 0 ? $x0 : $x0 + [dict get $d w]}]
                } else {
                    set vx $sx
                }
                lappend lpins [list $net $sx $vx $sy $r]
            }
            incr k
        }
    }
}
foreach {net x} $links {
    if {$net ne "vssd"} { lappend lpins [list $net $x $x [tracky 7 $net] link] }
}

# tracks of the latch channel, counted from the nmos row up
# ym, clka and yp lie on met1 two tracks apart, each pair has one track or mirrored spans,
# and a net with one column has no track
set btrack {
    lp 0  ln 0  clkc 0  ck_inb 1  tl 2  ck_x 2  sm 2  sp 2  ck_xb 3  dm 4  dp 4  vssd 4
    qb 5  ym 6  dn_xb 7  clka 8  yp 10  q 11  dn_x 13
}
# clka's track runs as far right as left, so that it couples into ym and yp alike
set bspan {clka {-14.66 14.66}}
proc btracky {net} {
    global bchan btrack
    expr {$bchan + 1.0 + 0.35 * [dict get $btrack $net]}
}
proc btracklayer {net} {
    global btrack
    expr {[dict get $btrack $net] % 2 ? "metal3" : "metal1"}
}

# a net whose pins all lie in one row is joined by its jogs inside the row
proc onerow {net} {
    global lpins
    set rows {}
    foreach p $lpins { if {[lindex $p 0] eq $net} { lappend rows [lindex $p 4] } }
    expr {[llength [lsort -unique $rows]] == 1}
}

# stubs closer than a via's width must reach tracks two apart, and the one from above the higher
foreach p1 $lpins {
    lassign $p1 n1 - x1 - r1
    foreach p2 $lpins {
        lassign $p2 n2 - x2 - r2
        if {$n1 eq $n2 || abs($x1 - $x2) >= 0.42} continue
        if {![dict exists $btrack $n1] || ![dict exists $btrack $n2]} {
            if {[onerow $n1] || [onerow $n2]} continue
            puts stderr "cmp_core: $n1 and $n2 meet at x [format %.2f $x1] on a single column"
            continue
        }
        set k1 [dict get $btrack $n1]
        set k2 [dict get $btrack $n2]
        if {($r1 eq "lp") != ($r2 eq "lp")} {
            if {$r1 ne "lp" && $k2 < $k1 + 2} { puts stderr "cmp_core: $n2 from above must lie two tracks over $n1 at x [format %.2f $x1]" }
        } elseif {abs($k1 - $k2) < 2} {
            puts stderr "cmp_core: $n1 and $n2 need tracks two apart at x [format %.2f $x1]"
        }
    }
}

# stubs from each pin to its track: via on the strip or gate, a jog to the cell edge, then met2
set columns [dict create]
foreach p $lpins {
    lassign $p net sx vx sy r
    dict lappend columns $net $vx
}
foreach p $lpins {
    lassign $p net sx vx sy r
    if {$r ne "link"} {
        via1 $sx $sy
        if {abs($vx - $sx) > 0.001} { rect metal2 $sx [expr {$sy - 0.1}] $vx [expr {$sy + 0.1}] }
    }
    set xs [lsort -unique -real [dict get $columns $net]]
    if {![dict exists $btrack $net]} {
        # one column: the pins of both rows meet on one vertical
        if {[onerow $net]} continue
        set ys {}
        foreach q $lpins { if {[lindex $q 0] eq $net} { lappend ys [lindex $q 3] } }
        rect metal2 [expr {$vx - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$vx + 0.1}] [tcl::mathfunc::max {*}$ys]
        continue
    }
    set ty [btracky $net]
    rect metal2 [expr {$vx - 0.1}] [expr {min($sy, $ty)}] [expr {$vx + 0.1}] [expr {max($sy, $ty)}]
}
foreach {net x} $links {
    if {$net eq "vssd"} { dict lappend columns vssd $x }
}
set segments {}
dict for {net xs} $columns {
    if {![dict exists $btrack $net]} continue
    set xs [lsort -unique -real $xs]
    if {$net eq "vssd"} {
        # vssd joins its two ends through the top channel, not across the latch
        set cut [lsearch -exact -real $xs [lindex $links 5]]
        lappend segments [list $net [lrange $xs 0 $cut]] [list $net [lrange $xs [expr {$cut + 1}] end]]
    } else {
        lappend segments [list $net $xs]
    }
}
foreach segment $segments {
    lassign $segment net xs
    set ty [btracky $net]
    set layer [btracklayer $net]
    foreach x $xs { landing $layer $x $ty }
    # pads of one net closer than their spacing are filled between
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a >= 0.8} continue
        if {$layer eq "metal3"} {
            rect metal2 [expr {$a - 0.14}] [expr {$ty - 0.185}] [expr {$b + 0.14}] [expr {$ty + 0.185}]
        } else {
            rect metal2 [expr {$a - 0.13}] [expr {$ty - 0.16}] [expr {$b + 0.13}] [expr {$ty + 0.16}]
            rect metal1 [expr {$a - 0.13}] [expr {$ty - 0.16}] [expr {$b + 0.13}] [expr {$ty + 0.16}]
        }
    }
    set a [lindex $xs 0]
    set b [lindex $xs end]
    if {[dict exists $bspan $net]} { lassign [dict get $bspan $net] a b }
    if {$layer eq "metal3"} {
        rect metal3 [expr {$a - 0.165}] [expr {$ty - 0.165}] [expr {$b + 0.165}] [expr {$ty + 0.165}]
    } else {
        rect metal1 [expr {$a - 0.13}] [expr {$ty - 0.115}] [expr {$b + 0.13}] [expr {$ty + 0.115}]
    }
}

# vssd rises from the top channel beside both ends of the row
foreach {net x} $links {
    if {$net ne "vssd"} continue
    rect metal2 [expr {$x - 0.15}] [tracky 7 vssd] [expr {$x + 0.15}] [btracky vssd]
}

# nmos row: rails as in the rows below
set y0 $rowy(ln)
set x0 $xat([lindex $row(ln) 0])
set last [lindex $row(ln) end]
set x1 [expr {$xat($last) + [dict get $dev($last) w]}]
foreach name $row(ln) {
    if {![info exists dev($name)]} continue
    set d $dev($name)
    foreach strip [dict get $d sd] net [dict get $d drains] {
        if {$net ne "vssa"} continue
        lassign $strip sx sy0 sy1 cx0 cx1
        rect metal1 [expr {$xat($name) + $cx0 - 0.03}] [expr {$y0 + 0.1}] [expr {$xat($name) + $cx1 + 0.03}] [expr {$y0 + $sy0 + 0.01}]
    }
    set pads [dict get $d pads]
    if {[llength $pads] > 1} {
        rect metal1 [expr {$xat($name) + [lindex $pads 0 3]}] [expr {$y0 + [lindex $pads 0 1]}] \
            [expr {$xat($name) + [lindex $pads end 4]}] [expr {$y0 + [lindex $pads 0 2]}]
    }
}
set sx [dict get $spinex vssa]
rect metal1 [expr {$sx - 0.16}] [expr {$y0 - 0.115}] $x1 [expr {$y0 + 0.115}]
via1 $sx $y0
dict lappend spiney vssa $y0

# pmos row upside down: rails on the top rings, a well for each supply
set groups {}
set vdddgroups {}
foreach name $row(lp) {
    if {![info exists dev($name)]} continue
    set d $dev($name)
    set body [dict get $d body]
    set x0 $xat($name)
    set x1 [expr {$x0 + [dict get $d w]}]
    set groups [extend_group $groups $body $x0 $x1 [dict get $d h]]
    foreach strip [dict get $d sd] net [dict get $d drains] {
        if {$net ne $body} continue
        lassign $strip sx sy0 sy1 cx0 cx1
        rect metal1 [expr {$x0 + $cx0 - 0.03}] [expr {$ytop - $sy0 - 0.01}] [expr {$x0 + $cx1 + 0.03}] [expr {$ytop - 0.1}]
    }
}
foreach g $groups {
    lassign $g body x0 x1 h
    rect nwell [expr {$x0 - 0.4}] [expr {$ytop - $h - 0.4}] [expr {$x1 + 0.4}] [expr {$ytop + 0.4}]
    rect metal1 $x0 [expr {$ytop - 0.115}] $x1 [expr {$ytop + 0.115}]
    if {$body eq "vdda"} {
        # the vddd well at the left end is passed above
        set sx [dict get $spinex vdda]
        set vy [expr {$ytop + 1.0}]
        rect metal1 [expr {$x0 + 0.2}] $ytop [expr {$x0 + 0.43}] $vy
        rect metal1 [expr {$sx - 0.16}] [expr {$vy - 0.115}] [expr {$x0 + 0.43}] [expr {$vy + 0.115}]
        via1 $sx $vy
        dict lappend spiney vdda $vy
    } else {
        lappend vdddgroups [list $x0 $x1]
    }
}

# vddd down both sides to the rail of the top row below
lassign [dict get $railat vddd] rx ry
lassign [lindex $vdddgroups 0] a b
set x [expr {$a - 1.2}]
rect metal1 [expr {$x - 0.13}] [expr {$ytop - 0.115}] [expr {$a + 0.1}] [expr {$ytop + 0.115}]
via1 $x $ytop
rect metal2 [expr {$x - 0.15}] $ry [expr {$x + 0.15}] $ytop
via1 $x $ry
rect metal1 [expr {$x - 0.13}] [expr {$ry - 0.115}] $rx [expr {$ry + 0.115}]
lassign [lindex $vdddgroups end] a b
set x [expr {max($b, [lindex $links end]) + 1.2}]
rect metal1 [expr {$b - 0.1}] [expr {$ytop - 0.115}] [expr {$x + 0.13}] [expr {$ytop + 0.115}]
via1 $x $ytop
rect metal2 [expr {$x - 0.15}] $ry [expr {$x + 0.15}] $ytop
via1 $x $ry
rect metal1 $rx [expr {$ry - 0.115}] [expr {$x + 0.13}] [expr {$ry + 0.115}]

# coupling capacitors side by side in a ring of dummies; every dummy has its plates shorted
# and the ring is tied to vssa, so the two working caps see the same edges
set cx $capshift
set cy $rowy(cap)
proc cap {name w l x y} {
    global cx cy
    box [um [expr {$cx + $x - 0.2}]] [um [expr {$cy + $y - 0.2}]] [um [expr {$cx + $x - 0.2}]] [um [expr {$cy + $y - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}
proc capm4 {x0 y0 x1 y1} {
    global cx cy
    rect metal4 [expr {$cx + $x0}] [expr {$cy + $y0}] [expr {$cx + $x1}] [expr {$cy + $y1}]
}
cap ccp 9 9 5.4 6.1
cap ccn 9 9 17.8 6.1
set i 0
foreach {w l x y} {2 2 0 0.7  9 2 5.4 0.7  9 2 17.8 0.7  2 2 30.2 0.7
                   2 9 0 6.1  2 9 30.2 6.1
                   2 2 0 18.5  9 2 5.4 18.5  9 2 17.8 18.5  2 2 30.2 18.5} {
    cap cdummy[incr i] $w $l $x $y
}
capm4 0.5 1.2 33.7 2.2
capm4 0.5 19.0 33.7 20.0
capm4 0.5 1.2 1.5 20.0
capm4 30.7 1.2 31.7 20.0
capm4 1.5 10.1 3.5 11.1
capm4 31.7 10.1 33.7 11.1
set sx [dict get $spinex vssa]
rect metal3 $sx [expr {$cy + 1.2}] [expr {$cx + 0.2}] [expr {$cy + 2.2}]
via2 $sx [expr {$cy + 1.7}]
dict lappend spiney vssa [expr {$cy + 1.7}]

# leads: the bottom plate by a met3 tab, the top plate by met4 to a via stack midway to the dummies,
# which keeps the kit's 1.2 um between a bottom plate and other met3
foreach {name terminal} $capterms {
    set x [expr {[lindex $terminal 0] - $cx}]
    rect metal3 [expr {$cx + $x - 0.25}] [expr {$cy + 5.3}] [expr {$cx + $x + 0.25}] [expr {$cy + 6.1}]
    via2 [expr {$cx + $x}] [expr {$cy + 5.55}]
    capm4 [expr {$x - 0.2}] 14.6 [expr {$x + 0.2}] 17.0
    rect metal3 [expr {$cx + $x - 0.25}] [expr {$cy + 16.55}] [expr {$cx + $x + 0.25}] [expr {$cy + 17.05}]
    via3 [expr {$cx + $x}] [expr {$cy + 16.8}]
    via2 [expr {$cx + $x}] [expr {$cy + 16.8}]
}

dict for {net ys} $spiney {
    set sx [dict get $spinex $net]
    rect metal2 [expr {$sx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$sx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ports and the probed inner nets, labelled on metal in this cell
proc pin {net} {
    global spinex spiney trackspan railat
    if {[dict exists $spinex $net]} {
        set x [dict get $spinex $net]
        set ys [dict get $spiney $net]
        set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2}]
        set layer metal2
    } elseif {[dict exists $railat $net]} {
        lassign [dict get $railat $net] x y
        set layer metal1
    } else {
        dict for {c nets} $trackspan {
            if {[dict exists $nets $net]} {
                lassign [dict get $nets $net] a b
                set x [expr {($a + $b) / 2}]
                set y [tracky $c $net]
                set layer [tracklayer $c $net]
                break
            }
        }
    }
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
}
foreach net {vdda vssa vddd vssd inp inn ib_pre vlcm az pd pda op on lp ln} {
    pin $net
}
set x [lindex [dict get $columns clkc] 0]
box [um $x] [um [btracky clkc]] [um $x] [um [btracky clkc]]
label clkc c [btracklayer clkc]
set x [lindex [dict get $columns cmp] 0]
box [um $x] [um [expr {$bchan + 1.0}]] [um $x] [um [expr {$bchan + 1.0}]]
label cmp c metal2

select top cell
lassign [box values] x0 y0 x1 y1
puts "cmp_core: [format %.2f [expr {($x1 - $x0) / 200.0}]] x [format %.2f [expr {($y1 - $y0) / 200.0}]] um"
writeall force
gds write cmp_core.gds
quit -noprompt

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

# clear switches at both ends of the row, mirrored, svt kept 1 um from the lvt loads
nmos ncl1 ypc {on midm} 1 0.15
nmos ncl2 smc {midm op} 1 0.15
nmos ncl3 spc {on midp} 1 0.15
nmos ncl4 ymc {midp op} 1 0.15
set row(n1) {ncl1 ncl2 1.0}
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
        5 { nlvt nl$i op {on vssa} 0.42 0.5 }
        6 { nlvt nl$i on {vssa op} 0.42 0.5 }
    }
    lappend row(n1) nl$i
}
nlvt ndr vssa {vssa vssa} 0.42 0.5
nmos npd pda {pdb vssa} 0.42 0.15
lappend row(n1) ndr 1.0 ncl3 ncl4 3.0 npd

# input pair in common centroid, dummies at both ends
plvt pdl vdda {vdda vdda} 10 1.5
plvt pa1 inp {tail on tail} 10 1.5 2
plvt pb1 inn {tail op tail} 10 1.5 2
plvt pb2 inn {tail op tail} 10 1.5 2
plvt pa2 inp {tail on tail} 10 1.5 2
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
nmos ntail clka {tl vssa} 4 0.15
nmos ninn ln {dp tl dp tl dp} 4 0.5 4
nmos nxn ym {dp yp} 1 0.3
nmos nbp yp {sp vssa} 0.84 0.15
nmos nsq1 sp {vssa q} 0.84 0.15
nmos nsq2 qb {q vssa} 0.84 0.15
nmos dn_n3 qb {vssd dn_x} 2 0.15
nmos dn_n2 q {dn_xb vssd} 2 0.15
nmos dn_n4 dn_xb {cmp vssd} 0.84 0.15
nmos dn_n5 dn_x {vssd dn_xd} 0.84 0.15
nmos cl_n1 ymc {smc vssa} 0.42 0.15
nmos cl_n2 sm {vssa ymc} 0.42 0.15
nmos cl_n3 sp {ypc vssa} 0.42 0.15
nmos cl_n4 ypc {vssa spc} 0.42 0.15

pmos ck_p1 clkc {ck_inb vddd} 0.42 0.15 1 vddd
pmos ck_p2 ck_x {ck_xb vdda} 0.42 0.15
pmos ck_p3 ck_xb {vdda ck_x} 0.42 0.15
pmos ck_p5 ck_x {clkab vdda} 0.84 0.15
pmos ck_p4 ck_xb {vdda clka} 0.84 0.15
pmos psb2 q {qb sb} 1.68 0.15
pmos psb1 sm {sb vdda} 1.68 0.15
pmos pbm ym {vdda sm} 1.68 0.15
pmos ppm clka {vdda dm} 0.5 0.15
pmos pcm clka {vdda ym} 0.5 0.15
pmos pxm yp {ym vdda} 1 0.3
pmos pxp ym {vdda yp} 1 0.3
pmos pcp clka {yp vdda} 0.5 0.15
pmos ppp clka {dp vdda} 0.5 0.15
pmos pbp yp {sp vdda} 1.68 0.15
pmos psq1 sp {vdda sq} 1.68 0.15
pmos psq2 qb {sq q} 1.68 0.15
pmos dn_p3 dn_xb {vddd dn_x} 1.26 0.15 1 vddd
pmos dn_p2 dn_x {dn_xb vddd} 1.26 0.15 1 vddd
pmos dn_p4 dn_xb {cmp vddd} 1.68 0.15 1 vddd
pmos dn_p5 dn_x {vddd dn_xd} 1.68 0.15 1 vddd
pmos cl_p1 ymc {smc vdda} 0.42 0.15
pmos cl_p2 sm {vdda ymc} 0.42 0.15
pmos cl_p3 sp {ypc vdda} 0.42 0.15
pmos cl_p4 ypc {vdda spc} 0.42 0.15

set row(ln) {ck_n1 2.2 ck_n2 ck_n3 0.6 ck_n5 ck_n4 1.0 cl_n1 cl_n2 0.6 nsb2 nsb1 nbm 0.6 nxp 1.0 ninp 0.5 ntail 0.5 ninn
             1.0 nxn 0.6 nbp nsq1 nsq2 0.6 cl_n3 cl_n4 2.1 dn_n3 0.6 dn_n2 0.6 dn_n4 dn_n5}
set row(lp) {ck_p1 2.2 ck_p2 ck_p3 0.6 ck_p5 ck_p4 1.0 cl_p1 cl_p2 3.13 psb2 psb1 0.5 pbm ppm pcm pxm pxp pcp ppp pbp 0.5 psq1 psq2
             3.13 cl_p3 cl_p4 2.1 dn_p3 0.6 dn_p2 0.6 dn_p4 dn_p5}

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
# the clear lines leave the latch rows at the edges of their drivers
set clearlinks [list smc $xat(cl_n1) ymc [expr {$xat(cl_n2) + [dict get $dev(cl_n2) w]}] \
    ypc $xat(cl_n3) spc [expr {$xat(cl_n4) + [dict get $dev(cl_n4) w]}]]
foreach {net x} $clearlinks {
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

# risers: a net climbs on met2 from its track in channel c, through row c, to its track in channel c + 1
# - op and on rise at mirrored rings: between load cells, whose outer strips are vssa, and between
#   the pair's cells, whose outer strips are the tail, so that neither passes a strip of the other
# - lp and ln rise at mirrored places, vlcm, aza and azab near the axis
# - the rest rise beside their own terminals
set risers {
    op 0 -4.30   on 0 5.00   op 1 -4.72   on 1 4.72
    pdb 0 32.20  pdb 1 25.82  ib_pre 1 23.24
    pda 1 33.70  pda 2 26.60  pda 3 9.88  pda 4 8.94
    lp 3 -3.58   ln 3 3.58    lp 4 -2.00  ln 4 2.00
    lp 5 -8.40   ln 5 8.40    lp 6 -7.00  ln 6 7.00
    vlcm 3 0.10  aza 4 -0.60  azab 4 -4.90
    pd_xb 4 0.80  pd_xb 5 3.66  pd_x 4 5.18  pd_x 5 5.24  pdab 4 12.60
    az_xb 4 18.84  az_xb 5 15.72  az_x 4 17.26  az_x 5 14.14
    pd 6 3.16  az 6 9.80  pd_inb 5 0.00  az_inb 5 21.00  vssd 5 20.30  vssd 6 10.50
}
foreach {net c x} $risers {
    set r [lindex $rows $c]
    term $c $net $x above $r 0 riser
    term [expr {$c + 1}] $net $x below $r 0 riser
}

# the clear lines drop on met2 from channel 7 to channel 1 in one piece: smc and ypc left of every row
# above the loads, spc and ymc right of them and of the vddd riser, away from op, on, lp and ln
set left $xat(cl_n1)
set right [expr {max($xat(ppd) + [dict get $dev(ppd) w], $xat(dn_n5) + [dict get $dev(dn_n5) w] + 1.8) + 1.6}]
set drops [list smc $left ypc [expr {$left - 0.7}] spc $right ymc [expr {$right + 0.7}]]
foreach {net x} $drops {
    term 1 $net $x above p1 0 riser
    term 7 $net $x below p3 0 riser
}

# supplies: met2 spines left of everything, joined to every rail of their body
foreach {net c x} $risers { set xmin [expr {min($xmin, $x)}] }
dict set spinex vssa [expr {$xmin - 1.5}]
dict set spinex vdda [expr {$xmin - 2.2}]

# tracks of each channel, counted from its bottom and 0.35 um apart: even tracks on met1, odd on met3.
# Nets whose spans don't meet share a track. In channel 1 vssa lies between on and op, which run
# the whole width of the loads, and the tail, whose stubs come down beside those of op, lies above both;
# in the channels above, lp and ln lie a track or two apart on one layer, with an empty track between.
set tracks {
    0 {on 0 pdb 0 op 1}
    1 {on 0 vssa 2 op 4 pda 5 pdb 5 tail 6 ib_pre 7}
    2 {vdda 0 ib_pre 0 pdb 0 inp 1 inn 2 op 3 on 3 pda 5}
    3 {lp 2 ln 4 pda 7 vlcm 8}
    4 {aza 0 lp 3 ln 5 pda 8 vlcm 9 azab 10 pd_xb 11 pdab 11 az_xb 11 pd_x 12 az_x 12}
    5 {az_xb 0 aza 1 azab 2 pd_x 4 az_x 6 pd_xb 7 lp 10 ln 12 pda 15 pdab 16 pd_inb 17 az_inb 17 vssd 18}
    6 {pd_xb 0 az_xb 0 pd_x 1 az_x 1 az 2 lp 5 ln 7 pd 10 pd_inb 12 az_inb 14 vssd 15}
    7 {pd 0 az 1 lp 4 ln 6 vssd 9}
}
# the clear lines have their gates above the tail and ib_pre in channel 1 and two tracks of their own
# in channel 7; in channel 0 op and on run out to the switches, below the switches' middle nodes,
# and pdb moves above them
foreach {c net k} {
    0 midm 2  0 midp 2  0 pdb 3
    1 smc 8  1 spc 8  1 ypc 9  1 ymc 9
    7 smc 10 7 ymc 10 7 ypc 11 7 spc 11
} {
    dict set tracks $c $net $k
}
# the count of tracks that sets each channel's height
array set ntracks {0 4 1 10 2 6 3 9 4 13 5 19 6 16 7 12}
set centred {vlcm aza azab}

# a track runs from its net's first terminal in the channel to its last, out to the spine of a supply,
# and as far right as left for the nets that the two halves share
set nchan [expr {[llength $rows] + 1}]
set track [dict create]
set trackspan [dict create]
foreach t $terms {
    lassign $t c net x
    if {![dict exists $tracks $c $net]} { error "cmp_core: $net has a terminal in channel $c but no track there" }
    dict set track $c $net [dict get $tracks $c $net]
    if {[dict exists $trackspan $c $net]} {
        lassign [dict get $trackspan $c $net] a b
        dict set trackspan $c $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set trackspan $c $net [list $x $x]
    }
}
dict for {c nets} $trackspan {
    dict for {net s} $nets {
        lassign $s a b
        if {[dict exists $spinex $net]} {
            set a [expr {min($a, [dict get $spinex $net])}]
            set b [expr {max($b, [dict get $spinex $net])}]
        }
        if {$net in $centred} {
            set b [expr {max(abs($a), abs($b))}]
            set a [expr {-$b}]
        }
        dict set trackspan $c $net [list $a $b]
    }
}

# the drawing rules of the tables above, checked: nets on one track keep 1 um apart, a stub from below
# ends under any stub from above at its x, and their landings are not on neighbouring tracks
dict for {c nets} $track {
    dict for {n1 k1} $nets {
        dict for {n2 k2} $nets {
            if {[string compare $n1 $n2] >= 0 || $k1 != $k2} continue
            lassign [dict get $trackspan $c $n1] a1 b1
            lassign [dict get $trackspan $c $n2] a2 b2
            if {$a1 < $b2 + 1.0 && $a2 < $b1 + 1.0} { error "cmp_core: $n1 and $n2 meet on track $k1 of channel $c" }
        }
    }
}
foreach t1 $terms {
    lassign $t1 c1 n1 x1 d1
    if {$d1 ne "below"} continue
    foreach t2 $terms {
        lassign $t2 c2 n2 x2 d2
        if {$d2 ne "above" || $c2 != $c1 || $n2 eq $n1 || abs($x1 - $x2) >= 0.5} continue
        set k1 [dict get $track $c1 $n1]
        set k2 [dict get $track $c1 $n2]
        if {$k2 <= $k1 + 1} {
            error "cmp_core: $n1 from below and $n2 from above meet at x [format %.2f $x1] in channel $c1 on tracks $k1 and $k2"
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

foreach {net c x} $risers {
    rect metal2 [expr {$x - 0.15}] [tracky $c $net] [expr {$x + 0.15}] [tracky [expr {$c + 1}] $net]
}
foreach {net x} $drops {
    rect metal2 [expr {$x - 0.15}] [tracky 1 $net] [expr {$x + 0.15}] [tracky 7 $net]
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
foreach {net x} $clearlinks {
    lappend lpins [list $net $x $x [tracky 7 $net] link]
}

# tracks of the latch channel, counted from the nmos row up
# ym, clka and yp lie on met1 two tracks apart, each pair has one track or mirrored spans,
# and a net with one column has no track
set btrack {
    lp 0  ln 0  clkc 0  ck_inb 1  tl 2  ck_x 2  sm 2  sp 2  ck_xb 3  dm 4  dp 4  vssd 4
    qb 5  ym 6  dn_xb 7  clka 8  yp 10  q 11  ymc 12  ypc 12  dn_x 13
}
# clka's track runs as far right as left, so that it couples into ym and yp alike
set clkedge [expr {$xat(ck_n4) + [dict get $dev(ck_n4) w]}]
set bspan [list clka [list $clkedge [expr {-$clkedge}]]]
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
            error "cmp_core: $n1 and $n2 meet at x [format %.2f $x1] on a single column"
        }
        set k1 [dict get $btrack $n1]
        set k2 [dict get $btrack $n2]
        if {($r1 eq "lp") != ($r2 eq "lp")} {
            if {$r1 ne "lp" && $k2 < $k1 + 2} { error "cmp_core: $n2 from above must lie two tracks over $n1 at x [format %.2f $x1]" }
        } elseif {abs($k1 - $k2) < 2} {
            error "cmp_core: $n1 and $n2 need tracks two apart at x [format %.2f $x1]"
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

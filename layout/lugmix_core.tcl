# lugmix_core layout from the kit's device generators, written to build/gds/lugmix_core.gds

load lugmix_core -force
box 0 0 0 0

# geometry helpers, all in um

proc ongrid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc bbox {name} {
    select cell $name
    set b [box values]
    return [lmap v $b {expr {$v / 200.0}}]
}

# moves a placed cell so that its bounding box is centred on x y
proc centre {name x y} {
    lassign [bbox $name] x1 y1 x2 y2
    set dx [ongrid [expr {$x - ($x1 + $x2) / 2}]]
    set dy [ongrid [expr {$y - ($y1 + $y2) / 2}]]
    select cell $name
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [expr {-$dx}]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [expr {-$dy}]um }
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect m4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc hwire {layer x1 x2 y {width 0.5}} {
    rect $layer [expr {min($x1, $x2) - $width / 2}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2) + $width / 2}] [expr {$y + $width / 2}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2) - $width / 2}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2) + $width / 2}]
}

proc tag {name layer x y} {
    box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# tap ring: contact band on the inside, metal1 band on the outside
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.9}] $x1 [expr {$y2 - 0.9}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.9}] $y2 [expr {$x2 - 0.9}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.12}] [expr {$y1 + 0.61}] [expr {$x2 - 0.12}] [expr {$y1 + 0.78}] \
                           [expr {$x1 + 0.12}] [expr {$y2 - 0.78}] [expr {$x2 - 0.12}] [expr {$y2 - 0.61}] \
                           [expr {$x1 + 0.61}] [expr {$y1 + 0.12}] [expr {$x1 + 0.78}] [expr {$y2 - 0.12}] \
                           [expr {$x2 - 0.78}] [expr {$y1 + 0.12}] [expr {$x2 - 0.61}] [expr {$y2 - 0.12}]] {
        rect $cont $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y1 + 0.78}] \
                           [expr {$x1 + 0.12}] [expr {$y2 - 0.78}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] \
                           [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + 0.78}] [expr {$y2 - 0.12}] \
                           [expr {$x2 - 0.78}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]] {
        rect li $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y1 + 0.32}] \
                           [expr {$x1 + 0.15}] [expr {$y2 - 0.32}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}] \
                           [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x1 + 0.32}] [expr {$y2 - 0.15}] \
                           [expr {$x2 - 0.32}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]] {
        rect mcon $a $b $c $d
    }
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.47}] $x1 [expr {$y2 - 0.47}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.47}] $y2 [expr {$x2 - 0.47}] $y1 $x2 $y2] {
        rect m1 $a $b $c $d
    }
}

# transistor rows
#
# A row is a list of parts {name device w l nf ?space?}, placed left to right
# at one centre height and centred on x = 0. A part's optional space (um) is
# left before it on top of the gap. Strips 0, 2, 4 ... of a part are its
# source, the odd ones its drain. Gate contacts: below L = 0.26 the kit
# alternates them, even fingers below and odd fingers above; longer gates
# have them at both ends.

set pitch [dict create 0.15 0.48 0.2 0.49 0.5 0.79 1 1.29]
set padgap [dict create nfet_01v8 0.16 pfet_01v8 0.205]
set part [dict create]

proc row {parts cy gap} {
    global part
    set x 0
    set names {}
    foreach spec $parts {
        lassign $spec name device w l nf space
        if {$space ne ""} { set x [expr {$x + $space}] }
        box [ongrid $x]um 0 [ongrid $x]um 0
        magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf guard 0
        lassign [bbox $name] x1 y1 x2 y2
        centre $name [expr {($x1 + $x2) / 2}] $cy
        set x [expr {$x2 + $gap}]
        lappend names $name
    }
    set shift [ongrid [expr {-($x - $gap) / 2}]]
    foreach name $names {
        lassign [bbox $name] x1 y1 x2 y2
        centre $name [expr {($x1 + $x2) / 2 + $shift}] $cy
    }
    foreach spec $parts {
        lassign $spec name device w l nf
        lassign [bbox $name] x1 y1 x2 y2
        dict set part $name [dict create device $device w $w l $l nf $nf \
            cx [expr {($x1 + $x2) / 2}] cy [expr {($y1 + $y2) / 2}] x1 $x1 x2 $x2]
    }
}

proc get {name key} { global part; return [dict get $part $name $key] }

proc strip {name i} {
    global pitch
    set p [dict get $pitch [get $name l]]
    return [expr {[get $name cx] + ($i - [get $name nf] / 2.0) * $p}]
}

proc edge {name side} {
    set h [expr {[get $name w] / 2.0}]
    if {$side eq "top"} { return [expr {[get $name cy] + $h}] }
    return [expr {[get $name cy] - $h}]
}

# gate strap: metal1 over the contact pads on one side, 0.6 um tall
proc strap {name side} {
    global padgap
    set gap [dict get $padgap [get $name device]]
    set xa [expr {[strip $name 0] + 0.2}]
    set xb [expr {[strip $name [get $name nf]] - 0.2}]
    if {$side eq "top"} {
        set y1 [expr {[edge $name top] + $gap}]
        set y2 [expr {$y1 + 0.6}]
    } else {
        set y2 [expr {[edge $name bottom] - $gap}]
        set y1 [expr {$y2 - 0.6}]
    }
    rect m1 $xa $y1 $xb $y2
    return [expr {($y1 + $y2) / 2}]
}

# sources and drains onto their buses
proc tie {name snet dnet} {
    global bus
    for {set i 0} {$i <= [get $name nf]} {incr i} {
        set net [expr {$i % 2 ? $dnet : $snet}]
        via1 [strip $name $i] [dict get $bus $net]
    }
}

# dummy: every strip and both gate sides joined to the ring at xring, in
# one piece of metal1 because wide metal1 needs 0.28 um to anything else
proc dummy {name xring} {
    global padgap
    set nf [get $name nf]
    set xa [expr {min([strip $name 0], $xring) - 0.115}]
    set xb [expr {max([strip $name $nf], $xring) + 0.115}]
    set gap [dict get $padgap [get $name device]]
    rect m1 $xa [expr {[edge $name bottom] - $gap - 0.6}] $xb [expr {[edge $name top] + $gap + 0.6}]
}

set gap 0.6

# NMOS rows, bottom up: tail, pair, quad
#
# Each schematic device is split into parts named after it (T1A and T1B make
# XMT1, Q3A and Q3B make XMQ3), with a dummy at each end of a row. Tail and
# pair are ABBA, the quad Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1, so that each LO net drives
# four parts placed mirror-symmetrically.
set cyT 12
row [list {DT1 nfet_01v8 12 0.5 2} {T1A nfet_01v8 12 0.5 8} {T2A nfet_01v8 12 0.5 8} \
          {T2B nfet_01v8 12 0.5 8} {T1B nfet_01v8 12 0.5 8} {DT2 nfet_01v8 12 0.5 2}] $cyT $gap

set cyG 30
row [list {DG1 nfet_01v8 8 0.15 2} {G1A nfet_01v8 8 0.15 4} {G2A nfet_01v8 8 0.15 4} \
          {G2B nfet_01v8 8 0.15 4} {G1B nfet_01v8 8 0.15 4} {DG2 nfet_01v8 8 0.15 2}] $cyG $gap

set cyQ 46
row [list {DQ1 nfet_01v8 8 0.2 2} {Q1A nfet_01v8 8 0.2 2} {Q2A nfet_01v8 8 0.2 2} \
          {Q3A nfet_01v8 8 0.2 2} {Q4A nfet_01v8 8 0.2 2} {Q4B nfet_01v8 8 0.2 2} \
          {Q3B nfet_01v8 8 0.2 2} {Q2B nfet_01v8 8 0.2 2} {Q1B nfet_01v8 8 0.2 2} \
          {DQ2 nfet_01v8 8 0.2 2}] $cyQ $gap

# PMOS loads
#
# LA1 to LA5 make XMLF1 and LB1 to LB5 make XMLF2, seven fingers each, in the
# order A B B B A C D A A A B B with the CMFB loads (LC, LD) in the middle.
# In an even pitch this order leaves the fixed loads' centroids 1.02 um apart,
# because the middle pair is wider than a part. LA1 and LB5 therefore sit
# 2.56 um further out, which brings both centroids onto x = 0.
set wf 21.57
set cyP [expr {$cyQ + 4 + 2.2 + 0.7 + 2.2 + 0.7 + 2.2 + $wf / 2}]
set wc 20
set outer 2.56
row [list [list DP1 pfet_01v8 $wf 1 1] [list LA1 pfet_01v8 $wf 1 7] [list LB1 pfet_01v8 $wf 1 7 $outer] \
          [list LB2 pfet_01v8 $wf 1 7] [list LB3 pfet_01v8 $wf 1 7] [list LA2 pfet_01v8 $wf 1 7] \
          [list LC pfet_01v8 $wc 1 5] [list LD pfet_01v8 $wc 1 5] \
          [list LA3 pfet_01v8 $wf 1 7] [list LA4 pfet_01v8 $wf 1 7] [list LA5 pfet_01v8 $wf 1 7] \
          [list LB4 pfet_01v8 $wf 1 7] [list LB5 pfet_01v8 $wf 1 7 $outer] [list DP2 pfet_01v8 $wf 1 1]] $cyP $gap

# ring extents
set nx2 [expr {[get DT2 x2] + 1.0}]
set nx1 [expr {-$nx2 - 0.9}]
set nx2 [expr {$nx2 + 0.9}]
set px2 [expr {[get DP2 x2] + 1.0 + 0.9}]
set px1 [expr {-$px2}]

proc rowring {kind name x1 x2} {
    set y1 [expr {[edge $name bottom] - 1.3 - 0.9}]
    set y2 [expr {[edge $name top] + 1.3 + 0.9}]
    ring $kind $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

lassign [rowring p DT1 $nx1 $nx2] ryT1 ryT2
lassign [rowring p DG1 $nx1 $nx2] ryG1 ryG2
lassign [rowring p DQ1 $nx1 $nx2] ryQ1 ryQ2
lassign [rowring n DP1 $px1 $px2] ryP1 ryP2
rect nwell [expr {$px1 - 0.5}] [expr {$ryP1 - 0.5}] [expr {$px2 + 0.5}] [expr {$ryP2 + 0.5}]

# buses over the diffusion
set bus [dict create]
dict set bus SP [expr {$cyT + 3.5}]
dict set bus VSS $cyT
dict set bus SN [expr {$cyT - 3.5}]
dict set bus SP_G [expr {$cyG + 2.7}]
dict set bus DP [expr {$cyG + 0.9}]
dict set bus DN [expr {$cyG - 0.9}]
dict set bus SN_G [expr {$cyG - 2.7}]
dict set bus DP_Q [expr {$cyQ + 2.7}]
dict set bus OUTP_Q [expr {$cyQ + 0.9}]
dict set bus OUTN_Q [expr {$cyQ - 0.9}]
dict set bus DN_Q [expr {$cyQ - 2.7}]
dict set bus VDD [expr {$cyP + 6}]
dict set bus OUTP [expr {$cyP}]
dict set bus OUTN [expr {$cyP - 6}]

# metal3 risers between rows, left for the P side and right for the N side
set xSP [expr {$nx1 - 1.5}]
set xDP [expr {$nx1 - 3.0}]
set xOP [expr {$nx1 - 4.5}]

# tail
foreach p {T1A T1B} { tie $p VSS SP }
foreach p {T2A T2B} { tie $p VSS SN }
set xa [strip DT1 0]
set xb [strip DT2 2]
foreach {key x1 x2} [list VSS $nx1 $nx2 SP $xSP $xb SN $xa [expr {-$xSP}]] {
    hwire m2 $x1 $x2 [dict get $bus $key]
}
via1 [expr {$nx1 + 0.3}] [dict get $bus VSS]
via1 [expr {$nx2 - 0.3}] [dict get $bus VSS]
dummy DT1 [expr {$nx1 + 0.3}]
dummy DT2 [expr {$nx2 - 0.3}]
set ybT [expr {$ryT2 + 0.7}]
foreach p {T1A T2A T2B T1B} {
    set ys [strap $p top]
    via1 [get $p cx] $ys
    vwire m2 [get $p cx] $ys $ybT 0.32
}
hwire m2 [get T1A x1] [get T1B x2] $ybT
via2 $xSP [dict get $bus SP]
via2 [expr {-$xSP}] [dict get $bus SN]

# pair
foreach p {G1A G1B} { tie $p SP_G DP }
foreach p {G2A G2B} { tie $p SN_G DN }
set xa [strip DG1 0]
set xb [strip DG2 2]
foreach {key x1 x2} [list SP_G $xSP $xb SN_G $xa [expr {-$xSP}] DP $xDP $xb DN $xa [expr {-$xDP}]] {
    hwire m2 $x1 $x2 [dict get $bus $key]
}
via2 $xSP [dict get $bus SP_G]
via2 [expr {-$xSP}] [dict get $bus SN_G]
via2 $xDP [dict get $bus DP]
via2 [expr {-$xDP}] [dict get $bus DN]
vwire m3 $xSP [dict get $bus SN] [dict get $bus SP_G]
vwire m3 [expr {-$xSP}] [dict get $bus SN] [dict get $bus SN_G]
dummy DG1 [expr {$nx1 + 0.3}]
dummy DG2 [expr {$nx2 - 0.3}]

# gates of a fast row: straps on both sides, joined over the part by
# metal3, which runs on to the net's bus above (first net) or below
#
# The kit contacts alternate fingers at alternate ends, so both straps are
# needed. Every jumper crosses all four source and drain buses, which gives
# each gate net the same coupling to each of them.
proc fastgates {parts net1 net2 ytop ybot} {
    foreach p $parts {
        lassign $p name net
        set x [get $name cx]
        set yt [strap $name top]
        set yb [strap $name bottom]
        foreach y [list $yt $yb] {
            via1 $x $y
            via2 $x $y
        }
        if {$net eq $net1} {
            vwire m3 $x $yb $ytop
            via2 $x $ytop
        } else {
            vwire m3 $x $yt $ybot
            via2 $x $ybot
        }
    }
}

set ytG [expr {$ryG2 + 0.7}]
set ybG [expr {$ryG1 - 0.7}]
fastgates {{G1A RFP} {G2A RFN} {G2B RFN} {G1B RFP}} RFP RFN $ytG $ybG
hwire m2 [get G1A cx] [get G1B cx] $ytG
hwire m2 [get G1A cx] [get G1B cx] $ybG

# quad
foreach p {Q1A Q1B} { tie $p DP_Q OUTP_Q }
foreach p {Q2A Q2B} { tie $p DP_Q OUTN_Q }
foreach p {Q3A Q3B} { tie $p DN_Q OUTN_Q }
foreach p {Q4A Q4B} { tie $p DN_Q OUTP_Q }
set xa [strip DQ1 0]
set xb [strip DQ2 2]
foreach {key x1 x2} [list DP_Q $xDP $xb DN_Q $xa [expr {-$xDP}] OUTP_Q $xOP $xb OUTN_Q $xa [expr {-$xOP}]] {
    hwire m2 $x1 $x2 [dict get $bus $key]
}
via2 $xDP [dict get $bus DP_Q]
via2 [expr {-$xDP}] [dict get $bus DN_Q]
vwire m3 $xDP [dict get $bus DP] [dict get $bus DP_Q]
vwire m3 [expr {-$xDP}] [dict get $bus DN] [dict get $bus DN_Q]
via2 $xOP [dict get $bus OUTP_Q]
via2 [expr {-$xOP}] [dict get $bus OUTN_Q]
dummy DQ1 [expr {$nx1 + 0.3}]
dummy DQ2 [expr {$nx2 - 0.3}]
set ytQ [expr {$ryQ2 + 0.7}]
set ybQ [expr {$ryQ1 - 0.7}]
fastgates {{Q1A LOP} {Q2A LON} {Q3A LOP} {Q4A LON} {Q4B LON} {Q3B LOP} {Q2B LON} {Q1B LOP}} LOP LON $ytQ $ybQ
hwire m2 [get Q1A cx] [get Q1B cx] $ytQ
hwire m2 [get Q1A cx] [get Q1B cx] $ybQ

# loads
foreach p {LA1 LA2 LA3 LA4 LA5 LC} { tie $p VDD OUTP }
foreach p {LB1 LB2 LB3 LB4 LB5 LD} { tie $p VDD OUTN }
set xa [strip DP1 0]
set xb [strip DP2 1]
hwire m2 [expr {$px1 + 0.3}] [expr {$px2 - 0.3}] [dict get $bus VDD]
hwire m2 $xa $xb [dict get $bus OUTP]
hwire m2 $xa $xb [dict get $bus OUTN]
via1 [expr {$px1 + 0.3}] [dict get $bus VDD]
via1 [expr {$px2 - 0.3}] [dict get $bus VDD]
dummy DP1 [expr {$px1 + 0.3}]
dummy DP2 [expr {$px2 - 0.3}]
via2 $xOP [dict get $bus OUTP]
via2 [expr {-$xOP}] [dict get $bus OUTN]
vwire m3 $xOP [dict get $bus OUTP_Q] [dict get $bus OUTP]
vwire m3 [expr {-$xOP}] [dict get $bus OUTN_Q] [dict get $bus OUTN]
set ytP [expr {$ryP2 + 0.7}]
set ybP [expr {$ryP1 - 0.7}]
foreach p {LA1 LB1 LB2 LA2 LA3 LB3 LB4 LA4 LA5 LB5} {
    set ys [strap $p top]
    via1 [get $p cx] $ys
    vwire m2 [get $p cx] $ys $ytP 0.32
}
foreach p {LC LD} {
    set ys [strap $p bottom]
    via1 [get $p cx] $ys
    vwire m2 [get $p cx] $ys $ybP 0.32
}
hwire m2 [get LA1 cx] [get LB5 cx] $ytP
hwire m2 [get LC cx] [get LD cx] $ybP

# degeneration resistor across the tail, below it
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 RS l 9.5 guard 1
select cell RS
clockwise 90
lassign [bbox RS] x1 y1 x2 y2
set cyR [expr {$ryT1 - 1.0 - ($y2 - $y1) / 2}]
centre RS 0 $cyR
foreach {side x} [list -1 $xSP 1 [expr {-$xSP}]] {
    set xt [expr {$side * 5.75}]
    via1 $xt $cyR
    hwire m2 $xt $x $cyR
    via2 $x $cyR
    vwire m3 $x $cyR [dict get $bus [expr {$side < 0 ? "SP" : "SN"}]]
}

# sense resistors above the loads: one array of four in one guard ring, the
# inner two in use and the outer two shorted to the ring as dummies
set cyS [expr {$ytP + 16}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 RSEN l 16.5 nx 4 guard 1 viagl 100 viagr 100
centre RSEN 0 $cyS
set ySt [expr {$cyS + 9.25}]
set ySb [expr {$cyS - 9.25}]
hwire m1 -1.665 1.665 $ySt 1.0
foreach {x net} {-1.665 OUTP 1.665 OUTN} {
    via1 $x $ySb
    via2 $x $ySb
    vwire m3 $x $ySb [dict get $bus $net]
    via2 $x [dict get $bus $net]
}
foreach side {-1 1} {
    foreach y [list $ySt $ySb] {
        rect m1 [expr {min($side * 7.0, $side * 6.0)}] [expr {$y - 0.5}] [expr {max($side * 7.0, $side * 6.0)}] [expr {$y + 0.5}]
    }
}

# LO filter capacitors beside the NMOS rows
#
# The kit's capacitor brings its bottom plate up to metal4 along one side. COP
# is mirrored so that this side faces outwards on both, away from the top
# plate's metal4 link to the output riser. The bottom plate goes to VSS in
# metal2 at the pair's ring.
foreach {name side} {COP -1 CON 1} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 25 l 25
    if {$side < 0} {
        select cell $name
        sideways
    }
    centre $name [expr {$side * ($nx2 + 9 + 13.5)}] [expr {($ryQ2 + $ryT1) / 2}]
}
foreach {name xr net} [list COP $xOP OUTP CON [expr {-$xOP}] OUTN] {
    lassign [bbox $name] x1 y1 x2 y2
    if {$xr < 0} { set xin [expr {$x2 - 3}] } else { set xin [expr {$x1 + 3}] }
    rect m4 [expr {min($xin, $xr)}] [expr {$y2 - 3.5}] [expr {max($xin, $xr)}] [expr {$y2 - 2.5}]
    via3 $xr [expr {$y2 - 3}]
    vwire m3 $xr [expr {$y2 - 3}] [dict get $bus ${net}_Q]
    set yv [expr {$ryG1 + 0.45}]
    if {$xr < 0} {
        set xe [expr {$x2 + 1.0}]; set xg [expr {$nx1 + 0.3}]
        rect m3 [expr {$x2 - 0.2}] [expr {$yv - 0.5}] [expr {$x2 + 1.5}] [expr {$yv + 0.5}]
    } else {
        set xe [expr {$x1 - 1.0}]; set xg [expr {$nx2 - 0.3}]
        rect m3 [expr {$x1 - 1.5}] [expr {$yv - 0.5}] [expr {$x1 + 0.2}] [expr {$yv + 0.5}]
    }
    via2 $xe $yv
    hwire m2 $xe $xg $yv
    via1 $xg $yv
}

# VSS rings joined in metal1 at both sides, and a VSS shield in metal2
# between the gate buses of neighbouring rows
#
# Without the shields LON coupled 0.5 fF to RFP and LOP 0.2 fF to CMC, each
# on one side only.
foreach {ya yb} [list $ryT2 $ryG1 $ryG2 $ryQ1 $ryQ2 [expr {($ytQ + $ybP) / 2}]] {
    rect m1 $nx1 $ya [expr {$nx1 + 0.47}] $yb
    rect m1 [expr {$nx2 - 0.47}] $ya $nx2 $yb
}
foreach y [list [expr {($ybT + $ybG) / 2}] [expr {($ytG + $ybQ) / 2}] [expr {($ytQ + $ybP) / 2}]] {
    hwire m2 [expr {$nx1 + 0.3}] [expr {$nx2 - 0.3}] $y 0.3
    via1 [expr {$nx1 + 0.3}] $y
    via1 [expr {$nx2 - 0.3}] $y
}

# ports
tag VSS m1 [expr {$nx1 + 0.25}] $cyT
tag VDD m1 [expr {$px1 + 0.25}] $cyP
tag VBTAIL m2 0 $ybT
tag RFP m2 0 $ytG
tag RFN m2 0 $ybG
tag LOP m2 0 $ytQ
tag LON m2 0 $ybQ
tag VBP m2 0 $ytP
tag CMC m2 [expr {([get LC cx] + [get LD cx]) / 2}] $ybP
tag OUTP m3 $xOP [dict get $bus OUTP]
tag OUTN m3 [expr {-$xOP}] [dict get $bus OUTN]
tag CMS m1 0 $ySt

select top cell
file mkdir build/gds
gds write build/gds/lugmix_core.gds
quit -noprompt

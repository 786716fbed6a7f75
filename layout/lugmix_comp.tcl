# lugmix_comp layout from the kit's device generators, written to build/gds/lugmix_comp.gds

load lugmix_comp -force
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

proc stack {x y} {
    via1 $x $y
    via2 $x $y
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
# at one centre height and centred on x0, with a part's space (um) left before it. Strips 0, 2, 4 ... of a part are the first
# terminal, the odd ones the second. Gate contacts: below L = 0.26 the kit
# alternates them, even fingers below and odd fingers above, except that a
# single finger has them at both ends, as have longer gates.

set pitch [dict create 0.15 0.48 0.5 0.79 1 1.29]
set padgap [dict create nfet_01v8 0.16 pfet_01v8 0.205]
set part [dict create]

proc row {parts cy gap {x0 0}} {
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
    set shift [ongrid [expr {$x0 - ($x - $gap) / 2}]]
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

# a single finger's contacts sit L + 0.29 um apart, but never closer than 0.44 um
proc strip {name i} {
    global pitch
    if {[get $name nf] == 1} {
        set p [expr {max(0.44, [get $name l] + 0.29)}]
        return [expr {[get $name cx] + ($i - 0.5) * $p}]
    }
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
    if {[get $name nf] == 1} {
        set xa [expr {[get $name cx] - 0.3}]
        set xb [expr {[get $name cx] + 0.3}]
    } else {
        set xa [expr {[strip $name 0] + 0.2}]
        set xb [expr {[strip $name [get $name nf]] - 0.2}]
    }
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

# strips onto metal2 segments: even strips at y1, odd strips at y2
proc tie {name y1 y2 {reach1 {}} {reach2 {}}} {
    set nf [get $name nf]
    for {set i 0} {$i <= $nf} {incr i} {
        via1 [strip $name $i] [expr {$i % 2 ? $y2 : $y1}]
    }
    set xa [strip $name 0]
    set xb [strip $name $nf]
    set xodd1 [strip $name 1]
    set xodd2 [strip $name [expr {$nf % 2 ? $nf : $nf - 1}]]
    if {$reach1 ne ""} { hwire m2 [expr {min($xa, $reach1)}] [expr {max($xb, $reach1)}] $y1 } \
    elseif {$nf > 1} { hwire m2 $xa $xb $y1 }
    if {$reach2 ne ""} { hwire m2 [expr {min($xodd1, $reach2)}] [expr {max($xodd2, $reach2)}] $y2 } \
    elseif {$nf > 2} { hwire m2 $xodd1 $xodd2 $y2 }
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

# gates of a short-channel part: straps on both sides, joined by metal3 at
# the part's centre, which runs on to y
proc jumper {name y} {
    set x [get $name cx]
    set yt [strap $name top]
    set yb [strap $name bottom]
    stack $x $yt
    stack $x $yb
    vwire m3 $x [expr {min($yb, $y)}] [expr {max($yt, $y)}] 0.3
    via2 $x $y
}

proc rowring {kind name x1 x2} {
    set y1 [expr {[edge $name bottom] - 1.3 - 0.9}]
    set y2 [expr {[edge $name top] + 1.3 + 0.9}]
    ring $kind $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

proc rowends {first last} {
    return [list [expr {[get $first x1] - 1.0 - 0.9}] [expr {[get $last x2] + 1.0 + 0.9}]]
}

set gap 0.6

# heights, bottom up: logic tracks, logic rows, reset and latch NMOS, latch
# PMOS and tail, input pair
#
# OP and ON run side by side between two VSS shields, over the same length, so
# that each sees the other and one shield. With RST on one side of ON only, ON
# took 3.4 fF from RST, and the kick as RST fell set an offset over 1 mV.
set tracks {DEC QB Q RB SB TEST_EN CLK ENB EVD EVAL TG RST SHIELD1 ON OP SHIELD2}
set track [dict create]
set k 0
foreach net $tracks {
    dict set track $net [expr {1.0 + $k}]
    incr k
}
set cyL 21.7
set cyC 34.3
set yON 43.4
set yOP 44.4
set cyB 49.6
set cyA 68.9

# risers in metal3, mirrored about x = 0 (XP and XN are placed with the pair)
set xOUT 11.8

# input pair
#
# ABBA with a dummy at each end, 20 fingers of 20 um a part. The even strips
# are the common source, so both drains are in the odd ones.
set wp 20
row [list [list DA1 pfet_01v8 $wp 1 2] [list M1A pfet_01v8 $wp 1 20] [list M2A pfet_01v8 $wp 1 20] \
          [list M2B pfet_01v8 $wp 1 20] [list M1B pfet_01v8 $wp 1 20] [list DA2 pfet_01v8 $wp 1 2]] $cyA $gap
lassign [rowends DA1 DA2] ax1 ax2

# XP and XN come down in the gaps between M1 and M2 parts, between source
# strips. Over M2A's gates, XP took 1.9 fF more from BBN than XN from BBP.
set xX [expr {([get M2B x2] + [get M1B x1]) / 2}]
lassign [rowring n DA1 $ax1 $ax2] ryA1 ryA2
set yXP [expr {$cyA + 5}]
set yXN [expr {$cyA - 5}]
foreach p {M1A M1B} { tie $p $cyA $yXP }
foreach p {M2A M2B} { tie $p $cyA $yXN }
hwire m2 [strip M1A 0] [strip M1B 20] $cyA
hwire m2 [strip M1A 1] [strip M1B 19] $yXP
hwire m2 [strip M1A 1] [strip M1B 19] $yXN
dummy DA1 [expr {$ax1 + 0.3}]
dummy DA2 [expr {$ax2 - 0.3}]
set ytA [expr {$ryA2 + 0.7}]
set ybA [expr {$ryA1 - 0.7}]
foreach p {M1A M1B} {
    set y [strap $p top]
    via1 [get $p cx] $y
    vwire m2 [get $p cx] $y $ytA 0.32
}
foreach p {M2A M2B} {
    set y [strap $p bottom]
    via1 [get $p cx] $y
    vwire m2 [get $p cx] $y $ybA 0.32
}
hwire m2 [get M1A cx] [get M1B cx] $ytA
hwire m2 [get M2A cx] [get M2B cx] $ybA

# latch PMOS and tail
row [list {DB1 pfet_01v8 4 0.15 2} {M3 pfet_01v8 4 0.15 8} {MT pfet_01v8 4 0.15 8} \
          {M4 pfet_01v8 4 0.15 8} {DB2 pfet_01v8 4 0.15 2}] $cyB $gap
lassign [rowends DB1 DB2] bx1 bx2
lassign [rowring n DB1 $bx1 $bx2] ryB1 ryB2
set yB1 [expr {$cyB + 1}]
set yB2 [expr {$cyB - 1}]
tie M3 $yB1 $yB2 [expr {-$xX}] [expr {-$xOUT}]
tie MT $yB1 $yB2
tie M4 $yB1 $yB2 $xX $xOUT
dummy DB1 [expr {$bx1 + 0.3}]
dummy DB2 [expr {$bx2 - 0.3}]
jumper M3 $yON
jumper M4 $yOP
set ygT [expr {[edge MT bottom] - 0.205 - 0.3}]
jumper MT $ygT

# The tail's drain rises beside the gate jumper at x = +-1 um and joins on
# the axis above the ring, and the pair's TAIL bus is reached in the gap
# between M2A and M2B. Risers at +-1 um all the way up ran over the drains of
# M2A and M2B only, and gave XN 0.4 fF more than XP to TAIL.
set yJ [expr {$ryB2 + 0.55}]
via2 0 $yJ
via2 0 $cyA
vwire m3 0 $yJ $cyA 0.3
hwire m2 -1.0 1.0 $yJ
foreach side {-1 1} {
    set x [expr {$side * 1.0}]
    via2 $x $yB2
    vwire m3 $x $yB2 $yJ 0.3
    via2 $x $yJ
    set x [expr {$side * 2.0}]
    via2 $x $yB1
    vwire m3 $x $yB1 [expr {$ryB2 - 0.235}] 0.3
    stack $x [expr {$ryB2 - 0.235}]
}

# n-well over both PMOS rows, rings joined at the sides
rect nwell [expr {$ax1 - 0.5}] [expr {$ryA1 - 0.5}] [expr {$ax2 + 0.5}] [expr {$ryA2 + 0.5}]
rect nwell [expr {$bx1 - 0.5}] [expr {$ryB1 - 0.5}] [expr {$bx2 + 0.5}] [expr {$ryA1}]
rect m1 $bx1 $ryB2 [expr {$bx1 + 0.47}] $ryA1
rect m1 [expr {$bx2 - 0.47}] $ryB2 $bx2 $ryA1

# latch NMOS and reset switches
#
# The right half is the mirror image of the left. A single finger is mirrored
# by swapping the nets of its two strips.
row [list {DC1 nfet_01v8 8 0.5 2} {R1 nfet_01v8 8 0.5 1} {R3 nfet_01v8 4 0.15 1} \
          {M5 nfet_01v8 4 0.15 4} {M6 nfet_01v8 4 0.15 4} {R4 nfet_01v8 4 0.15 1} \
          {R2 nfet_01v8 8 0.5 1} {DC2 nfet_01v8 8 0.5 2}] $cyC $gap
lassign [rowends DC1 DC2] cx1 cx2
lassign [rowring p DC1 $cx1 $cx2] ryC1 ryC2
set yVSS [expr {$cyC + 1.5}]
set yC1 [expr {$cyC + 0.5}]
set yC2 [expr {$cyC - 0.5}]
via1 [strip R1 0] $yVSS
via1 [strip R1 1] $yC1
via1 [strip R2 1] $yVSS
via1 [strip R2 0] $yC1
via1 [strip R3 0] $yVSS
via1 [strip R3 1] $yC2
via1 [strip R4 1] $yVSS
via1 [strip R4 0] $yC2
foreach p {M5 M6} {
    foreach i {0 2 4} { via1 [strip $p $i] $yVSS }
    foreach i {1 3} { via1 [strip $p $i] $yC2 }
}
hwire m2 [expr {$cx1 + 0.3}] [expr {$cx2 - 0.3}] $yVSS
via1 [expr {$cx1 + 0.3}] $yVSS
via1 [expr {$cx2 - 0.3}] $yVSS
hwire m2 [expr {-$xX}] [strip R1 1] $yC1
hwire m2 [strip R2 0] $xX $yC1
hwire m2 [expr {-$xOUT}] [strip M5 3] $yC2
hwire m2 [strip M6 1] $xOUT $yC2
dummy DC1 [expr {$cx1 + 0.3}]
dummy DC2 [expr {$cx2 - 0.3}]
jumper M5 $yON
jumper M6 $yOP
set ybC [expr {$ryC1 - 0.7}]
foreach p {R1 R3 R4 R2} {
    strap $p top
    set y [strap $p bottom]
    via1 [get $p cx] $y
    vwire m2 [get $p cx] $y $ybC 0.32
}
hwire m2 [get R1 cx] [get R2 cx] $ybC

# guard ring round the reset switches
#
# XP and XN swing below VSS as evaluation starts and forward-bias the reset
# switches' drains. An n-well ring on VDD outside the row's own p-ring takes up
# the electrons that they inject.
set gx1 [expr {$cx1 - 1.9}]
set gx2 [expr {$cx2 + 1.9}]
set gy1 [expr {$ryC1 - 1.9}]
set gy2 [expr {$ryC2 + 1.9}]
ring n $gx1 $gy1 $gx2 $gy2
foreach {a b c d} [list $gx1 $gy1 $gx2 [expr {$gy1 + 0.9}] $gx1 [expr {$gy2 - 0.9}] $gx2 $gy2 \
                       $gx1 $gy1 [expr {$gx1 + 0.9}] $gy2 [expr {$gx2 - 0.9}] $gy1 $gx2 $gy2] {
    rect nwell [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
}

# logic
#
# PMOS on the left, NMOS on the right, every part one finger with its gate
# strap below. Each signal strip and gate drops in metal3 to its track below
# the rows. Series nodes (NR1, LQ, LB) join neighbouring strips in metal1.
# The output buffers stand last, 2 um further apart, so that the drops of OP
# and ON pass only nets that move after the decision.
set logicP {
    {GENP pfet_01v8 2 VDD ENB TEST_EN} {GNP1 pfet_01v8 2 VDD NR1 CLK} {GNP2 pfet_01v8 2 NR1 EVAL ENB}
    {GRP pfet_01v8 4 VDD RST EVAL} {GDP pfet_01v8 2 VDD EVD RST} {GTP pfet_01v8 4 VDD TG EVD}
    {LQP1 pfet_01v8 2 VDD Q SB} {LQP2 pfet_01v8 2 VDD Q QB} {LBP1 pfet_01v8 2 VDD QB RB}
    {LBP2 pfet_01v8 2 VDD QB Q} {DP pfet_01v8 2 VDD DEC QB}
    {BRP pfet_01v8 2 VDD RB OP 2} {BSP pfet_01v8 2 VDD SB ON 2}
}
set logicN {
    {GENN nfet_01v8 2 VSS ENB TEST_EN} {GNN1 nfet_01v8 2 VSS EVAL CLK} {GNN2 nfet_01v8 2 VSS EVAL ENB}
    {GRN nfet_01v8 2 VSS RST EVAL} {GDN nfet_01v8 2 VSS EVD RST} {GTN nfet_01v8 2 VSS TG EVD}
    {LQN2 nfet_01v8 2 VSS LQ QB} {LQN1 nfet_01v8 2 LQ Q SB} {LBN2 nfet_01v8 2 VSS LB Q}
    {LBN1 nfet_01v8 2 LB QB RB} {DN nfet_01v8 2 VSS DEC QB}
    {BRN nfet_01v8 2 VSS RB OP 2} {BSN nfet_01v8 2 VSS SB ON 2}
}
set local {NR1 LQ LB}
set reach [dict create]
set xL 36.0

proc logicrow {parts x0 supply kind} {
    global cyL local reach track padgap
    set specs {}
    foreach p $parts {
        lassign $p name device w net0 net1 gate space
        lappend specs [list $name $device $w 0.15 1 $space]
    }
    row $specs $cyL 1.6 $x0
    set first [lindex $specs 0 0]
    set last [lindex $specs end 0]
    lassign [rowends $first $last] x1 x2
    set tallest [lindex [lsort -real -index 2 $specs] end 0]
    lassign [rowring $kind $tallest $x1 $x2] y1 y2
    set ysup [expr {$cyL + 0.5}]
    set ysig [expr {$cyL - 0.5}]
    hwire m2 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $ysup 0.3
    via1 [expr {$x1 + 0.3}] $ysup
    via1 [expr {$x2 - 0.3}] $ysup
    set previous {}
    foreach p $parts {
        lassign $p name device w net0 net1 gate
        foreach i {0 1} net [list $net0 $net1] {
            set x [strip $name $i]
            if {$net eq $supply} {
                via1 $x $ysup
            } elseif {$net in $local} {
                if {$i == 0} {
                    rect m1 [expr {[strip $previous 1] - 0.1}] [expr {$cyL - 0.15}] [expr {$x + 0.1}] [expr {$cyL + 0.15}]
                }
            } else {
                stack $x $ysig
                vwire m3 $x $ysig [dict get $track $net] 0.3
                via2 $x [dict get $track $net]
                dict lappend reach $net $x
            }
        }
        strap $name top
        set ys [strap $name bottom]
        set xg [expr {[get $name cx] - 0.75}]
        rect m1 [expr {$xg - 0.16}] [expr {$ys - 0.3}] [get $name cx] [expr {$ys + 0.3}]
        stack $xg $ys
        vwire m3 $xg $ys [dict get $track $gate] 0.3
        via2 $xg [dict get $track $gate]
        dict lappend reach $gate $xg
        set previous $name
    }
    return [list $x1 $y1 $x2 $y2]
}

lassign [logicrow $logicP [expr {-$xL}] VDD n] lpx1 lpy1 lpx2 lpy2
rect nwell [expr {$lpx1 - 0.5}] [expr {$lpy1 - 0.5}] [expr {$lpx2 + 0.5}] [expr {$lpy2 + 0.5}]
lassign [logicrow $logicN $xL VSS p] lnx1 lny1 lnx2 lny2

# risers from the tracks to the analog rows
foreach {net x ytop} [list OP [expr {-$xOUT}] $cyB ON $xOUT $cyB RST 0 $ybC] {
    via2 $x [dict get $track $net]
    vwire m3 $x [dict get $track $net] $ytop 0.3
    dict lappend reach $net $x
}
foreach {net x} [list OP [expr {-$xOUT}] ON $xOUT] {
    foreach y [list $yC2 [expr {$net eq "OP" ? $yOP : $yON}] $yB2] { via2 $x $y }
}
foreach {side net} {-1 XP 1 XN} {
    set x [expr {$side * $xX}]
    vwire m3 $x $yC1 $yXP 0.3
    foreach y [list $yC1 $yB1 [expr {$net eq "XP" ? $yXP : $yXN}]] { via2 $x $y }
}
via2 0 $ybC
hwire m2 [expr {-$xOUT}] [expr {max([get M4 cx], [get M6 cx])}] $yOP 0.4
hwire m2 [expr {min([get M3 cx], [get M5 cx])}] $xOUT $yON 0.4

# The crossing leaves ON below OP. VDD shields below ON and above OP give
# each the same neighbours.
foreach y [list [expr {$yON - 1.0}] [expr {$yOP + 1.0}]] {
    hwire m2 [expr {$bx1 + 0.16}] [expr {$bx2 - 0.16}] $y 0.4
    via1 [expr {$bx1 + 0.16}] $y
    via1 [expr {$bx2 - 0.16}] $y
}

# TG runs up the axis in metal4, over RST in metal3
set yTG [dict get $track TG]
via2 0 $yTG
via3 0 $yTG
via3 0 $ygT
vwire m4 0 $yTG $ygT 0.4
dict lappend reach TG 0

# tracks
set outputs [concat [dict get $reach OP] [dict get $reach ON]]
set xs1 [expr {[tcl::mathfunc::min {*}$outputs] - 1.0}]
set xs2 [expr {$lnx1 + 0.3}]
foreach net {OP ON} { dict lappend reach $net [expr {$xs1 + 1.0}] [tcl::mathfunc::max {*}$outputs] }
foreach net {SHIELD1 SHIELD2} {
    dict set reach $net [list $xs1 $xs2 [expr {[tcl::mathfunc::max {*}$outputs] + 1.0}]]
    via2 $xs2 [dict get $track $net]
}
vwire m3 $xs2 [dict get $track SHIELD1] [expr {$lny1 + 0.235}] 0.3
stack $xs2 [expr {$lny1 + 0.235}]
dict for {net xs} $reach {
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $track $net] 0.3
}

# supplies: rings joined to one another
rect m1 [expr {min($gx1, $bx1)}] [expr {$gy2 - 0.47}] [expr {max($gx1, $bx1) + 0.47}] [expr {$ryB1 + 0.47}]
rect m1 [expr {min($gx2, $bx2) - 0.47}] [expr {$gy2 - 0.47}] [expr {max($gx2, $bx2)}] [expr {$ryB1 + 0.47}]
set xa [expr {$lpx2 - 0.3}]
set ya [expr {$lpy2 - 0.235}]
set yb [expr {$gy1 + 0.235}]
via1 $xa $ya
vwire m2 $xa $ya $yb 0.3
hwire m2 $xa [expr {$gx1 + 0.3}] $yb 0.3
via1 [expr {$gx1 + 0.3}] $yb
set xa [expr {$lnx1 + 0.3}]
set ya [expr {$lny2 - 0.235}]
set yb [expr {$ryC1 + 0.235}]
via1 $xa $ya
vwire m2 $xa $ya $yb 0.3
hwire m2 $xa [expr {$cx2 - 0.3}] $yb 0.3
via1 [expr {$cx2 - 0.3}] $yb

# ports, and the inner nets that a probe can reach
tag VDD m1 [expr {$ax1 + 0.235}] $cyA
tag VSS m1 [expr {$cx1 + 0.235}] $cyC
tag BBP m2 0 $ytA
tag BBN m2 0 $ybA
foreach net {CLK TEST_EN DEC} {
    tag $net m2 [tcl::mathfunc::min {*}[dict get $reach $net]] [dict get $track $net]
}
foreach {net x y} [list XP [expr {-$xX}] $yXP XN $xX $yXN OP [expr {-$xOUT}] $yOP ON $xOUT $yON] {
    box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $net c m2
}

select top cell
file mkdir build/gds
gds write build/gds/lugmix_comp.gds
quit -noprompt

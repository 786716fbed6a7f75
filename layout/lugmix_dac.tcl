# lugmix_dac layout from the kit's device generators, written to build/gds/lugmix_dac.gds

load lugmix_dac -force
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

# tap band: diffusion, contacts, li and metal1 over one rectangle at least 0.9 um across
proc band {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2}]
        rect $cont [expr {$x1 + 0.12}] [expr {$ym - 0.085}] [expr {$x2 - 0.12}] [expr {$ym + 0.085}]
        rect mcon [expr {$x1 + 0.15}] [expr {$ym - 0.085}] [expr {$x2 - 0.15}] [expr {$ym + 0.085}]
    } else {
        set xm [expr {($x1 + $x2) / 2}]
        rect $cont [expr {$xm - 0.085}] [expr {$y1 + 0.12}] [expr {$xm + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.15}] [expr {$xm + 0.085}] [expr {$y2 - 0.15}]
    }
    rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc ring {kind x1 y1 x2 y2} {
    band $kind $x1 $y1 $x2 [expr {$y1 + 0.9}]
    band $kind $x1 [expr {$y2 - 0.9}] $x2 $y2
    band $kind $x1 $y1 [expr {$x1 + 0.9}] $y2
    band $kind [expr {$x2 - 0.9}] $y1 $x2 $y2
}

proc device {name kind w l nf x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0
    centre $name $x $y
}

# unit array
#
# One kit unit (W = 0.5 um, L = 12 um, one finger) at every site of a 7 by 23
# grid, column pitch 13.5 um and row pitch 1.8 um. The outer ring of sites holds
# dummies. Inside it, sites are symmetric pairs (c, r) and (-c, -r) on the axes
# and quads (+-c, +-r) off them, so every group's gate centroid sits on the
# centre. Bit 0 takes the centre, the fixed and test-mode units its two
# neighbours in the middle row, and two spare sites at (+-2, 0) are dummies.

set px 13.5
set py 1.8
set cols 3
set rows 11
set site [dict create]

proc put {c r name} {
    global site
    if {[dict exists $site "$c $r"]} { error "site $c $r is taken twice" }
    dict set site "$c $r" $name
}

set counter [dict create]
proc unitname {group} {
    global counter
    set i [expr {[dict exists $counter $group] ? [dict get $counter $group] : 0}]
    dict set counter $group [expr {$i + 1}]
    if {$group eq "REF"} { return MREF$i }
    return M${group}_$i
}

proc axis {r group} {
    put 0 $r [unitname $group]
    put 0 [expr {-$r}] [unitname $group]
}

proc quad {c r group} {
    foreach sc {1 -1} {
        foreach sr {1 -1} {
            put [expr {$sc * $c}] [expr {$sr * $r}] [unitname $group]
        }
    }
}

put 0 0 MS0_0
put -1 0 MSF
put 1 0 MST
put -2 0 SPARE1
put 2 0 SPARE2
put 0 10 MREF36A
put 0 -10 MREF36B

# quadrant plan: row, then the groups at c = 0 (a pair), c = 1 and c = 2 (quads)
foreach {r g0 g1 g2} {
    1 S1 S5 REF
    2 REF REF S5
    3 S5 S4 S2
    4 REF S5 REF
    5 S4 REF S5
    6 REF S3 S4
    7 S5 S5 REF
    8 REF REF S5
    9 S4 S4 S3
    10 - S5 REF
} {
    if {$g0 ne "-"} { axis $r $g0 }
    quad 1 $r $g1
    quad 2 $r $g2
}

# drain, source and gate nets of the array's units
set nets [dict create MREF36A {IDAC RH IDAC} MREF36B {RH VSS IDAC} MSF {SF VSS IDAC} MST {ST VSS IDAC} \
    SPARE1 {VSS VSS VSS} SPARE2 {VSS VSS VSS}]
dict for {key name} $site {
    if {[string match MREF* $name] && ![dict exists $nets $name]} {
        dict set nets $name {IDAC VSS IDAC}
    } elseif {[regexp {^MS([0-5])_} $name -> bit]} {
        dict set nets $name [list S$bit VSS IDAC]
    }
}

# metal3 tracks over each column, x from the unit's centre
#
# The bit lines sit at the drain end, the MSB's nearest, and VSS lies between
# them and IDAC. A drain stub that runs over the gate couples its bit's node to
# IDAC, and in the first order of tracks (IDAC beside S5, MSB stubs 8.4 um long)
# IDAC had 66 fF to S5, which a carry turned into a 4.6 mV dip of the
# reference that took over 20 ns to recover.
set track [dict create RH -5.3 IDAC -4.3 VSS -3.3 ST -2.3 SF -1.3 S0 -0.3 S1 0.7 S2 1.7 S3 2.7 S4 3.7 S5 4.7]

proc unit {name x y} {
    device $name nfet_01v8 0.5 12 1 $x $y
}

# A unit is symmetric, so the strip nearer its net's track is taken as that net.
proc wireunit {name x y} {
    global nets track
    lassign [dict get $nets $name] dnet snet gnet
    set ys [expr {$y - 0.09}]
    set ends [list $snet $dnet]
    if {[dict get $track $dnet] < [dict get $track $snet]} { set ends [list $dnet $snet] }
    foreach strip {-6.145 6.145} net $ends {
        set xt [expr {$x + [dict get $track $net]}]
        via1 [expr {$x + $strip}] $ys
        hwire m2 [expr {$x + $strip}] $xt $ys 0.3
        via2 $xt $ys
    }
    set xg [expr {$x + [dict get $track $gnet]}]
    via1 $xg [expr {$y + 0.6}]
    via2 $xg [expr {$y + 0.6}]
}

# Rows 6 and up, and -6 and down, stand 0.6 um further out to make room for
# a tap row on each side. Without them the middle of the array is more than
# 15 um from a tap (LU.2).
proc rowy {r} {
    global py
    set y [expr {$r * $py}]
    if {abs($r) >= 6} { set y [expr {$y + ($r > 0 ? 0.6 : -0.6)}] }
    return $y
}

set xa1 [expr {-$cols * $px - 6.29 - 1.0 - 0.9}]
set xa2 [expr {-$xa1}]
set ya1 [expr {[rowy -$rows] - 0.69 - 1.0 - 0.9}]
set ya2 [expr {-$ya1}]
ring p $xa1 $ya1 $xa2 $ya2
foreach side {-1 1} {
    set ym [expr {$side * ([rowy 5] + [rowy 6]) / 2}]
    band p $xa1 [expr {$ym - 0.3}] $xa2 [expr {$ym + 0.3}]
}

for {set c -$cols} {$c <= $cols} {incr c} {
    for {set r -$rows} {$r <= $rows} {incr r} {
        set x [expr {$c * $px}]
        set y [rowy $r]
        if {abs($c) == $cols || abs($r) == $rows} {
            # outer dummies: strips and gate shorted in metal1 and joined to the ring
            unit DU_${c}_$r $x $y
            rect m1 [expr {$x - 6.26}] [expr {$y - 0.64}] [expr {$x + 6.26}] [expr {$y + 0.64}]
            if {$c == -$cols} {
                rect m1 [expr {$xa1 + 0.3}] [expr {$y - 0.64}] $x [expr {$y + 0.64}]
            } elseif {$c == $cols} {
                rect m1 $x [expr {$y - 0.64}] [expr {$xa2 - 0.3}] [expr {$y + 0.64}]
            } elseif {$r == $rows} {
                rect m1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$ya2 - 0.3}]
            } else {
                rect m1 [expr {$x - 0.5}] [expr {$ya1 + 0.3}] [expr {$x + 0.5}] $y
            }
        } else {
            set name [dict get $site "$c $r"]
            unit $name $x $y
            wireunit $name $x $y
        }
    }
}

# column tracks down to the buses under the array
set buses {RH IDAC S5 S4 S3 S2 S1 S0 SF ST}
set ybus [dict create]
set i 0
foreach net $buses {
    dict set ybus $net [expr {$ya1 - 1.2 - $i * 0.9}]
    incr i
}
# A track runs only in the columns that use its net, and only up to the net's
# top unit there, to keep the small bits' nodes light.
set reach [dict create]
dict for {key name} $site {
    lassign $key c r
    foreach net [dict get $nets $name] {
        if {![dict exists $reach "$c $net"] || [dict get $reach "$c $net"] < $r} {
            dict set reach "$c $net" $r
        }
    }
}
set span [dict create]
for {set c [expr {1 - $cols}]} {$c < $cols} {incr c} {
    set x [expr {$c * $px}]
    dict for {net dx} $track {
        set xt [expr {$x + $dx}]
        if {$net eq "VSS"} {
            vwire m3 $xt [expr {$ya1 + 0.3}] [expr {[rowy $rows] + 0.9}]
            via2 $xt [expr {$ya1 + 0.3}]
            via1 $xt [expr {$ya1 + 0.3}]
        } elseif {[dict exists $reach "$c $net"]} {
            vwire m3 $xt [dict get $ybus $net] [expr {[rowy [dict get $reach "$c $net"]] + 0.9}]
            via2 $xt [dict get $ybus $net]
            if {![dict exists $span $net]} { dict set span $net [list $xt $xt] }
            lassign [dict get $span $net] xl xh
            dict set span $net [list [expr {min($xl, $xt)}] [expr {max($xh, $xt)}]]
        }
    }
}
set xb1 [expr {(1 - $cols) * $px + [tcl::mathfunc::min {*}[dict values $track]]}]

# steering pairs beside the array
#
# One row of L = 0.5 um fingers, W = 0.5 um each, with a dummy at each end.
# Sources go down to a collector per pair, drains up to a collector per device,
# and the gate leaves on metal2 in the gap beside its device. Every drain jog
# crosses both output buses, so OUTP and OUTN see the same wiring.
#
# The small bits stand nearest the array and the MSB nearest its drivers. A
# small bit's node is discharged by its own few units only, so each fF on it
# lengthens the settling after a code change.
set fp 0.79
set yS [expr {$ya1 + 2.45}]
set xs1 [expr {$xa2 + 2.0}]
set part [dict create]

proc finger {name i} {
    global part fp
    return [expr {[dict get $part $name x0] + $i * $fp}]
}

set x [expr {$xs1 + 0.9 + 1.0}]
foreach {name nf space} {DS1 2 2.4 MTO 1 1.2 MTV 1 2.4 MCF 1 2.4 MP0 1 1.2 MN0 1 2.4 MP1 2 1.2 MN1 2 2.4
                         MP2 4 1.2 MN2 4 2.4 MP3 8 1.2 MN3 8 2.4 MP4 16 1.2 MN4 16 2.4 MP5 32 1.2
                         MN5 32 2.4 DS2 2 0} {
    device $name nfet_01v8 0.5 0.5 $nf [expr {$x + $nf * $fp / 2}] $yS
    dict set part $name [dict create x0 $x nf $nf]
    set x [expr {$x + $nf * $fp + $space}]
}
set xs2 [expr {$x + 1.0 + 0.9}]
ring p $xs1 [expr {$yS - 2.45}] $xs2 [expr {$yS + 2.45}]
rect m1 [expr {$xa2 - 0.47}] [expr {$yS - 2.45}] [expr {$xs1 + 0.47}] [expr {$yS - 1.55}]

foreach {name xr} [list DS1 [expr {$xs1 + 0.3}] DS2 [expr {$xs2 - 0.3}]] {
    set xa [expr {min([finger $name 0], $xr) - 0.115}]
    set xb [expr {max([finger $name 2], $xr) + 0.115}]
    rect m1 $xa [expr {$yS - 0.64}] $xb [expr {$yS + 1.01}]
}

set yOP [expr {$yS + 3.2}]
set yON [expr {$yS + 4.1}]
# The DT lines of bits 0 to 4 lie together, and so do their DB lines, because
# at a major carry each group moves one way. With DT and DB alternating, every
# two neighbours swung in opposite directions and slowed each other's edges.
# TT and TB stand still in normal use, so they separate the groups.
set channel {DT0 DT1 DT2 DT3 DT4 TT DB0 DB1 DB2 DB3 DB4 DT5 TB DB5 VDD}
set ych [dict create]
set i 0
foreach net $channel {
    dict set ych $net [expr {$yS + 5.9 + $i * 1.8}]
    incr i
}
set yline [dict merge $ych [dict create OUTP $yOP OUTN $yON]]

# drains: stubs to a collector, one jog up past both output buses
proc drains {name net} {
    global part yS yline yON
    set nf [dict get $part $name nf]
    set yc [expr {$yS + 1.2}]
    set strips {}
    for {set i 1} {$i <= $nf} {incr i 2} {
        lappend strips [finger $name $i]
    }
    foreach xd $strips {
        via1 $xd $yS
        vwire m2 $xd $yS $yc 0.3
    }
    hwire m2 [lindex $strips 0] [lindex $strips end] $yc 0.3
    set xj [lindex $strips [expr {[llength $strips] / 2}]]
    set yt [expr {max($yON, [dict get $yline $net])}]
    vwire m2 $xj $yc $yt 0.3
    via2 $xj [dict get $yline $net]
    return $xj
}

# sources: stubs to the pair's collector, then a metal3 riser down to the bus
proc sources {names net} {
    global part yS ybus
    set yc [expr {$yS - 1.2}]
    set strips {}
    foreach name $names {
        for {set i 0} {$i <= [dict get $part $name nf]} {incr i 2} {
            lappend strips [finger $name $i]
        }
    }
    foreach xs $strips {
        via1 $xs $yS
        vwire m2 $xs $yS $yc 0.3
    }
    hwire m2 [lindex $strips 0] [lindex $strips end] $yc 0.3
    set xr [lindex $strips [expr {[llength $strips] / 2}]]
    via2 $xr $yc
    vwire m3 $xr $yc [dict get $ybus $net]
    via2 $xr [dict get $ybus $net]
    return $xr
}

# gate: top strap run out into the gap on one side, then metal2 up to its line
proc gate {name net side} {
    global part yS yline fp
    set nf [dict get $part $name nf]
    if {$side eq "left"} {
        set xg [expr {[finger $name 0] - 0.8}]
    } else {
        set xg [expr {[finger $name $nf] + 0.8}]
    }
    set xa [expr {min($xg, [finger $name 0] + 0.2)}]
    set xb [expr {max($xg, [finger $name $nf] - 0.2)}]
    rect m1 $xa [expr {$yS + 0.41}] $xb [expr {$yS + 1.01}]
    via1 $xg [expr {$yS + 0.71}]
    vwire m2 $xg [expr {$yS + 0.71}] [dict get $yline $net] 0.3
    via2 $xg [dict get $yline $net]
    return $xg
}

set drop [dict create]
set lineend [dict create]
foreach bit {5 4 3 2 1 0} {
    drains MP$bit OUTP
    drains MN$bit OUTN
    dict set drop S$bit [sources [list MP$bit MN$bit] S$bit]
    dict set lineend DB$bit [gate MP$bit DB$bit left]
    dict set lineend DT$bit [gate MN$bit DT$bit right]
}
drains MCF OUTP
drains MTO OUTP
dict set drop SF [sources MCF SF]
dict set drop ST [sources {MTO MTV} ST]
dict set lineend VDD [expr {min([drains MTV VDD], [gate MCF VDD right])}]
dict set lineend TT [gate MTO TT left]
dict set lineend TB [gate MTV TB right]

foreach net $buses {
    lassign [dict get $span $net] xl xh
    if {$net eq "IDAC"} { set xl $xb1 }
    if {[dict exists $drop $net]} { set xh [dict get $drop $net] }
    hwire m2 $xl $xh [dict get $ybus $net] 0.4
}
set xo1 [finger MTO 0]
set xo2 [finger MN5 32]
hwire m3 $xo1 $xo2 $yOP
hwire m3 $xo1 $xo2 $yON

# VSS lines in metal3 on either side of the output buses, joined at the left
# end and dropped onto the ring. Without the upper one OUTN had 7.4 fF to the
# VDD gate line and OUTP only 0.6 fF.
set xsh [expr {$xs1 + 0.45}]
foreach y [list [expr {$yOP - 0.9}] [expr {$yON + 0.9}]] {
    hwire m3 $xsh [expr {$xo2 + 1.0}] $y
}
vwire m3 $xsh [expr {$yOP - 0.9}] [expr {$yON + 0.9}]
via2 $xsh [expr {$yOP - 0.9}]
via1 $xsh [expr {$yOP - 0.9}]

# bit drivers: two inverters a bit and two for TEST_EN, NMOS below the gate
# lines and PMOS above, outputs and second inputs dropped onto the lines
set xd1 [expr {$xs2 + 2.0}]
set yN [expr {$yS + 3.5}]
set yP [expr {[dict get $ych [lindex $channel end]] + 2.0}]
set drivers {}
foreach bit {0 1 2 3 4 5} {
    lappend drivers [list IN$bit IP$bit D$bit DB$bit] [list JN$bit JP$bit DB$bit DT$bit]
}
lappend drivers {TBN TBP TEST_EN TB} {TTN TTP TB TT}
set dx 2.8
set x [expr {$xd1 + 1.6}]
foreach spec $drivers {
    lassign $spec nname pname in out
    device $nname nfet_01v8 0.5 0.15 1 $x $yN
    device $pname pfet_01v8 1 0.15 1 $x $yP

    # sources to the tap bands
    rect m1 [expr {$x - 0.715}] [expr {$yN - 0.25}] [expr {$x - 0.105}] [expr {$yN + 0.25}]
    rect m1 [expr {$x - 0.715}] [expr {$yN - 1.5}] [expr {$x - 0.485}] $yN
    rect m1 [expr {$x - 0.715}] [expr {$yP - 0.5}] [expr {$x - 0.105}] [expr {$yP + 0.5}]
    rect m1 [expr {$x - 0.715}] $yP [expr {$x - 0.485}] [expr {$yP + 1.5}]

    # gate
    rect m1 [expr {$x - 1.215}] [expr {$yN + 0.41}] [expr {$x + 0.145}] [expr {$yN + 0.64}]
    rect m1 [expr {$x - 1.215}] [expr {$yP - 0.935}] [expr {$x + 0.145}] [expr {$yP - 0.705}]
    rect m1 [expr {$x - 1.215}] [expr {$yN + 0.41}] [expr {$x - 0.985}] [expr {$yP - 0.705}]
    if {[dict exists $ych $in]} {
        via1 [expr {$x - 1.1}] [dict get $ych $in]
        via2 [expr {$x - 1.1}] [dict get $ych $in]
    } else {
        tag $in m1 [expr {$x - 1.1}] [expr {$yN + 2.0}]
    }

    # unused gate pads grown to the minimum metal1 area
    rect m1 [expr {$x - 0.145}] [expr {$yN - 0.75}] [expr {$x + 0.145}] [expr {$yN - 0.41}]
    rect m1 [expr {$x - 0.145}] [expr {$yP + 0.705}] [expr {$x + 0.145}] [expr {$yP + 1.05}]

    # output
    via1 [expr {$x + 0.22}] $yN
    via1 [expr {$x + 0.22}] $yP
    hwire m2 [expr {$x + 0.22}] [expr {$x + 0.9}] $yN 0.3
    hwire m2 [expr {$x + 0.22}] [expr {$x + 0.9}] $yP 0.3
    vwire m2 [expr {$x + 0.9}] $yN $yP 0.3
    via2 [expr {$x + 0.9}] [dict get $ych $out]
    set x [expr {$x + $dx}]
}
set xd2 [expr {$x - $dx + 1.6}]
band p $xd1 [expr {$yN - 1.9}] $xd2 [expr {$yN - 1.0}]
band n $xd1 [expr {$yP + 1.3}] $xd2 [expr {$yP + 2.2}]
rect nwell [expr {$xd1 - 0.5}] [expr {$yP - 1.6}] [expr {$xd2 + 0.5}] [expr {$yP + 2.7}]
rect m1 [expr {$xs2 - 0.47}] [expr {$yN - 1.78}] [expr {$xd1 + 0.12}] [expr {$yN - 1.12}]

# gate lines, and VDD taken up to the PMOS band
#
# The lines are 0.3 um wide at a 1.8 um pitch. At 0.5 um and 0.9 um each
# complementary pair coupled 10 to 16 fF, which slowed the switches' edges
# enough to move the whole circuit's step at the 31-32 carry by 0.3 mV.
dict for {net y} $ych {
    hwire m3 [dict get $lineend $net] [expr {$xd2 - 0.5}] $y 0.3
}
set xv [expr {$xd2 + 0.8}]
hwire m3 [expr {$xd2 - 0.5}] $xv [dict get $ych VDD]
via2 $xv [dict get $ych VDD]
vwire m2 $xv [dict get $ych VDD] [expr {$yP + 1.75}] 0.3
via1 $xv [expr {$yP + 1.75}]
rect m1 [expr {$xd2 - 0.5}] [expr {$yP + 1.6}] [expr {$xv + 0.16}] [expr {$yP + 1.9}]

# ports
tag VSS m1 [expr {$xa1 + 0.25}] 0
tag VDD m1 [expr {$xd2 - 0.3}] [expr {$yP + 1.75}]
tag IDAC m2 $xb1 [dict get $ybus IDAC]
tag OUTP m3 $xo1 $yOP
tag OUTN m3 $xo1 $yON

select top cell
file mkdir build/gds
gds write build/gds/lugmix_dac.gds
quit -noprompt

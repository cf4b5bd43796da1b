set outdir build/layout
file mkdir $outdir
drc off
crashbackups stop

# GEOMETRY HELPERS

proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc sq {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Cuts are painted as Magic contact areas; the pads give the end-of-line enclosures.
proc via {n x y} {
    switch $n {
        1 { sq m1 $x $y 0.4; sq m2 $x $y 0.4; sq via1 $x $y 0.26 }
        2 { sq m2 $x $y 0.4; sq m3 $x $y 0.3; sq via2 $x $y 0.26 }
        3 { sq m3 $x $y 0.3; sq m4 $x $y 0.3; sq via3 $x $y 0.26 }
        4 { sq m4 $x $y 0.3; sq m5 $x $y 0.4; sq via4 $x $y 0.26 }
        5 { sq m5 $x $y 1.0; sq m6 $x $y 1.7; sq via5 $x $y 0.9 }
        6 { sq m6 $x $y 2.4; sq m7 $x $y 2.4; sq via6 $x $y 2.0 }
    }
}

proc via2on {x y} { sq m3 $x $y 0.3; sq via2 $x $y 0.26 }

# Gate contact of the script's own (the kit's Metal2 over long gate bars breaks M2.b): returns the y of the
# Metal2 drop's top, where the caller lands via2
proc gatevia {xg yg} {
    rect m1 [expr {$xg - 0.15}] [expr {$yg - 0.11}] [expr {$xg + 0.15}] [expr {$yg + 0.11}]
    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    rect m2 [expr {$xg - 0.1}] [expr {$yg - 0.145}] [expr {$xg + 0.1}] [expr {$yg + 0.6}]
    return [expr {$yg + 0.45}]
}

# Guard ring tapped at its corner, clear of the bottom gate contact, onto a Metal3 bar; returns the bar's y
proc ringtap {name bx1 bx2} {
    lassign [pinxy $name B] xb yb
    set xb [expr {$bx1 + 0.45}]
    via 1 $xb $yb
    via2on $xb $yb
    hwire m3 $yb [expr {$bx1 - 1.6}] [expr {$bx2 - 0.3}] 0.3
    return $yb
}
proc via2head {x y} { sq m2 $x $y 0.5; sq m3 $x $y 0.3; sq via2 $x $y 0.26 }

# DEVICE CELLS

array set cellport {}
array set cellbox {}
array set cellcache {}

proc devcell {gen args} {
    global cellport cellbox cellcache
    set key "$gen $args"
    if {[info exists cellcache($key)]} { return $cellcache($key) }
    set name [magic::gencell_makecell sg13g2::$gen {*}$args]
    load $name
    select top cell
    set cellbox($name) [box values]
    set p [port first]
    while {$p != -1} {
        set label [port $p name]
        findlabel $label
        lassign [box values] x y
        set cellport($name,$label) [list $x $y]
        set p [port $p next]
    }
    set cellcache($key) $name
    load sdm_int1
    return $name
}

array set inst {}

# Places a cell with its lower-left corner at (x, y); returns the instance's absolute box.
proc place {name cell x y} {
    global inst cellbox
    lassign $cellbox($cell) bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [g $ox]um [g $oy]um
    identify $name
    set inst($name) [list $cell $ox $oy]
    return [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
}

proc pinxy {name label} {
    global inst cellport
    lassign $inst($name) cell ox oy
    lassign $cellport($cell,$label) x y
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# PINS AND DROPS
# Every connection leaves its device as a Metal4 drop to its net's Metal5 track in the channel.
# A pin is a Metal3 stretch (x1 x2 at y) along which the drop may start.

set pins {}
set drops {}

# A pin may name how far its Metal3 may be stretched on either side when no drop fits on it.
proc addpin {net x1 x2 y dir {layer m3} {stretch {0 0}}} {
    global pins
    lappend pins [list $net $x1 $x2 $y $dir $layer $stretch]
}

# Drops may share an x only where their spans are apart.
proc conflict {x y1 y2} {
    global drops
    foreach d $drops {
        lassign $d dx dy1 dy2
        if {abs($dx - $x) < 0.75 && $y1 < $dy2 + 0.6 && $y2 > $dy1 - 0.6} { return 1 }
    }
    return 0
}

proc findx {x1 x2 y1 y2} {
    set mid [expr {($x1 + $x2) / 2.0}]
    set n [expr {int(($x2 - $x1) / 0.05)}]
    for {set k 0} {$k <= $n} {incr k} {
        foreach sgn {1 -1} {
            set xt [expr {$mid + $sgn * $k * 0.025}]
            if {$xt < $x1 - 0.001 || $xt > $x2 + 0.001} continue
            if {![conflict $xt $y1 $y2]} { return $xt }
        }
    }
    return ""
}

# tied 1 or 2: terminals on the bulk net are strapped to the ring bar on Metal4 and get no drop of their
# own; with 1 the ring bar gets none either, since the caller joins it along the row.
proc mos {name gen w l nf nets x y {tied 0}} {
    if {$nf == 1 && $w < 2} { return [smallmos $name $gen $w $l $nets $x $y] }
    lassign $nets nd ng ns nb
    set straps {}
    set args [list w $w l $l nf $nf guard 1]
    if {$nf > 1} { lappend args conn_gates 1 }
    # long fingers: the kit's Metal2 over the gate bar comes too close to the strips
    set ownvia [expr {$nf > 1 && $l >= 0.5}]
    if {$ownvia} { lappend args viagate 0 }
    set cell [devcell $gen {*}$args]
    set bb [place $name $cell $x $y]
    lassign $bb bx1 by1 bx2 by2
    set dir $::rowdir

    # source and drain: Metal3 bars across the device, drain below source
    if {$nf == 1} {
        lassign [pinxy $name D] x0 yc
        lassign [pinxy $name S] x1
    } else {
        lassign [pinxy $name D0] x0 yc
        lassign [pinxy $name S1] x1
    }
    set pitch [expr {$x1 - $x0}]
    set q [expr {$w / 4.0}]
    foreach net [list $nd $ns] yb [list [expr {$yc - $q}] [expr {$yc + $q}]] parity {0 1} {
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set xv [expr {$x0 + $k * $pitch}]
            rect via2 [expr {$xv - 0.1}] [expr {$yb - 0.13}] [expr {$xv + 0.1}] [expr {$yb + 0.13}]
        }
        hwire m3 $yb [expr {$bx1 + 0.3}] [expr {$bx2 - 0.3}] 0.3
        if {$tied && $net eq $nb} {
            lappend straps $yb
        } else {
            addpin $net [expr {$bx1 + 0.5}] [expr {$bx2 - 0.5}] $yb $dir
        }
    }

    # gate along the top, bulk along the guard ring
    lassign [pinxy $name G] xg yg
    if {$ownvia} {
        set xg [expr {($x0 + $x1) / 2.0}]
        set yg [gatevia $xg $yg]
    }
    via2on $xg $yg
    hwire m3 $yg [expr {$bx1 + 0.3}] [expr {$bx2 + 1.1}] 0.3
    if {$tied && $ng eq $nb} {
        lappend straps $yg
    } else {
        addpin $ng [expr {$bx1 + 0.5}] [expr {$bx2 + 1.0}] $yg $dir
    }
    # bulk on the ring
    set yb [ringtap $name $bx1 $bx2]
    if {$tied != 1} { addpin $nb [expr {$bx1 - 1.5}] [expr {$bx2 - 0.5}] $yb $dir m3 {0.5 1.0} }
    if {!$tied} { return $bb }

    # straps to the ring bar
    foreach ys $straps {
        set xs [findx [expr {$bx1 + 1.0}] [expr {$bx2 - 0.6}] [expr {min($ys, $yb)}] [expr {max($ys, $yb)}]]
        if {$xs eq ""} { error "$name: no room for a strap" }
        set xs [g $xs]
        lappend ::drops [list $xs [expr {min($ys, $yb)}] [expr {max($ys, $yb)}]]
        via 3 $xs $ys
        via 3 $xs $yb
        vwire m4 $xs $yb $ys 0.3
    }
    return [list $bx1 $by1 $bx2 $by2 $yb]
}

# Narrow single-finger devices: the kit's guard ring and contact vias leave no room for the metal
# area and via spacing rules, so the device is drawn bare and its contacts are brought out on
# Metal1 to vias beside it; a tap of its own sits below it.
proc smallmos {name gen w l nets x y} {
    lassign $nets nd ng ns nb
    set cell [devcell $gen w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 viagate 0]
    set bb [place $name $cell [expr {$x + 2.4}] [expr {$y + 1.8}]]
    lassign $bb bx1 by1 bx2 by2
    set dir $::rowdir
    lassign [pinxy $name D] xd yc
    lassign [pinxy $name S] xs
    lassign [pinxy $name G] xg yg
    set ygb [expr {2 * $yc - $yg}]

    # drain to the left, source to the right
    foreach net [list $nd $ns] xc [list $xd $xs] sgn {-1 1} {
        set xv [expr {$xc + $sgn * 0.9}]
        rect m1 $xc [expr {$yc - 0.08}] $xv [expr {$yc + 0.08}]
        rect m1 [expr {$xv - 0.25}] [expr {$yc - 0.2}] [expr {$xv + 0.25}] [expr {$yc + 0.2}]
        via 1 $xv $yc
        via2on $xv $yc
        hwire m3 $yc $xv [expr {$xv + $sgn * 1.5}] 0.3
        addpin $net [expr {min($xv, $xv + $sgn * 1.4)}] [expr {max($xv, $xv + $sgn * 1.4)}] $yc $dir
    }

    # gate contacts: the top one carries the via, the bottom one is only grown to its minimum area
    rect m1 [expr {$xg - 0.13}] $yg [expr {$xg + 0.13}] [expr {$yg + 0.5}]
    rect m1 [expr {$xg - 0.2}] [expr {$yg + 0.3}] [expr {$xg + 0.2}] [expr {$yg + 0.7}]
    rect m1 [expr {$xg - 0.13}] [expr {$ygb - 0.45}] [expr {$xg + 0.13}] $ygb
    set yv [expr {$yg + 0.5}]
    via 1 $xg $yv
    via2on $xg $yv
    vwire m3 $xg $yv [expr {$yv + 0.7}] 0.3
    set ybar [expr {$yv + 0.7}]
    hwire m3 $ybar [expr {$bx1 - 1.0}] [expr {$bx2 + 1.0}] 0.3
    addpin $ng [expr {$bx1 - 0.9}] [expr {$bx2 + 0.9}] $ybar $dir

    # tap below the device
    set yt [expr {$by1 - 1.0}]
    if {$gen eq "sg13_lv_pmos"} {
        rect nwell [expr {$bx1 - 0.3}] [expr {$yt - 0.7}] [expr {$bx2 + 0.3}] $by2
        rect nsd [expr {$xg - 0.3}] [expr {$yt - 0.3}] [expr {$xg + 0.3}] [expr {$yt + 0.3}]
        sq nsc $xg $yt 0.2
    } else {
        rect psd [expr {$xg - 0.3}] [expr {$yt - 0.3}] [expr {$xg + 0.3}] [expr {$yt + 0.3}]
        sq psc $xg $yt 0.2
    }
    via 1 $xg $yt
    via2on $xg $yt
    hwire m3 $yt [expr {$bx1 - 1.0}] [expr {$bx2 + 1.0}] 0.3
    addpin $nb [expr {$bx1 - 0.9}] [expr {$bx2 + 0.9}] $yt $dir m3 {1.0 1.0}
    return [list $x $y [expr {$bx2 + 0.6}] $by2]
}

# Input pair unit: two fingers with the drain strip between them, so that the drain sees the guard
# ring only past the source strips. Its bar sits near the cell's edge next to the pair's track gap (the
# top in row 0, the bottom in row 1) and covers only its own strip, so that the drain drop runs along no
# finger and the source strap crosses no drain bar.
proc pairunit {name w nets x y row} {
    lassign $nets ndrain ngate
    set cell [devcell sg13_lv_pmos w $w l 2 nf 2 guard 1 conn_gates 1 viagate 0]
    set bb [place $name $cell $x $y]
    lassign $bb bx1 by1 bx2 by2
    set dir $::rowdir
    lassign [pinxy $name D0] xs yc
    lassign [pinxy $name S1] xd
    set xs2 [expr {2 * $xd - $xs}]
    set reach [expr {$w / 2.0 - 0.75}]
    set sgn [expr {$row == 0 ? 1 : -1}]
    set ydrain [expr {$yc + $sgn * $reach}]
    set ysource [expr {$yc - $sgn * $reach}]

    # drain in the middle, sources outside
    rect via2 [expr {$xd - 0.1}] [expr {$ydrain - 0.13}] [expr {$xd + 0.1}] [expr {$ydrain + 0.13}]
    hwire m3 $ydrain [expr {$xd - 0.6}] [expr {$xd + 0.6}] 0.3
    addpin $ndrain $xd $xd $ydrain $dir
    foreach xv [list $xs $xs2] {
        rect via2 [expr {$xv - 0.1}] [expr {$ysource - 0.13}] [expr {$xv + 0.1}] [expr {$ysource + 0.13}]
    }
    hwire m3 $ysource [expr {$bx1 + 0.3}] [expr {$bx2 - 0.3}] 0.3

    # gate through a via of its own, its drop beside the cell
    lassign [pinxy $name G] xg yg
    set xg [expr {($xs + $xd) / 2.0}]
    set yg [gatevia $xg $yg]
    via2on $xg $yg
    hwire m3 $yg [expr {$bx1 + 0.3}] [expr {$bx2 + 1.1}] 0.3
    addpin $ngate [expr {$bx2 + 0.5}] [expr {$bx2 + 1.0}] $yg $dir

    # ring tapped at its corner, sources strapped to it over their own strip
    set yb [ringtap $name $bx1 $bx2]
    lappend ::drops [list $xs [expr {min($ysource, $yb)}] [expr {max($ysource, $yb)}]]
    via 3 $xs $ysource
    via 3 $xs $yb
    vwire m4 $xs $yb $ysource 0.3
    return [list $bx1 $by1 $bx2 $by2 $yb]
}

# MIM capacitor: bottom plate reached on Metal5, top plate on TopMetal1 brought out beside the plate.
proc mim {name w top bottom x y side} {
    set cell [devcell cap_cmim w $w l $w]
    set bb [place $name $cell $x $y]
    lassign $bb bx1 by1 bx2 by2
    set xc [expr {($bx1 + $bx2) / 2.0}]
    set yc [expr {($by1 + $by2) / 2.0}]
    if {$side eq "down"} {
        rect m6 [expr {$xc - 0.85}] $yc [expr {$xc + 0.85}] [expr {$by1 - 2.0}]
        via 5 $xc [expr {$by1 - 1.2}]
        via 4 $xc [expr {$by1 - 1.2}]
        addpin $top $xc $xc [expr {$by1 - 1.2}] down m4
        set yb [expr {$by1 + 0.5}]
    } else {
        rect m6 [expr {$xc - 0.85}] $yc [expr {$xc + 0.85}] [expr {$by2 + 2.0}]
        via 5 $xc [expr {$by2 + 1.2}]
        via 4 $xc [expr {$by2 + 1.2}]
        addpin $top $xc $xc [expr {$by2 + 1.2}] up m4
        set yb [expr {$by2 - 0.5}]
    }
    sq via4 [expr {$bx1 + 1.0}] $yb 0.26
    sq m4 [expr {$bx1 + 1.0}] $yb 0.4
    addpin $bottom [expr {$bx1 + 1.0}] [expr {$bx1 + 1.0}] $yb $side m4
    return $bb
}

# Resistor chains: straight rppd segments joined by Metal2 stubs and Metal3 jumpers.
# Chains given together are interleaved segment by segment; both ends of a chain are on one side,
# the bottom (drops down) or the top (drops up).
proc chains {prefix w l pitch x y chainlist {ends bottom} {dummy ""}} {
    set cell [devcell rppd w $w l $l bar 0 guard 0]
    set nch [llength $chainlist]
    if {$dummy ne ""} {
        # a segment with both heads on the dummy net at the outer side of the group
        place ${prefix}_dummy_left $cell $x $y
        set x [expr {$x + $pitch}]
    }
    set order {}
    set maxn 0
    foreach c $chainlist { set maxn [expr {max($maxn, [lindex $c 0])}] }
    for {set k 0} {$k < $maxn} {incr k} {
        for {set c 0} {$c < $nch} {incr c} {
            if {$k < [lindex $chainlist $c 0]} { lappend order [list $c $k] }
        }
    }
    set i 0
    foreach ck $order {
        lassign $ck c k
        set name "${prefix}_${c}_$k"
        place $name $cell [expr {$x + $i * $pitch}] $y
        set seg($c,$k) $name
        incr i
    }
    if {$ends eq "bottom"} {
        lassign {R1 R2 down} far near dir
    } else {
        lassign {R2 R1 up} far near dir
    }
    for {set c 0} {$c < $nch} {incr c} {
        lassign [lindex $chainlist $c] n first last
        set off [expr {0.8 + 0.8 * $c}]
        for {set k 0} {$k < $n - 1} {incr k} {
            set end [expr {$k % 2 == 0 ? $far : $near}]
            lassign [pinxy $seg($c,$k) $end] xa ya
            lassign [pinxy $seg($c,[expr {$k + 1}]) $end] xb yb
            set yj [expr {$end eq "R1" ? $ya + $off : $ya - $off}]
            vwire m2 $xa $ya $yj 0.3
            vwire m2 $xb $yb $yj 0.3
            via2head $xa $yj
            via2head $xb $yj
            hwire m3 $yj $xa $xb 0.3
        }
        if {$dir eq "up"} {
            # ends above the jumpers on Metal3 runs of their own, so that their drops can find room in row A
            foreach k [list 0 [expr {$n - 1}]] net [list $first $last] j [list [expr {2 * $c}] [expr {2 * $c + 1}]] {
                lassign [pinxy $seg($c,$k) $near] xa ya
                set yr [expr {$ya + 2.6 + 0.6 * $j}]
                vwire m2 $xa $ya $yr 0.3
                via2head $xa $yr
                set lo [expr {max($x, $xa - 6.0)}]
                set hi [expr {min($x + ($i - 1) * $pitch, $xa + 6.0)}]
                hwire m3 $yr [expr {$lo - 0.15}] [expr {$hi + 0.15}] 0.3
                addpin $net $lo $hi $yr $dir
            }
            continue
        }
        lassign [pinxy $seg($c,0) $near] xa ya
        via2head $xa $ya
        hwire m3 $ya [expr {$xa - 1.0}] $xa 0.3
        addpin $first [expr {$xa - 0.9}] $xa $ya $dir
        lassign [pinxy $seg($c,[expr {$n - 1}]) [expr {$n % 2 == 0 ? $near : $far}]] xb yb
        via2head $xb $yb
        if {$n == 1} {
            hwire m3 $yb $xb [expr {$xb + 1.3}] 0.3
            addpin $last [expr {$xb + 0.8}] [expr {$xb + 1.2}] $yb $dir
        } else {
            hwire m3 $yb [expr {$xb - 0.25}] [expr {$xb + 0.25}] 0.3
            addpin $last $xb $xb $yb $dir
        }
    }
    set xend [expr {$x + $i * $pitch}]
    if {$dummy ne ""} {
        place ${prefix}_dummy_right $cell $xend $y
        foreach side {left right} sgn {-1 1} {
            lassign [pinxy ${prefix}_dummy_$side R1] xt yt
            lassign [pinxy ${prefix}_dummy_$side R2] xd yd
            set xo [expr {$xt + $sgn * 1.0}]
            hwire m2 $yt $xt $xo 0.3
            hwire m2 $yd $xd $xo 0.3
            vwire m2 $xo $yd $yt 0.3
            via2head $xd $yd
            hwire m3 $yd [expr {$xd - 0.25}] [expr {$xd + 0.25}] 0.3
            addpin $dummy $xd $xd $yd $dir
        }
        set xend [expr {$xend + $pitch}]
    }
    return $xend
}

# FLOORPLAN
# Banks at the bottom left and the resistor chains beside them, the bank switches and code inverters
# above (row A), the channel, then Rin, the input pair, the OTA and its capacitors (row B).

set pitch 14.0
set bankw [expr {10 * $pitch + 12.74}]
set bankp_x 3.0
set bankn_x [expr {$bankp_x + $bankw + 12.0}]
set bank_y 3.0
set rowa_y [expr {$bank_y + $bankw + 6.0}]
set rowa_h 8.0
set channel_bottom [expr {$rowa_y + $rowa_h + 2.0}]
set channel_top [expr {$channel_bottom + 66.0}]
set rowdir up

load sdm_int1
box 0um 0um 0um 0um

# BANK ARRAYS
# 9 x 9 units inside a ring of dummies; the assignment is symmetric about the centre (point reflection),
# so every weight has its centroid on the array's centre. Columns hold at most three parts of one net
# each: F Cfix, A weight 16, B 8, C 4, D 2, E 1, X dummy.
set bankcols {
    {F 7 X 2}
    {F 9}
    {F 7 C 2}
    {A 8 D 1}
    {B 4 E 1 B 4}
    {D 1 A 8}
    {C 2 F 7}
    {F 9}
    {X 2 F 7}
}
set exits {}

proc bank {side x0 y0 snet outnet} {
    global pitch bankcols exits
    set cell [devcell cap_cmim w 11.54 l 11.54]
    set wnet [dict create F $snet A ${side}_t4 B ${side}_t3 C ${side}_t2 D ${side}_t1 E ${side}_t0 X vss]
    set span [expr {10 * $pitch + 12.74}]

    # Bottom plates of the inner units: Metal5 along each row, the rows joined in the corners between
    # units, so that no Metal5 lies under the top-plate bridges (that would add about 1 % of fixed
    # capacitance between summing node and output). The ring and the two inner dummy pairs are cut off
    # onto vss, which takes 44 unit plates off the output.
    for {set j 1} {$j <= 9} {incr j} {
        set ilo [expr {$j >= 8 ? 2 : 1}]
        set ihi [expr {$j <= 2 ? 8 : 9}]
        set yb [expr {$y0 + $j * $pitch}]
        rect m5 [expr {$x0 + $ilo * $pitch}] $yb [expr {$x0 + $ihi * $pitch + 12.74}] [expr {$yb + 12.74}]
        rect m5 $x0 $yb [expr {$x0 + ($ilo - 1) * $pitch + 12.74}] [expr {$yb + 12.74}]
        rect m5 [expr {$x0 + ($ihi + 1) * $pitch}] $yb [expr {$x0 + $span}] [expr {$yb + 12.74}]
    }
    for {set j 1} {$j < 9} {incr j} {
        for {set i 2} {$i < 8} {incr i} {
            rect m5 [expr {$x0 + $i * $pitch + 12.74}] [expr {$y0 + $j * $pitch + 12.74}] [expr {$x0 + ($i + 1) * $pitch}] [expr {$y0 + ($j + 1) * $pitch}]
        }
    }

    # Ring rows and the edge, on vss, open at the gap beside the top-right corner, where the output
    # leaves on Metal4
    set xgap [expr {$x0 + 9 * $pitch + 12.74 + 0.63}]
    rect m5 [expr {$x0 - 2.2}] [expr {$y0 - 2.2}] [expr {$x0 + $span + 2.2}] $y0
    rect m5 [expr {$x0 - 2.2}] [expr {$y0 - 2.2}] $x0 [expr {$y0 + $span + 2.2}]
    rect m5 [expr {$x0 + $span}] [expr {$y0 - 2.2}] [expr {$x0 + $span + 2.2}] [expr {$y0 + $span + 2.2}]
    rect m5 $x0 $y0 [expr {$x0 + $span}] [expr {$y0 + 12.74}]
    set ytop [expr {$y0 + 10 * $pitch}]
    rect m5 [expr {$x0 - 2.2}] $ytop [expr {$xgap - 0.63}] [expr {$y0 + $span + 2.2}]
    rect m5 [expr {$xgap + 0.63}] $ytop [expr {$x0 + $span + 2.2}] [expr {$y0 + $span + 2.2}]
    for {set i 0} {$i <= 10} {incr i} {
        for {set j 0} {$j <= 10} {incr j} {
            set xc($i,$j) [expr {$x0 + $i * $pitch + 6.37}]
            set yc($i,$j) [expr {$y0 + $j * $pitch + 6.37}]
        }
    }

    # inner units, part by part
    for {set c 0} {$c < 9} {incr c} {
        set parts [lindex $bankcols $c]
        set r 0
        set nparts [expr {[llength $parts] / 2}]
        set offsets [expr {$nparts == 3 ? {4.5 0 -4.5} : {2.5 -2.5}}]
        set p 0
        foreach {wt n} $parts {
            set net [dict get $wnet $wt]
            set rows {}
            for {set k 0} {$k < $n} {incr k} {
                set i [expr {$c + 1}]
                set j [expr {$r + 1}]
                set name "XB${side}_${wt}_${c}_$r"
                place $name $cell [expr {$x0 + $i * $pitch}] [expr {$y0 + $j * $pitch}]
                if {$k > 0} {
                    rect m6 [expr {$xc($i,$j) - 1.5}] [expr {$yc($i,$j) - $pitch + 5.5}] [expr {$xc($i,$j) + 1.5}] [expr {$yc($i,$j) - 5.5}]
                }
                lappend rows $j
                incr r
            }
            set i [expr {$c + 1}]
            set jt [lindex $rows end]
            if {$wt eq "X"} {
                # dummies join the ring dummy beside them
                set ir [expr {$c == 0 ? 0 : 10}]
                foreach j $rows {
                    rect m6 [expr {min($xc($i,$j), $xc($ir,$j)) }] [expr {$yc($i,$j) - 2.0}] [expr {max($xc($i,$j), $xc($ir,$j))}] [expr {$yc($i,$j) + 2.0}]
                }
            } else {
                set xe [expr {$xc($i,$jt) + [lindex $offsets $p]}]
                via 6 $xe $yc($i,$jt)
                lappend exits [list $net $xe $yc($i,$jt)]
            }
            incr p
        }
    }

    # ring of dummies, both plates on the edge
    for {set i 0} {$i <= 10} {incr i} {
        for {set j 0} {$j <= 10} {incr j} {
            if {$i > 0 && $i < 10 && $j > 0 && $j < 10} continue
            set name "XB${side}_dummy_${i}_$j"
            place $name $cell [expr {$x0 + $i * $pitch}] [expr {$y0 + $j * $pitch}]
            if {$i == 0} {
                rect m6 [expr {$x0 - 2.0}] [expr {$yc($i,$j) - 1.5}] $xc($i,$j) [expr {$yc($i,$j) + 1.5}]
                via 5 [expr {$x0 - 1.2}] $yc($i,$j)
            } elseif {$i == 10} {
                rect m6 $xc($i,$j) [expr {$yc($i,$j) - 1.5}] [expr {$x0 + $span + 2.0}] [expr {$yc($i,$j) + 1.5}]
                via 5 [expr {$x0 + $span + 1.2}] $yc($i,$j)
            } elseif {$j == 0} {
                rect m6 [expr {$xc($i,$j) - 1.5}] [expr {$y0 - 2.0}] [expr {$xc($i,$j) + 1.5}] $yc($i,$j)
                via 5 $xc($i,$j) [expr {$y0 - 1.2}]
            } else {
                rect m6 [expr {$xc($i,$j) - 1.5}] $yc($i,$j) [expr {$xc($i,$j) + 1.5}] [expr {$y0 + $span + 2.0}]
                via 5 $xc($i,$j) [expr {$y0 + $span + 1.2}]
            }
        }
    }

    # The output leaves from the top-right inner unit, the one nearest the OTA, on Metal4 through the
    # gap in the ring. The ring goes to vss from its corner dummy.
    set xv [expr {$x0 + 9 * $pitch + 12.44}]
    sq via4 $xv $yc(9,9) 0.26
    hwire m4 $yc(9,9) [expr {$xv - 0.2}] [expr {$xgap + 0.15}] 0.4
    addpin $outnet $xgap $xgap $yc(9,9) up m4
    via 6 $xc(10,10) $yc(10,10)
    lappend exits [list vss.up $xc(10,10) $yc(10,10)]
}

bank bp $bankp_x $bank_y s1p von
bank bn $bankn_x $bank_y s1n vop

# ROW A: BANK SWITCHES AND CODE INVERTERS
set x [expr {$bankp_x + 2.0}]
foreach side {bp bn} snet {s1p s1n} {
    foreach b {4 3 2 1 0} nf {24 12 6 3 2} pf {48 24 12 6 3} {
        set wn [expr {$b == 0 ? 1.5 : 2.0}]
        set bb [mos X${side}_MN$b sg13_lv_nmos $wn 0.13 $nf [list $snet c${b}l ${side}_t$b vss] $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
        set bb [mos X${side}_MP$b sg13_lv_pmos 2.0 0.13 $pf [list $snet c${b}b ${side}_t$b vdd] $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
        set bb [mos X${side}_MK$b sg13_lv_nmos 0.15 10 1 [list ${side}_t$b c${b}b vcm vss] $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
    }
    if {$side eq "bp"} {
        foreach b {4 3 2 1 0} {
            set bb [mos X_IC${b}A_MN sg13_lv_nmos 0.5 0.13 1 [list c${b}b code$b vss vss] $x $rowa_y]
            set x [expr {[lindex $bb 2] + 2.6}]
            set bb [mos X_IC${b}A_MP sg13_lv_pmos 1.0 0.13 1 [list c${b}b code$b vdd vdd] $x $rowa_y]
            set x [expr {[lindex $bb 2] + 2.6}]
            set bb [mos X_IC${b}B_MN sg13_lv_nmos 0.5 0.13 1 [list c${b}l c${b}b vss vss] $x $rowa_y]
            set x [expr {[lindex $bb 2] + 2.6}]
            set bb [mos X_IC${b}B_MP sg13_lv_pmos 1.0 0.13 1 [list c${b}l c${b}b vdd vdd] $x $rowa_y]
            set x [expr {[lindex $bb 2] + 2.6}]
        }
        set bb [mos X_IE1_MN sg13_lv_nmos 0.5 0.13 1 {enb en vss vss} $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
        set bb [mos X_IE1_MP sg13_lv_pmos 1.0 0.13 1 {enb en vdd vdd} $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
        set bb [mos X_IE2_MN sg13_lv_nmos 0.5 0.13 1 {enl enb vss vss} $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
        set bb [mos X_IE2_MP sg13_lv_pmos 1.0 0.13 1 {enl enb vdd vdd} $x $rowa_y]
        set x [expr {[lindex $bb 2] + 2.6}]
        set bb [mos XMOB sg13_lv_pmos 1 0.13 1 {ib1 enl vdd vdd} $x $rowa_y]
        set x [expr {max([lindex $bb 2] + 2.6, $bankn_x + 2.0)}]
    }
}

# RESONATOR T NETWORK AND CM SENSE RESISTORS
# Beside the n-side bank, under the right end of row A, their ends at the top. Every chain is drawn
# short of its schematic length by what the extra segment ends add (0.26 %, Rin 0.63 %), so that
# the drawn resistance is the schematic's.
set rowdir up
# The chains on the summing nodes and outputs come first and start with those ends, to keep their
# tracks short.
set x [expr {$bankn_x + $bankw + 9.0}]
set x [chains XRG2 0.5 98.19 2.0 $x $bank_y {{20 s1n gmp} {20 s1p gmn}} top]
set x [chains XRC 0.5 98.19 2.0 [expr {$x + 2.0}] $bank_y {{20 vop vcms} {20 von vcms}} top]
set x [chains XRG1 0.5 98.19 2.0 [expr {$x + 2.0}] $bank_y {{20 rgp gmp} {20 rgn gmn}} top]
set x [chains XRGS 0.5 96.295 2.0 [expr {$x + 2.0}] $bank_y {{4 gmp gmn}} top]

# ROW B: RIN, INPUT PAIR, OTA AND ITS CAPACITORS
set rowdir down
set rowb_y [expr {$channel_top + 3.0}]
set x [expr {$bankp_x + 2.0}]
set x [chains XRI 1.0 38.655 2.5 [expr {$x + 1.0}] $rowb_y {{10 vip s1p} {10 vin s1n}} bottom vss]
set x [expr {$x + 2.0}]

# Input pair: two-finger units in two rows, ABAB over BABA, a dummy at each end of each row. Six units of
# 12.5 um fingers a side give the schematic's 150 um. Row 1 is shifted so that its gate drops pass
# between the cells of row 0. Sources, dummies and rings are joined on the ring bar of each row, so that
# tail leaves the pair by one drop a row.
set pair_x $x
set pair_cell 14.6
set pair_gap 7.0
foreach rowname {0 1} pattern {{D A B A B A B D} {D B A B A B A D}} {
    set x [expr {$pair_x + $rowname * 1.6}]
    set y [expr {$rowb_y + $rowname * ($pair_cell + $pair_gap)}]
    set k 0
    set first ""
    foreach f $pattern {
        set name XP_${rowname}_$k
        switch $f {
            A { set bb [pairunit $name 12.5 {x1p s1p} $x $y $rowname] }
            B { set bb [pairunit $name 12.5 {x1n s1n} $x $y $rowname] }
            D { set bb [mos $name sg13_lv_pmos 12.5 2 2 {tail tail tail tail} $x $y 1] }
        }
        if {$first eq ""} { set first [lindex $bb 0] }
        set ytap [lindex $bb 4]
        set x [expr {[lindex $bb 2] + 4.0}]
        incr k
    }
    set last [expr {$x - 4.0}]
    hwire m3 $ytap [expr {$first - 1.6}] [expr {$last - 0.3}] 0.3
    addpin tail [expr {$first - 1.0}] [expr {$last - 1.0}] $ytap $rowdir
}
set x [expr {$x + 2.0}]

# OTA
# Stacked levels, so that x1p and x1n stay within a few tens of um of the pair: the fixed loads
# common-centroid (A B over B A), the lb diode and its feed above them, the tail source on top; then the
# CMFB-controlled loads, the off switches and the second stage, Rz and Cc beside them.
proc level {x y devices} {
    foreach d $devices {
        set bb [mos {*}[lrange $d 0 5] $x $y {*}[lrange $d 6 end]]
        set x [expr {[lindex $bb 2] + 2.6}]
    }
    return $x
}

set loads_x $x
set y $rowb_y
set x [level $loads_x $y {
    {XM3A_0 sg13_lv_nmos 6 12 1 {x1p lb vss vss} 2}
    {XM4A_0 sg13_lv_nmos 6 12 1 {x1n lb vss vss} 2}
}]
set column_x $x
set y [expr {$y + 9.1}]
level $loads_x $y {
    {XM4A_1 sg13_lv_nmos 6 12 1 {x1n lb vss vss} 2}
    {XM3A_1 sg13_lv_nmos 6 12 1 {x1p lb vss vss} 2}
}
set y [expr {$y + 9.1}]
level $loads_x $y {
    {XMLD sg13_lv_nmos 5 12 1 {lb lb vss vss} 2}
    {XMLP sg13_lv_pmos 4 1 1 {lb ib1 vdd vdd} 2}
    {XMOL sg13_lv_nmos 0.3 0.13 1 {lb enb vss vss}}
}
set y [expr {$y + 9.6}]
level $loads_x $y {
    {XMT sg13_lv_pmos 4 1 8 {tail ib1 vdd vdd} 2}
}

set x [level [expr {$column_x + 0.4}] $rowb_y {
    {XM3B sg13_lv_nmos 1.6 4 1 {x1p vcmc vss vss}}
    {XM4B sg13_lv_nmos 1.6 4 1 {x1n vcmc vss vss}}
    {XMOP sg13_lv_nmos 0.3 0.13 1 {x1p enb vss vss}}
    {XMON sg13_lv_nmos 0.3 0.13 1 {x1n enb vss vss}}
    {XM5 sg13_lv_nmos 5 0.5 2 {vop x1p vss vss} 2}
    {XM6 sg13_lv_nmos 5 0.5 2 {von x1n vss vss} 2}
}]
set x [chains XRZ 1.0 50 2.5 $x [expr {$rowb_y + 2.5}] {{1 x1p zp} {1 x1n zn}}]
set x [expr {$x + 2.0}]
set bb [mim XCCP 24.6 zp vop $x [expr {$rowb_y + 3.0}] down]
set x [expr {[lindex $bb 2] + 4.0}]
set bb [mim XCCN 24.6 zn von $x [expr {$rowb_y + 3.0}] down]
set x [expr {[lindex $bb 2] + 4.0}]

# second-stage sources with the bias master above them, then the CMFB amplifier
set sources_x $x
set x [level $x $rowb_y {
    {XM7 sg13_lv_pmos 4 1 16 {vop ib1 vdd vdd} 2}
    {XM8 sg13_lv_pmos 4 1 16 {von ib1 vdd vdd} 2}
}]
set cmfb_x $x
level $sources_x [expr {$rowb_y + 9.1}] {
    {XMB sg13_lv_pmos 4 1 2 {ib1 ib1 vdd vdd} 2}
    {XMCT sg13_lv_pmos 4 1 4 {ctail ib1 vdd vdd} 2}
}
set x [level $cmfb_x $rowb_y {
    {XMC1 sg13_lv_pmos 10 1 1 {vcmc vcms ctail ctail} 2}
    {XMC2 sg13_lv_pmos 10 1 1 {cd2 vcm ctail ctail} 2}
    {XMC3 sg13_lv_nmos 2 4 1 {vcmc vcmc vss vss}}
    {XMC4 sg13_lv_nmos 2 4 1 {cd2 cd2 vss vss}}
}]
set x [level [expr {$x + 2.0}] $rowb_y {
    {XMOC sg13_lv_nmos 0.3 0.13 1 {vcmc enb vss vss}}
    {XMOD sg13_lv_nmos 0.3 0.13 1 {cd2 enb vss vss}}
    {XMOVP sg13_lv_nmos 0.3 0.13 1 {vop enb vcm vss}}
    {XMOVN sg13_lv_nmos 0.3 0.13 1 {von enb vcm vss}}
}]
set bb [mim XCLP 10.25 vop vcms $x [expr {$rowb_y + 3.0}] down]
set x [expr {[lindex $bb 2] + 4.0}]
set bb [mim XCLN 10.25 von vcms $x [expr {$rowb_y + 3.0}] down]
set x [expr {[lindex $bb 2] + 4.0}]
mim XCLB 36.5 lb vss $x [expr {$rowb_y + 3.0}] down

# CHANNEL
# One Metal5 track a net, ordered by where its pins sit. Each supply has a wide track at either edge
# of the channel, one for the rows below and one for the rows above, joined at the left end.

# x1p and x1n do not enter the channel: they run on Metal5 over the row, between the two rows of the
# pair, with tail between them as a shield, so that their tracks are short and apart.
set gap_bottom [expr {$rowb_y + $pair_cell}]
set local [dict create x1p [expr {$gap_bottom + 1.0}] tail [expr {$gap_bottom + 3.5}] x1n [expr {$gap_bottom + 6.0}]]

set supplies {vdd vss}
set split {}
foreach p $pins {
    lassign $p net x1 x2 y dir layer stretch
    if {$net in $supplies} { set net "$net.$dir" }
    lappend split [list $net $x1 $x2 $y $dir $layer $stretch]
}
set pins $split
set netsy [dict create]
foreach p $pins {
    lassign $p net x1 x2 y
    dict lappend netsy $net $y
}
foreach e $exits {
    lassign $e net x y
    dict lappend netsy $net $y
}
set order {}
dict for {net ys} $netsy {
    set sum 0.0
    foreach y $ys { set sum [expr {$sum + $y}] }
    lappend order [list $net [expr {$sum / [llength $ys]}]]
}
set order [lsort -real -index 1 [lsearch -all -inline -not -regexp $order "^([join [dict keys $local] |]) "]]
set order [concat {{vss.up 0} {vdd.up 0}} [lsearch -all -inline -not -regexp $order {^v(dd|ss)\.}] {{vdd.down 0} {vss.down 0}}]

# Summing nodes and outputs go in one fixed group, each beside quiet tracks only: a summing node next to
# the opposite output would subtract from the bank, on one side only.
set group {s1p vcm s1n enb ib1 vop vcms von}
set at [lsearch -index 0 $order s1p]
set rest {}
foreach item $order { if {[lindex $item 0] ni $group} { lappend rest $item } }
set order [concat [lrange $rest 0 [expr {$at - 1}]] [lmap net $group { list $net 0 }] [lrange $rest $at end]]
# The summing nodes and outputs get wider spaces to their neighbours. The code and enable inputs are
# a few um long each and far apart, so they share one track.
set spaced {s1p s1n vop von}
set shared {code4 code3 code2 code1 code0 en}
set y [expr {$channel_bottom + 1.0}]
set previous ""
foreach item $order {
    set net [lindex $item 0]
    set wide [regexp {^v(dd|ss)\.} $net]
    set w [expr {$wide ? 3.0 : 0.5}]
    if {$net in $shared && [info exists shared_y]} {
        dict set track $net $shared_y
        dict set trackw $net $w
        continue
    }
    if {$net in $spaced || $previous in $spaced} { set y [expr {$y + 1.0}] }
    set previous $net
    set y [expr {$y + $w / 2.0}]
    dict set track $net $y
    dict set trackw $net $w
    if {$net in $shared} { set shared_y $y }
    set y [expr {$y + $w / 2.0 + 0.5}]
}
if {$y > $channel_top - 1.0} { error "channel too small: tracks end at $y, channel top $channel_top" }
dict for {net y} $local {
    dict set track $net $y
    dict set trackw $net 0.5
}

# DROPS
# Pins with the least freedom choose first.

set keyed {}
foreach p $pins { lappend keyed [list [expr {[lindex $p 2] - [lindex $p 1]}] $p] }
set pins {}
foreach kp [lsort -real -index 0 $keyed] { lappend pins [lindex $kp 1] }
set unrouted 0
set xmin [dict create]
set xmax [dict create]

foreach p $pins {
    lassign $p net x1 x2 y dir layer stretch
    set ty [dict get $track $net]
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty)}]
    set found [findx $x1 $x2 $y1 $y2]
    if {$found eq "" && $stretch ne {0 0}} {
        lassign $stretch sl sr
        set found [findx [expr {$x1 - $sl}] [expr {$x2 + $sr}] $y1 $y2]
        if {$found ne ""} { hwire m3 $y [expr {min($found, $x1) - 0.15}] [expr {max($found, $x2) + 0.15}] 0.3 }
    }
    if {$found eq ""} {
        puts "unrouted: $net pin at ($x1..$x2, $y)"
        incr unrouted
        continue
    }
    set x [g $found]
    lappend drops [list $x $y1 $y2]
    if {$layer eq "m3"} { via 3 $x $y }
    vwire m4 $x $y $ty 0.3
    via 4 $x $ty
    if {![dict exists $xmin $net] || $x < [dict get $xmin $net]} { dict set xmin $net $x }
    if {![dict exists $xmax $net] || $x > [dict get $xmax $net]} { dict set xmax $net $x }
}

# bank exits on TopMetal2, down to their track
foreach e $exits {
    lassign $e net x y
    set ty [dict get $track $net]
    vwire m7 $x $y $ty 2.0
    via 6 $x $ty
    via 5 $x $ty
    if {![dict exists $xmin $net] || $x - 0.5 < [dict get $xmin $net]} { dict set xmin $net [expr {$x - 0.5}] }
    if {![dict exists $xmax $net] || $x + 0.5 > [dict get $xmax $net]} { dict set xmax $net [expr {$x + 0.5}] }
}

dict for {net ty} $track {
    set w [dict get $trackw $net]
    set xa [expr {[dict get $xmin $net] - 0.5}]
    set xb [expr {[dict get $xmax $net] + 0.5}]
    if {$xb - $xa < 2.0} { set xb [expr {$xa + 2.0}] }
    hwire m5 $ty $xa $xb $w
}

set xleft [expr {min([dict get $xmin vdd.up], [dict get $xmin vdd.down], [dict get $xmin vss.up], [dict get $xmin vss.down])}]
foreach supply $supplies xs [list [expr {$xleft - 2.5}] [expr {$xleft - 1.5}]] {
    foreach half {up down} {
        set ty [dict get $track $supply.$half]
        hwire m5 $ty $xs [dict get $xmin $supply.$half] [dict get $trackw $supply.$half]
        via 4 $xs $ty
    }
    vwire m4 $xs [dict get $track $supply.up] [dict get $track $supply.down] 0.6
}
dict set track vdd [dict get $track vdd.up]
dict set track vss [dict get $track vss.up]
dict set xmin vdd [expr {$xleft - 1.5}]
dict set xmin vss [expr {$xleft - 1.0}]

# PORTS
set portlist {vip vin vop von s1p s1n rgp rgn code4 code3 code2 code1 code0 vcm ib1 en vdd vss}
set k 1
foreach net $portlist {
    set ty [dict get $track $net]
    set xa [expr {[dict get $xmin $net] - 0.5}]
    box [g $xa]um [g [expr {$ty - 0.3}]]um [g [expr {$xa + 0.6}]]um [g [expr {$ty + 0.3}]]um
    label $net c metal5
    port make $k
    incr k
}

puts "unrouted pins: $unrouted"
select top cell
puts "cell box: [box values]"
gds write $outdir/sdm_int1.gds
quit -noprompt

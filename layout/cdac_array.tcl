# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_array.tcl
# 32 x 32 units of 1 x 1 um and a ring of shorted dummies, split into two halves of 16 columns
# by a central channel that carries the plate buses. Each row holds one main half-row and its
# copy's mirror image; row 31-y holds the point image of row y, so every plate is centred on the
# array and the copy half is the main half mirrored. Units of one plate in a half-row share one
# met3 bottom plate, which leaves through a tab at its inner end into the channel between rows
# and on a met2 stub to its bus. Nothing lies under the plates: every um of plate wiring is
# charged from VREF, so the plates carry no shield and the buses run once, down the middle.
# TOP (met4) runs only over the units.

# GRID, um
set px 2.48
set py 3.2
set out build/gds/cdac_array.gds

# MIDDLE GAP: rows 16 to 31 sit this much higher, for the buses' crossing between the halves
set gap 6.5


# CHANNEL: bus tracks 1.6 um apart from the inner dummy column; the copy half is the mirror
set track0 42.2
set tpitch 1.6
set mirror [expr {2 * ($track0 + 9 * $tpitch + 0.4 + 0.8)}]

# BUSES: track index of each net below the crossing (mains on the left, copies mirrored on the
# right). Above it the copies take the left half, half a pitch inward, and the mains the right.
set order {M8 M7 M6 M5 M4 M3 M2 M1 M0 CD}
set crossing {M8 M7 M6 M5 M4 M3 M2 M1}
proc twin {net} { string map {M C C M} $net }

drc off
load cdac_array

# Draw (or erase) a rectangle on the left, or its mirror image on the right
proc rect {layer side x1 y1 x2 y2 {how paint}} {
    global mirror
    if {$side eq "R"} { lassign [list [expr {$mirror - $x2}] [expr {$mirror - $x1}]] x1 x2 }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    {*}$how $layer
}
proc cx {s} { global px; expr {$s * $px} }
proc cy {y} {
    global py gap
    expr {$y * $py + ($y >= 16 ? $gap : 0)}
}
proc via2 {side x y} {
    rect metal2 $side [expr {$x - 0.045}] [expr {$y - 0.14}] [expr {$x + 0.325}] [expr {$y + 0.14}]
    rect via2 $side $x [expr {$y - 0.14}] [expr {$x + 0.28}] [expr {$y + 0.14}]
}
proc stack {side x y} {
    rect metal1 $side [expr {$x - 0.03}] [expr {$y - 0.13}] [expr {$x + 0.31}] [expr {$y + 0.13}]
    rect via1 $side [expr {$x + 0.01}] [expr {$y - 0.13}] [expr {$x + 0.27}] [expr {$y + 0.13}]
    via2 $side $x $y
}

# Bus tracks: absolute x of a net's bus below and above the crossing
proc trackx {k} { global track0 tpitch; expr {$track0 + $k * $tpitch} }
proc busx {net upper} {
    global order mirror crossing
    set main [string map {C M} $net]
    if {$net eq "CD" || $net eq "MD"} { set main CD }
    set x [trackx [lsearch $order $main]]
    if {$upper && [lsearch $crossing $main] >= 0} { set x [expr {$x + 0.8}] }
    set left [expr {[string index $net 0] eq "M" || $net eq "CD"}]
    if {$net eq "MD"} { set left 0 }
    if {$upper && [lsearch $crossing $main] >= 0} { set left [expr {!$left}] }
    expr {$left ? $x : $mirror - $x - 0.4}
}

# UNITS OF ONE PLATE: capm and contact each, one met3 plate under all. A plate loses the fringe
# of TOP's strips into the 1.34 um gap at each of its two ends, so its outer unit carries a
# tab under its own TOP strip, on the side away from the stubs, that gives the plate the
# capacitance of units inside a plate: every unit then weighs the same, whatever its plate's length.
proc segment {side y a b {comp 0}} {
    set c [cy $y]
    for {set s $a} {$s <= $b} {incr s} {
        set x [cx $s]
        rect mimcap $side $x $c [expr {$x + 1}] [expr {$c + 1}]
        rect mimcc $side [expr {$x + 0.34}] [expr {$c + 0.08}] [expr {$x + 0.66}] [expr {$c + 0.92}]
    }
    rect metal3 $side [expr {[cx $a] - 0.14}] [expr {$c - 0.14}] [expr {[cx $b] + 1.14}] [expr {$c + 1.14}]
    if {$comp > 0} {
        set x [expr {[cx $a] + 0.5}]
        if {$y < 16} {
            set y1 [expr {$c + 1.14}]
            set y2 [expr {$c + 1.44}]
        } else {
            set y1 [expr {$c - 0.44}]
            set y2 [expr {$c - 0.14}]
        }
        rect metal3 $side [expr {$x - $comp / 2}] $y1 [expr {$x + $comp / 2}] $y2
        rect metal4 $side [expr {$x - $comp / 2}] $y1 [expr {$x + $comp / 2}] $y2
    }
}

# INNER END: a tab below (rows 0 to 15) or above (16 to 31) the plate's inner unit, clear of
# its TOP strip, with a via to met2
set ends {}
proc tab {side y b} {
    set c [cy $y]
    set x [cx $b]
    set upper [expr {$y >= 16}]
    set edge [expr {$upper ? $c + 1.14 : $c - 0.14}]
    set yv [expr {$upper ? $c + 1.36 : $c - 0.36}]
    set far [expr {$upper ? $yv + 0.28 : $yv - 0.28}]
    rect metal3 $side [expr {$x + 0.8}] [expr {min($edge, $far)}] [expr {$x + 1.14}] [expr {max($edge, $far)}]
    return $yv
}
# absolute x of a point of the left half, or of its mirror image on the right
proc absx {side x} {
    global mirror
    expr {$side eq "L" ? $x : $mirror - $x}
}

# STUB: the innermost plate of a half-row, on met2 in the channel beside the row to its bus
proc stub {side y b net} {
    global ends
    set x [cx $b]
    set yv [tab $side $y $b]
    via2 $side [expr {$x + 0.83}] $yv
    set xa [absx $side [expr {$x + 1.0}]]
    set xb [busx $net [expr {$y >= 16}]]
    rect metal2 L [expr {min($xa, $xb + 0.06)}] [expr {$yv - 0.07}] [expr {max($xa, $xb + 0.34)}] [expr {$yv + 0.07}]
    via2 L [expr {$xb + 0.06}] $yv
    lappend ends $net $yv
}

# PASSING LINE: a plate further out leaves on met1 under the plates inside it, which shield it
# from TOP, at its own track (inner plates lower, so no drop crosses a line); under the inner
# dummy column it steps to a wider pitch, clear of the other lines' vias at the buses
proc passline {side y b net track jog level} {
    global ends
    set c [cy $y]
    set x [cx $b]
    set yv [tab $side $y $b]
    set upper [expr {$y >= 16}]
    set yt [expr {$upper ? $c + 1.0 - $track : $c + $track}]
    set yl [expr {$upper ? $c + 1.0 - $level : $c + $level}]
    stack $side [expr {$x + 0.83}] $yv
    rect metal1 $side [expr {$x + 0.9}] [expr {min($yv, $yt) - 0.07}] [expr {$x + 1.04}] [expr {max($yv, $yt) + 0.07}]
    rect metal1 $side [expr {$x + 0.9}] [expr {$yt - 0.07}] [expr {$jog + 0.14}] [expr {$yt + 0.07}]
    rect metal1 $side $jog [expr {min($yt, $yl) - 0.07}] [expr {$jog + 0.14}] [expr {max($yt, $yl) + 0.07}]
    set xa [absx $side [expr {$jog + 0.07}]]
    set xb [busx $net $upper]
    rect metal1 L [expr {min($xa, $xb + 0.06) - 0.07}] [expr {$yl - 0.07}] [expr {max($xa, $xb + 0.34) + 0.07}] [expr {$yl + 0.07}]
    stack L [expr {$xb + 0.06}] $yl
    lappend ends $net $yl
}

# SUBSTRATE TIE: a tap under a dummy column between two rows, up to a met2 bridge and a via2
# into the column's met3, so the substrate under the array is VSS
proc subtap {side s y} {
    set x [expr {[cx $s] + 0.18}]
    set ym [expr {([cy $y] + 1 + [cy [expr {$y + 1}]]) / 2}]
    rect psd $side $x [expr {$ym - 0.3}] [expr {$x + 0.7}] [expr {$ym + 0.3}]
    rect psc $side [expr {$x + 0.18}] [expr {$ym - 0.17}] [expr {$x + 0.52}] [expr {$ym + 0.17}]
    rect li $side [expr {$x + 0.1}] [expr {$ym - 0.25}] [expr {$x + 0.6}] [expr {$ym + 0.25}]
    rect mcon $side [expr {$x + 0.18}] [expr {$ym - 0.17}] [expr {$x + 0.52}] [expr {$ym + 0.17}]
    rect metal1 $side [expr {$x + 0.05}] [expr {$ym - 0.3}] [expr {$x + 0.65}] [expr {$ym + 0.3}]
    rect via1 $side [expr {$x + 0.2}] [expr {$ym - 0.15}] [expr {$x + 0.5}] [expr {$ym + 0.15}]
    rect metal2 $side [expr {[cx $s] - 0.14}] [expr {$ym - 0.4}] [expr {[cx $s] + 1.14}] [expr {$ym + 0.4}]
    via2 $side [expr {[cx $s] + 0.36}] $ym
}

# ROWS: r = distance from the nearer edge row
proc family {r} {
    if {$r < 8} { return 8 } elseif {$r < 12} { return 7 } elseif {$r < 14} { return 6 }
    return mix
}
for {set y 0} {$y < 32} {incr y} {
    set r [expr {min($y, 31 - $y)}]
    set f [family $r]
    foreach side {L R} {
        set p [expr {($y < 16) == ($side eq "L") ? "M" : "C"}]
        if {$f ne "mix"} {
            segment $side $y 0 15
            stub $side $y 15 $p$f
            continue
        }
        if {$r == 14} { set single ${p}1 } elseif {$p eq "M"} { set single [expr {$y < 16 ? "M0" : "MD"}] } else {
            set single [expr {$y < 16 ? "C0" : "CD"}]
        }
        foreach {net a b track jog level comp} [list ${p}5 0 7 0.92 39.6 1.55 0 \
                ${p}4 8 11 0.64 39.95 1.05 0 ${p}3 12 13 0.36 40.3 0.55 0.57 ${p}2 14 14 0.08 40.65 0.05 0.72] {
            segment $side $y $a $b $comp
            passline $side $y $b $net $track $jog $level
        }
        segment $side $y 15 15 0.75
        stub $side $y 15 $single
    }
}

# DUMMY RING: shorted units in a column at each side of each half, a row below and a row above;
# the top row is offset so TOP's strips pass beside its contacts
set yb [expr {-$py}]
set yt [expr {[cy 32]}]
foreach side {L R} {
    foreach s {-1 16} {
        set x [cx $s]
        for {set j -1} {$j <= 32} {incr j} {
            set c [expr {$j < 0 ? $yb : [cy $j]}]
            rect mimcap $side $x $c [expr {$x + 1}] [expr {$c + 1}]
            rect mimcc $side [expr {$x + 0.08}] [expr {$c + 0.08}] [expr {$x + 0.92}] [expr {$c + 0.92}]
            if {$j < 32} {
                set cn [cy [expr {$j + 1}]]
                set ym [expr {($c + 1 + $cn) / 2}]
                rect via3 $side [expr {$x + 0.13}] [expr {$ym - 0.16}] [expr {$x + 0.87}] [expr {$ym + 0.16}]
            }
        }
        rect metal3 $side [expr {$x - 0.14}] [expr {$yb - 0.5}] [expr {$x + 1.14}] [expr {$yt + 1.8}]
        rect metal4 $side [expr {$x + 0.065}] [expr {$yb + 0.065}] [expr {$x + 0.935}] [expr {$yt + 0.935}]
        if {$s < 0} { for {set y 0} {$y < 31} {incr y} { subtap $side $s $y } }
    }
    for {set s 0} {$s < 16} {incr s} {
        set x [cx $s]
        rect mimcap $side $x $yb [expr {$x + 1}] [expr {$yb + 1}]
        rect mimcc $side [expr {$x + 0.08}] [expr {$yb + 0.08}] [expr {$x + 0.92}] [expr {$yb + 0.92}]
    }
    for {set s 0} {$s < 15} {incr s} {
        set x [expr {[cx $s] + 1.24}]
        rect mimcap $side $x $yt [expr {$x + 1}] [expr {$yt + 1}]
        rect mimcc $side [expr {$x + 0.34}] [expr {$yt + 0.08}] [expr {$x + 0.66}] [expr {$yt + 0.92}]
        rect metal4 $side [expr {$x + 0.335}] [expr {$yt + 0.07}] [expr {$x + 0.665}] [expr {$yt + 1.51}]
        rect via3 $side [expr {$x + 0.34}] [expr {$yt + 1.14}] [expr {$x + 0.66}] [expr {$yt + 1.46}]
    }
    rect metal3 $side [cx -1] [expr {$yb - 0.5}] [expr {[cx 16] + 1.14}] [expr {$yb + 1.5}]
    rect metal3 $side [cx -1] [expr {$yt - 0.5}] [expr {[cx 16] + 1.14}] [expr {$yt + 1.8}]
    rect metal4 $side [cx -1] [expr {$yb + 0.065}] [expr {[cx 16] + 0.935}] [expr {$yb + 0.935}]
}

# TOP: one met4 strip a column over the contacts, joined above the top dummy row
foreach side {L R} {
    for {set s 0} {$s < 16} {incr s} {
        set x [cx $s]
        rect metal4 $side [expr {$x + 0.325}] -0.5 [expr {$x + 0.675}] [expr {$yt + 3.0}]
    }
    rect metal4 $side 0.065 [expr {$yt + 2.0}] [expr {$mirror / 2}] [expr {$yt + 3.0}]
}

# BUSES (met3) and their crossing between rows 15 and 16
# Each crossing net leaves its lower track on a met2 (mains) or met1 (copies) line to its upper
# track in the other half, at its own level of the gap.
set ylow [expr {$yb - 2.0}]
set ycross [expr {[cy 15] + 2.0}]
array set top {}
array set bottom {}
foreach {net yl} $ends {
    set upper [expr {$yl > $ycross}]
    set key "$net,$upper"
    if {![info exists top($key)] || $yl > $top($key)} { set top($key) $yl }
    if {![info exists bottom($key)] || $yl < $bottom($key)} { set bottom($key) $yl }
}
set k 0
foreach main $crossing {
    foreach net [list $main [twin $main]] {
        set yj [expr {$ycross + 0.4 * $k + ([string index $net 0] eq "C" ? 3.4 : 0)}]
        set xl [busx $net 0]
        set xu [busx $net 1]
        rect metal3 L $xl $ylow [expr {$xl + 0.4}] [expr {$yj + 0.2}]
        rect metal3 L $xu [expr {$yj - 0.2}] [expr {$xu + 0.4}] [expr {$top($net,1) + 0.2}]
        if {[string index $net 0] eq "M"} {
            via2 L [expr {$xl + 0.06}] $yj
            via2 L [expr {$xu + 0.06}] $yj
            rect metal2 L [expr {min($xl, $xu) + 0.06}] [expr {$yj - 0.07}] [expr {max($xl, $xu) + 0.34}] [expr {$yj + 0.07}]
        } else {
            stack L [expr {$xl + 0.06}] $yj
            stack L [expr {$xu + 0.06}] $yj
            rect metal1 L [expr {min($xl, $xu) + 0.06}] [expr {$yj - 0.07}] [expr {max($xl, $xu) + 0.34}] [expr {$yj + 0.07}]
        }
    }
    incr k
}
foreach net {M0 C0 CD MD} {
    set upper [expr {$net eq "CD" || $net eq "MD"}]
    set x [busx $net $upper]
    rect metal3 L $x $ylow [expr {$x + 0.4}] [expr {$top($net,$upper) + 0.2}]
}

# PORTS: plates at their bus's foot
proc pin {name layer x1 y1 x2 y2 idx} {
    rect $layer L $x1 $y1 $x2 $y2 [list label $name c]
    port make $idx
}
set ports {TOP M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD VSS}
foreach net [lrange $ports 1 end-1] {
    set x [busx $net 0]
    pin $net metal3 $x $ylow [expr {$x + 0.4}] [expr {$ylow + 0.4}] [expr {[lsearch $ports $net] + 1}]
}
pin TOP metal4 10 [expr {$yt + 2.0}] 11 [expr {$yt + 3.0}] 1
pin VSS metal4 [cx -1] [expr {$yb + 0.08}] [expr {[cx -1] + 0.84}] [expr {$yb + 0.92}] 22

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

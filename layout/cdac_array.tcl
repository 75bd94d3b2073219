# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_array.tcl
# 32 x 32 units of 1 x 1 um, each on its own met3 plate, and a ring of shorted dummies.
# Each row holds one main half-row and its copy's mirror image; row 31-y holds the point
# image of row y, so every plate is centred on the array and the copy half is the main half
# mirrored. Half-rows leave through their own side on met1 lines under a VSS met2 shield;
# TOP (met4) runs only over the units.

# GRID, um
set px 2.48
set py 3.2
set mirror [expr {31 * $px + 1.0}]
set out build/gds/cdac_array.gds

# PLATE TRACKS (met1, under the plates): bottom and top margin, three under the units
array set track {B -0.3 I1 0.05 I2 0.4 I3 0.75 T 1.3}

# NETS: left buses outward from the array; the right side carries each one's mirror
set buses {M8 C8 M7 C7 M6 C6 M5 C5 M4 C4 M3 C3 M2 C2 M1 C1 M0 CD}
set joined [lrange $buses 0 15]
proc twin {net} { string map {M C C M} $net }
proc busx {k} { expr {-4.6 - 0.8 * $k} }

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
proc via2 {side x y} {
    rect metal2 $side [expr {$x - 0.045}] [expr {$y - 0.14}] [expr {$x + 0.325}] [expr {$y + 0.14}]
    rect via2 $side $x [expr {$y - 0.14}] [expr {$x + 0.28}] [expr {$y + 0.14}]
}
# met1 up to met3, through a hole in the shield when asked
proc stack {side x y {hole 0}} {
    if {$hole} {
        rect metal2 $side [expr {$x - 0.185}] [expr {$y - 0.28}] [expr {$x + 0.465}] [expr {$y + 0.28}] erase
    }
    rect metal1 $side [expr {$x - 0.03}] [expr {$y - 0.13}] [expr {$x + 0.31}] [expr {$y + 0.13}]
    rect via1 $side [expr {$x + 0.01}] [expr {$y - 0.13}] [expr {$x + 0.27}] [expr {$y + 0.13}]
    via2 $side $x $y
}

# UNIT: capm, top plate contact at the outer edge, its own met3 plate, via down to a margin track
proc unit {side s cy tk} {
    global track
    set x [cx $s]
    rect mimcap $side $x $cy [expr {$x + 1}] [expr {$cy + 1}]
    rect mimcc $side [expr {$x + 0.08}] [expr {$cy + 0.08}] [expr {$x + 0.4}] [expr {$cy + 0.92}]
    rect metal3 $side [expr {$x - 0.14}] [expr {$cy - 0.5}] [expr {$x + 1.14}] [expr {$cy + 1.5}]
    stack $side [expr {$x + 0.36}] [expr {$cy + $track($tk)}] 1
}

# HALF-ROW: segments {net first last margin-track inner-track}, slots counted from the outer edge.
# A segment's margin line runs outward under its units; where others lie outside it, the line
# steps to its inner track in the gap before its first unit and runs out under theirs.
proc halfrow {side cy segments} {
    global track buses
    foreach seg $segments {
        lassign $seg net a b tk inner
        for {set i $a} {$i <= $b} {incr i} { unit $side $i $cy $tk }
        set y [expr {$cy + $track($tk)}]
        set xend [expr {[cx $b] + 0.5}]
        if {$inner ne ""} {
            set xg [expr {[cx [expr {$a - 1}]] + 1.64}]
            set yi [expr {$cy + $track($inner)}]
            rect metal1 $side $xg [expr {$y - 0.07}] $xend [expr {$y + 0.07}]
            rect metal1 $side $xg [expr {min($y, $yi) - 0.07}] [expr {$xg + 0.2}] [expr {max($y, $yi) + 0.07}]
            lassign [list $yi [expr {$xg + 0.2}]] y xend
        }
        set bx [busx [lsearch $buses [expr {$side eq "L" ? $net : [twin $net]}]]]
        rect metal1 $side $bx [expr {$y - 0.07}] $xend [expr {$y + 0.07}]
        stack $side [expr {$bx + 0.06}] $y
    }
}

# SUBSTRATE TIE: a tap under the ring column between two rows, up to a met2 bridge between
# their shields, so the substrate under the array is VSS and no plate couples through it
proc subtap {side cy} {
    set x [expr {[cx -1] + 0.18}]
    set y [expr {$cy + 1.8}]
    rect psd $side $x $y [expr {$x + 0.7}] [expr {$y + 0.6}]
    rect psc $side [expr {$x + 0.18}] [expr {$y + 0.13}] [expr {$x + 0.52}] [expr {$y + 0.47}]
    rect li $side [expr {$x + 0.1}] [expr {$y + 0.05}] [expr {$x + 0.6}] [expr {$y + 0.55}]
    rect mcon $side [expr {$x + 0.18}] [expr {$y + 0.13}] [expr {$x + 0.52}] [expr {$y + 0.47}]
    rect metal1 $side [expr {$x + 0.05}] $y [expr {$x + 0.65}] [expr {$y + 0.6}]
    rect via1 $side [expr {$x + 0.2}] [expr {$y + 0.15}] [expr {$x + 0.5}] [expr {$y + 0.45}]
    rect metal2 $side [expr {[cx -1] - 0.14}] [expr {$cy + 1.7}] [expr {[cx -1] + 1.14}] [expr {$cy + 2.5}]
}

# ROWS: r = distance from the nearer edge row
proc family {r} {
    if {$r < 8} { return 8 } elseif {$r < 12} { return 7 } elseif {$r < 14} { return 6 }
    return mix
}
for {set y 0} {$y < 32} {incr y} {
    set cy [expr {$y * $py}]
    set r [expr {min($y, 31 - $y)}]
    set f [family $r]
    foreach side {L R} {
        # shield: a met2 sheet on VSS over the row's met1 lines, tied to the ring
        rect metal2 $side [expr {[cx -1] - 0.14}] [expr {$cy - 0.75}] [expr {$mirror / 2}] [expr {$cy + 1.75}]
        via2 $side [expr {[cx -1] + 0.36}] [expr {$cy + 1.4}]
        if {$y < 31} { subtap $side $cy }
    }
    foreach side {L R} {
        set p [expr {($y < 16) == ($side eq "L") ? "M" : "C"}]
        if {$f ne "mix"} {
            halfrow $side $cy [list [list $p$f 0 15 B ""]]
            continue
        }
        if {$r == 14} { set single ${p}1 } elseif {$p eq "M"} { set single [expr {$y < 16 ? "M0" : "MD"}] } else {
            set single [expr {$y < 16 ? "C0" : "CD"}]
        }
        halfrow $side $cy [list [list ${p}5 0 7 B ""] [list ${p}4 8 11 T ""] \
            [list ${p}3 12 13 B I1] [list ${p}2 14 14 T I3] [list $single 15 15 B I2]]
    }
}

# DUMMY RING: shorted units; the top row is offset so TOP's strips pass beside its contacts
set yb [expr {-$py}]
set yt [expr {32 * $py}]
foreach side {L R} {
    set x [cx -1]
    for {set j -1} {$j <= 32} {incr j} {
        set cy [expr {$j * $py}]
        rect mimcap $side $x $cy [expr {$x + 1}] [expr {$cy + 1}]
        rect mimcc $side [expr {$x + 0.08}] [expr {$cy + 0.08}] [expr {$x + 0.92}] [expr {$cy + 0.92}]
        if {$j < 32} {
            rect via3 $side [expr {$x + 0.13}] [expr {$cy + 1.94}] [expr {$x + 0.87}] [expr {$cy + 2.26}]
        }
    }
    rect metal3 $side [expr {$x - 0.14}] [expr {$yb - 0.5}] [expr {$x + 1.14}] [expr {$yt + 1.8}]
    rect metal4 $side [expr {$x + 0.065}] [expr {$yb + 0.065}] [expr {$x + 0.935}] [expr {$yt + 0.935}]
    for {set s 0} {$s < 16} {incr s} {
        set x [cx $s]
        rect mimcap $side $x $yb [expr {$x + 1}] [expr {$yb + 1}]
        rect mimcc $side [expr {$x + 0.08}] [expr {$yb + 0.08}] [expr {$x + 0.92}] [expr {$yb + 0.92}]
        rect mimcap $side [expr {$x + 0.12}] $yt [expr {$x + 1.12}] [expr {$yt + 1}]
        rect mimcc $side [expr {$x + 0.72}] [expr {$yt + 0.08}] [expr {$x + 1.04}] [expr {$yt + 0.92}]
        rect metal4 $side [expr {$x + 0.715}] [expr {$yt + 0.07}] [expr {$x + 1.105}] [expr {$yt + 1.51}]
        rect via3 $side [expr {$x + 0.72}] [expr {$yt + 1.14}] [expr {$x + 1.04}] [expr {$yt + 1.46}]
    }
    rect metal3 $side [cx -1] [expr {$yb - 0.5}] [expr {$mirror / 2}] [expr {$yb + 1.5}]
    rect metal3 $side [cx -1] [expr {$yt - 0.5}] [expr {$mirror / 2}] [expr {$yt + 1.8}]
    rect metal4 $side [cx -1] [expr {$yb + 0.065}] [expr {$mirror / 2}] [expr {$yb + 0.935}]
}

# TOP: one met4 strip a column over the contacts, joined above the top dummy row
foreach side {L R} {
    for {set s 0} {$s < 16} {incr s} {
        set x [cx $s]
        rect metal4 $side [expr {$x + 0.065}] -0.5 [expr {$x + 0.415}] [expr {$yt + 3.0}]
    }
    rect metal4 $side 0.065 [expr {$yt + 2.0}] [expr {$mirror / 2}] [expr {$yt + 3.0}]
}

# BUSES (met3) and the joins below the array (met2)
set ylow [expr {$yb - 5.0}]
foreach side {L R} {
    for {set k 0} {$k < [llength $buses]} {incr k} {
        set bx [busx $k]
        rect metal3 $side $bx [expr {$ylow - 0.6 * 17}] [expr {$bx + 0.4}] [expr {31 * $py + 1.5}]
    }
}
for {set j 0} {$j < [llength $joined]} {incr j} {
    set net [lindex $joined $j]
    set xl [busx [lsearch $buses $net]]
    set xr [expr {$mirror - [busx [lsearch $buses [twin $net]]] - 0.4}]
    set y [expr {$ylow - 0.6 * $j}]
    rect metal2 L $xl [expr {$y - 0.1}] [expr {$xr + 0.2}] [expr {$y + 0.1}]
    via2 L [expr {$xl + 0.06}] $y
    via2 L [expr {$xr + 0.06}] $y
}

# PORTS: plates at their bus's foot, the right side for the two nets that exist only there
proc pin {name layer side x1 y1 x2 y2 idx} {
    rect $layer $side $x1 $y1 $x2 $y2 [list label $name c]
    port make $idx
}
set ports {TOP M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD VSS}
set ybot [expr {$ylow - 0.6 * 17}]
foreach net [lrange $ports 1 end-1] {
    set side [expr {[lsearch $buses $net] < 0 ? "R" : "L"}]
    set bx [busx [lsearch $buses [expr {$side eq "L" ? $net : [twin $net]}]]]
    pin $net metal3 $side $bx $ybot [expr {$bx + 0.4}] [expr {$ybot + 0.4}] [expr {[lsearch $ports $net] + 1}]
}
pin TOP metal4 L 10 [expr {$yt + 2.0}] 11 [expr {$yt + 3.0}] 1
pin VSS metal4 L [cx -1] [expr {$yb + 0.08}] [expr {[cx -1] + 0.84}] [expr {$yb + 0.92}] 22

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

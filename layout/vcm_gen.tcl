# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vcm_gen.tcl
# A row of 140 res_high_po segments sits over four device rows, with the decap to its right.
# The divider's two halves are interdigitated segment by segment between dummies; every other
# chain runs as a meander of neighbours. Between the rows lie horizontal channels: each device
# terminal leaves on a met1 stub to its net's met2 track, and a net that reaches more than one
# channel is joined by a vertical met3 lane in a band right of the devices. The follower's
# eight units flank the replica and the bias copy on one gate line, with a dummy at each end.

set out build/gds/vcm_gen.gds

drc off
snap internal

proc ongrid {v} { expr {round($v * 200) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# CHANNELS: the top track's y, and the nets from the top down at 0.6 um. The divider's nodes
# (G, GH, R) lie apart from X, D and the enables, behind a VSS or VDD track.
set pitch 0.6
set channels {
    CR -2.1  {DT GH G R RD N VSS X XZ S2}
    C0 -8.3  {R G RD N VSS PB X P1 VCM P3 S1 S2}
    C1 -18.9 {S1 RD GH G VSS EN ENB DB D X}
    C2 -27.9 {G VSS ENB D DB P3 VCM S1 X Q XS VDD PB}
    C3 -37.7 {EN ENB D VDD PB}
    C4 -43.7 {ENB DB P1 Q X XS VDD PB DT}
}
foreach {ch base nets} $channels {
    set k 0
    foreach net $nets {
        set track($ch,$net) [expr {$base - $k * $pitch}]
        incr k
    }
}

# LANES: met3, one a net, left to right, the divider's nodes first behind VSS
set lanes {GH G R RD N VSS DT PB VDD XS Q S2 S1 P3 P1 VCM XZ D DB EN ENB X}
set k 0
foreach net $lanes {
    set lane($net) [expr {80.0 + 0.9 * $k}]
    incr k
}
# X swings at start-up and its wiring adds to CC, so its lane runs among its own devices
set lane(X) 30.0

# A met1 stub from (x, y0) to its net's track, with its via1; spans collect each track's extent
proc stub {ch net x y0} {
    global track span
    if {![info exists track($ch,$net)]} { error "no track for $net in $ch" }
    set y $track($ch,$net)
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $y0)}] [expr {$x + 0.115}] [expr {max($y, $y0)}]
    via1 $x $y
    lappend span($ch,$net) $x
}

# DEVICES
# One generator cell a size and orientation, origin on the gate; "up" puts the gate contact
# above the diffusion.
proc devcell {model w l dir} {
    set cell [string map {. p} "${model}_${w}_${l}_$dir"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set top [cellname list self]
        load $cell
        set params [list guard 0 nf 1 w $w l $l topc [expr {$dir eq "up"}] botc [expr {$dir ne "up"}]]
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] $params]
        load $top
    }
    return $cell
}
proc padedge {model w} {
    expr {$w / 2.0 + ([string match p* $model] ? 0.255 : 0.235)}
}
proc dev {model w l x y dir gch sch gate left right} {
    set cell [devcell $model $w $l $dir]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $cell child 0 0
    set s [expr {$dir eq "up" ? 1 : -1}]
    set dx [expr {$l / 2.0 + 0.145}]
    stub $gch $gate $x [expr {$y + $s * ([padedge $model $w] - 0.1)}]
    stub $sch $left [expr {$x - $dx}] $y
    stub $sch $right [expr {$x + $dx}] $y
}

# Substrate and well ties with a stub to a channel
proc tap {kind x y ch net} {
    set d [expr {$kind eq "n" ? "nsd" : "psd"}]
    set c [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $d [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $c [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    stub $ch $net $x $y
}

load vcm_gen

# RESISTOR ROW
# Slots 0.8 um apart, each a 100 um res_high_po_0p35 from the kit's generator. A and B are the
# divider's halves above and below R (A holds the top and the 0.4 Mohm to G), interleaved; F is
# the bias resistor, Z the zero's resistor, S the shunt's degeneration, D a dummy on VSS.
set rpitch 0.8
set rx0 2.0
set rc 52.08
set slots {D}
for {set k 0} {$k < 24} {incr k} { lappend slots Z }
lappend slots D D A A
for {set p 2} {$p <= 36} {incr p} { lappend slots [expr {$p % 2 ? "A" : "B"}] }
lappend slots A A A D
for {set k 0} {$k < 68} {incr k} { lappend slots F }
lappend slots D S D

load res_seg
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {l 100 nx 1 guard 0}]
load vcm_gen

# Index each chain's segments by slot, in order
set s 0
foreach kind $slots {
    set x [expr {$rx0 + $s * $rpitch}]
    box [ongrid $x]um ${rc}um [ongrid $x]um ${rc}um
    getcell res_seg child 0 0
    lappend chain($kind) $x
    incr s
}

# Pad ends, jumper rows (met2) and the VSS rail above the row
set yb 0.2
set yt 103.96
set row(bottom,A) -0.55
set row(bottom,B) -1.2
set row(top,A) 104.75
set row(top,B) 105.4
set yrail 106.3

# A jumper: both pads on met1 out to the row, met2 along it
proc jump {end half x1 x2} {
    global row yb yt
    set y $row($end,$half)
    set from [expr {$end eq "bottom" ? $yb : $yt}]
    foreach x [list $x1 $x2] {
        rect metal1 [expr {$x - 0.125}] [expr {min($y, $from)}] [expr {$x + 0.125}] [expr {max($y, $from)}]
        via1 $x $y
    }
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.15}] [expr {$x2 + 0.16}] [expr {$y + 0.15}]
}
# A strap: neighbours joined on met1 across their pads
proc strap {end x1 x2} {
    set y [expr {$end eq "bottom" ? 1.08 : 103.08}]
    rect metal1 [expr {$x1 - 0.125}] [expr {$y - 0.3}] [expr {$x2 + 0.125}] [expr {$y + 0.3}]
}
# A meander: segment k joins k+1 at the top for even k, at the bottom for odd k
proc meander {xs how {half A}} {
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        if {$how eq "jump"} {
            jump $end $half [lindex $xs $k] [lindex $xs [expr {$k + 1}]]
        } else {
            strap $end [lindex $xs $k] [lindex $xs [expr {$k + 1}]]
        }
    }
}
meander $chain(A) jump A
meander $chain(B) jump B
meander $chain(F) strap
meander $chain(Z) strap

# Chain ends and taps to the channel below; GH is the junction of A17 and A18
stub CR DT [lindex $chain(A) 0] $yb
stub CR GH [lindex $chain(A) 17] $yb
stub CR G [lindex $chain(A) 21] $yb
stub CR R [lindex $chain(B) 0] $yb
stub CR RD [lindex $chain(B) 17] $yb
stub CR N [lindex $chain(F) 0] $yb
stub CR VSS [lindex $chain(F) 67] $yb
stub CR X [lindex $chain(Z) 0] $yb
stub CR XZ [lindex $chain(Z) 23] $yb
stub CR S2 [lindex $chain(S) 0] $yb

# Dummies on VSS at both ends, and S's top end to the rail
foreach x [concat $chain(D) $chain(S)] {
    rect metal1 [expr {$x - 0.125}] $yt [expr {$x + 0.125}] $yrail
}
foreach x $chain(D) { stub CR VSS $x $yb }

# A met1 rail at y from x 0 to xm over a tie of the given diffusion (psub or nsub) from x 0.5
# to xd - 0.5, dropped to its net's met2 lane
proc tierail {net diff xm xd y} {
    global lane extra
    rect metal1 0 [expr {$y - 0.3}] $xm [expr {$y + 0.3}]
    rect ${diff}diff 0.5 [expr {$y - 0.2}] [expr {$xd - 0.5}] [expr {$y + 0.2}]
    rect ${diff}diffcont 0.65 [expr {$y - 0.085}] [expr {$xd - 0.65}] [expr {$y + 0.085}]
    rect locali 0.6 [expr {$y - 0.17}] [expr {$xd - 0.6}] [expr {$y + 0.17}]
    rect viali 0.7 [expr {$y - 0.085}] [expr {$xd - 0.7}] [expr {$y + 0.085}]
    via1 $lane($net) $y
    via2 $lane($net) $y
    set extra($net) [list $y]
}

# VSS rail over a substrate tie along the row
set rend [expr {$rx0 + [llength $slots] * $rpitch}]
tierail VSS psub $rend $rend $yrail

# ROW N1: LVT NMOS, gates down
# Follower units flank the replica (R) and the bias copy (F) on one gate line, a dummy at each
# end; then the pre-charge follower, the shunt's level-shift diode and the divider's foot.
set y -16.8
set x 3.0
foreach {gate left right} {
    VSS VSS VSS  GH X VCM  GH X VCM  GH X VCM  GH X VCM
    GH G R  GH PB N
    GH X VCM  GH X VCM  GH X VCM  GH X VCM  VSS VSS VSS
} {
    dev nfet_01v8_lvt 0.5 0.5 $x $y down C1 C0 $gate $left $right
    set x [expr {$x + 1.4}]
}
set x [expr {$x + 0.8}]
for {set k 0} {$k < 4} {incr k} {
    dev nfet_01v8_lvt 2.5 0.5 $x $y down C1 C0 G P1 P3
    set x [expr {$x + 1.4}]
}
for {set k 0} {$k < 8} {incr k} {
    dev nfet_01v8_lvt 2 0.5 $x $y down C1 C0 S1 S1 S2
    set x [expr {$x + 1.4}]
}
set x [expr {$x + 0.3}]
for {set k 0} {$k < 2} {incr k} {
    dev nfet_01v8_lvt 2 1 $x $y down C1 C0 RD RD VSS
    set x [expr {$x + 2.0}]
}
tap p 1.4 $y C0 VSS
tap p $x $y C0 VSS

# ROW N2: STANDARD NMOS, gates up
set y -26.05
foreach {x w l gate left right} {
    3.0 0.5 0.5 EN ENB VSS
    4.4 0.5 0.5 ENB G VSS
    5.8 0.5 0.5 ENB X VSS
    7.6 0.42 1 ENB VCM VSS
    9.4 1 0.15 ENB D VSS
    11.0 0.42 1 D DB VSS
    12.6 2 0.15 DB VCM P3
    13.8 2 0.5 GH VDD VCM
    15.2 2 0.5 GH VDD VCM
    16.6 2 0.5 X VCM S1
    18.0 2 0.5 X VCM S1
} {
    dev nfet_01v8 $w $l $x $y up C1 C2 $gate $left $right
}
tap p 1.4 $y C2 VSS
tap p 19.6 $y C2 VSS

# ROW P1: LVT PMOS MIRROR, gates down
# The bias diode (PB) sits among the follower's source units (X), with the pre-charge units (Q)
# and the ramp's unit (D) beyond them and a dummy at each end.
set y -36.3
set x 21.5
foreach {left right} {
    VDD VDD  X XS  X XS  X XS  X XS  X XS  PB VDD  X XS  X XS  X XS  X XS  X XS  X XS
    Q XS  Q XS  Q XS  Q XS  D XS  Q XS  Q XS  Q XS  Q XS  VDD VDD
} {
    set gate [expr {$left eq "VDD" && $right eq "VDD" ? "VDD" : "PB"}]
    dev pfet_01v8_lvt 1 2 $x $y down C3 C2 $gate $left $right
    set x [expr {$x + 3.0}]
}
set p1end $x

# ROW P2: STANDARD AND HVT PMOS, gates up
set y -41.85
foreach {x model w l gate left right} {
    3.0 pfet_01v8 0.5 0.5 EN ENB VDD
    4.4 pfet_01v8 0.5 0.5 EN PB VDD
    5.8 pfet_01v8 1 0.5 ENB DT VDD
    7.2 pfet_01v8 2 0.5 ENB P1 VDD
    8.6 pfet_01v8 0.5 0.5 D X Q
    10.4 pfet_01v8 0.42 1 D DB VDD
    14.0 pfet_01v8_hvt 2 0.5 ENB XS VDD
    15.4 pfet_01v8_hvt 2 0.5 ENB XS VDD
    16.8 pfet_01v8_hvt 2 0.5 ENB XS VDD
    18.2 pfet_01v8_hvt 2 0.5 ENB XS VDD
} {
    dev $model $w $l $x $y up C3 C4 $gate $left $right
}

# N-WELL, WELL TIES AND VDD RAIL
set yvdd -49.4
rect nwell 0 -35.3 [expr {$p1end + 0.5}] [expr {$yvdd - 0.6}]
foreach x [list 19.5 [expr {$p1end - 0.5}]] { tap n $x -36.3 C2 VDD }
tierail VDD nsub [expr {$lane(VCM) + 0.5}] $p1end $yvdd

# CAPACITORS
# Two columns right of the resistor row: the decap's five plates (top plate VCM on met4, bottom
# plate VSS on met3), the ramp's capacitor for D and the compensation capacitor for XZ.
proc capcell {w} {
    set cell [string map {. p} "cap_mim_$w"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
        load vcm_gen
    }
    return $cell
}
proc cap {w x y} {
    set cell [capcell $w]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    getcell $cell child 0 0
}
set cx1 133.0
set cx2 168.0
foreach {x y} [list $cx1 17.0 $cx1 51.0 $cx2 17.0 $cx2 51.0 $cx2 85.0] { cap 31.5 $x $y }
cap 5 [expr {$cx1 - 5.0}] 78.0
cap 7 [expr {$cx1 - 5.0}] 95.0

# VCM: top plates joined on met4 down each column and across the gap between the lower rows,
# then out to its lane
foreach {x y1 y2} [list $cx1 30.0 38.0 $cx2 30.0 38.0 $cx2 64.0 72.0] {
    rect metal4 [expr {$x - 10}] $y1 [expr {$x + 10}] $y2
}
rect metal4 [expr {$cx1 - 10}] 33.6 [expr {$cx2 + 10}] 34.4
rect metal4 $lane(VCM) 16.6 [expr {$cx1 - 12}] 17.4
via3 $lane(VCM) 17.0
set extra(VCM) [list 17.0]

# VSS: bottom plates joined on met3 across both gaps, then on met2 to its lane
foreach {x y1 y2} [list $cx1 32.0 36.0 $cx2 32.0 36.0 $cx2 66.0 70.0] {
    rect metal3 [expr {$x - 10}] $y1 [expr {$x + 10}] $y2
}
rect metal3 [expr {$cx1 + 15}] 45.0 [expr {$cx2 - 15}] 57.0
rect metal3 [expr {$cx1 - 7}] 66.0 [expr {$cx1 - 3}] 75.5
rect metal3 [expr {$cx1 - 7}] 80.5 [expr {$cx1 - 3}] 91.7
rect metal3 114.6 59.5 [expr {$cx1 - 16}] 60.5
via2 115.0 60.0
rect metal2 $lane(VSS) 59.85 115.0 60.15
via2 $lane(VSS) 60.0
lappend extra(VSS) 60.0

# D and XZ: top plates out to their lanes on met4
rect metal4 $lane(D) 77.6 [expr {$cx1 - 6}] 78.4
via3 $lane(D) 78.0
set extra(D) [list 78.0]
rect metal4 $lane(XZ) 94.6 [expr {$cx1 - 7}] 95.4
via3 $lane(XZ) 95.0
set extra(XZ) [list 95.0]

# TRACKS AND LANES
# Every track runs from its stubs to its net's lane; EN also reaches the left edge for its pin
lappend span(C1,EN) 0.0
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs [concat $span($key) $lane($net)]
    set y $track($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    via2 $lane($net) $y
    lappend reach($net) $y
}
foreach net $lanes {
    set ys $reach($net)
    if {[info exists extra($net)]} { set ys [concat $ys $extra($net)] }
    set lx $lane($net)
    rect metal3 [expr {$lx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$lx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2 idx} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $name c $layer
    port make $idx
}
pin EN metal2 0.0 [expr {$track(C1,EN) - 0.15}] 0.4 [expr {$track(C1,EN) + 0.15}] 1
pin VCM metal4 [expr {$cx1 - 5}] 16.6 [expr {$cx1 + 5}] 17.4 2
pin VDD metal1 0.0 [expr {$yvdd - 0.3}] 0.6 [expr {$yvdd + 0.3}] 3
pin VSS metal1 0.0 [expr {$yrail - 0.3}] 0.6 [expr {$yrail + 0.3}] 4

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl
# Five device rows between horizontal channels. Every terminal leaves its device on a met1 stub
# to its net's met2 track in the channel beside the row; nets that reach more than one channel
# are joined by vertical met3 lanes. The block is mirrored about x = 0 with the P and N
# nets exchanged, except the tail on the axis and the clock gate and SR latch in the logic rows.
# The input pair is one row of 4 um fingers, D A B B A | B A A B D (A = XM1, B = XM2): its two
# halves are mirror images and both devices share one centroid. The end dummies have gate,
# source and drain on VSS, so LVS drops them and the schematic has none.

set out build/gds/comparator.gds

# CHANNELS: met2 tracks at this pitch, 0.3 um wide; nets in one braced group share a track
set pitch 0.6
set channels {
    C0 6.0  {VSS INN INP}
    C1 12.7 {XP XN VSS TL}
    C2 15.1 {VSS TL {XP XN} {DP DN} {DPB DNB} {SB RB}}
    C3 20.6 {DN CLKI DP {DPB DNB}}
    C4 25.0 {VDD {XP XN} {DP DN} {DPB DNB} {SB RB}}
    C5 28.8 {VSS CLKB CLKI {OUT OUTB} {SA RA QS} {SA2 RA2}}
    C6 34.5 {{SB RB} OUT OUTB CLK ENI VDD CLKB}
    C7 42.5 {VDD CLKB CLKI {OUT OUTB}}
}

# LANES: x in um; P nets on the left and their N twins mirrored. CLKI, VDD and VSS have a lane
# at each side, so that their tracks cross P and N nets alike. The others run over the devices,
# next to their own terminals, to keep the nets light.
array set lanes {
    VSS {-9.6 9.6}
    XP -4.8   XN 4.8
    DP -2.3   DN 2.3
    DPB -6.6  DNB 6.6
    SB -8.0   RB 8.0
    OUT -7.2  OUTB 7.2
    CLKI {-10.4 10.4}
    TL 0.0  CLKB 0.8
    VDD {-11.2 11.2}
}
set edge 12.0
set twins {INP INN XP XN DP DN DPB DNB SB RB OUT OUTB}
set twins [concat $twins [lreverse $twins]]
proc twin {net} {
    global twins
    if {[dict exists $twins $net]} { return [dict get $twins $net] }
    return $net
}

drc off

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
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

# Track centres by channel and net
foreach {ch base nets} $channels {
    set k 0
    foreach group $nets {
        foreach net $group { set track($ch,$net) [expr {$base + $k * $pitch}] }
        incr k
    }
}

# A stub: met1 from (x, y0) to the net's track, with its via1; spans collect each track's extent
proc stub {ch net x y0} {
    global track span
    if {![info exists track($ch,$net)]} { error "no track for $net in $ch" }
    set y $track($ch,$net)
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $y0)}] [expr {$x + 0.115}] [expr {max($y, $y0)}]
    via1 $x $y
    lappend span($ch,$net) $x
}

# DEVICES
# One cell a size and orientation, drawn by the kit's generator with its origin on the gate;
# "up" puts the gate contact above the diffusion.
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

# Gate pad edge away from the diffusion, relative to the origin
proc padedge {model w} {
    expr {$w / 2.0 + ([string match p* $model] ? 0.255 : 0.235)}
}

# Place a device; gate, left and right strips go to the gate and strip channels of its row
proc dev {model w l x y dir gch sch gate left right} {
    set cell [devcell $model $w $l $dir]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    set s [expr {$dir eq "up" ? 1 : -1}]
    set dx [expr {$l / 2.0 + 0.145}]
    stub $gch $gate $x [expr {$y + $s * ([padedge $model $w] - 0.1)}]
    stub $sch $left [expr {$x - $dx}] $y
    stub $sch $right [expr {$x + $dx}] $y
}

# A device at -x and its mirror image at +x with the twin nets
proc pair {model w l x y dir gch sch gate left right} {
    dev $model $w $l [expr {-$x}] $y $dir $gch $sch $gate $left $right
    dev $model $w $l $x $y $dir $gch $sch [twin $gate] [twin $right] [twin $left]
}

# Substrate and well ties, each with a stub to the strip channel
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

load comparator

# INTEGRATION CAPACITORS
# The bottom plates (met3) are VSS and take the VSS lanes; each top plate reaches its lane's
# foot through met4.
load cap_mim_10x10
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 10 l 10}]
load comparator
foreach {x net flip} {-6.7 XP 0 6.7 XN 1} {
    box ${x}um 0um ${x}um 0um
    getcell cap_mim_10x10 child 0 0
    if {$flip} { sideways }
    set lx $lanes($net)
    via3 $lx 6.8
    rect metal4 [expr {$lx - 0.2}] 4.5 [expr {$lx + 0.2}] 7.0
}

# ROW 1: INPUT PAIR, gates down
set y 10.0
foreach {x gate left right} {7.2 VSS VSS VSS  5.6 INP XP TL  4.0 INN XN TL  2.4 INN XN TL  0.8 INP XP TL} {
    pair nfet_01v8_lvt 4 0.5 $x $y down C0 C1 $gate $left $right
}
foreach x {-8.8 8.8} { tap p $x $y C1 VSS }

# ROW 2: CROSS-COUPLED NMOS, TAIL AND BUFFER NMOS, gates up
# The buffers sit in the latch rows, so that DP and DN reach no channel of the logic and DPB
# and DNB stay short.
set y 19.3
pair nfet_01v8 1 0.15 1.5 $y up C3 C2 DN DP XP
dev nfet_01v8 0.5 1 0 $y up C3 C2 CLKI TL VSS
pair nfet_01v8 0.42 0.15 5.7 $y up C3 C2 DP DPB VSS
pair nfet_01v8 0.42 0.15 7.1 $y up C3 C2 DPB SB VSS
foreach x {-4.3 4.3} { tap p $x $y C2 VSS }

# ROW 3: CROSS-COUPLED PMOS, PRECHARGE AND BUFFER PMOS, gates down
set y 23.7
pair pfet_01v8 1 0.15 1.5 $y down C3 C4 DN DP VDD
pair pfet_01v8 0.42 0.15 2.9 $y down C3 C4 CLKI DP VDD
pair pfet_01v8 0.42 0.15 4.3 $y down C3 C4 CLKI XP VDD
pair pfet_01v8 0.42 0.5 5.7 $y down C3 C4 DP DPB VDD
pair pfet_01v8 0.84 0.15 7.1 $y down C3 C4 DPB SB VDD
foreach x {-8.5 8.5} { tap n $x $y C4 VDD }
rect nwell -9.1 22.5 9.1 24.9

# CLKI crosses DP and DN alike in C3: the tail's gate line crosses DN, and XP2's is carried on
# past DN, so XP1's and XP3's two crossings of DP are matched on DN. Both precharge lines at
# 2.9 um are drawn so, to keep the halves mirror images.
foreach x {-2.9 2.9} {
    rect metal1 [expr {$x - 0.115}] [expr {$track(C3,DN) - 0.3}] [expr {$x + 0.115}] $track(C3,CLKI)
}

# ROW 4: SR LATCH AND CLOCK GATE NMOS, gates up
set y 33.3
foreach {x gate left right} {
    -8.5 VDD VSS SA2  -7.1 OUTB SA2 SA  -5.7 SB SA OUT
    -1.3 ENI VSS QS  0 CLK QS CLKB  1.5 CLKB CLKI VSS
    5.7 RB OUTB RA  7.1 OUT RA RA2  8.5 ENI RA2 VSS
} {
    dev nfet_01v8 0.84 0.15 $x $y up C6 C5 $gate $left $right
}
foreach x {-9.6 9.6} { tap p $x $y C5 VSS }

# ROW 5: SR LATCH AND CLOCK GATE PMOS, gates down
set y 40.9
foreach {x w l gate left right} {
    -7.1 0.84 0.5 OUTB VDD OUT  -5.7 0.84 0.5 SB OUT VDD
    -1.3 0.84 0.15 ENI VDD CLKB  0 0.84 0.15 CLK CLKB VDD  1.5 1.68 0.5 CLKB CLKI VDD
    5.7 0.84 0.15 RB OUTB VDD  7.1 0.84 0.15 OUT VDD OUTB  8.5 0.84 0.15 ENI OUTB VDD
} {
    dev pfet_01v8 $w $l $x $y down C6 C7 $gate $left $right
}
foreach x {-9.6 9.6} { tap n $x $y C7 VDD }
rect nwell -10.2 39.4 10.2 42.3

# TRACKS: each from its stubs to its lanes, or to the block's edge for the input ports
set edges {INP -1 INN 1 CLK {-1 1} ENI {-1 1}}
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs $span($key)
    if {[info exists lanes($net)]} { set xs [concat $xs $lanes($net)] }
    if {[dict exists $edges $net]} {
        foreach side [dict get $edges $net] { lappend xs [expr {$side * $edge}] }
    }
    set y $track($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    if {[info exists lanes($net)]} {
        foreach lx $lanes($net) {
            via2 $lx $y
            lappend reach($net,$lx) $y
        }
    }
}

# LANES: from the lowest to the highest track of their net; XP, XN and VSS also reach the caps
set reach(XP,-4.8) [concat $reach(XP,-4.8) 6.8]
set reach(XN,4.8) [concat $reach(XN,4.8) 6.8]
set reach(VSS,-9.6) [concat $reach(VSS,-9.6) 4.0]
set reach(VSS,9.6) [concat $reach(VSS,9.6) 4.0]
foreach key [array names reach] {
    lassign [split $key ,] net lx
    set ys $reach($key)
    rect metal3 [expr {$lx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$lx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2 idx} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $idx
}
set e [expr {$edge + 0.2}]
pin INP metal2 -$e [expr {$track(C0,INP) - 0.15}] [expr {0.4 - $e}] [expr {$track(C0,INP) + 0.15}] 1
pin INN metal2 [expr {$e - 0.4}] [expr {$track(C0,INN) - 0.15}] $e [expr {$track(C0,INN) + 0.15}] 2
pin CLK metal2 [expr {$e - 0.4}] [expr {$track(C6,CLK) - 0.15}] $e [expr {$track(C6,CLK) + 0.15}] 3
pin ENI metal2 [expr {$e - 0.4}] [expr {$track(C6,ENI) - 0.15}] $e [expr {$track(C6,ENI) + 0.15}] 4
set top [expr {$track(C7,OUT) + 0.2}]
pin OUT metal3 -7.4 [expr {$top - 0.4}] -7.0 $top 5
pin OUTB metal3 7.0 [expr {$top - 0.4}] 7.4 $top 6
set top [expr {$track(C7,VDD) + 0.2}]
pin VDD metal3 -11.4 [expr {$top - 0.4}] -11.0 $top 7
pin VSS metal3 -9.8 10.0 -9.4 10.4 8

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

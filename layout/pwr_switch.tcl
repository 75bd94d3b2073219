# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pwr_switch.tcl
# One NMOS row with its gates up and one PMOS row with its gates down, in one n-well on VDD. Each
# terminal leaves its device on a met1 stub to its net's met2 track in the channel beside the
# row: N strips below the N row, N gates and P gates in two channels between the rows, P strips
# above. Nets that reach more than one channel are joined by vertical met3 lanes. The two filter
# capacitors sit below, their bottom plates on the VSS lanes. VDDS reaches only the header's
# drains, the clamp and the rail sensor's gate, and every always-on gate and well is on VDD.

set out build/gds/pwr_switch.gds

# CHANNELS: met2 tracks at this pitch, 0.3 um wide, from the channel's first track up; nets in
# one braced group share a track
set pitch 0.6
set channel_nets {
    CN  {VSS {ENF ENB EX RGOOD} {ENFL Q ENBL HG DG} {ENS QN ENBD} {LX VDDS} ENI}
    CGN {{EN ENFL Q ENBL HG} {ENF DG} {ENS QN ENBD} ENB ENI}
    CGP {{EN ENFL Q ENB} {ENF HG} {ENS QN ENBL VDDS} DG ENBD ENI}
    CP  {{ENF ENI} {ENFL QN ENBL HG RGOOD} {ENS Q ENBD VDDS} {LY ENB DG} RN VDD}
}

# DEVICES, left to right: model, width, length, gap before it, gate, left strip, right strip.
# The PMOS row leaves a gap so that the header gate's inverter, the header and the rail sensor
# sit over their NMOS, which keeps HG, VDDS and the sensor's slow node DG short.
set nrow {
    nfet_01v8 1 0.5 0 EN ENF VSS
    nfet_01v8 0.42 8 0.6 ENF VSS ENFL
    nfet_01v8 1 0.5 0.6 ENFL ENS VSS
    nfet_01v8 0.5 0.5 1.2 ENS VSS QN
    nfet_01v8 0.5 0.5 0.6 Q QN LX
    nfet_01v8 0.5 0.5 0.6 ENI LX VSS
    nfet_01v8 0.5 0.5 0.6 QN VSS Q
    nfet_01v8 1 0.5 0.6 QN ENB VSS
    nfet_01v8 0.42 8 1.2 ENB VSS ENBL
    nfet_01v8 0.5 0.5 0.6 ENBL ENBD VSS
    nfet_01v8 2 0.5 1.2 ENBD VSS EX
    nfet_01v8 2 0.5 0.6 ENBD EX ENI
    nfet_01v8 1 0.5 0.6 ENI HG VSS
    nfet_01v8 1 0.5 0.6 ENI VSS HG
    nfet_01v8 1 0.5 1.2 HG VSS VDDS
    nfet_01v8 0.42 6 1.2 ENI VSS DG
    nfet_01v8 0.5 0.5 0.6 DG VSS RGOOD
    nfet_01v8 0.5 0.5 0.6 HG RGOOD VSS
}
set prow {
    pfet_01v8 2 0.35 0 EN ENF VDD
    pfet_01v8 2 0.35 0.6 ENF VDD ENFL
    pfet_01v8 2 0.35 0.6 ENF ENFL VDD
    pfet_01v8 2 0.35 0.6 ENFL ENS VDD
    pfet_01v8 1 0.35 1.2 ENS VDD LY
    pfet_01v8 1 0.35 0.6 Q LY QN
    pfet_01v8 1 0.35 0.6 ENI QN LY
    pfet_01v8 1 0.35 0.6 QN VDD Q
    pfet_01v8 2 0.35 0.6 QN ENB VDD
    pfet_01v8 1 0.35 1.2 ENB VDD ENBL
    pfet_01v8 1 0.35 0.6 ENBL ENBD VDD
    pfet_01v8 2 0.35 1.2 ENBD ENI VDD
    pfet_01v8 2 0.35 0.6 ENBD VDD ENI
    pfet_01v8 2 0.35 0.6 ENBD ENI VDD
    pfet_01v8 2 0.35 15.4 ENI HG VDD
    pfet_01v8 5 0.35 1.2 HG VDD VDDS
    pfet_01v8 5 0.35 0.6 HG VDDS VDD
    pfet_01v8 5 0.35 0.6 HG VDD VDDS
    pfet_01v8 5 0.35 0.6 HG VDDS VDD
    pfet_01v8_lvt 2 0.5 1.2 VDDS VDD DG
    pfet_01v8 1 0.35 1.2 DG VDD RN
    pfet_01v8 1 0.35 0.6 HG RN RGOOD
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

# DEVICE CELLS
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

# LEVELS: each channel's first track and the two rows, from the bottom up
proc extent {row} {
    set most 0
    foreach {model w l gap gate left right} $row { set most [expr {max($most, $w)}] }
    expr {$most / 2.0 + 0.4}
}
set tracks_in {}
foreach {ch nets} $channel_nets { dict set tracks_in $ch [llength $nets] }
set cap_top 12.6
set base(CN) [expr {$cap_top + 1.4}]
set y_n [expr {$base(CN) + $pitch * [dict get $tracks_in CN] + [extent $nrow]}]
set base(CGN) [expr {$y_n + [extent $nrow] + 0.5}]
set base(CGP) [expr {$base(CGN) + $pitch * [dict get $tracks_in CGN] + 0.3}]
set y_p [expr {$base(CGP) + $pitch * [dict get $tracks_in CGP] + [extent $prow] + 0.3}]
set base(CP) [expr {$y_p + [extent $prow] + 0.2}]

foreach {ch nets} $channel_nets {
    set k 0
    foreach group $nets {
        foreach net $group { set track($ch,$net) [expr {$base($ch) + $k * $pitch}] }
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

# Place a device; its gate goes to the gate channel, its strips to the strip channel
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

load pwr_switch

# ROWS
# A device's x is its gap and both half diffusions past the one before; a tap goes into every
# gap of 1.2 um, so that no diffusion is far from one.
proc place {row y dir gch sch kind net} {
    global xs_of
    set x 0.0
    set last 0.0
    set first 1
    foreach {model w l gap gate left right} $row {
        set half [expr {$l / 2.0 + 0.29}]
        if {$first} {
            set x $half
            set first 0
        } else {
            set x [expr {$x + $last + $gap + $half}]
            if {$gap >= 1.2} { tap $kind [expr {$x - $half - $gap / 2.0}] $y $sch $net }
        }
        dev $model $w $l $x $y $dir $gch $sch $gate $left $right
        foreach pin [list $gate $left $right] { lappend xs_of($pin) $x }
        set last $half
    }
    tap $kind [expr {$x + $last + 0.6}] $y $sch $net
    expr {$x + $last + 0.9}
}
set width_n [place $nrow $y_n up CGN CN p VSS]
set width_p [place $prow $y_p down CGP CP n VDD]
set width [expr {max($width_n, $width_p) + 0.6}]
rect nwell -0.6 [expr {$y_p - [extent $prow] - 0.2}] [expr {$width_p + 0.6}] \
    [expr {$y_p + [extent $prow] + 0.1}]

# LANES
# One for each net in more than one channel, at the middle of its devices, moved on by 0.8 um
# until it is clear of every lane already set. EN joins its two gate tracks at the left edge.
proc clear_x {lx} {
    global lanes
    set step 0
    while {1} {
        set clear 1
        foreach {name other} [array get lanes] {
            if {abs($other - $lx) < 0.8} { set clear 0 }
        }
        if {$clear} { return $lx }
        incr step
        set lx [expr {$lx + ($step % 2 ? 1 : -1) * 0.8 * (($step + 1) / 2)}]
    }
}
foreach key [array names track] {
    lassign [split $key ,] ch net
    dict lappend channels_of $net $ch
}
set lanes(EN) -1.0
foreach net [lsort [dict keys $channels_of]] {
    if {$net in {VSS VDD EN}} continue
    if {[llength [dict get $channels_of $net]] < 2 && $net ni {ENFL ENBL}} continue
    set xs $xs_of($net)
    set lanes($net) [clear_x [expr {round(([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) * 5) / 10.0}]]
}

# FILTER CAPACITORS
# ENFL's and ENBL's capacitors below the rows, top plates reached from their lanes through
# met4. VSS lanes run down onto each bottom plate from the VSS track.
foreach {net w dx} {ENFL 11.2 -2.0 ENBL 6.1 -1.5} {
    set cell [string map {. p} cap_mim_$w]
    load $cell
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    load pwr_switch
    set half [expr {$w / 2.0 + 0.2}]
    set cx [expr {$lanes($net) + $dx}]
    set cy [expr {$cap_top - $half}]
    lappend caps [expr {$cx - $w / 2.0 - 0.93}] [expr {$cx + $w / 2.0 + 0.93}]
    box [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cell child 0 0
    set lx $lanes($net)
    set foot [expr {$cap_top + 1.5}]
    via3 $lx $foot
    lappend reach($net) $foot
    rect metal4 [expr {$lx - 0.3}] [expr {$cap_top - 1.5}] [expr {$lx + 0.3}] $foot
    set vx [clear_x [expr {$cx - $half + 0.8}]]
    set lanes(VSS_$net) $vx
    rect metal3 [expr {$vx - 0.3}] $cy [expr {$vx + 0.3}] [expr {$track(CN,VSS) + 0.2}]
    via2 $vx $track(CN,VSS)
    lappend span(CN,VSS) $vx
}
lassign $caps left1 right1 left2 right2
if {$left2 < $right1 + 1.2 && $left1 < $right2 + 1.2} { error "filter capacitors overlap" }

# TRACKS
# Each from its stubs to its lane, or to the block's edge for the ports. Nets that share a track
# must stay 0.4 um apart along it.
set edges {VSS -1 VDD -1 EN -1 ENI 1 ENB 1 RGOOD 1 VDDS 1}
set port_channel {VSS CN VDD CP EN CGN ENI CGP ENB CGN RGOOD CN VDDS CP}
foreach key [array names span] {
    lassign [split $key ,] ch net
    set xs $span($key)
    if {[info exists lanes($net)]} { lappend xs $lanes($net) }
    if {[dict exists $edges $net] && [dict get $port_channel $net] eq $ch} {
        lappend xs [expr {[dict get $edges $net] < 0 ? -1.4 : $width + 0.4}]
    }
    set from($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set to($key) [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}
foreach a [array names from] {
    foreach b [array names from] {
        if {$a eq $b || $track($a) != $track($b) || [lindex [split $a ,] 0] ne [lindex [split $b ,] 0]} continue
        if {$from($b) < $to($a) + 0.4 && $from($a) < $to($b) + 0.4} { error "tracks of $a and $b overlap" }
    }
}
foreach key [array names from] {
    lassign [split $key ,] ch net
    set y $track($key)
    rect metal2 $from($key) [expr {$y - 0.15}] $to($key) [expr {$y + 0.15}]
    if {[info exists lanes($net)]} {
        via2 $lanes($net) $y
        lappend reach($net) $y
    }
}

# LANES: from the lowest to the highest track of their net
foreach net [array names reach] {
    set ys $reach($net)
    set lx $lanes($net)
    rect metal3 [expr {$lx - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$lx + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# PORTS: on each port's track at the block's edge, in the schematic's order
set order {EN VDD VDDS ENI ENB RGOOD VSS}
foreach net $order {
    set y $track([dict get $port_channel $net],$net)
    if {[dict get $edges $net] < 0} {
        box [format %.3fum -1.6] [format %.3fum [expr {$y - 0.15}]] [format %.3fum -1.2] [format %.3fum [expr {$y + 0.15}]]
    } else {
        box [format %.3fum [expr {$width + 0.2}]] [format %.3fum [expr {$y - 0.15}]] \
            [format %.3fum [expr {$width + 0.6}]] [format %.3fum [expr {$y + 0.15}]]
    }
    label $net c metal2
    port make [expr {[lsearch $order $net] + 1}]
}

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

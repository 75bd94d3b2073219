# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac_drv.tcl
# Every transistor is a kit generator cell with its own guard ring, drawn in a column: its
# gate, its two diffusions and its ring tie each leave on met1 to a met2 track beside the
# column, and tracks meet the nets of other columns on met3 rails below. The plate driver is
# one such column, placed twenty times in the order in which the array's plate buses leave
# its foot. C_H is a field of 1 x 1 um MIM units on one met3 sheet at VSS, with a ring of
# dummies shorted to VSS.

set out build/gds/cdac_drv.gds

drc off
snap internal

proc ongrid {v} { expr {round($v * 200) / 200.0} }
proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# DEVICES: one generator cell a size, centred on its origin
proc device {model w l} {
    set name [string map {. p} "${model}_w${w}_l${l}"]
    if {![info exists ::half($name)]} {
        load $name
        box 0 0 0 0
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] [list w $w l $l]]
        select top cell
        lassign [box values] x1 y1 x2 y2
        set ::half($name) [list [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    }
    return $name
}

# STACKS
# A device is {model w l left right gate side bulk}: nets on its left and right diffusions,
# its gate net and the side on which the gate leaves. Tracks lists are the nets on each side,
# from the column outward; a net may have a track on both sides.
set pitch 0.46
# TOP and VH keep apart, with quiet nets beside them; VSS is next to the stacks and C_H's sheet
set rails {VSS VREF DENQ ENI DENBM DENB GP GN DEN TPR TPRQ ENB TPRN VDD TOP VCM VH}
proc raily {net} { expr {-1.2 - 0.7 * [lsearch $::rails $net]} }
set bottom [expr {[raily VH] - 0.5}]

proc track {x y1 y2} { rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
# contacts as Magic draws them: the cut and its least enclosure
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# met1 from a terminal out to its track, via1 on the track; back is the overhang behind the terminal
proc wire {xt y xk {back 0.1}} {
    set ::reach($xk) [expr {max($y, [info exists ::reach($xk)] ? $::reach($xk) : $y)}]
    set ::low($xk) [expr {min($y, [info exists ::low($xk)] ? $::low($xk) : $y)}]
    set dir [expr {$xk > $xt ? 1 : -1}]
    set x1 [expr {$xt - $dir * $back}]
    set x2 [expr {$xk + $dir * 0.17}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.13}] [expr {max($x1, $x2)}] [expr {$y + 0.13}]
    via1 $xk $y
}

proc stack {name devices lefts rights {sign 1}} {
    set width 0
    foreach dev $devices {
        lassign $::half([device {*}[lrange $dev 0 2]]) hx
        set width [expr {max($width, $hx)}]
    }
    load $name
    foreach side {L R} nets [list $lefts $rights] s [list -1 1] {
        set k 0
        foreach net $nets {
            set ::trackx($name,$side,$net) [expr {$sign * $s * ($width + 0.35 + $::pitch * $k)}]
            incr k
        }
    }
    set y 0
    set last ""
    foreach dev $devices {
        lassign $dev model w l left right gate side bulk
        set cell [device $model $w $l]
        lassign $::half($cell) hx hy
        set kind [string index $model 0]$bulk
        if {$last ne ""} {
            if {[string index $last 0] ne [string index $kind 0]} {
                set y [expr {$y + 0.4}]
            } elseif {$last ne $kind} {
                set y [expr {$y + 1.4}]
            }
        }
        set last $kind
        set cy [expr {$y + $hy}]
        box 0um [ongrid $cy]um 0um [ongrid $cy]um
        getcell $cell child 0 0
        # terminals: diffusions, top gate contact, ring bottom edge
        set sd [expr {$sign * ($hx - 0.835)}]
        wire [expr {-$sd}] $cy $::trackx($name,L,$left)
        wire $sd $cy $::trackx($name,R,$right)
        wire 0 [expr {$cy + $hy - 0.775}] $::trackx($name,$side,$gate)
        # the unused lower gate contact, grown to met1's least area
        set yg [expr {$cy - $hy + 0.775}]
        rect metal1 -0.2 [expr {$yg - 0.13}] 0.2 [expr {$yg + 0.13}]
        set yt [expr {$cy - $hy + 0.265}]
        rect viali -0.085 [expr {$yt - 0.085}] 0.085 [expr {$yt + 0.085}]
        set tie [expr {[info exists ::trackx($name,L,$bulk)] ? "L" : "R"}]
        wire 0 $yt $::trackx($name,$tie,$bulk) 0.15
        set y [expr {$cy + $hy}]
    }
    # each track runs from its rail, or its lowest terminal, to its highest terminal; the
    # plate enable may take either rail and the data input has its pin at the foot. A track
    # with no terminal is a shield and runs the height of the column.
    set ::top($name) $y
    foreach key [array names ::trackx $name,*] {
        set net [lindex [split $key ,] 2]
        set x $::trackx($key)
        if {![info exists ::reach($x)]} {
            lassign [list [expr {$y - 0.2}] 0.2] ::reach($x) ::low($x)
        }
        if {[lsearch $::rails $net] >= 0} {
            set start [expr {[raily $net] - 0.3}]
        } elseif {$net eq "ENL"} {
            set start [expr {[raily DENB] - 0.3}]
        } elseif {$net eq "D"} {
            set start $::bottom
        } else {
            set start [expr {$::low($x) - 0.2}]
        }
        set ::trackend($key) [expr {$::reach($x) + 0.2}]
        track $x $start $::trackend($key)
    }
    array unset ::reach
    array unset ::low
}

# PLATE DRIVER
# PG = NAND(D, DENQ), NG = OAI(D or ENL, ENI); output stage at the two ends
stack cdac_drv_plate {
    {nfet_01v8 0.5 0.15 VSS P NG L VSS}
    {nfet_01v8 0.42 0.5 VSS PX D R VSS}
    {nfet_01v8 0.42 0.5 PG PX DENQ L VSS}
    {nfet_01v8 0.42 0.5 NG GX ENI L VSS}
    {nfet_01v8 0.42 0.5 VSS GX D R VSS}
    {nfet_01v8 0.42 0.5 VSS GX ENL R VSS}
    {pfet_01v8_hvt 0.42 0.35 PG VDD DENQ L VDD}
    {pfet_01v8_hvt 0.42 0.35 PG VDD D R VDD}
    {pfet_01v8_hvt 0.42 0.35 NG VDD ENI L VDD}
    {pfet_01v8_hvt 0.42 0.35 NG GY D R VDD}
    {pfet_01v8_hvt 0.42 0.35 VDD GY ENL R VDD}
    {pfet_01v8_hvt 3.8 0.15 VREF P PG L VREF}
} {VSS PG NG VREF VDD DENQ ENI} {PX GX GY VDD P D ENL}

# INTERLOCK AND ENABLES
stack cdac_drv_enable {
    {nfet_01v8 0.42 2 VSS GPB GP L VSS}
    {nfet_01v8 0.42 0.5 VSS SOFF GN L VSS}
    {nfet_01v8 0.42 0.5 VSS SOFF GPB R VSS}
    {nfet_01v8 0.42 0.5 DEX DENB DEN L VSS}
    {nfet_01v8 0.42 0.5 DEX DEY ENI L VSS}
    {nfet_01v8 0.42 0.5 VSS DEY SOFF R VSS}
    {nfet_01v8 1 0.15 VSS DENQ DENB R VSS}
    {nfet_01v8 0.42 0.15 VSS DENE DENB R VSS}
    {nfet_01v8 1 0.15 VSS DENBM DENE R VSS}
    {pfet_01v8_hvt 2 0.15 VDD GPB GP L VDD}
    {pfet_01v8_hvt 0.42 2 SX SOFF GN L VDD}
    {pfet_01v8_hvt 0.42 2 SX VDD GPB R VDD}
    {pfet_01v8_hvt 0.42 0.35 VDD DENB DEN L VDD}
    {pfet_01v8_hvt 0.42 0.35 VDD DENB ENI L VDD}
    {pfet_01v8_hvt 0.42 0.35 VDD DENB SOFF R VDD}
    {pfet_01v8_hvt 2 0.15 VDD DENQ DENB R VDD}
    {pfet_01v8_hvt 0.84 0.15 VDD DENE DENB R VDD}
    {pfet_01v8_hvt 2 0.15 VDD DENBM DENE R VDD}
} {VSS DEX VDD SX GP GN DEN ENI} {GPB SOFF DEY DENQ DENE DENBM DENB VDD}

# RESET GATES AND CLAMPS
stack cdac_drv_reset {
    {nfet_01v8 0.42 0.5 TPX TPRB TPR L VSS}
    {nfet_01v8 0.42 0.5 TPX VSS ENI L VSS}
    {nfet_01v8 0.42 0.5 VSS TPRB ENB L VSS}
    {nfet_01v8 0.84 0.15 VSS TPRQ TPRB R VSS}
    {nfet_01v8 0.84 0.15 VSS TPRN TPRQ R VSS}
    {nfet_01v8 0.42 0.5 VSS ENIB ENI L VSS}
    {nfet_01v8 0.42 0.5 TOP VSS ENIB R VSS}
    {nfet_01v8 0.42 0.5 VSS VH ENIB R VSS}
    {pfet_01v8_hvt 1 0.5 TPRY VDD TPR L VDD}
    {pfet_01v8_hvt 1 0.5 TPRY VDD ENI L VDD}
    {pfet_01v8_hvt 1 0.5 TPRY TPRB ENB L VDD}
    {pfet_01v8_hvt 1.68 0.15 VDD TPRQ TPRB R VDD}
    {pfet_01v8_hvt 1.68 0.15 VDD TPRN TPRQ R VDD}
    {pfet_01v8_hvt 1 0.5 VDD ENIB ENI L VDD}
} {TPX TPRY TPR ENI ENB VDD VSS TOP} {TPRB TPRQ TPRN ENIB VDD VSS VH}

# RESET SWITCHES AND EQUALISER
# TOP's switches and VH's are one column drawn twice, mirrored about the equaliser.
set switch {
    {nfet_01v8 4 0.15 TOP VCM TPRQ R VSS}
    {pfet_01v8 4 0.15 TOP VCM TPRN R VDD}
}
stack cdac_drv_reset_top $switch {TOP VSS VDD} {VCM TPRQ TPRN}
stack cdac_drv_reset_hold [string map {TOP VH} $switch] {VH VSS VDD} {VCM TPRQ TPRN} -1
# The equaliser's delay inverters sit in its column, so its gates carry no long wires. A VDD
# track keeps TPRD apart from TPRE, which otherwise kicks it above VDD as it rises.
stack cdac_drv_equaliser {
    {nfet_01v8 0.42 1 VSS TPRE TPRQ L VSS}
    {nfet_01v8 0.42 1 VSS TPRD TPRE R VSS}
    {nfet_01v8_lvt 16 0.15 TOP VH TPRD R VSS}
    {pfet_01v8 16 0.15 TOP VH TPRE R VDD}
    {pfet_01v8_hvt 0.84 1 VDD TPRE TPRQ L VDD}
    {pfet_01v8_hvt 0.84 1 VDD TPRD TPRE R VDD}
} {TOP VSS VDD TPRQ} {VH VSS TPRD VDD TPRE}

# BLOCK
load cdac_drv
proc place {cell x} {
    box [ongrid $x]um 0um [ongrid $x]um 0um
    getcell $cell child 0 0
}
# a track of an instance joined to a rail
proc tap {cell x side net {rail ""}} {
    if {$rail eq ""} { set rail $net }
    set xt [expr {$x + $::trackx($cell,$side,$net)}]
    via2 $xt [raily $rail]
    lappend ::taps($rail) $xt
}
proc taps {cell x} {
    foreach key [array names ::trackx $cell,*] {
        lassign [split $key ,] - side net
        if {[lsearch $::rails $net] >= 0} { tap $cell $x $side $net }
    }
}

# drivers, in the order of the array's buses at its foot: its left side, then its right
set plates {CD M0 C1 M1 C2 M2 C3 M3 C4 M4 C5 M5 C6 M6 C7 M7 C8 M8 C0 MD}
set column 9.4
set x 0
foreach plate $plates {
    if {$plate eq "C0"} { set x [expr {$x + 6}] }
    place cdac_drv_plate $x
    taps cdac_drv_plate $x
    set enable [expr {[string index $plate 0] eq "M" ? "DENBM" : "DENB"}]
    tap cdac_drv_plate $x R ENL $enable
    set px [expr {$x + $trackx(cdac_drv_plate,R,P)}]
    set dx [expr {$x + $trackx(cdac_drv_plate,R,D)}]
    set xdrv($plate) [list $px $dx]
    if {$plate eq "MD"} {
        tap cdac_drv_plate $x R D VSS
    } elseif {$plate eq "CD"} {
        tap cdac_drv_plate $x R D VDD
    }
    set x [expr {$x + $column}]
}
set x [expr {$x + 6}]
foreach {cell width} {cdac_drv_enable 17 cdac_drv_reset 15 cdac_drv_reset_top 7
                      cdac_drv_equaliser 7 cdac_drv_reset_hold 8} {
    place $cell $x
    taps $cell $x
    set x [expr {$x + $width}]
}
set xch $x

# C_H: 39 x 29 units and a ring of dummies, 1.9 um apart
set cpitch 1.9
set nx 41
set ny 31
set ych 3.0
proc unitx {i} { expr {$::xch + $i * $::cpitch} }
proc unity {j} { expr {$::ych + $j * $::cpitch} }
lappend taps(VSS) [unitx 0]
rect metal3 [expr {[unitx 0] - 1.0}] [raily VSS] [expr {[unitx [expr {$nx - 1}]] + 2.0}] [expr {[unity [expr {$ny - 1}]] + 2.0}]
for {set i 0} {$i < $nx} {incr i} {
    for {set j 0} {$j < $ny} {incr j} {
        set x [unitx $i]
        set y [unity $j]
        rect mimcap $x $y [expr {$x + 1}] [expr {$y + 1}]
        rect mimcc [expr {$x + 0.08}] [expr {$y + 0.08}] [expr {$x + 0.4}] [expr {$y + 0.92}]
        set ring [expr {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1}]
        if {$ring} {
            # dummy: its own met4 pad, down to the sheet in the gap outside it
            if {$i == 0} {
                rect metal4 [expr {$x - 0.7}] [expr {$y + 0.015}] [expr {$x + 0.465}] [expr {$y + 0.985}]
                via3 [expr {$x - 0.45}] [expr {$y + 0.5}]
            } elseif {$i == $nx - 1} {
                rect metal4 [expr {$x + 0.015}] [expr {$y + 0.015}] [expr {$x + 1.7}] [expr {$y + 0.985}]
                via3 [expr {$x + 1.45}] [expr {$y + 0.5}]
            } elseif {$j == 0} {
                rect metal4 [expr {$x + 0.015}] [expr {$y - 0.7}] [expr {$x + 0.465}] [expr {$y + 0.985}]
                via3 [expr {$x + 0.24}] [expr {$y - 0.45}]
            } else {
                rect metal4 [expr {$x + 0.015}] [expr {$y + 0.015}] [expr {$x + 0.465}] [expr {$y + 1.7}]
                via3 [expr {$x + 0.24}] [expr {$y + 1.45}]
            }
        }
    }
}
# VH: a met4 strip a column over the contacts, joined in the gap above the bottom dummies and
# taken out to the left between two ring dummies, then down to its rail
set ybar [expr {[unity 1] - 0.45}]
for {set i 1} {$i < $nx - 1} {incr i} {
    set x [unitx $i]
    rect metal4 [expr {$x + 0.015}] [expr {$ybar - 0.15}] [expr {$x + 0.465}] [expr {[unity [expr {$ny - 2}]] + 0.985}]
}
set xvh [expr {[unitx 0] - 2.5}]
rect metal4 $xvh [expr {$ybar - 0.15}] [expr {[unitx [expr {$nx - 2}]] + 0.465}] [expr {$ybar + 0.15}]
rect metal4 $xvh [expr {[raily VH] - 0.2}] [expr {$xvh + 0.4}] [expr {$ybar + 0.15}]
via3 [expr {$xvh + 0.2}] [raily VH]
lappend taps(VH) [expr {$xvh + 0.2}]

# RAILS (met3), each from its first tap to its last
foreach net $rails {
    set xs [lsort -real $taps($net)]
    set y [raily $net]
    rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# PORTS
set ports {DM8 DM7 DM6 DM5 DM4 DM3 DM2 DM1 DM0 DC8 DC7 DC6 DC5 DC4 DC3 DC2 DC1 DC0 DEN TPR ENI ENB GN GP
    M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD TOP VH VCM VREF VDD VSS}
proc pin {name layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}
set ytop $trackend(cdac_drv_plate,R,P)
foreach plate $plates {
    lassign $xdrv($plate) px dx
    pin $plate metal2 [expr {$px - 0.15}] [expr {$ytop - 0.3}] [expr {$px + 0.15}] $ytop
    if {$plate ni {MD CD}} {
        pin D$plate metal2 [expr {$dx - 0.15}] $bottom [expr {$dx + 0.15}] [expr {$bottom + 0.3}]
    }
}
foreach net {DEN TPR ENI ENB GN GP TOP VH VCM VREF VDD VSS} {
    set x [lindex [lsort -real $taps($net)] 0]
    set y [raily $net]
    pin $net metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

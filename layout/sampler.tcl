# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl
# Plates leave upwards on met3 in the order of the array's buses, so bit 0's main and copy gates
# sit at opposite ends beside the dummies; every other copy gate is its main gate's mirror image.

set out build/gds/sampler.gds
set pitch 1.4

# ROW: plate, P fingers, P finger width, N fingers, N finger width; a copy gate comes first
set row {
    {CD 1 0.42 1 0.42} {M0 1 0.42 1 0.42} {C1 1 0.42 1 0.42} {M1 1 0.42 1 0.42}
    {C2 1 0.42 1 0.42} {M2 1 0.42 1 0.42} {C3 1 0.5 1 0.42} {M3 1 0.5 1 0.42}
    {C4 1 1 1 0.42} {M4 1 1 1 0.42} {C5 1 2 1 0.75} {M5 1 2 1 0.75}
    {C6 1 4 1 1.5} {M6 1 4 1 1.5}
    DRIVE
    {C7 2 4 2 1.5} {M7 2 4 2 1.5} {C8 4 4 4 1.5} {M8 4 4 4 1.5} {C0 1 0.42 1 0.42} {MD 1 0.42 1 0.42}
}

# LEVELS, um
set y_vss 0.25     ;# substrate tie and VSS rail
set y_gn 1.525     ;# GN line, on the NMOS gate contacts
set y_nb 1.8       ;# NMOS diffusion bottom
set y_vin 3.85     ;# VIN bar
set y_plate 4.55   ;# plate bars
set y_s 4.55       ;# gate drive: S to its gate
set y_well 4.6     ;# n-well bottom
set y_sb 5.3       ;# gate drive: SB to its gates
set y_pt 9.2       ;# PMOS diffusion top
set y_gp 9.52      ;# GP line, on the PMOS gate contacts
set y_gn_top 9.99  ;# GN again, beside GP where the plates cross it
set y_vdd 10.25    ;# n-well tie and VDD rail
set y_top 11.0     ;# plate pins

drc off
load sampler

# Ports in the schematic's order
set ports {VIN M8 M7 M6 M5 M4 M3 M2 M1 M0 MD C8 C7 C6 C5 C4 C3 C2 C1 C0 CD SMP ENI GN GP VDD VSS}
proc pin {name layer x1 y1 x2 y2} {
    global ports
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make [expr {[lsearch $ports $name] + 1}]
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contacts: met1 to met2, met2 to met3, centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# One finger from the kit's generator. anchor: the diffusion edge given by y; contact: the side
# of its gate contact. Returns the x of its left and right stripes and the diffusion's bottom
# and top.
proc finger {device x y anchor w l contact} {
    set reach [expr {[string match n* $device] ? 0.44 : 0.49}]
    set bottom [expr {$anchor eq "bottom" ? $y : $y - $w}]
    set below [expr {$contact eq "bottom" ? $reach : 0.13}]
    set above [expr {$contact eq "top" ? $reach : 0.13}]
    set cy [expr {$bottom + ($w + $above - $below) / 2}]
    set cell [string map {. p} "sampler_${device}_${w}_${l}_$contact"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        box values 0 0 0 0
        set p [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
            [list w $w l $l nf 1 guard 0 topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]]]
        sky130::sky130_fd_pr__${device}_draw $p
        load sampler
    }
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${cy}um
    set s [expr {$l / 2 + 0.145}]
    list [expr {$x - $s}] [expr {$x + $s}] $bottom [expr {$bottom + $w}]
}

# met1 stripe of a finger run on to y
proc stripe {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# TRANSMISSION GATES
# Fingers of one gate share a plate bar; a copy gate has its source stripes on the right.
proc gate {plate x0 np wp nn wn mirror} {
    global pitch y_nb y_pt y_gn y_gp y_vin y_plate y_top
    set n [expr {max($np, $nn)}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0 + $pitch * ($i + 0.5)}]
        foreach {device count w l y anchor line} [list nfet_01v8_lvt $nn $wn 0.25 $y_nb bottom $y_gn \
                                                       pfet_01v8_lvt $np $wp 0.5 $y_pt top $y_gp] {
            if {$i >= $count} continue
            lassign [finger $device $x $y $anchor $w $l $anchor] left right bottom top
            if {$mirror} { lassign [list $right $left] left right }
            set inner [expr {$anchor eq "bottom" ? $top : $bottom}]
            stripe $left $inner $y_vin
            stripe $right $inner $y_plate
            via1 $left $y_vin
            via1 $right $y_plate
            via1 $x $line
        }
    }
    set x1 [expr {$x0 + 0.2}]
    set x2 [expr {$x0 + $pitch * $n - 0.2}]
    rect metal2 $x1 [expr {$y_plate - 0.15}] $x2 [expr {$y_plate + 0.15}]
    set xc [expr {$x0 + $pitch * $n / 2.0}]
    via2 $xc $y_plate
    rect metal3 [expr {$xc - 0.2}] $y_plate [expr {$xc + 0.2}] $y_top
    pin $plate metal3 [expr {$xc - 0.2}] [expr {$y_top - 0.4}] [expr {$xc + 0.2}] $y_top
    expr {$pitch * $n}
}

# GATE DRIVE
# Each column holds one NMOS and one PMOS on a common gate line across the channel; drains
# cross it on met3. GN leaves from the middle column.
proc drive {x0} {
    global pitch y_nb y_pt y_gn y_gp y_gn_top y_sb y_s y_vss y_vdd
    # gate, NMOS drain, width, NMOS source, PMOS drain, width
    set cols {
        {SMP SB 0.42 N1 SB 0.42}
        {ENI N1 0.42 VSS SB 0.42}
        {SB GN 1 VSS GN 2}
        {SB S 0.42 VSS S 0.84}
        {S GP 2 VSS GP 4}
    }
    set k 0
    foreach col $cols {
        lassign $col g dn wn sn dp wp
        set x [expr {$x0 + $pitch * ($k + 0.5)}]
        set px($k) $x
        lassign [finger nfet_01v8 $x $y_nb bottom $wn 0.15 top] nl nr nb nt
        lassign [finger pfet_01v8_hvt $x $y_pt top $wp 0.15 bottom] pl pr pb pt
        set nmid [expr {($nb + $nt) / 2}]
        set pmid [expr {($pb + $pt) / 2}]
        set dl($k) $nl
        set dr($k) $nr
        # gate line across the channel
        rect metal1 [expr {$x - 0.145}] [expr {$nt + 0.16}] [expr {$x + 0.145}] [expr {$pb - 0.2}]
        # sources to the rails
        if {$sn eq "VSS"} { stripe $nr $nt $y_vss }
        stripe $pr $pb $y_vdd
        # drains on the left stripe, joined on met3 unless the NMOS drain is N1
        if {$dn ne "N1"} {
            via1 $nl $nmid
            via2 $nl $nmid
            via1 $pl $pmid
            via2 $pl $pmid
            rect metal3 [expr {$nl - 0.2}] $nmid [expr {$nl + 0.2}] $pmid
        } else {
            via1 $pl $pmid
        }
        set nm($k) $nmid
        set pm($k) $pmid
        incr k
    }
    # N1 between the NAND's NMOS
    rect metal1 $dr(0) [expr {$y_nb + 0.05}] $dl(1) [expr {$y_nb + 0.37}]
    # SB of the second PMOS onto the first's drain
    rect metal2 [expr {$dl(0) - 0.13}] [expr {$pm(1) - 0.15}] [expr {$dl(1) + 0.13}] [expr {$pm(1) + 0.15}]
    # SB to its two gates, S to its gate
    via2 $dl(0) $y_sb
    rect metal2 $dl(0) [expr {$y_sb - 0.15}] $px(3) [expr {$y_sb + 0.15}]
    via1 $px(2) $y_sb
    via1 $px(3) $y_sb
    via2 $dl(3) $y_s
    rect metal2 $dl(3) [expr {$y_s - 0.15}] $px(4) [expr {$y_s + 0.15}]
    via1 $px(4) $y_s
    # outputs onto the gate lines, in the middle of the row
    rect metal3 [expr {$dl(2) - 0.2}] $y_gn [expr {$dl(2) + 0.2}] $nm(2)
    via2 $dl(2) $y_gn
    rect metal3 [expr {$dl(2) - 0.2}] $pm(2) [expr {$dl(2) + 0.2}] $y_gn_top
    via2 $dl(2) $y_gn_top
    rect metal3 [expr {$dl(4) - 0.2}] $pm(4) [expr {$dl(4) + 0.2}] $y_gp
    via2 $dl(4) $y_gp
    # inputs
    pin SMP metal1 [expr {$px(0) - 0.145}] 4.6 [expr {$px(0) + 0.145}] 5.0
    pin ENI metal1 [expr {$px(1) - 0.145}] 4.6 [expr {$px(1) + 0.145}] 5.0
    expr {$pitch * [llength $cols]}
}

# PLACE THE ROW
set x 0.0
set k 0
foreach item $row {
    if {$item eq "DRIVE"} {
        set x [expr {$x + 0.3}]
        set x [expr {$x + [drive $x] + 0.3}]
        continue
    }
    lassign $item plate np wp nn wn
    set x [expr {$x + [gate $plate $x $np $wp $nn $wn [expr {$k % 2 == 0}]]}]
    incr k
}
set width $x

# LINES AND RAILS ALONG THE ROW
rect metal2 0 [expr {$y_vin - 0.15}] $width [expr {$y_vin + 0.15}]
rect metal2 0 [expr {$y_gn - 0.14}] $width [expr {$y_gn + 0.14}]
rect metal2 0 [expr {$y_gp - 0.14}] $width [expr {$y_gp + 0.14}]
# Every plate line crosses GN as it crosses GP, so that the two gate edges kick it by the same
# charge either way. With GP alone a plate was left up to 10 mV high after the sampler opened,
# which its driver was still taking out at the first decision.
rect metal2 0 [expr {$y_gn_top - 0.14}] $width [expr {$y_gn_top + 0.14}]
rect metal1 0 [expr {$y_vss - 0.3}] $width [expr {$y_vss + 0.3}]
rect metal1 0 [expr {$y_vdd - 0.3}] $width [expr {$y_vdd + 0.3}]

# SUBSTRATE AND WELL TIES
rect psubdiff 0.1 [expr {$y_vss - 0.2}] [expr {$width - 0.1}] [expr {$y_vss + 0.2}]
rect psubdiffcont 0.25 [expr {$y_vss - 0.085}] [expr {$width - 0.25}] [expr {$y_vss + 0.085}]
rect locali 0.2 [expr {$y_vss - 0.17}] [expr {$width - 0.2}] [expr {$y_vss + 0.17}]
rect viali 0.3 [expr {$y_vss - 0.085}] [expr {$width - 0.3}] [expr {$y_vss + 0.085}]
rect nwell -0.3 $y_well [expr {$width + 0.3}] [expr {$y_vdd + 0.5}]
rect nsubdiff 0.1 [expr {$y_vdd - 0.2}] [expr {$width - 0.1}] [expr {$y_vdd + 0.2}]
rect nsubdiffcont 0.25 [expr {$y_vdd - 0.085}] [expr {$width - 0.25}] [expr {$y_vdd + 0.085}]
rect locali 0.2 [expr {$y_vdd - 0.17}] [expr {$width - 0.2}] [expr {$y_vdd + 0.17}]
rect viali 0.3 [expr {$y_vdd - 0.085}] [expr {$width - 0.3}] [expr {$y_vdd + 0.085}]

# PORTS
pin VIN metal2 0 [expr {$y_vin - 0.15}] 0.4 [expr {$y_vin + 0.15}]
pin GN metal2 0 [expr {$y_gn - 0.14}] 0.4 [expr {$y_gn + 0.14}]
pin GP metal2 0 [expr {$y_gp - 0.14}] 0.4 [expr {$y_gp + 0.14}]
pin VSS metal1 0 [expr {$y_vss - 0.3}] 0.6 [expr {$y_vss + 0.3}]
pin VDD metal1 0 [expr {$y_vdd - 0.3}] 0.6 [expr {$y_vdd + 0.3}]

# OUTPUT
file mkdir [file dirname $out]
select top cell
gds write $out
quit -noprompt

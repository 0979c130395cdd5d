drc off
units internal
file mkdir build/layout

# GRID AND HELPERS

set pitch 0.8
proc g {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# mcon onto a guard ring, which the generators draw in local interconnect only
proc tap {x y} {
    rect m1 [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# The generators contact each gate at both ends. The unused contact is too small for
# the metal 1 area rule on its own, so it gets a patch.
proc patch {x y dir} {
    rect m1 [expr {$x - 0.145}] [expr {min($y, $y + 0.3 * $dir)}] [expr {$x + 0.145}] [expr {max($y, $y + 0.3 * $dir)}]
}

# DEVICE CELLS

proc make {key gen args} {
    global cell
    set cell($key) [magic::gencell_makecell sky130::$gen {*}$args]
}

set rinl 23
set sw 8
make rin sky130_fd_pr__res_high_po_1p41 w 1.41 l $rinl nx 34 m 1
make rdac sky130_fd_pr__res_high_po_1p41 w 1.41 l 95.3 nx 34 m 1
foreach length {4 11.025 7.51 5.755 4.88 4.44} {
    make head$length sky130_fd_pr__res_high_po_2p85 w 2.85 l $length nx 1 m 1
}
make select sky130_fd_pr__nfet_01v8 w $sw l 0.15 nf 1 m 1

# Compensation units, per bit: MIM length and plate height above the cap row, both sized on
# the extracted network over all 32 codes at the four corners. The 3.14 um width makes a
# unit 5.0 um wide, which abuts at the 4.98 um column pitch with the bottom plates merged.
set capw 3.14
array set capl {0 1.0 1 2.26 2 3.6 3 3.69 4 2.1}
array set plateh {0 5.9 1 13.7 2 20.3 3 22.4 4 13.7}
foreach bit {0 1 2 3 4} {
    make cap$bit sky130_fd_pr__cap_mim_m3_1 w $capw l $capl($bit) nx 1 ny 1
}
make mixer sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 1 m 1
make invn sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 m 1
make invp sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 m 1

cellname create network
load network
select top cell
box values 0 0 0 0

proc place {key x y} {
    global cell
    box position [g $x]um [g $y]um
    getcell $cell($key) child 0 0
}

# PINS AND TRACKS
# A pin is a point on metal 1 (or metal 2) that a metal 2 stub joins to its net's
# metal 3 track in a channel. Tracks run straight across, one net a track.

array set pins {}
proc chan {name y0 dir nets {width 0.4}} {
    global chany chanw pitch
    set i 0
    foreach group $nets {
        foreach net $group {
            set chany($name,$net) [expr {$y0 + $dir * $pitch * $i}]
        }
        incr i
    }
    set chanw($name) $width
}

proc pin {name net x y {layer m1}} {
    global chany pins
    if {![info exists chany($name,$net)]} { error "no track for $net in channel $name" }
    set yt $chany($name,$net)
    if {$layer eq "m1"} { via1 $x $y }
    set extra [expr {$yt < $y ? -0.2 : 0.2}]
    rect m2 [expr {$x - 0.16}] [expr {min($y, $yt + $extra)}] [expr {$x + 0.16}] [expr {max($y, $yt + $extra)}]
    via2 $x $yt
    lappend pins($name,$net) $x
}

proc reach {name net x} {
    global pins
    lappend pins($name,$net) $x
}

proc tracks {} {
    global pins chany chanw
    foreach key [array names pins] {
        lassign [split $key ,] name net
        set xs [lsort -real $pins($key)]
        set y $chany($key)
        set half [expr {$chanw($name) / 2.0}]
        rect m3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
    }
}

proc spine {net x names} {
    global chany
    set ys {}
    foreach name $names {
        lappend ys $chany($name,$net)
        reach $name $net $x
        via3 $x $chany($name,$net)
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# I and Q are mirror images about x = 0
proc mirror {net} {
    string map {ip_ qp_ qp_ ip_ in_ qn_ qn_ in_ sip sqp sqp sip sin sqn sqn sin
        dip_ dqp_ din_ dqn_ daip daqp dain daqn vgip vgqp vgin vgqn} $net
}

# FLOORPLAN
# Rows from the top: the gate channel TG, channel T, the resistor row (ladders either side
# of Rin), channel M, the gate channel MG, the switch-node channel S, the mixer quad with
# the LO channel Q1 between its rows and the virtual-ground channel Q2 below, the grounded
# shield, channel D and Rdac. Every input-path track is local to its own half and its Q
# twin lies at the same height in the other half.

set row 28.29
set xleft -182.0
set xright 182.0

chan T [expr {$row + 1.4}] 1 {vss {ip_l3 ip_l1 qp_l3 qp_l1} {qn_l3 qn_l1 in_l3 in_l1} inp inn}
chan TG [expr {$chany(T,inn) + 0.8}] 1 {vss vdd trim3 trimb3 trim1 trimb1}
chan C [expr {$chany(TG,trimb1) + 0.8}] 1 {guardc {ip_b0a qp_b0a} {ip_b1a qp_b1a} {ip_b2a qp_b2a}
    {ip_b3a qp_b3a} {ip_b4a qp_b4a} {qn_b0a in_b0a} {qn_b1a in_b1a} {qn_b2a in_b2a}
    {qn_b3a in_b3a} {qn_b4a in_b4a} vss}
chan M -1.4 -1 {vss {ip_l4 ip_l2 ip_l0 ip_r2 ip_r6 qp_l4 qp_l2 qp_l0 qp_r2 qp_r6}
    {qn_l4 qn_l2 qn_l0 qn_r4 in_l4 in_l2 in_l0 in_r4}}
chan MG [expr {$chany(M,qn_l4) - 0.8}] -1 {vss vdd trim4 trimb4 trim2 trimb2 trim0 trimb0}
chan S [expr {$chany(MG,trimb0) - 0.8}] -1 {vss {sip sqp sin sqn}}
set ysnode $chany(S,sip)

set ya [expr {$ysnode - 1.2 - 2.285}]
chan Q1 [expr {$ya - 2.285 - 1.2}] -1 {vss gq1 shield1 gi2 shield2 gq3 shield3 gi4 guardg
    {vgip vgqp} {vgin vgqn}}
set yb [expr {$chany(Q1,vgqn) - 1.2 - 2.285}]
chan Q2 [expr {$yb - 2.285 - 1.2}] -1 {vss vgip vgqp vgin vgqn guardv}
set yshield [expr {$chany(Q2,guardv) - 2.0}]
chan X $yshield 1 {vss} 2.0
chan D [expr {$yshield - 2.4}] -1 {daip daqp dain daqn dip_r2 dqp_r2 din_r2 dqn_r2
    dip_r4 dqp_r4 din_r4 dqn_r4 dip_r6 dqp_r6 din_r6 dqn_r6}
set ydac [expr {$chany(D,dqn_r6) - 1.4 - 50.295}]

# RESISTOR ARRAYS
# 34 units each, a dummy at either end. In Rin each leg is a chain of four adjacent pairs
# joined by jumpers at the top. The left half reads, from the end, IP QN QN IP IP QN QN IP,
# and the right half mirrors it with I and Q exchanged, so that every path has its
# centroid on the axis and every Rin net of I has a mirror-image twin in Q. The chains run
# from the ladders at the ends to the switch nodes beside the axis.

proc unitx {u} { expr {($u - 16.5) * 1.89} }

proc jumper {u y} {
    rect m1 [expr {[unitx $u] - 0.4}] [expr {$y - 0.5}] [expr {[unitx [expr {$u + 1}]] + 0.4}] [expr {$y + 0.5}]
}

proc dummies {ypins half} {
    foreach side {-1 1} {
        set x [expr {$side * 31.185}]
        set xr [expr {$side * $half}]
        foreach y $ypins {
            rect m1 [expr {min($x, $xr)}] [expr {$y - 0.2}] [expr {max($x, $xr)}] [expr {$y + 0.2}]
            tap $xr $y
        }
    }
}

# names an inner net on metal 1 in the top cell, so that the extraction keeps it
proc tag {net x y} {
    box values [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c metal1
}

# Rin, chain ends and far jumpers at the bottom, pair jumpers at the top
set ybot 1.645
set ytop [expr {$ybot + $rinl + 2.0}]
place rin 0 [expr {($ybot + $ytop) / 2.0}]
dummies [list $ybot $ytop] 32.455
foreach {leg units} {ip {1 2 7 8 9 10 15 16} qn {3 4 5 6 11 12 13 14}} {
    set nets [list ${leg}_l4]
    for {set k 1} {$k < 8} {incr k} { lappend nets ${leg}_r$k }
    lappend nets s$leg
    foreach twin {0 1} {
        set us {}
        foreach u $units { lappend us [expr {$twin ? 33 - $u : $u}] }
        set ns {}
        foreach net $nets { lappend ns [expr {$twin ? [mirror $net] : $net}] }
        pin M [lindex $ns 0] [unitx [lindex $us 0]] $ybot
        pin S [lindex $ns 8] [unitx [lindex $us 7]] $ybot
        for {set i 0} {$i < 8} {incr i 2} {
            set u [expr {min([lindex $us $i], [lindex $us [expr {$i + 1}]])}]
            jumper $u $ytop
            tag [lindex $ns [expr {$i + 1}]] [expr {[unitx $u] + 0.945}] $ytop
        }
        for {set i 1} {$i < 7} {incr i 2} {
            set first [lindex $us $i]
            set second [lindex $us [expr {$i + 1}]]
            set net [lindex $ns [expr {$i + 1}]]
            if {abs($first - $second) == 1} {
                set u [expr {min($first, $second)}]
                jumper $u $ybot
                tag $net [expr {[unitx $u] + 0.945}] $ybot
            } else {
                pin M $net [unitx $first] $ybot
                pin M $net [unitx $second] $ybot
                tag $net [unitx $first] $ybot
            }
        }
    }
}
foreach x {-30.24 30.24} {
    tap $x 0
    pin M vss $x 0
}

# Rdac, pins at the top facing the shield, jumpers at the bottom
place rdac 0 $ydac
set ybot [expr {$ydac - 48.65}]
set ytop [expr {$ydac + 48.65}]
dummies [list $ybot $ytop] 32.455
foreach {leg slots} {ip {7 9 14 0} in {10 4 13 3}} {
    set nets [list da$leg d${leg}_r2 d${leg}_r4 d${leg}_r6 vg$leg]
    set i 0
    foreach slot $slots {
        set a [expr {1 + 2 * $slot}]
        foreach {u net} [list $a [lindex $nets $i] [expr {$a + 1}] [lindex $nets [expr {$i + 1}]]] {
            set channel [expr {[string match vg* $net] ? "Q2" : "D"}]
            pin $channel $net [unitx $u] $ytop
            pin $channel [mirror $net] [unitx [expr {33 - $u}]] $ytop
        }
        jumper $a $ybot
        jumper [expr {1 + 2 * (15 - $slot)}] $ybot
        incr i
    }
}
foreach x {-30.24 30.24} {
    tap $x [expr {$ydac + 50.295}]
    pin X vss $x [expr {$ydac + 50.295}]
}

# LADDERS
# Beside Rin in the same row, 20 columns a side, each a 2.85 um head with its select
# switch. Stages 4, 2 and 0 hang the switch below the head, 3 and 1 above it, so that each
# stage node is a short track between neighbouring column groups. Cells keep 1 um apart in
# x and 0.6 um in y, because guard rings that touch at an offset leave their contact
# arrays misaligned. Gates reach their own channels across the stage tracks, the same way
# in I and Q.

set extra {4 11.025 3 7.51 2 5.755 1 4.88 0 4.44}
proc gate {leg stage branch} {
    if {[string match q* $leg]} {
        return [expr {$branch eq "a" ? "trimb$stage" : "trim$stage"}]
    }
    if {$stage == 4} {
        return [expr {$branch eq "a" ? "vss" : "vdd"}]
    }
    return [expr {$branch eq "a" ? "vdd" : "vss"}]
}

proc column {xc side leg stage branch length} {
    global sw
    set d [expr {-$side}]
    set hw [expr {$sw / 2.0}]
    set half [expr {($length - 0.16) / 2.0 + 2.725}]
    set pad [expr {($length - 0.16) / 2.0 + 1.08}]
    if {$stage == 0} {
        set input [expr {[string match *p $leg] ? "inp" : "inn"}]
    } else {
        set input ${leg}_l[expr {$stage - 1}]
    }
    set output ${leg}_l$stage
    set gnet [gate $leg $stage $branch]
    set xd [expr {$xc - 0.22 * $d}]
    set xs [expr {$xc + 0.22 * $d}]
    set xg [expr {$xc - 1.2 * $d}]
    set xt [expr {$xc + 0.72 * $d}]
    if {$stage % 2 == 0} {
        set ys [expr {$hw + 0.785}]
        set yr [expr {$ys + $hw + 1.385 + $half}]
        place select $xc $ys
        place head$length $xc $yr
        patch $xc [expr {$ys + $hw + 0.16}] 1
        tap [expr {$xc + 1.4 * $d}] [expr {$yr - $half}]
        pin M vss [expr {$xc + 1.4 * $d}] [expr {$yr - $half}]
        pin T $input $xc [expr {$yr + $pad}]
        via1 $xd [expr {$ys + $hw - 0.2}]
        via1 $xd [expr {$yr - $pad}]
        rect m2 [expr {$xd - 0.16}] [expr {$ys + $hw - 0.2}] [expr {$xd + 0.16}] [expr {$yr - $pad}]
        pin M $output $xs [expr {$ys - $hw + 0.2}]
        rect m1 [expr {min($xg - 0.16, $xc + 0.145 * $d)}] [expr {$ys - $hw - 0.39}] [expr {max($xg + 0.16, $xc + 0.145 * $d)}] [expr {$ys - $hw - 0.16}]
        pin MG $gnet $xg [expr {$ys - $hw - 0.275}]
    } else {
        set yr $half
        set ys [expr {2 * $half + $hw + 1.385}]
        place head$length $xc $yr
        place select $xc $ys
        patch $xc [expr {$ys - $hw - 0.16}] -1
        tap $xt [expr {$ys + $hw + 0.785}]
        pin T vss $xt [expr {$ys + $hw + 0.785}]
        pin M $input $xc [expr {$yr - $pad}]
        via1 $xd [expr {$yr + $pad}]
        via1 $xd [expr {$ys - $hw + 0.2}]
        rect m2 [expr {$xd - 0.16}] [expr {$yr + $pad}] [expr {$xd + 0.16}] [expr {$ys - $hw + 0.2}]
        pin T $output $xs [expr {$ys + $hw - 0.2}]
        rect m1 [expr {min($xg - 0.16, $xc + 0.145 * $d)}] [expr {$ys + $hw + 0.16}] [expr {max($xg + 0.16, $xc + 0.145 * $d)}] [expr {$ys + $hw + 0.39}]
        pin TG $gnet $xg [expr {$ys + $hw + 0.275}]
    }
    tap $xt 0
    pin M vss $xt 0
}

# Left side from Rin outwards: the IP ladder from stage 0 to 4, then the QN ladder, each
# stage a head and its branch side by side. The right side mirrors it with QP and IN.
foreach side {-1 1} {
    for {set j 0} {$j < 20} {incr j} {
        set xc [expr {$side * (35.445 + 4.98 * $j)}]
        set stage [expr {4 - ($j % 10) / 2}]
        set leg [expr {$j < 10 ? "ip" : "qn"}]
        set branch [expr {$j % 2 ? "b" : "a"}]
        if {$side > 0} { set leg [string map {ip qp qn in} $leg] }
        set length [expr {$branch eq "a" ? 4 : [dict get $extra $stage]}]
        column $xc $side $leg $stage $branch $length
    }
    set xc [expr {$side * (35.445 + 4.98 * 20)}]
    place head4 $xc 4.645
    foreach y {1.645 7.645} {
        rect m1 [expr {$xc - 1.0}] [expr {$y - 0.2}] [expr {$xc + 2.12}] [expr {$y + 0.2}]
        tap [expr {$xc + 1.99}] $y
    }
    tap [expr {$xc - 0.72}] 0
    pin M vss [expr {$xc - 0.72}] 0
}

# COMPENSATION CAPACITORS
# Each short branch's node carries a capacitance that cancels the phase of its long
# branch, split into two units. Above each stage of a ladder sit one unit of that ladder
# and one of its neighbour's same stage, swapped above the neighbour, so that both ladders
# of a side share one centroid per bit. A unit is a MIM capacitor over a metal-2 plate
# between grounded metal-1 and metal-3 sheets. The ladder's own tracks hold their
# capacitance over the corners where the MIM moves by 15%, so about 60% of each unit is
# plate. With MIM alone the phase over codes 12 to 20 reached 0.025 degree at slow_cold.
# A ladder's own unit is reached by a metal-4 riser from the branch node, the far one
# through its track in channel C.

set ycap [expr {$chany(C,vss) + 0.8}]

proc trackof {net} {
    global chany
    return $chany(C,$net)
}

proc drop {net x} {
    via3 $x [trackof $net]
    reach C $net $x
}

proc unit {xc side net bit own} {
    global capl plateh ycap
    set d [expr {-$side}]
    set height [expr {$capl($bit) + 0.4}]
    place cap$bit $xc [expr {$ycap + $height / 2.0}]
    if {$side > 0} { sideways }
    set ytop [expr {$ycap + 0.7}]
    if {$own ne ""} {
        lassign $own xd ynode
        via2 $xd $ynode
        rect m3 [expr {$xd - 0.2}] [expr {$ynode - 0.35}] [expr {$xd + 0.2}] [expr {$ynode + 0.35}]
        via3 $xd $ynode
        rect m4 [expr {$xd - 0.2}] $ynode [expr {$xd + 0.2}] $ytop
        drop $net $xd
    } else {
        set xf [expr {$xc - 0.8 * $d}]
        rect m4 [expr {$xf - 0.2}] [expr {[trackof $net] - 0.2}] [expr {$xf + 0.2}] $ytop
        drop $net $xf
    }
    set xp [expr {$xc + 1.2 * $d}]
    rect m2 [expr {$xc - 2.2}] [expr {[trackof $net] - 0.2}] [expr {$xc + 2.2}] [expr {$ycap + $plateh($bit)}]
    via2 $xp [trackof $net]
    reach C $net $xp
}

foreach side {-1 1} {
    set d [expr {-$side}]
    for {set j 0} {$j < 20} {incr j 2} {
        set stage [expr {4 - ($j % 10) / 2}]
        set leg [expr {$j < 10 ? "ip" : "qn"}]
        set other [expr {$j < 10 ? "qn" : "ip"}]
        if {$side > 0} {
            set leg [string map {ip qp qn in} $leg]
            set other [string map {ip qp qn in} $other]
        }
        set xa [expr {$side * (35.445 + 4.98 * $j)}]
        set xb [expr {$side * (35.445 + 4.98 * ($j + 1))}]
        set ynode [expr {$stage % 2 == 0 ? 10.2 : 9.26}]
        unit $xa $side ${leg}_b${stage}a $stage [list [expr {$xa - 0.22 * $d}] $ynode]
        unit $xb $side ${other}_b${stage}a $stage ""
    }

    # grounded sheets, joined at both ends
    set top 0
    foreach bit {0 1 2 3 4} { set top [expr {max($top, $capl($bit) + 0.4, $plateh($bit))}] }
    set ysheet [expr {$ycap + $top + 0.4}]
    set xin [expr {$side * 31.6}]
    set xout [expr {$side * 133.4}]
    rect m3 [expr {min($xin, $xout)}] [expr {$chany(C,vss) - 0.2}] [expr {max($xin, $xout)}] $ysheet
    rect m1 [expr {min($xin, $xout)}] [expr {$ycap - 0.2}] [expr {max($xin, $xout)}] $ysheet
    foreach x [list [expr {$side * 32.0}] [expr {$side * 133.0}]] {
        for {set y [expr {$ycap + 0.5}]} {$y < $ysheet - 0.5} {set y [expr {$y + 2.0}]} {
            via1 $x $y
            via2 $x $y
        }
    }
    reach C vss $xin
    reach C vss $xout
}

# TRIM INVERTERS
# At the left end of the row, bits 4, 2 and 0 at the bottom, 3 and 1 at the top.

proc inverter {bit} {
    set xp [expr {-140.0 - 6.5 * $bit}]
    set xn [expr {$xp - 3.2}]
    if {$bit % 2 == 0} {
        set y 2.0
        set d -1
        set name MG
    } else {
        set y [expr {28.29 - 2.0}]
        set d 1
        set name TG
    }
    place invn $xn $y
    place invp $xp $y
    foreach {x supply gpad} [list $xn vss 0.485 $xp vdd 0.74] {
        pin $name trimb$bit [expr {$x - 0.22}] $y
        set yg [expr {$y + $d * $gpad}]
        patch $x [expr {$y - $d * ($gpad - 0.115)}] [expr {-$d}]
        rect m1 [expr {$x - 1.36}] [expr {$yg - 0.115}] [expr {$x + 0.145}] [expr {$yg + 0.115}]
        pin $name trim$bit [expr {$x - 1.2}] [expr {$yg + $d * 0.1}]
        rect m1 [expr {$x + 0.105}] [expr {$y - 0.19}] [expr {$x + 0.95}] [expr {$y + 0.19}]
        tap [expr {$x + 0.79}] $y
        pin $name $supply [expr {$x + 0.79}] $y
    }
}
for {set bit 0} {$bit < 5} {incr bit} { inverter $bit }

# MIXER QUAD
# Two rows of two pairs. Each pair shares its switch node on a bridge between inner
# drains. Row A holds sip then sqp, row B sqn then sin, so every LO phase and both
# paths are centred on the axis, and the I nodes mirror the Q nodes.
# Both rows reach the LO tracks in Q1, row A from above between its pairs and row B from
# below, so that every gate has the same length of stub and crosses each other gate's
# track twice. Row B's gates jog outwards on metal 1 under the switch-node risers, the
# inner ones on a second band above the outer ones, and rise 8 um off the axis. Beside
# a riser, a stub whose length follows its track would load sin and sqn unequally.
# The outer gates' band runs on past their column by the padding below, which matches
# the longer route of the inner gates (about 0.3 fF).

set gates below
set padding 2.6
proc pair {c y devices channel} {
    global gates padding
    foreach {dx dev} [list -0.79 [lindex $devices 0] 0.79 [lindex $devices 1]] {
        lassign $dev gnet snet
        set x [expr {$c + $dx}]
        set side [expr {$dx < 0 ? -1 : 1}]
        place mixer $x $y
        pin $channel $snet [expr {$x + 0.22 * $side}] [expr {$y - 1.2}]
        if {$gates eq "below"} {
            patch $x [expr {$y + 1.66}] 1
            set xg [expr {$c + 0.25 * $side}]
            rect m1 [expr {min($x + 0.145 * $side, $xg)}] [expr {$y - 2.19}] [expr {max($x + 0.145 * $side, $xg)}] [expr {$y - 1.66}]
            pin Q1 $gnet $xg [expr {$y - 2.0}]
        } else {
            patch $x [expr {$y - 1.66}] -1
            set out [expr {$x < 0 ? -1 : 1}]
            if {abs($x) > abs($c)} {
                set xg [expr {$out * 8.5}]
                set yg [expr {$y + 2.0}]
                set xend [expr {$out * (8.5 + $padding)}]
                rect m1 [expr {min($x - 0.145, $xend)}] [expr {$y + 1.66}] [expr {max($x + 0.145, $xend)}] [expr {$y + 2.19}]
            } else {
                set xg [expr {$out * 8.0}]
                set yg [expr {$y + 2.65}]
                set xr [expr {$c + 0.25 * $side}]
                rect m1 [expr {min($x + 0.145 * $side, $xr)}] [expr {$y + 1.66}] [expr {max($x + 0.145 * $side, $xr)}] [expr {$y + 2.19}]
                rect m1 [expr {$xr - 0.16}] [expr {$y + 1.66}] [expr {$xr + 0.16}] [expr {$y + 2.8}]
                rect m1 [expr {min($xr - 0.16, $xg)}] [expr {$y + 2.5}] [expr {max($xr + 0.16, $xg)}] [expr {$y + 2.8}]
            }
            pin Q1 $gnet $xg $yg
        }
    }
    rect m1 [expr {$c - 0.685}] [expr {$y - 0.5}] [expr {$c + 0.685}] [expr {$y + 0.5}]
    via1 $c $y
}

pair -1.58 $ya {{gi2 vgip} {gi4 vgin}} Q1
pair 1.58 $ya {{gq3 vgqn} {gq1 vgqp}} Q1
pin S sip -1.58 $ya m2
pin S sqp 1.58 $ya m2
tap 0 [expr {$ya - 2.285}]
pin Q1 vss 0 [expr {$ya - 2.285}]
set gates above

pair -1.58 $yb {{gq1 vgqn} {gq3 vgqp}} Q2
pair 1.58 $yb {{gi4 vgip} {gi2 vgin}} Q2
foreach {net c xo} {sqn -1.58 -3.78 sin 1.58 3.78} {
    rect m2 [expr {min($c, $xo) - 0.16}] [expr {$yb - 0.16}] [expr {max($c, $xo) + 0.16}] [expr {$yb + 0.16}]
    pin S $net $xo $yb m2
}
tap 0 [expr {$yb - 2.285}]
pin Q2 vss 0 [expr {$yb - 2.285}]

# The inner gates of both rows are gi4 and gq3, so a grounded metal-1 strip on the axis
# keeps their contact heads and row B's jogs apart.
foreach {y top} [list $ya 2.285 $yb 3.0] {
    tap 0 [expr {$y + 2.285}]
    rect m1 -0.15 [expr {$y - 2.285}] 0.15 [expr {$y + $top}]
}

# EDGES
# Spines on metal 4 join the channels: vss everywhere, vdd between the gate channels, and
# the virtual-ground tracks of Q1 to their ports on Q2. Every port track runs the full
# width, so that the two halves see the same tracks.

foreach side {-1 1} {
    spine vss [expr {$side * 174}] {C T TG M MG S Q1 Q2 X}
    spine vdd [expr {$side * 175}] {TG MG}
}
foreach {net x} {vgip -176 vgin -177 vgqp 176 vgqn 177} {
    spine $net $x {Q1 Q2}
}

# LO SHIELDS
# The LO tracks run the full width of Q1 with a grounded track between every two and
# below the last. Q2 held them side by side in the order gi2 gq1 gi4 gq3, which coupled
# three of the four hand-overs from one phase to the next by 34 fF each and left the
# fourth free, so the I and Q windows differed.
foreach net {vss shield1 shield2 shield3 guardg} {
    if {$net ne "vss"} {
        via3 -174 $chany(Q1,$net)
        via3 174 $chany(Q1,$net)
    }
    reach Q1 $net $xleft
    reach Q1 $net $xright
}

# VIRTUAL-GROUND GUARDS
# Q2 holds the virtual grounds in the order vgip vgqp vgin vgqn, which gives I and Q
# mirror-image neighbours once both ends have a grounded track at the same pitch, here
# vss and guardv. With an LO track at one end and the shield 2 um away at the other, vgin
# held 106.1 fF and vgqn 95.9 fF in the C-only extraction.
foreach net {vss guardv} {
    if {$net ne "vss"} {
        via3 -174 $chany(Q2,$net)
        via3 174 $chany(Q2,$net)
    }
    reach Q2 $net $xleft
    reach Q2 $net $xright
}

# The trim tracks below channel C run under one half only, so a grounded track keeps them
# off the compensation tracks.
foreach x {-174 174} {
    via3 $x $chany(C,guardc)
}
reach C guardc $xleft
reach C guardc $xright

set ports {
    inp T L inn T L vgip Q2 L vgin Q2 L vgqp Q2 R vgqn Q2 R
    gi2 Q1 L gi4 Q1 L gq1 Q1 R gq3 Q1 R daip D L dain D L daqp D R daqn D R
    trim0 MG L trim1 TG L trim2 MG L trim3 TG L trim4 MG L vdd MG L vss X L
}
foreach {net name side} $ports {
    reach $name $net $xleft
    reach $name $net $xright
}
tracks

# LABELS

set index 1
foreach {net name side} $ports {
    set x [expr {$side eq "L" ? $xleft : $xright - 0.5}]
    set y $chany($name,$net)
    rect m3 $x [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    box values [g $x]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.5}]]um [g [expr {$y + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}
foreach net {sip sin sqp sqn} {
    set x [lindex $pins(S,$net) 0]
    set y $chany(S,$net)
    box values [g $x]um [g [expr {$y - 0.2}]]um [g [expr {$x + 0.3}]]um [g [expr {$y + 0.2}]]um
    label $net c metal3
}

# OUTPUT

select top cell
gds write build/layout/network.gds
quit -noprompt

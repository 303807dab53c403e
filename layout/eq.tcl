# Equalizer layout, run by make in build/layout: writes eq.gds

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut each, with 0.4 um pads on the metals in between
proc stack {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# A via onto a 0.2 um strip keeps its lower pad narrow, so that it clears the next strip.
proc via {level x y} {
    rect metal$level [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# The generators' Metal2 on thin resistor ends is under the Metal2 area rule (M2.d).
proc pad2 {x y {across 0.4} {along 0.45}} {
    rect metal2 [expr {$x - $across / 2.0}] [expr {$y - $along / 2.0}] [expr {$x + $across / 2.0}] [expr {$y + $along / 2.0}]
}

# TopVia1 from a Metal5 pad up to a TopMetal1 pad
proc top_via {x y} {
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# A generator cell is placed by its own origin, which is the centre of its gates.
proc device {name type x y args} {
    set orient 0
    if {[lindex $args 0] eq "rotate"} {
        set orient 90
        set args [lrange $args 1 end]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set def [lindex [what -list] 2 0 1]
    delete
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc mos {name type x y w l nf gate} {
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    device $name $type $x $y w $w l $l nf $nf {*}$contacts conn_gates 1 viagate 0
}

# x of source or drain strip k, and where a device's strips and gate bar lie in y
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}
proc strip_bottom {y w} { return [expr {$y - $w / 2.0 - 0.025}] }
proc strip_top {y w} { return [expr {$y + $w / 2.0 - 0.165}] }
proc gate_y {y w} { return [expr {$y + $w / 2.0 + 0.125}] }
proc gate_y_bottom {y w} { return [expr {$y - $w / 2.0 - 0.125}] }

# the same with the gate bar below
proc low_strip_bottom {y w} { return [expr {$y - $w / 2.0 + 0.165}] }
proc low_strip_top {y w} { return [expr {$y + $w / 2.0 + 0.025}] }

# vias on every other strip: parity 0 takes the outer strips
proc tap_strips {level x l nf parity ys} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        foreach y $ys { via $level [strip $x $l $nf $k] $y }
    }
}

# Metal1 from the strips of one parity to a rail, which may lie above or below them
proc strips_to_rail {x l nf parity rail_y end} {
    set low [expr {min($rail_y, $end)}]
    set high [expr {max($rail_y, $end)}]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [strip $x $l $nf $k]
        rect metal1 [expr {$xs - 0.15}] $low [expr {$xs + 0.15}] $high
    }
}

# MIM units in an array, bottom plates joined on Metal5 and top plates on TopMetal1
proc mim_array {name x0 y0 side columns rows} {
    set pitch [expr {$side + 1.3}]
    set half [expr {$side / 2.0 + 0.6}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            device $name$i$j cap_cmim [expr {$x0 + $half + $i * $pitch}] [expr {$y0 + $half + $j * $pitch}] w $side l $side
        }
    }
    set x1 [expr {$x0 + ($columns - 1) * $pitch + 2 * $half}]
    set y1 [expr {$y0 + ($rows - 1) * $pitch + 2 * $half}]
    rect metal5 $x0 $y0 $x1 $y1
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$y0 + $half + $j * $pitch}]
        rect metal6 [expr {$x0 + 1.0}] [expr {$y - 1.5}] [expr {$x1 - 1.0}] [expr {$y + 1.5}]
    }
    set x [expr {($x0 + $x1) / 2.0}]
    rect metal6 [expr {$x - 1.5}] [expr {$y0 + 1.0}] [expr {$x + 1.5}] [expr {$y1 - 1.0}]
}

cellname rename (UNNAMED) eq
drc off

# floorplan (um)
# The sink fills the bottom, the cascode band with MSKC and M3 sits on it, the PMOS row on the
# band and the capacitors on top. SRC leaves on TopMetal1 at the left edge at the height the
# bank's strap has, IB and RST_N at the bottom edge.
set right 144.5
set sk_x 72.03
set taps {0.5 14.15 27.8 35.01 48.66 62.31}
set pairs {4.2 10.45 17.85 24.1 38.71 44.96 52.36 58.61}
set row_to_tap 3.7
set ref_y 31.5
set c_y 68.32
set vdd_y 75.2
set well_bottom 74.3
set gate_line 82.0
set well_top 82.5
set cap_y 84.5
set ib_x 82.1
set rst_in_x 98.45
set vpbd_lane 133.45
set ib_lane 136.0
set vns_lane 139.0

# Sink: MSK in four pairs of 32-finger rows, gates facing each other on one VNS line per pair.
# The references MNB and MN2 take a row of their own in the middle, so the sink's centroid is
# theirs. Each reference cell has two fingers of each, and every other cell is mirrored.
set index 0
foreach {a b} $pairs {
    mos MSK${index}A sg13_lv_nmos $sk_x $a 5 4 32 top
    mos MSK${index}B sg13_lv_nmos $sk_x $b 5 4 32 bottom
    incr index
}
set sk_left [strip $sk_x 4 32 0]
set sk_right [strip $sk_x 4 32 32]
set ref_pitch [expr {($sk_right - $sk_left - 4 * 4.38) / 5.0}]
for {set i 0} {$i < 6} {incr i} {
    mos REF$i sg13_lv_nmos [expr {$sk_x + ($i - 2.5) * $ref_pitch}] $ref_y 5 4 4 top
}

# tap rows between the pairs, joined at the left edge
# Magic centres a row of tap contacts in its strip, so every strip keeps this length, at which
# the end contacts stay 0.11 um inside the Activ (Cnt.c, Cnt.g2).
foreach y $taps {
    rect metal1 0.3 [expr {$y - 0.5}] [expr {$sk_right + 1.3}] [expr {$y + 0.5}]
    rect psc 0.6 [expr {$y - 0.2}] [expr {$sk_right + 1.0}] [expr {$y + 0.2}]
}
rect metal1 0.3 0 1.3 [expr {[lindex $taps end] + 0.5}]

# sink sources down or up to the nearest tap row
foreach {a b} $pairs {
    strips_to_rail $sk_x 4 32 0 [expr {$a - $row_to_tap}] [expr {[strip_bottom $a 5] + 0.1}]
    strips_to_rail $sk_x 4 32 0 [expr {$b + $row_to_tap}] [expr {[low_strip_top $b 5] - 0.1}]
}

# VNS line between the rows of each pair, out to a stack on the VNS lane
foreach {a b} $pairs {
    rect metal1 $sk_left [expr {$a + 2.545}] [expr {$vns_lane + 0.2}] [expr {$b - 2.545}]
    stack $vns_lane [expr {($a + $b) / 2.0}] 1 4
}
rect metal4 [expr {$vns_lane - 0.3}] [expr {([lindex $pairs 0] + [lindex $pairs 1]) / 2.0}] [expr {$vns_lane + 0.3}] [expr {$gate_line + 1.0}]

# SK: one Metal3 plate over the drains of each pair
foreach {a b} $pairs {
    tap_strips 2 $sk_x 4 32 1 [list [expr {$a + 0.8}] [expr {$a + 1.8}] [expr {$b - 1.8}] [expr {$b - 0.8}]]
    rect metal3 [expr {[strip $sk_x 4 32 1] - 0.2}] [expr {$a + 0.5}] [expr {[strip $sk_x 4 32 31] + 0.2}] [expr {$b - 0.5}]
}

# references: sources to the tap row below, IB strips tied to the gate bar, two Metal3 bars
set ib_bar [expr {$ref_y + 1.6}]
set vpbd_bar [expr {$ref_y - 1.0}]
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$sk_x + ($i - 2.5) * $ref_pitch}]
    strips_to_rail $x 4 4 0 [expr {$ref_y - $row_to_tap}] [expr {[strip_bottom $ref_y 5] + 0.1}]
    if {$i % 2 == 0} {
        lassign {1 3} ib_strip vpbd_strip
    } else {
        lassign {3 1} ib_strip vpbd_strip
    }
    set xi [strip $x 4 4 $ib_strip]
    set xv [strip $x 4 4 $vpbd_strip]
    rect metal1 [expr {$xi - 0.15}] [strip_top $ref_y 5] [expr {$xi + 0.15}] [expr {[gate_y $ref_y 5] + 0.08}]
    via 2 $xi $ib_bar
    via 2 $xv $vpbd_bar
    if {$i == 0} {
        set ib_first $xi
        set vpbd_first $xv
    }
}
rect metal3 [expr {$ib_first - 0.2}] [expr {$ib_bar - 0.25}] [expr {[strip $sk_x 4 32 31] + 0.2}] [expr {$ib_bar + 0.25}]
rect metal3 [expr {$vpbd_first - 0.2}] [expr {$vpbd_bar - 0.25}] [expr {$vpbd_lane + 0.3}] [expr {$vpbd_bar + 0.25}]

# IB down to the bottom edge, and up the IB lane to R_SK
stack $ib_x $ib_bar 3 4
stack $ib_x 0.5 2 4
rect metal4 [expr {$ib_x - 0.3}] 0.5 [expr {$ib_x + 0.3}] $ib_bar
rect metal2 [expr {$ib_x - 0.2}] 0 [expr {$ib_x + 0.2}] 0.7
stack $ib_lane $ib_bar 3 4

# VPBD up its lane to MPB and R_PB
stack $vpbd_lane $vpbd_bar 3 4

# MSKC and M3 in one row, SRC between them on one Metal3 plate
set mskc_x 25.73
set m3_x 60.25
set m3_y [expr {$c_y + 2.5}]
mos MSKC sg13_lv_nmos $mskc_x $c_y 10 1 32 bottom
mos M3 sg13_lv_nmos $m3_x $m3_y 5 0.2 40 bottom
set src_low [expr {$c_y + 1.0}]
set src_high [expr {$c_y + 1.9}]
tap_strips 2 $mskc_x 1 32 1 [list $src_low $src_high]
tap_strips 2 $m3_x 0.2 40 0 [list $src_low $src_high]
set src_right [expr {[strip $m3_x 0.2 40 40] + 0.2}]
rect metal3 1.1 [expr {$c_y + 0.55}] $src_right [expr {$c_y + 2.35}]

# SK down from MSKC on Metal4 into every pair's plate
set sk_low [expr {$c_y - 3.7}]
set sk_high [expr {$c_y - 2.7}]
tap_strips 2 $mskc_x 1 32 0 [list $sk_low $sk_high]
rect metal3 [expr {[strip $mskc_x 1 32 0] - 0.2}] [expr {$c_y - 4.0}] [expr {[strip $mskc_x 1 32 32] + 0.2}] [expr {$c_y - 2.4}]
foreach x {8.0 15.0 22.0 29.0 36.0 43.0} {
    rect metal4 [expr {$x - 0.3}] [expr {[lindex $pairs 0] + 0.6}] [expr {$x + 0.3}] [expr {$c_y - 2.5}]
    foreach {a b} $pairs {
        rect via3 [expr {$x - 0.1}] [expr {$a + 0.7}] [expr {$x + 0.1}] [expr {$a + 0.9}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$c_y - 2.8}] [expr {$x + 0.1}] [expr {$c_y - 2.6}]
}

# R_eq at the left edge, where SRC turns down to its pin, from the plate to the top tap row
set req_x 1.5
set req_y 65.9
set req_end 2.03
device REQ rhigh $req_x $req_y w 1 l 3.5 bar 0 guard 0
pad2 $req_x [expr {$req_y - $req_end}] 0.6 0.4
rect metal1 [expr {$req_x - 0.3}] [lindex $taps end] [expr {$req_x + 0.3}] [expr {$req_y - $req_end}]
via 2 $req_x [expr {$req_y + $req_end}]
rect metal3 [expr {$req_x - 0.2}] [expr {$req_y + $req_end}] [expr {$req_x + 0.2}] [expr {$c_y + 1.0}]

# SRC up to TopMetal1 and down the left edge to the pin
set src_top_y [expr {$c_y + 1.45}]
stack $req_x $src_top_y 3 5
top_via $req_x $src_top_y
rect metal6 0 19.15 2.0 [expr {$src_top_y + 1.0}]

# N2: M3 drains on a plate, up on Metal3 to the PMOS drains
set n2_low [expr {$c_y + 3.4}]
set n2_high [expr {$c_y + 4.3}]
tap_strips 2 $m3_x 0.2 40 1 [list $n2_low $n2_high]
set n2_plate_left [expr {[strip $m3_x 0.2 40 1] - 0.2}]
rect metal3 $n2_plate_left [expr {$c_y + 3.0}] 75.1 [expr {$c_y + 4.65}]
set n2_bus 78.5
foreach x {52.0 60.0 68.0} {
    rect metal3 [expr {$x - 0.3}] [expr {$c_y + 4.0}] [expr {$x + 0.3}] [expr {$n2_bus + 0.25}]
}

# R_L2 from the N2 plate to VDDA
set rl2_x 80.2
set rl2_y 72.1
device RL2 rppd $rl2_x $rl2_y rotate w 2 l 10.1 bar 0 guard 0
via 2 [expr {$rl2_x - 5.33}] $rl2_y
rect metal1 [expr {$rl2_x + 5.1}] [expr {$rl2_y - 0.15}] [expr {$rl2_x + 5.6}] $vdd_y

# N1: M3 gate bar out to R_f, whose far end climbs to the N2 bus
set rf_x 92.28
set rf_y 68.6
set rf_end 18.28
device RF rhigh $rf_x $rf_y rotate w 0.5 l 36 bar 0 guard 0
set n1_x [expr {$rf_x - $rf_end}]
set rf_n2 [expr {$rf_x + $rf_end}]
pad2 $n1_x $rf_y 0.45 0.4
pad2 $rf_n2 $rf_y 0.45 0.4
set n1_bar [gate_y_bottom $m3_y 5]
rect metal1 [strip $m3_x 0.2 40 40] [expr {$n1_bar - 0.08}] [expr {$n1_x + 0.2}] [expr {$n1_bar + 0.08}]
rect metal1 [expr {$n1_x - 0.2}] [expr {$n1_bar - 0.08}] [expr {$n1_x + 0.2}] [expr {$rf_y + 0.23}]
via 2 $rf_n2 $rf_y
rect metal3 [expr {$rf_n2 - 0.2}] $rf_y [expr {$rf_n2 + 0.2}] [expr {$n2_bus + 0.25}]

# VCS: MSKC gate bar over to the MCD diode, then on Metal4 to MPC's drains
set mcd_x 52.5
set mcd_y 65.5
set mcd_w 2.4
mos MCD sg13_lv_nmos $mcd_x $mcd_y $mcd_w 1 1 top
set vcs_bar [gate_y_bottom $c_y 10]
set mcd_drain [strip $mcd_x 1 1 0]
set mcd_gate [gate_y $mcd_y $mcd_w]
rect metal1 [strip $mskc_x 1 32 32] [expr {$vcs_bar - 0.08}] [expr {$mcd_drain + 0.15}] [expr {$vcs_bar + 0.08}]
rect metal1 [expr {$mcd_drain - 0.15}] [expr {$vcs_bar - 0.08}] [expr {$mcd_drain + 0.15}] [expr {[strip_bottom $mcd_y $mcd_w] + 0.1}]
rect metal1 [expr {$mcd_drain - 0.15}] [strip_top $mcd_y $mcd_w] [expr {$mcd_drain + 0.15}] [expr {$mcd_gate + 0.08}]
strips_to_rail $mcd_x 1 1 1 [lindex $taps end] [expr {[strip_bottom $mcd_y $mcd_w] + 0.1}]
set vcs_y 64.5
stack 50.5 $vcs_y 1 4
rect metal1 50.3 [expr {$vcs_bar - 0.08}] 50.7 $vcs_y
set vcs_x 125.25
rect metal4 50.3 [expr {$vcs_y - 0.2}] [expr {$vcs_x + 0.2}] [expr {$vcs_y + 0.2}]

# PMOS row: MPT, MPBL, MPC, MSW and MPB with their gates on one line
set w5_y [expr {$gate_line - 2.625}]
set w4_y [expr {$gate_line - 2.125}]
set w2_y [expr {$gate_line - 1.125}]
set w1_y [expr {$gate_line - 0.625}]
set mpt_x 39.77
set mpbl_x 98.42
set mpc_x 126.63
set msw_x 131.5
set mpb_x 136.21
mos MPT sg13_lv_pmos $mpt_x $w5_y 5 1 48 top
rect metal1 10.0 [expr {$gate_line - 0.08}] 30.0 [expr {$gate_line + 0.08}]
mos MPBL sg13_lv_pmos $mpbl_x $w4_y 4 1 29 top
mos MPC sg13_lv_pmos $mpc_x $w4_y 4 1 4 top
mos MSW sg13_lv_pmos $msw_x $w2_y 2 0.13 1 top
mos MPB sg13_lv_pmos $mpb_x $w4_y 4 1 4 top

# N2 bus over the MPT and MPBL drains
# N2 stays on narrow Metal3, because with R_L2 it sets a pole of the channel.
tap_strips 2 $mpt_x 1 48 1 $n2_bus
tap_strips 2 $mpbl_x 1 29 1 $n2_bus
rect metal3 [expr {[strip $mpt_x 1 48 1] - 0.2}] [expr {$n2_bus - 0.25}] [expr {[strip $mpbl_x 1 29 29] + 0.2}] [expr {$n2_bus + 0.25}]

# TS: MPT sources to R_T
set ts_y 80.9
set rt_x 2.5
set rt_y 79.5
device RT rppd $rt_x $rt_y w 4 l 7.4 bar 0 guard 0
tap_strips 2 $mpt_x 1 48 0 $ts_y
rect metal3 [expr {$rt_x - 0.2}] [expr {$ts_y - 0.2}] [expr {[strip $mpt_x 1 48 48] + 0.2}] [expr {$ts_y + 0.2}]
via 2 $rt_x [expr {$rt_y + 3.98}]
rect metal3 [expr {$rt_x - 0.2}] [expr {$ts_y - 0.2}] [expr {$rt_x + 0.2}] [expr {$rt_y + 3.98}]

# PMOS sources to VDDA
strips_to_rail $mpbl_x 1 29 0 $vdd_y [expr {[strip_bottom $w4_y 4] + 0.1}]
strips_to_rail $mpc_x 1 4 0 $vdd_y [expr {[strip_bottom $w4_y 4] + 0.1}]
strips_to_rail $mpb_x 1 4 1 $vdd_y [expr {[strip_bottom $w4_y 4] + 0.1}]

# VCS on MPC's drains
set vcs_join 79.3
tap_strips 2 $mpc_x 1 4 1 $vcs_join
rect metal3 [expr {[strip $mpc_x 1 4 1] - 0.2}] [expr {$vcs_join - 0.2}] [expr {[strip $mpc_x 1 4 3] + 0.2}] [expr {$vcs_join + 0.2}]
rect metal4 [expr {$vcs_x - 0.2}] [expr {$vcs_y - 0.2}] [expr {$vcs_x + 0.2}] [expr {$vcs_join + 0.2}]
rect via3 [expr {$vcs_x - 0.1}] [expr {$vcs_join - 0.1}] [expr {$vcs_x + 0.1}] [expr {$vcs_join + 0.1}]

# VPB gate line from MPBL to MPC, over to C_PB on Metal2, and to MSW's drain and R_PB
set vpb_x 130.2
rect metal1 74.3 [expr {$gate_line - 0.08}] [expr {$vpb_x + 0.2}] [expr {$gate_line + 0.3}]
set vpb_cap_y [expr {$gate_line + 0.9}]
rect metal1 74.3 [expr {$gate_line - 0.08}] 74.9 [expr {$vpb_cap_y + 0.2}]
rect via1 74.5 [expr {$vpb_cap_y - 0.1}] 74.7 [expr {$vpb_cap_y + 0.1}]
rect metal2 58.6 [expr {$vpb_cap_y - 0.2}] 74.9 [expr {$vpb_cap_y + 0.2}]
stack 59.0 $vpb_cap_y 2 5
rect metal5 58.0 [expr {$vpb_cap_y - 0.5}] 60.0 [expr {$cap_y + 0.5}]
set msw_drain [expr {$msw_x - 0.255}]
set msw_join [expr {$w2_y - 0.5}]
rect metal1 [expr {$vpb_x - 0.2}] [expr {$msw_join - 0.2}] [expr {$vpb_x + 0.2}] [expr {$gate_line + 0.3}]
stack $vpb_x $msw_join 1 3
via 2 $msw_drain $msw_join
rect metal3 $vpb_x [expr {$msw_join - 0.2}] $msw_drain [expr {$msw_join + 0.2}]

# VPBD: MPB diode, MSW source, and the lane down to the references
set mpb_gate [gate_y $w4_y 4]
for {set k 0} {$k <= 4} {incr k 2} {
    set x [strip $mpb_x 1 4 $k]
    rect metal1 [expr {$x - 0.15}] [strip_top $w4_y 4] [expr {$x + 0.15}] [expr {$mpb_gate + 0.08}]
}
set msw_source [expr {$msw_x + 0.255}]
set mpb_drain [strip $mpb_x 1 4 0]
set vpbd_join [expr {[strip_bottom $w2_y 2] + 0.05}]
rect metal1 [expr {$msw_source - 0.15}] [expr {$vpbd_join - 0.15}] [expr {$mpb_drain + 0.15}] [expr {$vpbd_join + 0.15}]
set vpbd_tap [expr {$w4_y - 1.0}]
via 2 $vpbd_lane $vpbd_tap
rect via3 [expr {$vpbd_lane - 0.1}] [expr {$vpbd_tap - 0.1}] [expr {$vpbd_lane + 0.1}] [expr {$vpbd_tap + 0.1}]

# R_PB and R_SK stand beside C_SK, R_PB from VPB up to VPBD and R_SK from IB up to VNS
set rv_y 104.3
set rv_end 17.13
set rpb_x 131.5
set rsk_x $ib_lane
device RPB rhigh $rpb_x $rv_y w 0.5 l 33.7 bar 0 guard 0
device RSK rhigh $rsk_x $rv_y w 0.5 l 33.7 bar 0 guard 0
set rv_low [expr {$rv_y - $rv_end}]
set rv_high [expr {$rv_y + $rv_end}]
pad2 $rpb_x $rv_low
pad2 $rsk_x $rv_low
rect metal1 [expr {$vpb_x - 0.2}] [expr {$gate_line + 0.3}] [expr {$vpb_x + 0.2}] [expr {$rv_low + 0.15}]
rect metal1 [expr {$vpb_x - 0.2}] [expr {$rv_low - 0.15}] $rpb_x [expr {$rv_low + 0.15}]
via 2 $rpb_x $rv_high
rect metal3 $rpb_x [expr {$rv_high - 0.2}] [expr {$vpbd_lane + 0.2}] [expr {$rv_high + 0.2}]
rect via3 [expr {$vpbd_lane - 0.1}] [expr {$rv_high - 0.1}] [expr {$vpbd_lane + 0.1}] [expr {$rv_high + 0.1}]
rect metal4 [expr {$vpbd_lane - 0.3}] $vpbd_bar [expr {$vpbd_lane + 0.3}] [expr {$rv_high + 0.2}]
stack $rsk_x $rv_low 2 4
rect metal4 [expr {$ib_lane - 0.3}] $ib_bar [expr {$ib_lane + 0.3}] $rv_low
stack $rsk_x $rv_high 2 5
top_via $rsk_x $rv_high

# VNS on TopMetal1 from its lane up beside R_SK, into C_SK's top plates
set vns_top [expr {$gate_line + 1.0}]
stack $vns_lane $vns_top 4 5
top_via $vns_lane $vns_top
rect metal6 [expr {$vns_lane - 1.0}] [expr {$vns_top - 1.0}] [expr {$vns_lane + 1.0}] [expr {$rv_high + 1.0}]
rect metal6 [expr {$rsk_x - 1.0}] [expr {$rv_high - 1.0}] [expr {$vns_lane + 1.0}] [expr {$rv_high + 1.0}]

# MSWK across R_SK, between the IB and VNS lanes
set mswk_x 137.5
set mswk_y 68.0
mos MSWK sg13_lv_nmos $mswk_x $mswk_y 2 0.13 1 top
set mswk_tap [expr {$mswk_y - 0.1}]
stack $ib_lane $mswk_tap 1 4
stack $vns_lane $mswk_tap 1 4
rect metal1 $ib_lane [expr {$mswk_tap - 0.2}] [expr {$mswk_x - 0.105}] [expr {$mswk_tap + 0.2}]
rect metal1 [expr {$mswk_x + 0.105}] [expr {$mswk_tap - 0.2}] $vns_lane [expr {$mswk_tap + 0.2}]

# Reset inverters: RST_N, RSTH and RSTL on vertical Metal2 from the band to the PMOS row
set mi1_x 141.0
set mi2_x 143.155
set mi_y 65.0
set source_bottom $vdd_y
mos MI1N sg13_lv_nmos $mi1_x $mi_y 0.5 0.13 1 top
mos MI2N sg13_lv_nmos $mi2_x $mi_y 0.5 0.13 1 top
mos MI1P sg13_lv_pmos $mi1_x $w1_y 1 0.13 1 top
mos MI2P sg13_lv_pmos $mi2_x $w1_y 1 0.13 1 top
foreach x [list [expr {$mi1_x + 0.255}] [expr {$mi2_x + 0.255}]] {
    rect metal2 [expr {$x - 0.1}] [expr {[strip_bottom $mi_y 0.5] - 0.4}] [expr {$x + 0.1}] [expr {[strip_top $mi_y 0.5] + 0.04}]
    rect metal1 [expr {$x - 0.15}] [lindex $taps end] [expr {$x + 0.15}] [expr {[strip_bottom $mi_y 0.5] + 0.1}]
    rect metal1 [expr {$x - 0.15}] $source_bottom [expr {$x + 0.15}] [expr {[strip_bottom $w1_y 1] + 0.1}]
}
set rst_x 141.95
set rsth_x [expr {$mi1_x - 0.255}]
set rstl_x [expr {$mi2_x - 0.255}]
set mi_gate [gate_y $mi_y 0.5]
set rst_y 63.6
rect metal2 [expr {$rst_x - 0.1}] [expr {$rst_y - 0.2}] [expr {$rst_x + 0.1}] [expr {$gate_line + 0.3}]
foreach y [list $mi_gate $gate_line] {
    rect metal1 [expr {$mi1_x - 0.13}] [expr {$y - 0.08}] [expr {$rst_x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$rst_x - 0.1}] [expr {$y - 0.04}] [expr {$rst_x + 0.1}] [expr {$y + 0.16}]
}
rect metal2 [expr {$rsth_x - 0.1}] [expr {$mi_y - 0.25}] [expr {$rsth_x + 0.1}] [expr {$gate_line + 0.85}]
rect metal2 [expr {$rstl_x - 0.1}] [expr {$mi_y - 0.25}] [expr {$rstl_x + 0.1}] [expr {$gate_line + 1.7}]
foreach {low high} [list [expr {$mi_gate + 0.45}] [expr {$mi_gate + 0.75}] [expr {$gate_line + 0.5}] [expr {$gate_line + 0.8}]] {
    rect metal1 [expr {$rsth_x - 0.2}] $low [expr {$mi2_x + 0.13}] $high
    rect via1 [expr {$rsth_x - 0.1}] [expr {$low + 0.05}] [expr {$rsth_x + 0.1}] [expr {$high - 0.05}]
}
rect metal1 [expr {$mi2_x - 0.13}] [expr {$mi_gate - 0.08}] [expr {$mi2_x + 0.13}] [expr {$mi_gate + 0.75}]
rect metal1 [expr {$mi2_x - 0.13}] [expr {$gate_line - 0.08}] [expr {$mi2_x + 0.13}] [expr {$gate_line + 0.8}]

# RST_N up its own lane from the bottom edge and across the band on Metal3
stack $rst_in_x 0.5 2 4
rect metal2 [expr {$rst_in_x - 0.2}] 0 [expr {$rst_in_x + 0.2}] 0.7
rect metal4 [expr {$rst_in_x - 0.3}] 0.5 [expr {$rst_in_x + 0.3}] $rst_y
stack $rst_in_x $rst_y 3 4
rect metal3 $rst_in_x [expr {$rst_y - 0.2}] $rst_x [expr {$rst_y + 0.2}]
via 2 $rst_x $rst_y

# RSTH to MSWK, RSTL to MSW
set mswk_gate [gate_y $mswk_y 2]
rect metal1 [expr {$mswk_x - 0.2}] [expr {$mswk_gate - 0.08}] [expr {$mswk_x + 0.2}] [expr {$mswk_gate + 0.65}]
rect via1 [expr {$mswk_x - 0.1}] [expr {$mswk_gate + 0.35}] [expr {$mswk_x + 0.1}] [expr {$mswk_gate + 0.55}]
rect metal2 [expr {$mswk_x - 0.2}] [expr {$mswk_gate + 0.3}] $rsth_x [expr {$mswk_gate + 0.6}]
rect metal1 [expr {$msw_x - 0.15}] [expr {$gate_line - 0.08}] [expr {$msw_x + 0.15}] [expr {$gate_line + 1.7}]
stack $msw_x [expr {$gate_line + 1.5}] 1 3
via 2 $rstl_x [expr {$gate_line + 1.5}]
rect metal3 $msw_x [expr {$gate_line + 1.3}] $rstl_x [expr {$gate_line + 1.7}]

# VDDA rail, its taps and the well
rect nwell 5.5 $well_bottom $right $well_top
rect metal1 0.5 [expr {$vdd_y - 0.5}] $right [expr {$vdd_y + 0.5}]
rect nsc 6.1 [expr {$vdd_y - 0.2}] [expr {$right - 0.6}] [expr {$vdd_y + 0.2}]
rect metal1 0 0 $right 1.0

# C_PB: top plates to VDDA, bottom plates to VPB
mim_array CPB 0 $cap_y 28.85 2 2
stack 20.0 $vdd_y 1 5
top_via 20.0 $vdd_y
rect metal6 19.0 [expr {$vdd_y - 1.0}] 21.0 [expr {$cap_y + 1.5}]

# C_SK: top plates to VNS, bottom plates to VSSA from the top tap row
mim_array CSK 62.0 $cap_y 21.07 3 3
set csk_row [expr {$cap_y + 21.07 / 2.0 + 0.6}]
rect metal6 120.0 [expr {$csk_row - 1.5}] [expr {$vns_lane + 1.0}] [expr {$csk_row + 1.5}]
set vss_x 120.0
stack $vss_x [lindex $taps end] 1 5
rect metal5 [expr {$vss_x - 0.5}] [lindex $taps end] [expr {$vss_x + 0.5}] [expr {$cap_y + 0.5}]

# Magic's GDS leaves EXTBlock (111/0) off rppd and rhigh, and nSD (7/0) off rhigh. We write
# those layers as a small GDS of our own and place it read-only, so Magic copies it as it is.
proc record {chan type datatype {data ""}} {
    puts -nonewline $chan [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}
proc write_marks {file cell shapes} {
    set chan [open $file w]
    fconfigure $chan -translation binary
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    record $chan 0 2 [binary format S 600]
    record $chan 1 2 $stamp
    record $chan 2 6 "MARKS\0"
    record $chan 3 5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    record $chan 5 2 $stamp
    if {[string length $cell] % 2} { append cell "\0" }
    record $chan 6 6 $cell
    foreach {layer x1 y1 x2 y2} $shapes {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        record $chan 8 0
        record $chan 13 2 [binary format S $layer]
        record $chan 14 2 [binary format S 0]
        record $chan 16 3 [binary format I10 $points]
        record $chan 17 0
    }
    record $chan 7 0
    record $chan 4 0
    close $chan
}

# each mark is the resistor's pSD: its poly grown by 0.18 um
set marks {}
foreach {x y w l rotated rhigh} [list $req_x $req_y 1 3.5 0 1 $rf_x $rf_y 0.5 36 1 1 \
        $rsk_x $rv_y 0.5 33.7 0 1 $rpb_x $rv_y 0.5 33.7 0 1 \
        $rl2_x $rl2_y 2 10.1 1 0 $rt_x $rt_y 4 7.4 0 0] {
    set across [expr {$w / 2.0 + 0.18}]
    set along [expr {$l / 2.0 + 0.61}]
    if {$rotated} { lassign [list $along $across] across along }
    set box [list [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]]
    lappend marks 111 {*}$box
    if {$rhigh} { lappend marks 7 {*}$box }
}
write_marks eq_marks.gds eq_marks $marks
gds readonly true
gds read eq_marks.gds
load eq
box values 0 0 0 0
getcell eq_marks child 0 0 parent 0 0

# ports, labelled on metal in the schematic's order
set order {N1 N2 SRC IB VDDA VSSA RST_N VTRIM}
foreach {port layer x y} [list N1 metal1 [expr {$n1_x - 1.0}] $n1_bar N2 metal3 74.0 $rl2_y SRC metal6 0.5 20.65 \
                              IB metal2 $ib_x 0.3 VDDA metal1 6.0 $vdd_y VSSA metal1 0.3 0.5 \
                              RST_N metal2 $rst_in_x 0.3 VTRIM metal1 20.0 $gate_line] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
}
set index 1
foreach port $order {
    findlabel $port
    select area label
    port make $index
    incr index
}

select top cell
gds write eq.gds
quit -noprompt

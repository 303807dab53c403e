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

# vias on every other strip: parity 0 takes the outer strips
proc tap_strips {level x l nf parity ys} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        foreach y $ys { via $level [strip $x $l $nf $k] $y }
    }
}

# Metal1 from the strips of one parity down to a rail
proc drop_strips {x l nf parity rail_y bottom} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set xs [strip $x $l $nf $k]
        rect metal1 [expr {$xs - 0.15}] $rail_y [expr {$xs + 0.15}] [expr {$bottom + 0.1}]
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
set right 129.5
set vdd_y 32.5
set well_bottom 31.6
set well_top 39.8
set well_right 101.0
set gate_line 39.3
set cap_y 46.5

# Sink: MSK in two rows of 32 fingers, gates facing each other on one VNS line, with its
# references MNB, MN2 and MCD at the end of the lower row.
set sk_x 40.3
set row_a 4.2
set row_b 10.45
mos MSKA sg13_lv_nmos $sk_x $row_a 5 2 32 top
mos MSKB sg13_lv_nmos $sk_x $row_b 5 2 32 bottom
set mnb_x 82.1
set mn2_x 88.2
set mcd_x 93.1
set mcd_w 1.3
set mcd_l 1
mos MNB sg13_lv_nmos $mnb_x $row_a 5 2 2 top
mos MN2 sg13_lv_nmos $mn2_x $row_a 5 2 2 top
mos MCD sg13_lv_nmos $mcd_x $row_a $mcd_w $mcd_l 1 top

# VNS line between the two rows
set sk_left [strip $sk_x 2 32 0]
set sk_right [strip $sk_x 2 32 32]
rect metal1 $sk_left [expr {$row_a + 2.545}] $sk_right [expr {$row_b - 2.545}]

# sink sources: the lower row straight to the rail, the upper row on Metal3
drop_strips $sk_x 2 32 0 0.5 [strip_bottom $row_a 5]
tap_strips 2 $sk_x 2 32 0 {11.8 12.6}
rect metal3 0.6 11.5 [expr {$sk_right + 0.2}] 12.9
stack 0.8 12.2 1 3
rect metal1 0.3 0 1.3 27.0

# SK: one Metal3 plate over both rows
tap_strips 2 $sk_x 2 32 1 {5.0 6.0 8.6 9.6}
rect metal3 [strip $sk_x 2 32 1] 4.7 [strip $sk_x 2 32 31] 10.0

# MSKC and M3 in one row, SRC between them on one Metal3 plate
set c_y 19.2
set mskc_x 16.3
set m3_x 43.3
set m3_y [expr {$c_y + 2.5}]
mos MSKC sg13_lv_nmos $mskc_x $c_y 10 0.5 32 bottom
mos M3 sg13_lv_nmos $m3_x $m3_y 5 0.2 40 bottom
tap_strips 2 $mskc_x 0.5 32 1 {20.2 21.1}
tap_strips 2 $m3_x 0.2 40 0 {20.2 21.1}
set src_left [expr {[strip $mskc_x 0.5 32 1] - 0.2}]
set src_right [expr {[strip $m3_x 0.2 40 40] + 0.2}]
rect metal3 $src_left 19.75 $src_right 21.55

# SK up to MSKC on Metal4
tap_strips 2 $mskc_x 0.5 32 0 {15.5 16.5}
rect metal3 [expr {[strip $mskc_x 0.5 32 0] - 0.2}] 15.2 [expr {[strip $mskc_x 0.5 32 32] + 0.2}] 16.8
foreach x {5.0 15.0 25.0} {
    rect metal4 [expr {$x - 0.3}] 5.3 [expr {$x + 0.3}] 16.5
    rect via3 [expr {$x - 0.1}] 5.4 [expr {$x + 0.1}] 5.6
    rect via3 [expr {$x - 0.1}] 16.0 [expr {$x + 0.1}] 16.2
}

# R_eq from SRC down to a VSSA strip of MSKB
set req_x [strip $sk_x 2 32 14]
set req_y 16.0
device REQ rhigh $req_x $req_y w 1 l 3.5 bar 0 guard 0
rect metal2 [expr {$req_x - 0.1}] 12.9 [expr {$req_x + 0.1}] [expr {$req_y - 1.9}]
via 2 $req_x [expr {$req_y + 1.99}]
rect metal3 [expr {$req_x - 0.2}] [expr {$req_y + 1.8}] [expr {$req_x + 0.2}] 19.8

# M4 over M3, X between them on one Metal3 plate
set m4_y 28.3
mos M4 sg13_lv_nmos $m3_x $m4_y 5 0.13 40 top
tap_strips 2 $m3_x 0.2 40 1 {22.9 23.8}
tap_strips 2 $m3_x 0.13 40 0 {26.2 27.0}
rect metal3 [expr {[strip $m3_x 0.2 40 0] - 0.2}] 22.4 $src_right 27.3

# N2: M4 drains, R_L2 beside them
tap_strips 2 $m3_x 0.13 40 1 {29.2 30.0}
rect metal3 [expr {[strip $m3_x 0.13 40 1] - 0.2}] 28.9 [expr {[strip $m3_x 0.13 40 39] + 0.2}] 30.3
set rl2_x 61.29
set n2_y 29.6
device RL2 rppd $rl2_x $n2_y rotate w 2 l 10.1 bar 0 guard 0
via 2 [expr {$rl2_x - 5.29}] $n2_y
rect metal3 53.0 [expr {$n2_y - 0.2}] 76.94 [expr {$n2_y + 0.2}]
rect metal1 [expr {$rl2_x + 4.85}] [expr {$n2_y - 0.15}] [expr {$rl2_x + 5.75}] $vdd_y

# M4 gate to VDDA
rect metal1 [strip $m3_x 0.13 40 0] [expr {[gate_y $m4_y 5] - 0.08}] [strip $m3_x 0.13 40 40] $vdd_y

# N1: M3 gate down to R_f, which runs under M3 and back up to N2
set rf_x 58.5
set rf_y 15.8
device RF rhigh $rf_x $rf_y rotate w 0.5 l 36 bar 0 guard 0
set n1_x [expr {$rf_x - 18.24}]
set n2_x [expr {$rf_x + 18.24}]
pad2 $n1_x $rf_y 0.45 0.4
pad2 $n2_x $rf_y 0.45 0.4
rect metal1 [expr {$n1_x - 0.15}] [expr {$rf_y - 0.2}] [expr {$n1_x + 0.15}] [expr {[gate_y_bottom $m3_y 5] + 0.08}]
via 2 $n2_x $rf_y
rect metal3 [expr {$n2_x - 0.2}] $rf_y [expr {$n2_x + 0.2}] $n2_y

# VCS: MSKC gate, MCD diode and MPC drain on Metal4
set vcs_y [gate_y_bottom $c_y 10]
rect metal1 [strip $mskc_x 0.5 32 32] [expr {$vcs_y - 0.08}] 31.2 [expr {$vcs_y + 0.08}]
stack 31.0 $vcs_y 1 4
rect metal4 31.0 [expr {$vcs_y - 0.2}] $mcd_x [expr {$vcs_y + 0.2}]
set mcd_gate [gate_y $row_a $mcd_w]
set mcd_drain [strip $mcd_x $mcd_l 1 0]
stack $mcd_x 5.8 1 4
rect metal1 [expr {$mcd_x - 0.2}] [expr {$mcd_gate - 0.08}] [expr {$mcd_x + 0.2}] 5.8
rect metal4 [expr {$mcd_x - 0.2}] 5.8 [expr {$mcd_x + 0.2}] $vcs_y
rect metal1 [expr {$mcd_drain - 0.15}] [strip_top $row_a $mcd_w] [expr {$mcd_drain + 0.15}] [expr {$mcd_gate + 0.08}]

# reference sources to VSSA
drop_strips $mnb_x 2 2 0 0.5 [strip_bottom $row_a 5]
drop_strips $mn2_x 2 2 0 0.5 [strip_bottom $row_a 5]
drop_strips $mcd_x $mcd_l 1 1 0.5 [strip_bottom $row_a $mcd_w]

# IB: MNB diode and both gates, out to the bottom edge, and across to R_SK and MSWK
set ib_gate [gate_y $row_a 5]
rect metal1 [strip $mnb_x 2 2 0] [expr {$ib_gate - 0.08}] [strip $mn2_x 2 2 2] [expr {$ib_gate + 0.08}]
rect metal1 [expr {$mnb_x - 0.15}] [strip_top $row_a 5] [expr {$mnb_x + 0.15}] [expr {$ib_gate + 0.08}]
rect metal2 [expr {$mnb_x - 0.1}] 0 [expr {$mnb_x + 0.1}] 8.2
via 2 $mnb_x 8.0

# R_SK from VNS to IB, and MSWK across it
set rsk_x 98.0
set rsk_y 15.0
device RSK rhigh $rsk_x $rsk_y rotate w 0.5 l 33.7 bar 0 guard 0
set vns_x [expr {$rsk_x - 17.09}]
set rsk_ib [expr {$rsk_x + 17.09}]
pad2 $vns_x $rsk_y 0.45 0.4
pad2 $rsk_ib $rsk_y 0.45 0.4
via 2 $rsk_ib $rsk_y
rect metal3 [expr {$mnb_x - 0.2}] 7.8 [expr {$rsk_ib + 0.2}] 8.2
rect metal3 [expr {$rsk_ib - 0.2}] 7.8 [expr {$rsk_ib + 0.2}] $rsk_y
rect metal1 $sk_right [expr {$row_a + 2.545}] 79.15 [expr {$row_b - 2.545}]
rect metal1 78.85 [expr {$row_a + 2.545}] 79.15 $rsk_y
rect metal1 78.85 [expr {$rsk_y - 0.145}] $vns_x [expr {$rsk_y + 0.145}]

set mswk_x 81.0
set mswk_y 11.2
mos MSWK sg13_lv_nmos $mswk_x $mswk_y 2 0.13 1 top
rect metal1 78.85 10.9 [expr {$mswk_x - 0.105}] 11.2
rect metal2 [expr {$mswk_x + 0.155}] 7.8 [expr {$mswk_x + 0.355}] [expr {$mswk_y + 0.8}]
rect metal2 [expr {$mswk_x + 0.155}] 7.8 [expr {$mnb_x + 0.1}] 8.2

# Level trim: R_T, MPT and MPBL feed X from the PMOS row
set w5_y [expr {$gate_line - 2.625}]
set w4_y [expr {$gate_line - 2.125}]
set w2_y [expr {$gate_line - 1.125}]
set w1_y [expr {$gate_line - 0.625}]
set mpt_x 23.21
set mpbl_x 52.19
set mpc_x 65.22
set msw_x 68.0
set mpb_x 70.6
mos MPT sg13_lv_pmos $mpt_x $w5_y 5 1 24 top
rect metal1 10.0 [expr {$gate_line - 0.08}] 30.0 [expr {$gate_line + 0.08}]
mos MPBL sg13_lv_pmos $mpbl_x $w4_y 4 1 16 top
mos MPC sg13_lv_pmos $mpc_x $w4_y 4 1 1 top
mos MSW sg13_lv_pmos $msw_x $w2_y 2 0.13 1 top
mos MPB sg13_lv_pmos $mpb_x $w4_y 4 1 1 top

# TS: MPT sources to R_T
set rt_x 2.5
set rt_y 36.44
device RT rppd $rt_x $rt_y w 4 l 7.4 bar 0 guard 0
tap_strips 2 $mpt_x 1 24 0 35.0
rect metal3 [expr {$rt_x - 0.2}] 34.6 [expr {[strip $mpt_x 1 24 24] + 0.2}] 35.4
rect metal3 [expr {$rt_x - 0.2}] 34.6 [expr {$rt_x + 0.2}] [expr {$rt_y + 4.14}]
via 2 $rt_x [expr {$rt_y + 3.94}]
rect metal1 [expr {$rt_x - 0.98}] [expr {$vdd_y - 0.15}] 5.5 [expr {$vdd_y + 0.15}]

# X: MPT and MPBL drains, down to the plate between M3 and M4 on Metal4
tap_strips 2 $mpt_x 1 24 1 38.0
tap_strips 2 $mpbl_x 1 16 1 38.0
rect metal3 [expr {[strip $mpt_x 1 24 1] - 0.2}] 37.6 [expr {[strip $mpbl_x 1 16 15] + 0.2}] 38.4
foreach x {36.0 44.0 50.0} {
    rect metal4 [expr {$x - 0.3}] 24.5 [expr {$x + 0.3}] 38.3
    rect via3 [expr {$x - 0.1}] 24.7 [expr {$x + 0.1}] 24.9
    rect via3 [expr {$x - 0.1}] 37.9 [expr {$x + 0.1}] 38.1
}

# PMOS sources to VDDA
set source_bottom $vdd_y
drop_strips $mpbl_x 1 16 0 $source_bottom [strip_bottom $w4_y 4]
foreach x [list [expr {$mpc_x + 0.69}] [expr {$mpb_x + 0.69}]] {
    rect metal1 [expr {$x - 0.15}] $source_bottom [expr {$x + 0.15}] [expr {[strip_bottom $w4_y 4] + 0.1}]
}

# VPB gate line from MPBL to MPC, up to C_PB and R_PB, and MSW's drain
rect metal1 [strip $mpbl_x 1 16 0] [expr {$gate_line - 0.08}] 66.7 [expr {$gate_line + 0.3}]
rect metal1 66.3 37.4 66.7 42.2
stack 66.5 37.6 1 3
via 2 [expr {$msw_x - 0.255}] 37.6
rect metal3 66.5 37.4 [expr {$msw_x - 0.255}] 37.8
set vpb_x 45.0
rect metal1 [expr {$vpb_x - 0.2}] [expr {$gate_line + 0.2}] [expr {$vpb_x + 0.2}] 40.2
stack $vpb_x 40.0 1 5
rect metal5 [expr {$vpb_x - 1.0}] 39.0 [expr {$vpb_x + 1.0}] [expr {$cap_y + 0.5}]

# VPBD: MPB diode and MSW source, R_PB, and down to MN2 on Metal4
set mpb_drain [expr {$mpb_x - 0.69}]
rect metal1 [expr {$mpb_drain - 0.15}] [strip_top $w4_y 4] [expr {$mpb_x - 0.48}] [expr {$gate_line + 0.08}]
rect metal1 [expr {$msw_x + 0.105}] 37.4 [expr {$mpb_drain + 0.15}] 37.7
set rpb_x 83.59
set rpb_y 42.0
device RPB rhigh $rpb_x $rpb_y rotate w 0.5 l 33.7 bar 0 guard 0
set vpbd_x [expr {$rpb_x + 17.09}]
pad2 [expr {$rpb_x - 17.09}] $rpb_y 0.45 0.4
stack $vpbd_x $rpb_y 2 4
via 2 $mpb_drain 36.2
rect metal3 $mpb_drain 36.0 $vpbd_x 36.4
stack $vpbd_x 36.2 3 4
rect metal4 [expr {$vpbd_x - 0.2}] 4.0 [expr {$vpbd_x + 0.2}] $rpb_y
stack $vpbd_x 4.0 3 4
via 2 $mn2_x 4.0
rect metal3 $mn2_x 3.8 $vpbd_x 4.2

# VCS up to MPC's drain
set vcs_x [expr {$mpc_x - 0.69}]
via 2 $vcs_x 36.0
stack $vcs_x 36.0 3 4
rect metal4 [expr {$vcs_x - 0.2}] $vcs_y [expr {$vcs_x + 0.2}] 36.0

# Reset inverters: RST_N, RSTH and RSTL on vertical Metal2
set mi1_x 97.5
set mi2_x 99.655
set mi_y 2.5
mos MI1N sg13_lv_nmos $mi1_x $mi_y 0.5 0.13 1 top
mos MI2N sg13_lv_nmos $mi2_x $mi_y 0.5 0.13 1 top
mos MI1P sg13_lv_pmos $mi1_x $w1_y 1 0.13 1 top
mos MI2P sg13_lv_pmos $mi2_x $w1_y 1 0.13 1 top
foreach x [list [expr {$mi1_x + 0.255}] [expr {$mi2_x + 0.255}]] {
    rect metal2 [expr {$x - 0.1}] [expr {[strip_bottom $mi_y 0.5] - 0.4}] [expr {$x + 0.1}] [expr {[strip_top $mi_y 0.5] + 0.04}]
    rect metal1 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] [expr {[strip_bottom $mi_y 0.5] + 0.1}]
    rect metal1 [expr {$x - 0.15}] $source_bottom [expr {$x + 0.15}] [expr {[strip_bottom $w1_y 1] + 0.1}]
}
set rst_x 98.45
set rsth_x [expr {$mi1_x - 0.255}]
set rstl_x [expr {$mi2_x - 0.255}]
set mi_gate [gate_y $mi_y 0.5]
rect metal2 [expr {$rst_x - 0.1}] 0 [expr {$rst_x + 0.1}] [expr {$gate_line + 0.3}]
foreach y [list $mi_gate $gate_line] {
    rect metal1 [expr {$mi1_x - 0.13}] [expr {$y - 0.08}] [expr {$rst_x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$rst_x - 0.1}] [expr {$y - 0.04}] [expr {$rst_x + 0.1}] [expr {$y + 0.16}]
}
rect metal2 [expr {$rsth_x - 0.1}] [expr {$mi_y - 0.25}] [expr {$rsth_x + 0.1}] [expr {$gate_line + 0.85}]
rect metal2 [expr {$rstl_x - 0.1}] [expr {$mi_y - 0.25}] [expr {$rstl_x + 0.1}] 41.0
foreach {low high} [list [expr {$mi_gate + 0.45}] [expr {$mi_gate + 0.75}] [expr {$gate_line + 0.5}] [expr {$gate_line + 0.8}]] {
    rect metal1 [expr {$rsth_x - 0.2}] $low [expr {$mi2_x + 0.13}] $high
    rect via1 [expr {$rsth_x - 0.1}] [expr {$low + 0.05}] [expr {$rsth_x + 0.1}] [expr {$high - 0.05}]
}
rect metal1 [expr {$mi2_x - 0.13}] [expr {$mi_gate - 0.08}] [expr {$mi2_x + 0.13}] [expr {$mi_gate + 0.75}]
rect metal1 [expr {$mi2_x - 0.13}] [expr {$gate_line - 0.08}] [expr {$mi2_x + 0.13}] [expr {$gate_line + 0.8}]

# RSTH to MSWK, RSTL to MSW
set mswk_gate [gate_y $mswk_y 2]
rect metal1 [expr {$mswk_x - 0.2}] [expr {$mswk_gate - 0.08}] [expr {$mswk_x + 0.2}] 12.85
rect via1 [expr {$mswk_x - 0.1}] 12.55 [expr {$mswk_x + 0.1}] 12.75
rect metal2 [expr {$mswk_x - 0.2}] 12.5 $rsth_x 12.8
rect metal1 [expr {$msw_x - 0.15}] [expr {$gate_line - 0.08}] [expr {$msw_x + 0.15}] 41.0
stack $msw_x 40.8 1 3
via 2 $rstl_x 40.8
rect metal3 $msw_x 40.6 $rstl_x 41.0

# rails, taps and the well
# M4 lies more than 20 um from the bottom rail's taps (LU.b), so a second row of taps runs
# beside it above MSKC.
rect metal1 0 0 $right 1.0
rect psc 0.6 0.3 [expr {$right - 0.6}] 0.7
rect metal1 0.3 25.8 31.0 26.6
rect psc 1.0 26.0 30.6 26.4
rect nwell 5.5 $well_bottom $well_right $well_top
rect metal1 5.0 [expr {$vdd_y - 0.5}] $well_right [expr {$vdd_y + 0.5}]
rect nsc 6.1 [expr {$vdd_y - 0.2}] [expr {$well_right - 0.6}] [expr {$vdd_y + 0.2}]

# SRC on TopMetal1 out to the left edge, for the bank's strap
foreach x {8.0 18.0 28.0} {
    stack $x 20.65 3 5
    top_via $x 20.65
}
rect metal6 0 19.15 29.0 22.15

# C_PB: top plates to VDDA, bottom plates to VPB
mim_array CPB 0 $cap_y 28.85 2 2
stack 20.0 $vdd_y 1 5
top_via 20.0 $vdd_y
rect metal6 19.0 [expr {$vdd_y - 1.0}] 21.0 [expr {$cap_y + 1.5}]

# C_SK: top plates to VNS, bottom plates to VSSA
mim_array CSK 62.0 $cap_y 21.07 3 3
stack 79.0 $rsk_y 1 5
top_via 79.0 $rsk_y
rect metal6 78.0 [expr {$rsk_y - 1.0}] 80.0 [expr {$cap_y + 1.5}]
stack [expr {$right - 1.5}] 0.5 1 5
rect metal5 [expr {$right - 2.0}] 0 [expr {$right - 1.0}] [expr {$cap_y + 0.5}]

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
        $rsk_x $rsk_y 0.5 33.7 1 1 $rpb_x $rpb_y 0.5 33.7 1 1 \
        $rl2_x $n2_y 2 10.1 1 0 $rt_x $rt_y 4 7.4 0 0] {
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
foreach {port layer x y} [list N1 metal1 $n1_x 17.5 N2 metal3 70.0 $n2_y SRC metal6 0.5 20.65 \
                              IB metal2 $mnb_x 0.3 VDDA metal1 6.0 $vdd_y VSSA metal1 0.3 0.5 \
                              RST_N metal2 $rst_x 0.3 VTRIM metal1 20.0 $gate_line] {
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

# Input stage layout, run by make in build/layout: writes lna.gds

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

# The generators' Metal2 on resistor ends and short strips is under the Metal2 area rule (M2.d).
proc pad2 {x y {across 0.4} {along 0.45}} {
    rect metal2 [expr {$x - $across / 2.0}] [expr {$y - $along / 2.0}] [expr {$x + $across / 2.0}] [expr {$y + $along / 2.0}]
}

# TopVia1 from a Metal5 pad up to a TopMetal1 pad
proc top_via {x y} {
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# Generator cells are placed by their own origin, the centre of the device, because their
# bounding boxes are not centred on it.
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

# MIM units sit 1.3 um apart so that their TopMetal1 plates keep the 1.64 um TopMetal1
# spacing beside the bridges, and one Metal5 sheet fills the gaps between bottom plates.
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
    if {$columns * $rows > 1} {
        rect metal5 $x0 $y0 $x1 $y1
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {$y0 + $half + $j * $pitch}]
            rect metal6 [expr {$x0 + 1.0}] [expr {$y - 1.5}] [expr {$x1 - 1.0}] [expr {$y + 1.5}]
        }
        set x [expr {($x0 + $x1) / 2.0}]
        rect metal6 [expr {$x - 1.5}] [expr {$y0 + 1.0}] [expr {$x + 1.5}] [expr {$y1 - 1.0}]
    }
}

proc mos {name type x y w l nf gate args} {
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    device $name $type $x $y w $w l $l nf $nf {*}$contacts conn_gates 1 viagate 0 {*}$args
}

# x of source or drain strip k, and the y ranges of a device's strips (gate on top)
proc strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}
proc strip_bottom {y w} { return [expr {$y - $w / 2.0 - 0.025}] }
proc strip_top {y w} { return [expr {$y + $w / 2.0 - 0.165}] }
proc gate_y {y w} { return [expr {$y + $w / 2.0 + 0.125}] }

cellname rename (UNNAMED) lna
drc off

# floorplan (um)
set rail_top 1.0
set vdd_y 15.2
set top_rail_y 24.9
set well_bottom 14.8
set well_top 22.3
set gate_line 21.8
set channel_vcas 13.0
set channel_vpbd 14.0

# Rs, R_sr, M1 and M1R
# Rs is ten units of R_sr's size in one array with R_sr in its middle, and M1 is two halves
# of five fingers on either side of M1R, so each pair shares its gradients.
set xa 8.0
set res_y 3.0
set m1_y 8.3
# M1R has its gate contact on top, so it sits 0.19 um higher to line its diffusion up with M1's.
set m1r_y [expr {$m1_y + 0.19}]
set half 2.83
device RS rppd $xa $res_y w 0.5 l 1.2 nx 11 bar 0 guard 0
mos M1A sg13_lv_nmos [expr {$xa - $half}] $m1_y 6 0.13 5 bottom
mos M1R sg13_lv_nmos $xa $m1r_y 6 0.13 1 top
mos M1B sg13_lv_nmos [expr {$xa + $half}] $m1_y 6 0.13 5 bottom
set rin_x 1.4
set rin_y [expr {$m1_y - 0.635}]
device RIN rhigh $rin_x $rin_y w 0.5 l 4.5 bar 0 guard 0
for {set k 0} {$k <= 10} {incr k} {
    pad2 [expr {$xa - 4.9 + 0.98 * $k}] [expr {$res_y + 0.84}]
    pad2 [expr {$xa - 4.9 + 0.98 * $k}] [expr {$res_y - 0.84}]
}
pad2 $rin_x [expr {$rin_y + 2.49}]
pad2 $rin_x [expr {$rin_y - 2.49}]

# IN: both gate bars and R_in, out to the left edge
set in_y [expr {$m1_y - 3.125}]
rect metal1 0 [expr {$in_y - 0.16}] [expr {$xa + $half + 1.275}] [expr {$in_y + 0.08}]

# S1: M1 sources down through one Metal3 plate to the ten Rs units
set s1_y 4.65
set pad_top [expr {$res_y + 0.84}]
set pad_bottom [expr {$res_y - 0.84}]
rect metal3 [expr {$xa - 5.1}] [expr {$pad_top - 0.2}] [expr {$xa + 5.1}] [expr {$s1_y + 0.2}]
foreach centre [list [expr {$xa - $half}] [expr {$xa + $half}]] {
    foreach k {1 3 5} {
        set x [strip $centre 0.13 5 $k]
        rect metal2 [expr {$x - 0.1}] [expr {$s1_y - 0.2}] [expr {$x + 0.1}] [expr {$m1_y - 2.8}]
        via 2 $x $s1_y
    }
}
for {set k 0} {$k <= 10} {incr k} {
    if {$k == 5} continue
    set x [expr {$xa - 4.9 + 0.98 * $k}]
    via 2 $x $pad_top
}
rect metal1 [expr {$xa - 5.13}] [expr {$pad_top - 0.145}] [expr {$xa - 0.75}] [expr {$pad_top + 0.145}]
rect metal1 [expr {$xa + 0.75}] [expr {$pad_top - 0.145}] [expr {$xa + 5.13}] [expr {$pad_top + 0.145}]

# SR: M1R source straight down to R_sr
set sr_x [expr {$xa + 0.255}]
rect metal2 [expr {$sr_x - 0.1}] [expr {$pad_top - 0.185}] [expr {$sr_x + 0.1}] [expr {$m1r_y - 2.8}]
rect metal2 [expr {$xa - 0.18}] [expr {$pad_top - 0.185}] [expr {$sr_x + 0.1}] [expr {$pad_top + 0.185}]

# Rs and R_sr to VSSA
rect metal1 [expr {$xa - 5.13}] 0.5 [expr {$xa + 5.13}] [expr {$pad_bottom + 0.145}]

# D1: M1 drains and cascode sources on one Metal3 bus
set d1_y 10.8
set cas_x 16.0
set cas_y 9.6
rect metal3 [expr {$xa - $half - 1.375}] [expr {$d1_y - 0.2}] [expr {$cas_x + 0.7}] [expr {$d1_y + 0.2}]
foreach centre [list [expr {$xa - $half}] [expr {$xa + $half}]] {
    foreach k {0 2 4} {
        via 2 [strip $centre 0.13 5 $k] $d1_y
    }
}
mos M2 sg13_lv_nmos $cas_x $cas_y 5 0.13 4 top
foreach k {1 3} {
    via 2 [strip $cas_x 0.13 4 $k] $d1_y
}

# VB: M1R drain to its gate, over to R_in's top end on Metal3, and on Metal4 to CVB and MPR
set vb_x [expr {$xa - 0.255}]
set m1r_gate [gate_y $m1r_y 6]
rect metal1 [expr {$vb_x - 0.15}] [expr {$m1r_y + 2.8}] [expr {$vb_x + 0.15}] [expr {$m1r_gate + 0.08}]
rect metal1 [expr {$vb_x - 0.15}] [expr {$m1r_gate - 0.08}] [expr {$xa + 0.13}] [expr {$m1r_gate + 0.08}]
set vb_y 12.4
rect metal2 [expr {$vb_x - 0.1}] [expr {$m1r_y + 2.8}] [expr {$vb_x + 0.1}] [expr {$vb_y + 0.2}]
stack $vb_x $vb_y 2 4
rect metal3 [expr {$rin_x - 0.15}] [expr {$vb_y - 0.15}] $vb_x [expr {$vb_y + 0.15}]
rect metal3 [expr {$rin_x - 0.15}] [expr {$rin_y + 2.3}] [expr {$rin_x + 0.15}] [expr {$vb_y + 0.15}]
via 2 $rin_x [expr {$rin_y + 2.49}]

# N1: cascode drains to R_L1, and down to the bottom edge
set n1_y 8.0
set rl_x 20.0
set rl_y [expr {$n1_y + 3.09}]
set n1_x 18.5
device RL1 rppd $rl_x $rl_y w 2 l 5.7 bar 0 guard 0
rect metal3 [expr {$cas_x - 1.12}] [expr {$n1_y - 0.2}] [expr {$rl_x + 0.2}] [expr {$n1_y + 0.2}]
foreach k {0 2 4} {
    via 2 [strip $cas_x 0.13 4 $k] $n1_y
}
via 2 $rl_x $n1_y
rect metal3 [expr {$n1_x - 0.2}] 0 [expr {$n1_x + 0.2}] $n1_y
rect metal1 [expr {$rl_x - 0.98}] [expr {$rl_y + 2.945}] [expr {$rl_x + 0.98}] [expr {$vdd_y + 0.5}]

# PMOS mirror: one row, gate bars in line, VPB shared by MPBL, MPR and MPC
set mpbl_x 22.0
set mpr_x 46.07
set mpc_x 51.51
set msw_x 53.755
set mpb_x 56.0
set mi1_x 58.445
set mi2_x 60.6
set w4_y [expr {$gate_line - 2.125}]
set w5_y [expr {$gate_line - 2.625}]
mos MPBL sg13_lv_pmos $mpbl_x $w5_y 5 1 28 top
mos MPR sg13_lv_pmos $mpr_x $w4_y 4 1 5 top
mos MPC sg13_lv_pmos $mpc_x $w4_y 4 1 1 top
mos MPB sg13_lv_pmos $mpb_x $w4_y 4 1 1 top
mos MI1P sg13_lv_pmos $mi1_x [expr {$gate_line - 0.625}] 1 0.13 1 top
mos MI2P sg13_lv_pmos $mi2_x [expr {$gate_line - 0.625}] 1 0.13 1 top

# MSW keeps its gate at the bottom, where RSTL arrives on Metal3.
set msw_gate 17.3
set msw_y [expr {$msw_gate + 1.125}]
mos MSW sg13_lv_pmos $msw_x $msw_y 2 0.13 1 bottom

# PMOS sources to VDDA
set source_bottom [expr {$vdd_y + 0.8}]
for {set k 1} {$k < 28} {incr k 2} {
    set x [strip $mpbl_x 1 28 $k]
    rect metal1 [expr {$x - 0.15}] $source_bottom [expr {$x + 0.15}] [expr {[strip_bottom $w5_y 5] + 0.1}]
}
foreach x [list [strip $mpr_x 1 5 1] [strip $mpr_x 1 5 3] [strip $mpr_x 1 5 5] \
               [expr {$mpc_x + 0.69}] [expr {$mpb_x + 0.69}]] {
    rect metal1 [expr {$x - 0.15}] $source_bottom [expr {$x + 0.15}] [expr {[strip_bottom $w4_y 4] + 0.1}]
}
foreach x [list [expr {$mi1_x + 0.255}] [expr {$mi2_x + 0.255}]] {
    rect metal1 [expr {$x - 0.15}] $source_bottom [expr {$x + 0.15}] [expr {[strip_bottom [expr {$gate_line - 0.625}] 1] + 0.1}]
}

# MPBL drains onto D1
set bleed_y 17.2
rect metal3 [expr {[strip $mpbl_x 1 28 0] - 0.1}] [expr {$bleed_y - 0.2}] [expr {[strip $mpbl_x 1 28 28] + 0.1}] [expr {$bleed_y + 0.2}]
for {set k 0} {$k <= 28} {incr k 2} {
    via 2 [strip $mpbl_x 1 28 $k] $bleed_y
}
rect metal3 13.25 [expr {$d1_y - 0.2}] 13.75 [expr {$bleed_y + 0.2}]

# MPR drains onto VB
set replica_y 18.2
rect metal3 [expr {[strip $mpr_x 1 5 0] - 0.1}] [expr {$replica_y - 0.2}] [expr {[strip $mpr_x 1 5 4] + 0.1}] [expr {$replica_y + 0.2}]
foreach k {0 2 4} {
    via 2 [strip $mpr_x 1 5 $k] $replica_y
}
set mpr_drain [strip $mpr_x 1 5 2]
stack $mpr_drain $replica_y 3 4
rect metal4 [expr {$vb_x - 0.2}] [expr {$replica_y - 0.2}] $mpr_drain [expr {$replica_y + 0.2}]
rect metal4 [expr {$vb_x - 0.2}] $vb_y [expr {$vb_x + 0.2}] 24.4

# VPB gate line, with a pad at its right end for MSW and CPB
set vpb_right [expr {$mpc_x + 0.49}]
rect metal1 [strip $mpbl_x 1 28 0] [expr {$gate_line - 0.08}] $vpb_right [expr {$gate_line + 0.3}]
set vpb_x 51.8
set vpb_y 22.55
rect metal1 [expr {$vpb_x - 0.2}] [expr {$gate_line - 0.08}] [expr {$vpb_x + 0.2}] [expr {$vpb_y + 0.2}]
stack $vpb_x $vpb_y 1 4
set msw_drain [expr {$msw_x - 0.255}]
rect metal2 [expr {$msw_drain - 0.1}] [expr {$msw_y + 0.8}] [expr {$msw_drain + 0.1}] [expr {$vpb_y + 0.2}]
rect metal2 $vpb_x [expr {$vpb_y - 0.15}] [expr {$msw_drain + 0.1}] [expr {$vpb_y + 0.15}]

# VPBD: MPB drain to its gate, MSW source, and RPB
set mpb_drain [expr {$mpb_x - 0.69}]
rect metal1 [expr {$mpb_drain - 0.15}] [strip_top $w4_y 4] [expr {$mpb_x - 0.48}] [expr {$gate_line + 0.08}]
rect metal1 [expr {$msw_x + 0.105}] 18.9 [expr {$mpb_drain + 0.15}] 19.2
set rpb_y 23.8
set rpb_x [expr {$mpb_x - 0.2 - 17.09}]
device RPB rhigh $rpb_x $rpb_y rotate w 0.5 l 33.7 bar 0 guard 0
pad2 [expr {$rpb_x - 17.09}] $rpb_y 0.45 0.4
pad2 [expr {$rpb_x + 17.09}] $rpb_y 0.45 0.4
rect metal1 [expr {$rpb_x + 16.945}] [expr {$gate_line - 0.08}] [expr {$rpb_x + 17.235}] [expr {$rpb_y + 0.23}]
rect metal1 [expr {$rpb_x - 17.235}] [expr {$gate_line + 0.1}] [expr {$rpb_x - 16.945}] [expr {$rpb_y + 0.23}]

# Bias NMOS: MNB and MN2 side by side, the cascode bias stack MC1 over MC2, the reset inverters
set mnb_x 44.0
set mn2_x 47.5
set nb_y 8.0
set mc1_x $mpc_x
set mc2_x [expr {$mpc_x + 2.4}]
set mc_y 9.0
set mi_y 9.5
mos MNB sg13_lv_nmos $mnb_x $nb_y 4 2 1 top
mos MN2 sg13_lv_nmos $mn2_x $nb_y 4 2 1 top
mos MC1 sg13_lv_nmos $mc1_x $mc_y 1 1 1 top
mos MC2 sg13_lv_nmos $mc2_x $mc_y 1 1 1 top
mos MI1N sg13_lv_nmos $mi1_x $mi_y 0.5 0.13 1 top
mos MI2N sg13_lv_nmos $mi2_x $mi_y 0.5 0.13 1 top

# NMOS sources to VSSA
foreach x [list [expr {$mi1_x + 0.255}] [expr {$mi2_x + 0.255}]] {
    rect metal2 [expr {$x - 0.1}] [expr {[strip_bottom $mi_y 0.5] - 0.4}] [expr {$x + 0.1}] [expr {[strip_top $mi_y 0.5] + 0.04}]
}
foreach {x y w} [list [expr {$mnb_x + 1.19}] $nb_y 4 [expr {$mn2_x + 1.19}] $nb_y 4 \
                     [expr {$mc2_x + 0.69}] $mc_y 1 [expr {$mi1_x + 0.255}] $mi_y 0.5 \
                     [expr {$mi2_x + 0.255}] $mi_y 0.5] {
    rect metal1 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] [expr {[strip_bottom $y $w] + 0.1}]
}

# IB: MNB diode and both gates, out to the bottom edge
set nb_gate [gate_y $nb_y 4]
rect metal1 [expr {$mnb_x - 0.98}] [expr {$nb_gate - 0.08}] [expr {$mn2_x + 0.98}] [expr {$nb_gate + 0.15}]
rect metal1 [expr {$mnb_x - 1.34}] [strip_top $nb_y 4] [expr {$mnb_x - 0.98}] [expr {$nb_gate + 0.08}]
set ib_x [expr {$mnb_x - 1.19}]
rect metal2 [expr {$ib_x - 0.1}] 0 [expr {$ib_x + 0.1}] [expr {$nb_y - 1.9}]

# VCAS: MC1 diode, MPC drain, cascode gate, and on Metal4 to CCAS
set mc_gate [gate_y $mc_y 1]
set vcas_x [expr {$mc1_x - 0.69}]
rect metal1 [expr {$mc1_x - 0.84}] [strip_top $mc_y 1] [expr {$mc1_x - 0.48}] [expr {$mc_gate + 0.08}]
rect metal2 [expr {$vcas_x - 0.1}] [expr {$mc_y - 0.3}] [expr {$vcas_x + 0.1}] [expr {$w4_y - 1.8}]
stack $vcas_x $channel_vcas 2 4
set cas_gate [gate_y $cas_y 5]
rect metal1 [expr {$cas_x - 0.2}] [expr {$cas_gate - 0.08}] [expr {$cas_x + 0.2}] [expr {$cas_gate + 0.3}]
rect via1 [expr {$cas_x - 0.1}] [expr {$cas_gate + 0.05}] [expr {$cas_x + 0.1}] [expr {$cas_gate + 0.25}]
rect metal2 [expr {$cas_x - 0.2}] $cas_gate [expr {$cas_x + 0.2}] [expr {$channel_vcas + 0.2}]
stack $cas_x $channel_vcas 2 3
rect metal3 $cas_x [expr {$channel_vcas - 0.2}] $vcas_x [expr {$channel_vcas + 0.2}]

# VC1: MC1 source, MC2 diode
rect metal1 [expr {$mc1_x + 0.54}] [strip_bottom $mc_y 1] [expr {$mc2_x - 0.54}] [strip_top $mc_y 1]
rect metal1 [expr {$mc2_x - 0.84}] [strip_top $mc_y 1] [expr {$mc2_x - 0.48}] [expr {$mc_gate + 0.08}]

# VPBD: MN2 drain up to MPB
set mn2_drain [expr {$mn2_x - 1.19}]
rect metal2 [expr {$mn2_drain - 0.1}] [expr {$nb_y + 1.8}] [expr {$mn2_drain + 0.1}] [expr {$channel_vpbd + 0.2}]
via 2 $mn2_drain $channel_vpbd
rect metal3 $mn2_drain [expr {$channel_vpbd - 0.2}] $mpb_drain [expr {$channel_vpbd + 0.2}]
via 2 $mpb_drain $channel_vpbd
rect metal2 [expr {$mpb_drain - 0.1}] $channel_vpbd [expr {$mpb_drain + 0.1}] [expr {$w4_y - 1.8}]

# Reset inverters: RST_N, RSTH and RSTL on vertical Metal2
set rst_x 59.4
set rsth_x [expr {$mi1_x - 0.255}]
set rstl_x [expr {$mi2_x - 0.255}]
set mi_gate [gate_y $mi_y 0.5]
set mip_y [expr {$gate_line - 0.625}]
rect metal2 [expr {$rst_x - 0.1}] 0 [expr {$rst_x + 0.1}] [expr {$gate_line + 0.3}]
foreach y [list $mi_gate $gate_line] {
    rect metal1 [expr {$mi1_x - 0.13}] [expr {$y - 0.08}] [expr {$rst_x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$rst_x - 0.1}] [expr {$y - 0.04}] [expr {$rst_x + 0.1}] [expr {$y + 0.16}]
}
rect metal2 [expr {$rsth_x - 0.1}] [expr {$mi_y - 0.25}] [expr {$rsth_x + 0.1}] [expr {$gate_line + 0.85}]
rect metal2 [expr {$rstl_x - 0.1}] [expr {$mi_y - 0.25}] [expr {$rstl_x + 0.1}] [expr {$mip_y + 0.3}]
foreach {low high} [list [expr {$mi_gate + 0.45}] [expr {$mi_gate + 0.75}] [expr {$gate_line + 0.5}] [expr {$gate_line + 0.8}]] {
    rect metal1 [expr {$rsth_x - 0.2}] $low [expr {$mi2_x + 0.13}] $high
    rect via1 [expr {$rsth_x - 0.1}] [expr {$low + 0.05}] [expr {$rsth_x + 0.1}] [expr {$high - 0.05}]
}
rect metal1 [expr {$mi2_x - 0.13}] [expr {$mi_gate - 0.08}] [expr {$mi2_x + 0.13}] [expr {$mi_gate + 0.75}]
rect metal1 [expr {$mi2_x - 0.13}] [expr {$gate_line - 0.08}] [expr {$mi2_x + 0.13}] [expr {$gate_line + 0.8}]
via 2 $rstl_x $msw_gate
rect metal3 $msw_x [expr {$msw_gate - 0.2}] $rstl_x [expr {$msw_gate + 0.2}]
rect metal1 [expr {$msw_x - 0.15}] [expr {$msw_gate - 0.45}] [expr {$msw_x + 0.15}] [expr {$msw_gate + 0.08}]
stack $msw_x [expr {$msw_gate - 0.25}] 1 3

# rails, taps and the well
set right 92.0
rect metal1 0 0 $right $rail_top
rect psc 0.6 0.3 [expr {$right - 0.6}] 0.7
rect nwell 1.9 $well_bottom 61.7 $well_top
rect metal1 1.9 $vdd_y 81.0 [expr {$vdd_y + 1.0}]
rect nsc 2.5 [expr {$vdd_y + 0.3}] 61.1 [expr {$vdd_y + 0.7}]
rect metal1 0 $top_rail_y 64.6 [expr {$top_rail_y + 1.0}]
rect psc 0.6 [expr {$top_rail_y + 0.3}] 63.9 [expr {$top_rail_y + 0.7}]
rect metal2 64.0 0.3 64.6 [expr {$top_rail_y + 0.7}]
foreach y [list 0.5 [expr {$top_rail_y + 0.5}]] {
    rect via1 64.2 [expr {$y - 0.1}] 64.4 [expr {$y + 0.1}]
}

# CVB: 3 x 3 MIM units, VB on top and VSSA below
set cvb_y 26.5
mim_array CVB 0 $cvb_y 27.2 3 3
top_via $vb_x 24.2
stack $vb_x 24.2 4 5
rect metal6 [expr {$vb_x - 1.0}] 23.2 [expr {$vb_x + 1.0}] 28.0
foreach x {30.0 60.0} {
    stack $x [expr {$top_rail_y + 0.5}] 1 5
    rect metal5 [expr {$x - 1.0}] [expr {$top_rail_y + 0.1}] [expr {$x + 1.0}] [expr {$cvb_y + 0.5}]
}

# CCAS, and CPB above it
set cap_x 86.4
mim_array CCAS $cap_x 1.2 18.2 1 1
mim_array CPB $cap_x 21.8 28.85 2 2

# VCAS to the top plate of CCAS
rect metal4 $vcas_x [expr {$channel_vcas - 0.2}] 84.0 [expr {$channel_vcas + 0.2}]
stack 84.0 $channel_vcas 4 5
top_via 84.0 $channel_vcas
rect metal6 83.0 [expr {$channel_vcas - 1.0}] 88.0 [expr {$channel_vcas + 1.0}]

# VSSA to the bottom plate of CCAS
stack 91.0 0.5 1 5
rect metal5 90.0 0 92.0 1.8

# VPB to the bottom plate of CPB
rect metal4 $vpb_x [expr {$vpb_y - 0.2}] 85.6 [expr {$vpb_y + 0.2}]
stack 85.6 $vpb_y 4 5
rect metal5 85.0 [expr {$vpb_y - 0.7}] 86.6 [expr {$vpb_y + 0.7}]

# VDDA to the top plate of CPB
stack 80.0 [expr {$vdd_y + 0.5}] 1 5
top_via 80.0 [expr {$vdd_y + 0.5}]
rect metal6 79.0 [expr {$vdd_y - 0.5}] 81.0 23.8
rect metal6 79.0 21.8 88.5 23.8

# Magic's GDS leaves EXTBlock (111/0) off rppd and rhigh, and nSD (7/0) off rhigh. We write
# those layers as a small GDS of our own and place it read-only, so Magic copies it as it is.
# GDS records: HEADER, BGNLIB, LIBNAME, UNITS, BGNSTR, STRNAME, a BOUNDARY each, ENDSTR, ENDLIB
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
foreach {box rhigh} [list \
        [list [expr {$xa - 5.33}] [expr {$res_y - 1.21}] [expr {$xa + 5.33}] [expr {$res_y + 1.21}]] 0 \
        [list [expr {$rl_x - 1.18}] [expr {$rl_y - 3.46}] [expr {$rl_x + 1.18}] [expr {$rl_y + 3.46}]] 0 \
        [list [expr {$rin_x - 0.43}] [expr {$rin_y - 2.86}] [expr {$rin_x + 0.43}] [expr {$rin_y + 2.86}]] 1 \
        [list [expr {$rpb_x - 17.46}] [expr {$rpb_y - 0.43}] [expr {$rpb_x + 17.46}] [expr {$rpb_y + 0.43}]] 1] {
    lappend marks 111 {*}$box
    if {$rhigh} { lappend marks 7 {*}$box }
}
write_marks lna_marks.gds lna_marks $marks
gds readonly true
gds read lna_marks.gds
load lna
box values 0 0 0 0
getcell lna_marks child 0 0 parent 0 0

# ports, labelled on metal in the schematic's order
foreach {port layer x y} [list IN metal1 0.3 $in_y N1 metal3 $n1_x 0.3 IB metal2 $ib_x 0.3 \
                              VDDA metal1 2.5 [expr {$vdd_y + 0.5}] VSSA metal1 0.3 0.5 RST_N metal2 $rst_x 0.3 \
                              VB metal3 4.5 $vb_y] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
}
set index 1
foreach port {IN N1 IB VDDA VSSA RST_N VB} {
    findlabel $port
    select area label
    port make $index
    incr index
}

select top cell
gds write lna.gds
quit -noprompt

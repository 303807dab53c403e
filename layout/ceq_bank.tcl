# C_eq bank layout, run by make in build/layout: writes ceq_bank.gds

source [file join [file dirname [file normalize [info script]]] .. xschem ceq_bank_sizes.tcl]

# rows of the floorplan (um)
set plate_gap 1.0
set nwell_bottom 3.1
set pad_y 3.6
set min_pad_y 2.7
set vdd_y 14.2
set cap_y 16.0
set via_y 16.3
set bus_y 18.0
set bus_width 3.0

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

# A MOS generator cell is symmetric in x about its own origin. In y we place it by its gate pad,
# whose centre lies 0.15 um inside the poly end of the bounding box and 0.22 um from the diffusion.
# Every device keeps one finger, because the generator rounds a finger to 0.01 um when it centres
# it, and half of a switch's width would then miss the schematic's.
proc mos {name type x pad_y pad w args} {
    box values 0 0 0 0
    if {$pad eq "bottom"} {
        magic::gencell sg13g2::$type $name w $w l 0.13 nf 1 topc 0 botc 1 {*}$args
    } else {
        magic::gencell sg13g2::$type $name w $w l 0.13 nf 1 topc 1 botc 0 {*}$args
    }
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$pad eq "bottom"} {
        set shift [expr {$pad_y - 0.15 - $y1}]
    } else {
        set shift [expr {$pad_y + 0.15 - $y2}]
    }
    shift_by [expr {$x - ($x1 + $x2) / 2.0}] $shift
    select clear
}

proc shift_by {dx dy} {
    if {$dx >= 0} { move e [format %.3fum $dx] } else { move w [format %.3fum [expr {-$dx}]] }
    if {$dy >= 0} { move n [format %.3fum $dy] } else { move s [format %.3fum [expr {-$dy}]] }
}

proc cap {name x0 side} {
    global cap_y
    box values ${x0}um ${cap_y}um ${x0}um ${cap_y}um
    magic::gencell sg13g2::cap_cmim $name w $side l $side
}

# one thermometer cell: MIM above, inverter and PMOS switch below it
proc bank_cell {k x0 side} {
    global ratio switch_um pad_y min_pad_y vdd_y via_y
    set width [expr {$side + 1.2}]
    set cx [expr {$x0 + $width / 2.0}]
    set xi [expr {$cx - 1.0}]
    set xs [expr {$cx + 0.5}]
    set w [format %.2f [expr {$switch_um * pow($ratio, $k)}]]

    cap C$k $x0 $side

    # At w = 0.5 um the generator's Metal2 gate pad sits too close to the drain strips (M2.b),
    # so MIN's pad stays on Metal1.
    mos MIN$k sg13_lv_nmos $xi $min_pad_y top 0.5 viagate 0
    mos MIP$k sg13_lv_pmos $xi $pad_y bottom 1.0
    mos MS$k sg13_lv_pmos $xs $pad_y bottom $w

    # inverter input, joined gate pads out to the bottom edge
    rect metal1 [expr {$xi - 0.1}] $min_pad_y [expr {$xi + 0.1}] $pad_y
    rect metal2 [expr {$xi - 0.1}] 2.9 [expr {$xi + 0.1}] $pad_y
    rect metal2 [expr {$xi - 1.5}] 3.0 [expr {$xi + 0.1}] 3.3
    rect metal2 [expr {$xi - 1.5}] 0 [expr {$xi - 1.2}] 3.3
    box values [expr {$xi - 1.35}]um 0.2um [expr {$xi - 1.35}]um 0.2um
    label T$k c metal2

    # inverter output to the switch gate
    # MIN's strips and MS's gate pad are lengthened to meet the Metal2 area rule (M2.d).
    set n_mid [expr {$min_pad_y - 0.22 - 0.25}]
    set p_mid [expr {$pad_y + 0.22 + 0.5}]
    foreach dx {-0.355 0.155} {
        rect metal2 [expr {$xi + $dx}] 1.6 [expr {$xi + $dx + 0.2}] $n_mid
    }
    rect metal2 [expr {$xs - 0.15}] [expr {$pad_y - 0.55}] [expr {$xs + 0.15}] [expr {$pad_y + 0.1}]
    rect metal3 [expr {$xi + 0.105}] [expr {$n_mid - 0.15}] [expr {$xi + 0.405}] [expr {$p_mid + 0.15}]
    rect metal3 [expr {$xi + 0.105}] [expr {$pad_y - 0.15}] [expr {$xs + 0.15}] [expr {$pad_y + 0.15}]
    foreach {x y} [list [expr {$xi + 0.255}] $n_mid [expr {$xi + 0.255}] $p_mid $xs $pad_y] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # supplies
    rect metal1 [expr {$xi - 0.335}] 0.5 [expr {$xi - 0.175}] $n_mid
    rect metal1 [expr {$xi - 0.335}] $p_mid [expr {$xi - 0.175}] [expr {$vdd_y + 0.5}]
    rect metal1 [expr {$xs + 0.175}] [expr {$pad_y + 0.22 + $w / 2.0}] [expr {$xs + 0.335}] [expr {$vdd_y + 0.5}]

    # switch drain up to the bottom plate
    rect metal2 [expr {$xs - 0.355}] [expr {$pad_y + 0.22 + $w / 2.0}] [expr {$xs - 0.155}] $via_y
    stack [expr {$xs - 0.255}] $via_y 2 5
}

# dummy plates shorted through TopVia1 and tied to VSSA, so LVS drops them
proc dummy {name x0 side} {
    global cap_y
    cap $name $x0 $side
    set cx [expr {$x0 + ($side + 1.2) / 2.0}]
    rect metal5 [expr {$cx - 1.0}] [expr {$cap_y - 1.5}] [expr {$cx + 1.0}] [expr {$cap_y + 0.6}]
    rect metal6 [expr {$cx - 1.0}] [expr {$cap_y - 1.5}] [expr {$cx + 1.0}] [expr {$cap_y + 2.0}]
    rect via5 [expr {$cx - 0.31}] [expr {$cap_y - 1.11}] [expr {$cx + 0.31}] [expr {$cap_y - 0.49}]
    ground [expr {$cx + 2.0}]
}

proc ground {x} {
    global via_y
    stack $x $via_y 1 5
    rect metal2 [expr {$x - 0.15}] 0.5 [expr {$x + 0.15}] $via_y
    stack $x 0.5 1 2
}

cellname rename (UNNAMED) ceq_bank
drc off

# C_min goes where the two arms are about equally long
set sides {}
set total 0.0
for {set k 0} {$k < $cells} {incr k} {
    set s [side [expr {$cmin_ff * pow($ratio, $k) * ($ratio - 1.0)}]]
    lappend sides $s
    set total [expr {$total + $s + 1.2 + $plate_gap}]
}
set run 0.0
for {set split 0} {$run < $total / 2.0} {incr split} {
    set run [expr {$run + [lindex $sides $split] + 1.2 + $plate_gap}]
}

set x 0.0
dummy DL $x [lindex $sides 0]
set x [expr {$x + [lindex $sides 0] + 1.2 + $plate_gap}]
set first {}
for {set k 0} {$k < $cells} {incr k} {
    if {$k == $split} {
        set s [side [expr {$cmin_ff - $wiring_ff}]]
        cap CMIN $x $s
        set cmin_x [expr {$x + ($s + 1.2) / 2.0}]
        foreach dx {-8.0 0.0 8.0} { ground [expr {$cmin_x + $dx}] }
        set x [expr {$x + $s + 1.2 + $plate_gap}]
    }
    set s [lindex $sides $k]
    bank_cell $k $x $s
    if {$first eq {}} { set first [expr {$x + ($s + 1.2) / 2.0}] }
    set last [expr {$x + ($s + 1.2) / 2.0}]
    set x [expr {$x + $s + 1.2 + $plate_gap}]
}
dummy DR $x [lindex $sides end]
set right [expr {$x + [lindex $sides end] + 1.2}]

# SRC: one TopMetal1 strap through every top plate and C_min. Running it across the plates
# rather than above them keeps its fringe to the substrate out of C_eq's lowest code.
rect metal6 $first $bus_y $last [expr {$bus_y + $bus_width}]
box values ${cmin_x}um [expr {$bus_y + 1.5}]um ${cmin_x}um [expr {$bus_y + 1.5}]um
label SRC c metal6

# rails with their taps, and the well under the switches
# Magic puts tap contacts on a fixed 0.34 um grid (here at x = 0.602 + 0.34 n) with no border,
# so both ends of each strip sit 0.1 um outside a contact to keep the Activ and pSD enclosures.
set tap_start 0.5
set tap_end [expr {0.602 + floor(($right - 1.3) / 0.34) * 0.34 + 0.26}]
rect metal1 0 0 $right 1.0
rect psc $tap_start 0.3 $tap_end 0.7
rect nwell 0 $nwell_bottom $right [expr {$vdd_y + 1.3}]
rect metal1 0 $vdd_y $right [expr {$vdd_y + 1.0}]
rect nsc $tap_start [expr {$vdd_y + 0.3}] $tap_end [expr {$vdd_y + 0.7}]
box values 0.5um 0.5um 0.5um 0.5um
label VSSA c metal1
box values 0.5um [expr {$vdd_y + 0.5}]um 0.5um [expr {$vdd_y + 0.5}]um
label VDDA c metal1

# ports in the schematic's order
set order [list SRC]
for {set k 0} {$k < $cells} {incr k} { lappend order T$k }
lappend order VDDA VSSA
set index 1
foreach port $order {
    findlabel $port
    select area label
    port make $index
    incr index
}

select top cell
gds write ceq_bank.gds
quit -noprompt

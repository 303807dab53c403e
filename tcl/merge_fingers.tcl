# Joins the fingers of each MOS device in an extracted netlist into one instance with ng
# fingers, for simulation speed; junction areas and perimeters are summed per net.
#   tclsh tcl/merge_fingers.tcl IN.spice > OUT.spice

namespace eval merge {}

proc merge::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnumk]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
        return [expr {$mantissa * $factor}]
    }
    error "not a number: '$text'"
}

proc merge::netlist {text} {
    set text [string map {"\n+" " "} $text]
    set groups [dict create]
    set order {}
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} $line \
                -> name drain gate source bulk model rest]} {
            lappend out $line
            continue
        }
        set params [dict create]
        foreach pair $rest {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} { error "unparsed parameter '$pair' in: $line" }
            dict set params [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} { error "no $key in: $line" }
        }
        if {[dict exists $params ng] && [dict get $params ng] != 1} { error "already has fingers: $line" }
        if {[dict exists $params m] && [dict get $params m] != 1} { error "has m: $line" }
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk [dict get $params l] [dict get $params w] $ends]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain $drain source $source count 0 \
                area_d 0.0 area_s 0.0 perimeter_d 0.0 perimeter_s 0.0 line [llength $out]]
            lappend out ""
        }
        set group [dict get $groups $key]
        # areas go to the net they touch, whichever way round the finger was written
        set forward [expr {$drain eq [dict get $group drain]}]
        foreach {side area perimeter} {d ad pd s as ps} {
            set value_area [expr {[dict exists $params $area] ? [number [dict get $params $area]] : 0.0}]
            set value_perimeter [expr {[dict exists $params $perimeter] ? [number [dict get $params $perimeter]] : 0.0}]
            set target [expr {($side eq "d") == $forward ? "d" : "s"}]
            dict set group area_$target [expr {[dict get $group area_$target] + $value_area}]
            dict set group perimeter_$target [expr {[dict get $group perimeter_$target] + $value_perimeter}]
        }
        dict set group count [expr {[dict get $group count] + 1}]
        dict set groups $key $group
    }
    set index 0
    foreach key $order {
        lassign $key model gate bulk l w
        set group [dict get $groups $key]
        set count [dict get $group count]
        set line [format "XF%d %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0" \
            $index [dict get $group drain] $gate [dict get $group source] $bulk $model \
            [expr {[number $w] * $count}] $l $count [dict get $group area_d] [dict get $group area_s] \
            [dict get $group perimeter_d] [dict get $group perimeter_s]]
        lset out [dict get $group line] $line
        incr index
    }
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 1} { error "usage: merge_fingers.tcl IN.spice" }
    set handle [open [lindex $argv 0]]
    set text [read $handle]
    close $handle
    puts [merge::netlist $text]
}

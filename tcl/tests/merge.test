# Tests of the finger merge for extracted netlists
package require tcltest 2.5
namespace import ::tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. merge_fingers.tcl]
set cases [file normalize [file join $here .. .. tests cases]]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test merge-1.1 {fingers written either way round join, with areas summed per net} -body {
    set lines [split [merge::netlist [case fingers.spice]] \n]
    lsearch -inline -all $lines XF*
} -result [list \
    "XF0 A G B VSS sg13_lv_nmos w=1.5e-05 l=0.13u ng=3 ad=6e-12 as=7e-12 pd=1.8e-05 ps=2e-05 pre_layout=0" \
    "XF1 A G VSS VSS sg13_lv_nmos w=5e-06 l=0.13u ng=1 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06 pre_layout=0"]

test merge-1.2 {other lines pass through in place} -body {
    set lines [split [merge::netlist [case fingers.spice]] \n]
    list [lindex $lines 1] [lsearch -inline $lines Cw*] [lsearch -inline $lines .ends]
} -result {{.subckt pair A B G VSS} {Cw0 A VSS 1.5e-15} .ends}

test merge-1.3 {a device without its length} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos w=5u"
} -returnCodes error -match glob -result {no l in*}

test merge-1.4 {a garbled area} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos ad=1q w=5u l=1u"
} -returnCodes error -match glob -result {not a number*}

test merge-1.5 {a device that already has fingers} -body {
    merge::netlist "X0 A G B VSS sg13_lv_nmos w=5u l=1u ng=2"
} -returnCodes error -match glob -result {already has fingers*}

::tcltest::cleanupTests

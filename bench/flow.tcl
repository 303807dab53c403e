# Sequencer through the stock ORFS flow, then timed one library corner at a time
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build flow]}]
set folder [file normalize $folder]
file mkdir $folder

set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file exists [file join $flow_home Makefile]]} {
    error "no ORFS flow in $flow_home"
}
set platform [file join $flow_home platforms ihp-sg13g2]

# Fresh run
# Make keeps any stage that looks up to date, and not every change of the
# configuration or the constraints shows in its dependencies.
foreach name {logs objects reports results} {
    file delete -force [file join $folder $name]
}

set cores [exec nproc]
if {$cores > 4} { set cores 4 }

# Flow
# Every output goes under WORK_HOME, and make runs from the run folder, because
# some steps write into their working folder.
set log [file join $folder flow.log]
cd $folder
# Yosys's abc can hang under a long TMPDIR
set env(TMPDIR) /tmp
if {[catch {
    exec make --file=[file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$folder NUM_CORES=$cores finish >& $log
}]} {
    error "the flow stopped, see $log"
}

set results [file join $folder results ihp-sg13g2 cal_seq base]
set reports [file join $folder reports ihp-sg13g2 cal_seq base]
set logs [file join $folder logs ihp-sg13g2 cal_seq base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        error "the flow left no $name"
    }
}

# Routing violations
# The router's last count is taken from its log, and the DRC report must agree.
set route_log [file join $logs 5_2_route.log]
if {![file exists $route_log]} { error "no detailed routing log" }
set channel [open $route_log]
set text [read $channel]
close $channel
set counts [regexp -all -inline -line {Number of violations = (\d+)} $text]
if {$counts eq ""} { error "the detailed routing log gives no violation count" }
set violations [lindex $counts end]

set drc_report [file join $reports 5_route_drc.rpt]
if {[file exists $drc_report]} {
    set channel [open $drc_report]
    set listed [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
    if {$listed != $violations} {
        error "the DRC report lists $listed violations against $violations in the log"
    }
} elseif {$violations != 0} {
    error "no DRC report for $violations violations"
}

# Timing at each corner
set libraries [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

set script [file join $folder timing.tcl]
set channel [open $script w]
puts $channel [string map [list @ODB@ [file join $results 6_final.odb] \
        @SPEF@ [file join $results 6_final.spef] @SDC@ [file join $root flow cal_seq.sdc]] {
read_liberty $::env(LIBERTY)
read_db @ODB@
read_sdc @SDC@
set_propagated_clock [all_clocks]
read_spef @SPEF@
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CTS leaves dummy loads whose outputs drive no pin, so only loaded nets count
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
set unannotated 0
foreach name [split $listing \n] {
    set name [string trim $name]
    if {$name eq "" || [string match "Found *" $name]} continue
    set net [get_nets -of_objects [get_pins $name]]
    set ends [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]]}]
    if {$ends > 1} {
        puts "unannotated: $name"
        incr unannotated
    }
}
puts $listing
puts "unannotated_nets = $unannotated"

sta::redirect_string_begin
check_setup -verbose
set listing [sta::redirect_string_end]
puts $listing
puts "setup_warnings = [regexp -all -line {^(Warning|Error)} $listing]"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "setup_slack = %.4f" [worst_slack -max]]
puts [format "hold_slack = %.4f" [worst_slack -min]]
}]
close $channel

set setup_slack {}
set hold_slack {}
dict for {corner liberty} $libraries {
    set env(LIBERTY) $liberty
    set report [file join $folder timing_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 $script >& $report}]} {
        error "timing at the $corner corner stopped, see $report"
    }
    set channel [open $report]
    set text [read $channel]
    close $channel

    if {![regexp -line {^unannotated_nets = (\d+)$} $text -> unannotated] || $unannotated != 0} {
        error "the routed parasitics do not cover every net at the $corner corner, see $report"
    }
    if {![regexp -line {^setup_warnings = (\d+)$} $text -> warnings] || $warnings != 0} {
        error "the constraints leave paths unchecked at the $corner corner, see $report"
    }
    foreach {name list} {setup setup_slack hold hold_slack} {
        if {![regexp -line "^${name}_slack = (\\S+)\$" $text -> slack] || ![string is double -strict $slack]} {
            error "no $name slack at the $corner corner, see $report"
        }
        # An unconstrained design reports an infinite slack
        if {abs($slack) > 1e6} { error "no constrained $name path at the $corner corner" }
        lappend $list $slack
    }
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]

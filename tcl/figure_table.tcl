# Figures of signoff sim run folders as reStructuredText tables
#
#   figure_table.tcl crossings COMMAND OUT CORNERS RUNS
#   figure_table.tcl mismatch COMMAND OUT CORNER SAMPLES RUNS FIGURES
#   figure_table.tcl sweep COMMAND OUT BENCH CORNERS SWEEPS FIGURES
#
# A SWEEPS item is PARAMETER=V1,V2,...
#
# A RUNS item is BENCH or BENCH:PARAMETER=VALUE. The table is written even when
# figures are missing, and the exit status is then 1.

source [file join [file dirname [info script]] measure.tcl]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One run folder: its figures as a dict, or the reason it has none
proc read_run {folder} {
    if {![file isdirectory $folder]} { return [list {} "no run folder"] }
    set logs [glob -nocomplain -directory $folder command.log run.log]
    if {![llength $logs]} { return [list {} "the run did not finish (no log)"] }
    set text [slurp [lindex $logs 0]]
    set figures [dict create]
    set reason ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> name number] && [string is double -strict $number]} {
            dict set figures $name $number
        } elseif {$reason eq "" && [regexp -nocase {error|failed|too small|aborted|no unity-gain} $line]} {
            set reason [string range [string trim $line] 0 99]
        }
    }
    if {$reason eq ""} {
        set reason [expr {[dict size $figures] ? "not printed by the run" : "the run printed no figures (stopped or crashed)"}]
    }
    return [list $figures $reason]
}

# Run folders are named CORNER, then _PARAMETER_VALUE for each parameter, then _sample_N.
# PAIRS is a list of PARAMETER VALUE, empty for a run at the corner alone.
proc find_run {out bench corner pairs sample} {
    foreach folder [glob -nocomplain -type d -directory $out */spec/$bench/* spec/$bench/*] {
        set name [file tail $folder]
        if {![string match ${corner}* $name]} { continue }
        set rest [string range $name [string length $corner] end]
        set found_sample 0
        regexp {^(.*)_sample_(\d+)$} $rest -> rest found_sample
        if {$found_sample != $sample} { continue }
        set matched 1
        foreach {parameter value} $pairs {
            if {![regexp "_${parameter}_(\[^_\]+)(?=_|$)" $rest whole found]
                    || ![string is double -strict $found] || $found != $value} {
                set matched 0
                break
            }
            set rest [string map [list $whole ""] $rest]
        }
        if {$matched && $rest eq ""} { return $folder }
    }
    return ""
}

proc split_run {run} {
    set parameter ""
    set value ""
    regexp {^([^:]+):(\w+)=(\S+)$} $run -> run parameter value
    return [list $run $parameter $value]
}

proc pairs {parameter value} {
    return [expr {$parameter eq "" ? {} : [list $parameter $value]}]
}

proc run_title {bench parameter value} {
    if {$parameter eq ""} { return $bench }
    return "$bench, $parameter = $value"
}

# A cell is the value, or "no value" with a numbered reason below the table.
proc cell {figures name reason} {
    global notes
    if {[dict exists $figures $name]} {
        return [format %.4g [dict get $figures $name]]
    }
    if {[set index [lsearch -exact $notes $reason]] < 0} {
        lappend notes $reason
        set index [expr {[llength $notes] - 1}]
    }
    return "no value \[[expr {$index + 1}]\]"
}

proc literal {text} {
    return "``[string map {` '} $text]``"
}

proc table {title header rows} {
    set text "$title\n[string repeat - [string length $title]]\n\n.. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach item $row {
            append text [expr {$first ? "   * - " : "     - "}] $item \n
            set first 0
        }
    }
    return "$text\n"
}

# Figures that rows judge are listed even when no run printed them.
set limits [file join [file dirname [info script]] .. signoff receiver.limits.toml]
set judged [dict create]
foreach {- bench name} [regexp -all -inline {figure\s*=\s*"(\w+)\.(\w+)"} [slurp $limits]] {
    dict lappend judged $bench $name
}

lassign $argv mode command out
set notes {}
set body ""

if {$mode eq "crossings"} {
    lassign [lrange $argv 3 end] corners runs
    set title "Figures at the crossings"
    set intro "Each figure as the run printed it, one column for each crossing, with lna, eq and ceq_bank simulated from their extracted layouts and the other blocks from their schematics."
    foreach run $runs {
        lassign [split_run $run] bench parameter value
        set results {}
        set names [expr {[dict exists $judged $bench] ? [dict get $judged $bench] : {}}]
        foreach corner $corners {
            set result [read_run [find_run $out $bench $corner [pairs $parameter $value] 0]]
            lappend results $result
            foreach name [dict keys [lindex $result 0]] {
                if {$name ni $names} { lappend names $name }
            }
        }
        if {![llength $names]} { set names [list "every figure"] }
        set names [lsort -unique $names]
        set rows {}
        foreach name $names {
            set row [list [literal $name]]
            foreach result $results { lappend row [cell [lindex $result 0] $name [lindex $result 1]] }
            lappend rows $row
        }
        append body [table [run_title $bench $parameter $value] [linsert $corners 0 Figure] $rows]
    }
} elseif {$mode eq "mismatch"} {
    lassign [lrange $argv 3 end] corner samples runs names
    set title "Receiver under mismatch"
    set intro "Each figure as the run printed it at $corner, nominal and under mismatch with the fixed seeds of signoff, with lna, eq and ceq_bank simulated from their extracted layouts and the other blocks from their schematics."
    foreach run $runs {
        lassign [split_run $run] bench parameter value
        set rows {}
        for {set sample 0} {$sample <= $samples} {incr sample} {
            lassign [read_run [find_run $out $bench $corner [pairs $parameter $value] $sample]] figures reason
            set row [list [expr {$sample ? $sample : "nominal"}]]
            foreach name $names { lappend row [cell $figures $name $reason] }
            lappend rows $row
        }
        set header [list Sample]
        foreach name $names { lappend header [literal $name] }
        append body [table [run_title $bench $parameter $value] $header $rows]
    }
} elseif {$mode eq "scan"} {
    lassign [lrange $argv 3 end] corner bench parameter values names
    set title "Calibration over a diode scan"
    set intro "Each figure as the run printed it at $corner, one row for each value of $parameter, with lna, eq and ceq_bank simulated from their extracted layouts and the other blocks from their schematics."
    set rows {}
    set codes {}
    set bests {}
    foreach value $values {
        lassign [read_run [find_run $out $bench $corner [pairs $parameter $value] 0]] figures reason
        set row [list $value]
        foreach name $names { lappend row [cell $figures $name $reason] }
        lappend rows $row
        if {[dict exists $figures code] && [dict exists $figures best_code]} {
            lappend codes [dict get $figures code]
            lappend bests [dict get $figures best_code]
        }
    }
    append body [table $bench [linsert $names 0 $parameter] $rows]
    # A run with no value leaves the mean out, and the table's notes say why
    if {[llength $codes]} {
        set mean [measure::mean_signed_error $codes $bests]
        append body "Mean signed code error (calibrated less flattest) over the [llength $codes] points\nwith both codes: [format %+.2f $mean] LSB.\n\n"
    }
} elseif {$mode eq "sweep"} {
    lassign [lrange $argv 3 end] bench corners sweeps names
    set title "Sweep of $bench"
    set intro "Each figure as the run printed it, one table for each corner and one row for each run, with every block that the bench holds simulated from its schematic."
    # Every combination of the swept values, the first parameter outermost, each in rising order
    set parameters {}
    set combinations [list {}]
    foreach sweep $sweeps {
        if {![regexp {^(\w+)=(\S+)$} $sweep -> parameter values]} { error "a sweep is PARAMETER=V1,V2,...: '$sweep'" }
        lappend parameters $parameter
        set longer {}
        foreach combination $combinations {
            foreach value [lsort -real [split $values ,]] { lappend longer [concat $combination [list $parameter $value]] }
        }
        set combinations $longer
    }
    foreach corner $corners {
        set rows {}
        foreach combination $combinations {
            lassign [read_run [find_run $out $bench $corner $combination 0]] figures reason
            set row [dict values $combination]
            foreach figure $names { lappend row [cell $figures $figure $reason] }
            lappend rows $row
        }
        set header $parameters
        foreach figure $names { lappend header [literal $figure] }
        append body [table $corner $header $rows]
    }
} else {
    error "usage: figure_table.tcl crossings|mismatch|scan|sweep COMMAND OUT ..."
}

puts ".. Generated by $command. Do not edit.\n"
puts "$title\n[string repeat = [string length $title]]\n"
puts $intro\n
puts -nonewline $body
if {[llength $notes]} {
    puts "Reasons for the missing values:\n"
    set index 0
    foreach note $notes { puts "[incr index]. [literal $note]" }
    puts ""
}
exit [expr {[llength $notes] > 0}]

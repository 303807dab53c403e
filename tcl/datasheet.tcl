# Datasheet of the receiver channel from a finished sign-off build and the model's records
package require Tcl 8.6
package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]

set usage "usage: tclsh tcl/datasheet.tcl -run LABEL \[-signoff DIR\] \[-model DIR\] \[-layout DIR\]\
    \[-yield FILE\] \[-python EXE\] \[-out FILE\] \[-work DIR\]"
set target "make datasheet"

# CLK, which the calibration schedule counts in
set clock_mhz 20

# Plots stay small enough to commit.
set plot_size "800,450"
set plot_bytes_max 61440

# The model's eye records run this pattern, which their files do not repeat.
set eye_pattern "PRBS-7 at 125 Mb/s"

set corner_colours {tt "#1f5fa8" slow_cold "#2a9d3a" fast_hot "#c8341c"}

# Files

proc slurp {path} {
    if {![file isfile $path]} { error "missing input $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc number {what value} {
    if {![string is double -strict $value]} { error "$what is not a number: '$value'" }
    return $value
}

proc json_file {path} {
    if {[catch {json::json2dict [slurp $path]} result]} { error "cannot read $path: $result" }
    return $result
}

proc dict_need {what dictionary args} {
    if {![dict exists $dictionary {*}$args]} { error "$what has no [join $args .]" }
    return [dict get $dictionary {*}$args]
}

# TOML
# Only what signoff's configurations use: tables, arrays of tables and one-line values.

proc toml_value {text what} {
    set position 0
    set value [toml_next $text position $what]
    if {[string trim [string range $text $position end]] ne ""} {
        error "$what: cannot parse '$text'"
    }
    return $value
}

proc toml_skip {text positionName} {
    upvar $positionName position
    while {[string is space -strict [string index $text $position]]} { incr position }
}

proc toml_next {text positionName what} {
    upvar $positionName position
    toml_skip $text position
    set rest [string range $text $position end]
    switch -- [string index $rest 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} { error "$what: unclosed string in '$text'" }
            incr position [string length $match]
            return [subst -nocommands -novariables $body]
        }
        "\[" {
            incr position
            set items {}
            while 1 {
                toml_skip $text position
                if {[string index $text $position] eq "\]"} { incr position; return $items }
                lappend items [toml_next $text position $what]
                toml_skip $text position
                set separator [string index $text $position]
                incr position
                if {$separator eq "\]"} { return $items }
                if {$separator ne ","} { error "$what: cannot parse the array in '$text'" }
            }
        }
        "\{" {
            incr position
            set table [dict create]
            while 1 {
                toml_skip $text position
                if {[string index $text $position] eq "\}"} { incr position; return $table }
                if {![regexp {^([\w-]+)\s*=} [string range $text $position end] match key]} {
                    error "$what: cannot parse the inline table in '$text'"
                }
                incr position [string length $match]
                dict set table $key [toml_next $text position $what]
                toml_skip $text position
                set separator [string index $text $position]
                incr position
                if {$separator eq "\}"} { return $table }
                if {$separator ne ","} { error "$what: cannot parse the inline table in '$text'" }
            }
        }
        default {
            if {[regexp {^(true|false)\M} $rest match]} {
                incr position [string length $match]
                return [expr {$match eq "true"}]
            }
            if {[regexp {^[-+]?[0-9][0-9_.eE+-]*} $rest match] && [string is double -strict [string map {_ ""} $match]]} {
                incr position [string length $match]
                return [string map {_ ""} $match]
            }
            error "$what: cannot parse '$text'"
        }
    }
}

proc strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set character [string index $line $index]
        if {$quoted && $character eq "\\"} { incr index; continue }
        if {$character eq "\""} { set quoted [expr {!$quoted}] }
        if {!$quoted && $character eq "#"} { return [string range $line 0 $index-1] }
    }
    return $line
}

# A configuration as a list of {TABLE KEYS}, the top level first; include is followed
proc read_toml {path} {
    global root
    set tables [list [list "" [dict create]]]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} { continue }
        set what "[file tail $path] line $number"
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([\w.]+)\s*\]$} $line -> name]} {
            lappend tables [list $name [dict create]]
        } elseif {[regexp {^([\w-]+)\s*=\s*(.+)$} $line -> key value]} {
            set last [lindex $tables end]
            lset tables end [list [lindex $last 0] [dict replace [lindex $last 1] $key [toml_value $value $what]]]
        } else {
            error "$what: cannot parse '$line'"
        }
    }
    set top [lindex $tables 0 1]
    set result {}
    if {[dict exists $top include]} {
        foreach item [dict get $top include] {
            lappend result {*}[read_toml [file join $root $item]]
        }
    }
    foreach table $tables { lappend result [linsert $table end [file join signoff [file tail $path]]] }
    return $result
}

# Entries {KEYS FILE} of one array of tables
proc toml_entries {tables name} {
    set entries {}
    foreach table $tables {
        lassign $table table_name keys file
        if {$table_name eq $name} { lappend entries [list $keys $file] }
    }
    return $entries
}

# Sign-off records

proc split_csv {line} {
    if {[string first "\"" $line] >= 0} { error "quoted field in values.csv: '$line'" }
    return [split $line ,]
}

# where is CORNER, then NAME=VALUE pairs, then "sample N"
proc parse_where {where corners} {
    set tokens [split $where " "]
    set corner [lindex $tokens 0]
    if {$corner ni $corners} { error "unknown corner in '$where'" }
    set parameters [dict create]
    set sample 0
    set rest [lrange $tokens 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest token]
        if {$token eq "sample"} {
            set rest [lassign $rest sample]
            if {![string is integer -strict $sample]} { error "cannot parse '$where'" }
        } elseif {[regexp {^(\w+)=(\S+)$} $token -> name value] && [string is double -strict $value]} {
            dict set parameters $name $value
        } else {
            error "cannot parse '$where'"
        }
    }
    return [list $corner $parameters $sample]
}

proc read_values {path corners} {
    set lines [split [string trim [slurp $path]] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split_csv [string trim $line]]
        if {[llength $fields] != 5} { error "$path line $number has [llength $fields] fields, expected 5" }
        lassign $fields row where value unit netlist
        if {[catch {parse_where $where $corners} place]} { error "$path line $number: $place" }
        number "$path line $number" $value
        lappend values [dict create row $row where $where value $value unit $unit \
            corner [lindex $place 0] parameters [lindex $place 1] sample [lindex $place 2]]
    }
    return $values
}

# A run folder of a bench, named after its where
proc run_folder {signoff bench where} {
    set folder [file join $signoff receiver spec $bench [string map {" " _ = _} $where]]
    if {![file isdirectory $folder]} { error "missing run folder $folder" }
    return $folder
}

# command.log holds only NAME = VALUE lines
proc read_log {folder} {
    set path [file join $folder command.log]
    set figures [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number: cannot parse '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc log_figure {folder figures name} {
    if {![dict exists $figures $name]} { error "[file join $folder command.log] prints no $name" }
    return [dict get $figures $name]
}

# Cells of a run folder as {EXTRACTED SCHEMATIC}, from its cells.spice
proc run_cells {folder} {
    set extracted {}
    set schematic {}
    set previous ""
    set marked ""
    foreach line [split [slurp [file join $folder cells.spice]] \n] {
        if {[regexp {^\* (\w+), extracted by } $line -> name]} {
            set marked $name
        } elseif {[regexp {^\.subckt (\S+)} $line -> name]} {
            if {$marked eq $name} {
                lappend extracted $name
            } elseif {$previous eq "* $name"} {
                lappend schematic $name
            }
            set marked ""
        }
        set previous $line
    }
    return [list $extracted $schematic]
}

proc and_list {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc netlist_text {extracted schematic} {
    if {[llength $extracted] && [llength $schematic]} { return "[and_list $extracted] extracted, the rest schematic" }
    if {[llength $extracted]} { return "[and_list $extracted] extracted" }
    if {[llength $schematic]} { return "schematic" }
    return "RTL in Icarus"
}

# table.md rows by their text: {LIMIT STATUS}
proc read_table_md {path} {
    set rows [dict create]
    foreach line [split [slurp $path] \n] {
        if {![string match |* $line] || [string match {|---*} $line] || [string match {| Row |*} $line]} { continue }
        set cells {}
        foreach cell [lrange [split [string map {\\| \x01} $line] |] 1 end-1] {
            lappend cells [string trim [string map {\x01 |} $cell]]
        }
        if {[llength $cells] != 8} { error "$path: cannot parse '$line'" }
        dict set rows [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
    }
    return $rows
}

# The list-tables of a reStructuredText file, each as its rows of cells
proc rst_list_tables {text} {
    set tables {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match ".. list-table::*" $line]} {
            if {$inside} { lappend tables $rows }
            set inside 1
            set rows {}
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend rows [list [string trim $cell]]
        } elseif {[regexp {^     - (.*)$} $line -> cell] && [llength $rows]} {
            lset rows end [linsert [lindex $rows end] end [string trim $cell]]
        } elseif {[regexp {^       +(\S.*)$} $line -> more] && [llength $rows]} {
            lset rows end end "[lindex $rows end end] [string trim $more]"
        } elseif {[regexp {^\S} $line]} {
            lappend tables $rows
            set inside 0
        }
    }
    if {$inside} { lappend tables $rows }
    return $tables
}

# Model records

proc read_columns_file {path names} {
    set header_found 0
    set rows {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} { continue }
        if {[string match #* [lindex $tokens 0]]} {
            if {[string trimleft [join $tokens] "# "] eq [join $names]} { set header_found 1 }
            continue
        }
        if {!$header_found} { error "$path has no header line '# [join $names]' before its data" }
        if {[llength $tokens] != [llength $names]} {
            error "$path line $number has [llength $tokens] columns, expected [llength $names]"
        }
        foreach token $tokens { number "$path line $number" $token }
        lappend rows $tokens
    }
    if {!$header_found} { error "$path has no header line '# [join $names]'" }
    if {![llength $rows]} { error "$path holds no data" }
    return $rows
}

# Traces separated by blank lines, as gnuplot reads them
proc read_eye {path} {
    set traces 0
    set in_trace 0
    set header_found 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {![llength $tokens]} { set in_trace 0; continue }
        if {[string match #* [lindex $tokens 0]]} {
            if {[string trimleft [join $tokens] "# "] eq "time_ui out_mv"} { set header_found 1 }
            continue
        }
        if {!$header_found} { error "$path has no header line '# time_ui out_mv' before its data" }
        if {[llength $tokens] != 2} { error "$path line $number has [llength $tokens] columns, expected 2" }
        lassign $tokens time value
        number "$path line $number" $time
        number "$path line $number" $value
        if {$time < -1e-9 || $time > 2 + 1e-9} { error "$path line $number: time $time UI is outside 0 to 2" }
        if {!$in_trace} { incr traces; set in_trace 1 }
    }
    if {!$traces} { error "$path holds no trace" }
    return $traces
}

proc read_summary {path names} {
    set figures [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} { continue }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number: cannot parse '$line'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "$path has no $name" }
    }
    return $figures
}

# Decision yield record (make decision-yield), checked against its own histograms
set yield_header {Corner Diode {Sigma (uV)} {Sigma from} {Flattest code} {Code without noise}
    {Calibrated codes (count at code)} {Off by one (%)} {More than one code off (%)}}

proc read_yield {path corners} {
    global yield_header
    set text [slurp $path]
    if {![regexp {^\.\. Generated by make decision-yield \(tcl/decision_yield\.tcl\) ([^\n]+)\. Do not edit\.\n} $text -> label]} {
        error "$path does not begin with the line that make decision-yield writes"
    }
    set found {}
    foreach table [rst_list_tables $text] {
        if {[lindex $table 0] eq [list {*}$yield_header]} { lappend found [lrange $table 1 end] }
    }
    if {[llength $found] != 1} { error "$path has [llength $found] tables of calibrated codes, expected 1" }

    set cases [dict create]
    set calibrations ""
    foreach row [lindex $found 0] {
        if {[llength $row] != [llength $yield_header]} { error "$path: a row has [llength $row] cells, expected [llength $yield_header]" }
        set row [lmap cell $row { regsub -all {\\(.)} $cell {\1} }]
        lassign $row corner diode sigma source best noiseless histogram off_by_one beyond_one
        set what "$path, $corner with the $diode diode"
        if {$corner ni $corners} { error "$path has the unknown corner $corner" }
        if {$diode ni {"2.0 pF" "0.52 pF"}} { error "$what: the diode is not 2.0 or 0.52 pF" }
        if {[dict exists $cases [list $corner $diode]]} { error "$what: the case comes twice" }
        number "$what: sigma" $sigma
        set codes {}
        foreach pair [split $histogram ,] {
            if {![regexp {^\s*(\d+) at (\d+)\s*$} $pair -> count code]} { error "$what: cannot parse the histogram '$histogram'" }
            lappend codes {*}[lrepeat $count $code]
        }
        if {[catch {measure::code_shares $codes $best} shares]} { error "$what: $shares" }
        foreach {name value} [list off_by_one $off_by_one beyond_one $beyond_one] {
            if {$value ne [format %.1f [expr {[dict get $shares $name] * 100.0}]]} {
                error "$what: the share $value % does not follow from the histogram"
            }
        }
        if {$calibrations eq ""} { set calibrations [dict get $shares calibrations] }
        if {[dict get $shares calibrations] != $calibrations} { error "$what: the case has [dict get $shares calibrations] calibrations, the first $calibrations" }
        dict set cases [list $corner $diode] [dict merge $shares [dict create sigma $sigma best $best noiseless $noiseless]]
    }
    foreach corner $corners {
        foreach diode {"2.0 pF" "0.52 pF"} {
            if {![dict exists $cases [list $corner $diode]]} { error "$path has no case at $corner with the $diode diode" }
        }
    }
    return [dict create label $label calibrations $calibrations cases $cases]
}

# reStructuredText

proc escape {text} {
    return [string map {\\ \\\\ * \\* ` \\` | \\| _ \\_} $text]
}

proc literal {text} {
    return "``$text``"
}

proc heading {title {underline -}} {
    return "$title\n[string repeat $underline [string length $title]]\n\n"
}

proc paragraph {args} {
    return "[join $args { }]\n\n"
}

proc list_table {caption header rows {widths ""}} {
    set text ".. list-table:: $caption\n   :header-rows: 1\n"
    if {$widths ne ""} { append text "   :widths: $widths\n" }
    append text "\n"
    foreach row [linsert $rows 0 $header] {
        if {[llength $row] != [llength $header]} { error "table '$caption' has a row of [llength $row] cells" }
        set first 1
        foreach cell $row {
            if {[string trim $cell] eq ""} { error "table '$caption' has a blank cell" }
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc figure {path alt caption} {
    return ".. figure:: $path\n   :alt: $alt\n   :width: 100%\n\n   $caption\n\n"
}

proc notes_text {notes} {
    if {![llength $notes]} { return "" }
    set text ""
    set index 0
    foreach note $notes { append text "\[[incr index]\] $note\n\n" }
    return $text
}

proc note_index {notesName text} {
    upvar $notesName notes
    set index [lsearch -exact $notes $text]
    if {$index < 0} {
        lappend notes $text
        set index [expr {[llength $notes] - 1}]
    }
    return "\[[expr {$index + 1}]\]"
}

proc figure_value {value} {
    return [format %.4g $value]
}

proc diode_name {cpd} {
    set picofarad [expr {$cpd * 1e12}]
    if {abs($picofarad - round($picofarad)) < 1e-9} { return "[format %.1f $picofarad] pF" }
    return "[format %g $picofarad] pF"
}

# gnuplot

proc gp_string {text} {
    return "\"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\""
}

# A tEXt chunk right after IHDR, so that the picture says where it comes from
proc png_comment {png text} {
    set handle [open $png rb]
    set data [read $handle]
    close $handle
    if {[string range $data 12 15] ne "IHDR"} { error "$png is not a PNG that gnuplot wrote" }
    set body "tEXtComment\0[encoding convertto iso8859-1 $text]"
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set handle [open $png wb]
    puts -nonewline $handle [string range $data 0 32]$chunk[string range $data 33 end]
    close $handle
}

proc plot {png source script {terminal pngcairo}} {
    global plot_size plot_bytes_max target
    set head "set terminal $terminal noenhanced size $plot_size font ',10'\nset output [gp_string $png]\n"
    if {[catch {exec gnuplot << "$head$script" 2>@1} message]} { error "gnuplot failed on $png: $message" }
    if {![file isfile $png]} { error "gnuplot wrote no $png" }
    png_comment $png "Generated by tcl/datasheet.tcl with $target, from $source"
    if {[file size $png] > $plot_bytes_max} {
        error "$png is [expr {[file size $png] / 1024}] kB, more than [expr {$plot_bytes_max / 1024}] kB"
    }
}

# Inline data for gnuplot, one row a line
proc datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows { append text [join $row " "] \n }
    return "${text}EOD\n"
}

# Inputs

proc read_inputs {} {
    global sheet root

    # Configuration of the receiver
    set tables [read_toml [file join $root signoff receiver.toml]]
    set sheet(corners) {}
    set sheet(corner_keys) [dict create]
    foreach entry [toml_entries $tables corner] {
        set keys [lindex $entry 0]
        set name [dict_need "a corner" $keys name]
        lappend sheet(corners) $name
        dict set sheet(corner_keys) $name $keys
    }
    if {![llength $sheet(corners)]} { error "signoff/receiver.toml defines no corner" }
    set sheet(specs) {}
    foreach entry [toml_entries $tables spec] {
        lassign $entry keys file
        set name [dict_need "a row of $file" $keys name]
        dict_need "row $name" $keys figure
        dict_need "row $name" $keys about
        dict set keys file $file
        lappend sheet(specs) $keys
    }

    # Sign-off records
    set spec_folder [file join $sheet(signoff) receiver spec]
    set sheet(values) [read_values [file join $spec_folder values.csv] $sheet(corners)]
    set sheet(table_md) [read_table_md [file join $spec_folder table.md]]
    set sheet(report) [json_file [file join $sheet(signoff) receiver report.json]]
    set sheet(verdict) [dict_need "receiver/report.json" $sheet(report) verdict]
    set sheet(items) [dict create]
    foreach item [dict_need "receiver/report.json" $sheet(report) checks spec items] {
        dict set sheet(items) [dict get $item name] $item
    }

    # What the receiver runs simulated
    set sheet(drawn) {}
    set sheet(schematic) {}
    foreach folder [glob -nocomplain -type d -directory [file join $spec_folder receiver] *] {
        lassign [run_cells $folder] extracted schematic
        foreach name $extracted { if {$name ni $sheet(drawn)} { lappend sheet(drawn) $name } }
        foreach name $schematic { if {$name ni $sheet(schematic)} { lappend sheet(schematic) $name } }
    }
    if {![llength $sheet(drawn)] && ![llength $sheet(schematic)]} {
        error "no receiver run with a cells.spice under [file join $spec_folder receiver]"
    }
    set sheet(source) [netlist_text $sheet(drawn) $sheet(schematic)]

    # Model records
    set label [string trim [slurp [file join $sheet(model) label.txt]]]
    if {$label eq "" || [llength [split $label \n]] != 1} {
        error "[file join $sheet(model) label.txt] must hold exactly one line naming the model's run"
    }
    set sheet(model_label) $label
    set sheet(from_run) "from the sign-off run ([escape $sheet(run)])"
    set sheet(from_model) "from the model ([escape $label])"
    set names {cpd_pf temp_c code best_code flatness_db}
    set sheet(scan) [read_columns_file [file join $sheet(model) diode_scan.txt] $names]
    set sheet(temperature) [read_columns_file [file join $sheet(model) temperature.txt] $names]
    set sheet(eyes) [dict create]
    foreach {diode stem} {2.0 2p0 0.52 0p52} {
        set path [file join $sheet(model) eye_$stem.txt]
        set traces [read_eye $path]
        set summary [read_summary [file join $sheet(model) eye_$stem.summary] {eye_height_mv eye_width_ui}]
        dict set sheet(eyes) $diode [list $path $traces $summary]
    }

    # Decision yield record
    set sheet(yield) [read_yield $sheet(yield_file) $sheet(corners)]
}

proc spec_row {name} {
    global sheet
    foreach spec $sheet(specs) {
        if {[dict get $spec name] eq $name} { return $spec }
    }
    error "signoff/receiver.toml and its limits have no row $name"
}

proc row_values {name {corner ""}} {
    global sheet
    set found {}
    foreach value $sheet(values) {
        if {[dict get $value row] ne $name} { continue }
        if {$corner ne "" && [dict get $value corner] ne $corner} { continue }
        lappend found $value
    }
    return $found
}

# The one value of a row at a corner
proc corner_value {name corner} {
    set found [row_values $name $corner]
    if {[llength $found] != 1} { error "values.csv has [llength $found] values of $name at $corner, expected 1" }
    return [lindex $found 0]
}

proc bench_of {spec} {
    return [lindex [split [dict get $spec figure] .] 0]
}

# Sections

proc description {} {
    global sheet root
    set text [paragraph \
        "The atazero-receiver is the receiver channel of a 650 nm plastic-optical-fibre link, a hard analog block on IHP SG13G2." \
        "The current of a PIN photodiode goes into IN, and OUT drives the on-chip ADC and slicer (2 pF)" \
        "at about 80 dBOhm over 80 MHz." \
        "The input stage (lna) integrates the photocurrent on the diode's capacitance through R\\_in," \
        "and the equalizer (eq) puts a zero, 1/(R\\_eq C\\_eq), on that pole." \
        "Because the pole moves with process and with the diode fitted, C\\_eq is a bank of 32 geometric codes (ceq\\_bank)," \
        "and the sequencer (cal\\_seq) finds the code by itself after reset." \
        "With the input dark it switches a current step into IN, compares the tail of OUT after the rising and the falling edge," \
        "and runs a 5-bit successive approximation on the sign of that tail." \
        "A slow level servo holds the equalizer's output N2 at VDDA - 0.6 VREF, 0.36 V below the supply, where the equalizer, its bleed and the class-AB buffer all keep their saturation."]
    append text [paragraph \
        "The channel is characterised with a 0.52 pF and a 2.0 pF diode." \
        "It is DC-coupled. A DC restore loop (dc\\_restore) compares IN with V\\_B, the input stage's replica node," \
        "and takes the average light off IN with an NMOS sink from the dark to 50 uA, leaving about 1 to 2.2 uA at IN." \
        "Calibration is specified in the dark and under constant light up to 2 uA." \
        "With CAL\\_EN low the code follows CODE\\_IN instead."]
    append text [paragraph \
        "Every circuit figure of this datasheet comes from one sign-off run ([escape $sheet(run)])." \
        "In its receiver runs [escape [and_list $sheet(drawn)]] are simulated from their extracted layouts" \
        "and the other cells from their schematics, as the cells.spice of every run folder shows," \
        "although signoff's netlist column says \"schematic\" for every transistor row." \
        "The figures marked as model figures come from the channel's real-number SystemVerilog model" \
        "([escape $sheet(model_label)]), not from transistors." \
        "The ports, the limits, the calibration schedule and the planted faults are read from the source tree" \
        "that makes the datasheet, and the limits and faults are checked against the run."]

    set readme [slurp [file join $root README.md]]
    if {![regexp {```\n(.*?)\n```} $readme -> diagram] || ![string match {*\[lna\]*\[cal_seq\]*} $diagram]} {
        error "README.md's first code block is not the block diagram"
    }
    append text [heading "Block diagram"]
    append text "::\n\n"
    foreach line [split $diagram \n] { append text [string trimright "    $line"] \n }
    return "$text\n"
}

proc ports {} {
    global sheet root clock_mhz
    set channel_text [regsub -all {\n\+} [slurp [file join $root spice rx_channel.spice]] " "]
    if {![regexp {(?n)^\.subckt rx_channel (.*)$} $channel_text -> port_text]} {
        error "spice/rx_channel.spice has no .subckt rx_channel"
    }
    set channel_ports {}
    foreach token [regexp -all -inline {\S+} $port_text] {
        if {![string match *=* $token]} { lappend channel_ports $token }
    }

    set sequencer_text [slurp [file join $root rtl cal_seq.sv]]
    if {![regexp {module cal_seq\s*\(([^;]*)\)\s*;} $sequencer_text -> header]} {
        error "rtl/cal_seq.sv has no module cal_seq header"
    }
    set sequencer_ports {}
    foreach declaration [split [regsub -all {//[^\n]*} $header ""] ,] {
        if {![regexp {^\s*(input|output)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*$} \
                $declaration -> direction high low name]} {
            error "rtl/cal_seq.sv: cannot parse the port '[string trim $declaration]'"
        }
        lappend sequencer_ports [list $name $direction $high $low]
    }

    # rx_channel spells one of the sequencer's outputs differently.
    set renames {join_caps JOIN}
    set external {
        IN {analog in} {photodiode anode, with the cathode at VDDA}
        OUT {analog out} {to the ADC and slicer (2 pF), at about VDDA - 0.36 V}
        VREF {analog in} {0.6 V reference, sets the calibration step current and, as 0.6 VREF, the drop from VDDA to N2 and OUT}
        RST_N in {low holds reset and lets the bias filters, the level servo and the DC restore loop settle fast, and its release starts calibration. In the dark, calibration after a supply ramp with RST_N released 2 us later fails at tt with either diode and at slow_cold with the 0.52 pF diode (signoff/pending), and no release time that works in the dark is known. Under 50 uA of average light keep it low for 8 us after VDDA is in range (doc/light_powerup.rst, run at slow_cold)}
        CLK in {CLOCK MHz, 50 % duty}
        CAL_EN in {1 calibrates after reset, 0 takes the code from CODE_IN}
        CODE_IN in {code in pin mode}
        CODE out {code in use}
        CAL_DONE out {high once the code is final}
    }
    set internal {
        CAL_ON {powers the step source, the preamplifier and the latch, and holds the level servo}
        AZ {auto-zeroes the preamplifier}
        STEP {switches the step current into IN}
        ER {early hold after the rising step}
        LR {late hold after the rising step}
        EF {early hold after the falling step}
        LF {late hold after the falling step}
        SELA {selects capacitor set A}
        SELB {selects capacitor set B}
        JOIN {shares charge between the holds before the decision}
        LATCH {strobes the StrongARM latch}
        T {thermometer code of the C_eq bank}
        COMP {the latch's decision}
    }
    set descriptions [dict create]
    foreach {name direction function} $external {
        dict set descriptions $name [list $direction [string map [list CLOCK $clock_mhz] $function]]
    }

    set sequencer_rows {}
    set internal_rows {}
    set seen {}
    foreach port $sequencer_ports {
        lassign $port name direction high low
        set pin [expr {[dict exists $renames $name] ? [dict get $renames $name] : [string toupper $name]}]
        set bus [expr {$high ne "" ? "\[$high:$low\]" : ""}]
        if {$name eq "therm"} {
            for {set k $low} {$k <= $high} {incr k} {
                if {"T$k" ni $channel_ports} { error "cal_seq drives T$k, which rx_channel lacks" }
                lappend seen T$k
            }
            lappend internal_rows [list "T$low to T$high" "cal\\_seq ([literal therm$bus])" [escape [dict get $internal T]]]
        } elseif {$pin in $channel_ports && $pin ne "RST_N"} {
            if {![dict exists $internal $pin]} { error "no description of the net $pin between cal_seq and rx_channel" }
            set from [expr {$direction eq "output" ? "cal\\_seq" : "rx\\_channel"}]
            lappend internal_rows [list [escape $pin] "$from ([literal $name])" [escape [dict get $internal $pin]]]
            lappend seen $pin
        } else {
            if {![dict exists $descriptions $pin]} { error "no description of the port $pin of cal_seq" }
            set function [lindex [dict get $descriptions $pin] 1]
            set cell [expr {$pin in $channel_ports ? "cal_seq, rx_channel" : "cal_seq"}]
            lappend sequencer_rows [list [escape $pin$bus] [expr {$direction eq "input" ? "in" : "out"}] \
                [escape $cell] [escape $function]]
            lappend seen $pin
        }
    }

    # The ports of rx_channel first, in its order
    set port_rows {}
    set supplies {}
    foreach pin $channel_ports {
        if {$pin in $seen} { continue }
        if {$pin in {VDDA VSSA}} { lappend supplies $pin; continue }
        if {![dict exists $descriptions $pin]} { error "no description of the port $pin of rx_channel" }
        lassign [dict get $descriptions $pin] direction function
        lappend port_rows [list [escape $pin] $direction rx\\_channel [escape $function]]
    }
    if {$supplies ne {VDDA VSSA}} { error "rx_channel has no VDDA and VSSA" }
    lappend port_rows {*}$sequencer_rows
    foreach {pin cell function} {VDDA rx_channel "analog supply" VSSA rx_channel "analog ground"
            VDDD cal_seq "logic supply" VSSD cal_seq "logic ground"} {
        lappend port_rows [list $pin supply [escape $cell] $function]
    }

    set corner_rows {}
    set nominal ""
    foreach corner $sheet(corners) {
        set keys [dict get $sheet(corner_keys) $corner]
        set vdda [dict_need "corner $corner" $keys vdd]
        set vddd [dict_need "corner $corner" $keys params vddd]
        set passives [expr {[dict exists $keys res] ? [dict get $keys res] : "typical"}]
        lappend corner_rows [list [escape $corner] [dict_need "corner $corner" $keys process] $passives \
            "$vdda V" "$vddd V" "[dict_need "corner $corner" $keys temp] C"]
        if {$nominal eq ""} { set nominal $vdda }
    }

    set text [paragraph \
        "The block is the analog level rx\\_channel (spice/rx\\_channel.spice) with the sequencer cal\\_seq (rtl/cal\\_seq.sv)," \
        "and the tables below are read from those two files." \
        "The sequencer drives rx\\_channel's controls, and rx\\_channel returns the latch's decision."]
    append text [list_table "Ports of the block" {Port Direction Cell Function} $port_rows "12 10 16 62"]
    append text [list_table "Nets between cal\\_seq and rx\\_channel" {Net {Driven by} Function} $internal_rows "14 30 56"]
    append text [paragraph \
        "VDDA and VDDD are $nominal V, and VSSA and VSSD are ground." \
        "The channel is characterised at the corners of signoff/receiver.limits.toml, where both supplies move together."]
    append text [list_table "Corners" {Corner Devices Passives VDDA VDDD Temperature} $corner_rows]
    return $text
}

# One table of rows, each row one line a condition
proc results_table {title own} {
    global sheet
    set rows {}
    set notes {}
    foreach spec $sheet(specs) {
        if {[string match *limits.toml [dict get $spec file]] == $own} { continue }
        set name [dict get $spec name]
        set about [dict get $spec about]
        set bench [bench_of $spec]
        set samples [expr {[dict exists $spec samples] ? [dict get $spec samples] : 0}]
        set row_corners $sheet(corners)
        set reason [expr {[dict exists $spec reason] ? [dict get $spec reason] : "the row names no other corner"}]
        if {[dict exists $spec corners]} {
            set row_corners [dict get $spec corners]
        } elseif {$samples} {
            # signoff runs mismatch samples at the typical corner unless the row names its corners.
            set row_corners {}
            dict for {corner keys} $sheet(corner_keys) {
                if {[dict get $keys process] eq "tt"} { lappend row_corners $corner }
            }
            set reason "signoff runs mismatch samples at the typical corner"
        }
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]

        # The limit in table.md's words, which must agree with the run
        set limit {}
        if {[dict exists $spec min]} { lappend limit "at least [dict get $spec min]" }
        if {[dict exists $spec max]} { lappend limit "at most [dict get $spec max]" }
        set limit [expr {[llength $limit] ? [join $limit {, }] : "no limit"}]
        if {![dict exists $sheet(table_md) $about]} { error "table.md of the run has no row '$about' ($name)" }
        lassign [dict get $sheet(table_md) $about] run_limit status
        if {$run_limit ne $limit} { error "row $name: the run's limit is '$run_limit', signoff/ has '$limit'" }
        set status [string map {" on the schematic" ""} $status]
        set item {}
        if {[dict exists $sheet(items) $name]} { set item [dict get $sheet(items) $name] }
        set pending ""
        if {[llength $item]} {
            set passed [expr {[dict get $item status] eq "pass"}]
            if {$passed != [string match met* $status]} {
                error "row $name: report.json says [dict get $item status], table.md says '$status'"
            }
            if {[dict exists $item pending]} {
                set pending [note_index notes "Listed in signoff/pending as \"[escape [dict get $item pending]]\"."]
                append status " " $pending
            }
        } elseif {!$stretch} {
            error "receiver/report.json has no item for row $name"
        }
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set limit_text [expr {$unit ne "" && $limit ne "no limit" ? "$limit $unit" : $limit}]

        # Every combination of the row's parameters
        set conditions [list [dict create]]
        if {[dict exists $spec at]} {
            dict for {parameter choices} [dict get $spec at] {
                set expanded {}
                foreach condition $conditions {
                    foreach choice [lsort -real -decreasing $choices] {
                        lappend expanded [dict replace $condition $parameter $choice]
                    }
                }
                set conditions $expanded
            }
        }

        set values [row_values $name]
        foreach value $values {
            if {[dict get $value unit] ne $unit} {
                error "values.csv gives row $name in '[dict get $value unit]', the row's unit is '$unit'"
            }
        }
        set extracted {}
        set schematic {}
        foreach value $values {
            lassign [run_cells [run_folder $sheet(signoff) $bench [dict get $value where]]] more_extracted more_schematic
            foreach cell $more_extracted { if {$cell ni $extracted} { lappend extracted $cell } }
            foreach cell $more_schematic { if {$cell ni $schematic} { lappend schematic $cell } }
        }
        set netlist [expr {[llength $values] ? [netlist_text $extracted $schematic] : "no run"}]

        set first 1
        foreach condition $conditions {
            set words {}
            set ordered [dict merge [dict filter $condition key cpd] $condition]
            dict for {parameter choice} $ordered {
                switch -- $parameter {
                    cpd { lappend words "[diode_name $choice] diode" }
                    temp { lappend words "$choice C" }
                    default { lappend words "$parameter = $choice" }
                }
            }
            if {$samples} { lappend words "worst of $samples mismatch samples" }
            set condition_text [expr {[llength $words] ? [join $words {, }] : "not swept"}]

            set cells {}
            foreach corner $sheet(corners) {
                if {$corner ni $row_corners} {
                    lappend cells "not run [note_index notes "Run at [escape [and_list $row_corners]] only, because [escape $reason]."]"
                    continue
                }
                set found {}
                foreach value $values {
                    if {[dict get $value corner] ne $corner} { continue }
                    set parameters [dict get $value parameters]
                    if {[dict size $parameters] != [dict size $condition]} { continue }
                    set match 1
                    dict for {parameter choice} $condition {
                        if {![dict exists $parameters $parameter]
                                || abs([dict get $parameters $parameter] - $choice) > 1e-6 * abs($choice)} {
                            set match 0
                        }
                    }
                    if {$match} { lappend found [dict get $value value] }
                }
                set wanted [expr {$samples ? $samples : 1}]
                if {[llength $found] != $wanted} {
                    if {![llength $found] && $pending ne ""} {
                        lappend cells "no value $pending"
                        continue
                    }
                    error "values.csv has [llength $found] values of row $name at $corner $condition, expected $wanted"
                }
                set found [lsort -real $found]
                lappend cells [figure_value [expr {[dict exists $spec min] ? [lindex $found 0] : [lindex $found end]}]]
            }
            set label [expr {$first ? "[escape $about] ([literal $name])" : "[literal $name], as above"}]
            lappend rows [list $label [escape $condition_text] [escape $limit_text] {*}$cells \
                [escape $status] [escape $netlist]]
            set first 0
        }
    }
    set widths "28 12 11 [string repeat {9 } [llength $sheet(corners)]]10 12"
    set text [list_table "$title, $sheet(from_run)" \
        [concat Row Condition Limit [lmap corner $sheet(corners) { escape $corner }] Status Netlist] $rows $widths]
    return "$text[notes_text $notes]"
}

proc results {} {
    global sheet
    set text [paragraph \
        "The first table gives every row of the specification (signoff/receiver.limits.toml)," \
        "the second the project's own rows (signoff/receiver.toml), as values.csv of the run holds them." \
        "A row judged at both diodes takes one line for each, and a row with mismatch samples gives the worst sample." \
        "The Netlist column says what the row's runs simulated, read from their cells.spice," \
        "and the Status column is signoff's without its words \"on the schematic\"."]
    set verdict "Signoff's verdict on the receiver is SIGNOFF [escape $sheet(verdict)]"
    if {$sheet(verdict) eq "OPEN"} { append verdict ", because every row that fails is on the pending list" }
    append text [paragraph "$verdict."]
    append text [results_table "Rows of the specification" 0]
    append text [results_table "Rows of the project" 1]
    append text [open_items]
    return $text
}

# The entries of signoff/pending without a colon in their key: parts not built yet, or cases that
# the corners of the run do not show, such as crossings of the ranges, each with its reason as written
proc open_items {} {
    global root
    set path [file join $root signoff pending]
    set items {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "signoff/pending: a key without a reason: '$line'"
        }
        if {[string first : $key] >= 0} { continue }
        lappend items "- [literal $key]: [escape $reason]"
    }
    if {![llength $items]} {
        return [paragraph "signoff/pending lists no case outside the rows above."]
    }
    set text [paragraph \
        "signoff/pending also lists these items, which the rows above do not show," \
        "each with its reason as written there:"]
    append text [join $items \n\n] \n\n
    return $text
}

proc calibration {} {
    global sheet root clock_mhz
    set design [slurp [file join $root doc design.rst]]
    set schedule {}
    foreach table [rst_list_tables $design] {
        if {[lindex $table 0] ne {Phase Cycles Action}} { continue }
        if {[llength $schedule]} { error "doc/design.rst has two tables of the calibration phases" }
        set schedule [lrange $table 1 end]
    }
    if {![llength $schedule]} { error "doc/design.rst has no table of Phase, Cycles and Action" }

    set total 0
    set rows {}
    foreach phase $schedule {
        if {[llength $phase] != 3} { error "doc/design.rst: the phase '[lindex $phase 0]' has [llength $phase] cells, expected 3" }
        lassign $phase title cycles action
        if {[regexp {^(\d+)$} $cycles -> count]} {
            set repeat 1
        } elseif {[regexp {^(\d+) each$} $cycles -> count]} {
            if {[regexp {^Bits (\d+) to (\d+)$} $title -> high low]} {
                set repeat [expr {abs($high - $low) + 1}]
            } elseif {[regexp {^Bits \d+ and \d+$} $title]} {
                set repeat 2
            } else {
                error "doc/design.rst: cannot tell how often the phase '$title' runs"
            }
        } else {
            error "doc/design.rst: cannot parse the cycles '$cycles' of the phase '$title'"
        }
        incr total [expr {$count * $repeat}]
        lappend rows [list [escape $title] [escape $cycles] [escape $action]]
    }
    if {[regexp {That is (\d+) cycles} $design -> stated] && $stated != $total} {
        error "doc/design.rst states $stated cycles, but its table adds up to $total"
    }
    set clock $clock_mhz
    set duration [format %.3g [expr {double($total) / $clock}]]
    lappend rows [list Total $total "$duration us at $clock MHz"]

    set times [lsort -real [lmap value [row_values calibration_time] { dict get $value value }]]
    if {![llength $times]} { error "values.csv has no calibration_time" }
    set measured [figure_value [lindex $times 0]]
    if {[lindex $times end] != [lindex $times 0]} { append measured " to [figure_value [lindex $times end]]" }

    set text [paragraph \
        "After reset release with CAL\\_EN high, the sequencer powers the calibration blocks, auto-zeroes the preamplifier" \
        "and runs one step-and-compare trial for each of bits 4 to 2 and two trials, on separate capacitor sets," \
        "for each of bits 1 and 0. It then holds the result with CAL\\_DONE high until the next reset." \
        "The schedule below is read from doc/design.rst and takes $total cycles, $duration us at $clock MHz." \
        "The receiver runs of the sign-off run ([escape $sheet(run)]) measured $measured us from reset release" \
        "to CAL\\_DONE ([literal calibration_time]). That time is the run's, so it differs from the schedule" \
        "when the sequencer has changed since the run."]
    append text [list_table "Calibration schedule (doc/design.rst)" {Phase Cycles Action} $rows "20 12 68"]
    return $text
}

proc response {} {
    global sheet corner_colours
    set bench [bench_of [spec_row flatness]]
    set curves {}
    set rows {}
    foreach corner $sheet(corners) {
        set values [lsort -command {apply {{a b} {
            expr {[dict get $b parameters cpd] < [dict get $a parameters cpd] ? -1 : 1}
        }}} [row_values flatness $corner]]
        if {[llength $values] != 2} { error "values.csv has [llength $values] flatness values at $corner, expected 2" }
        foreach value $values {
            set folder [run_folder $sheet(signoff) $bench [dict get $value where]]
            set figures [read_log $folder]
            set code [log_figure $folder $figures code]
            if {![string is integer -strict $code] || $code < 0 || $code > 31} { error "$folder: code $code is not a code of the bank" }
            set data ""
            foreach pass {coarse fine} {
                set candidate [file join $folder ac_search_$pass$code.txt]
                if {[file isfile $candidate]} { set data $candidate; break }
            }
            if {$data eq ""} { error "$folder has no ac_search_coarse$code.txt or ac_search_fine$code.txt" }

            # The file must be the calibrated code's, so its 10 MHz point must be the printed one.
            lassign [measure::read_columns $data] freqs mags
            set zt [measure::gain_db_at $freqs $mags 10e6]
            set printed [log_figure $folder $figures zt_10meg_dbohm]
            if {abs($zt - $printed) > 0.05} {
                error "$data gives [format %.2f $zt] dBOhm at 10 MHz, but the run printed $printed"
            }
            set cpd [dict get $value parameters cpd]
            set diode [diode_name $cpd]
            lappend curves [list [file normalize $data] "$corner, $diode, code $code" [dict get $corner_colours $corner] \
                [expr {$cpd > 1e-12 ? 1 : 2}]]
            lappend rows [list [escape $corner] $diode $code [figure_value [log_figure $folder $figures best_code]] \
                [figure_value $printed] [figure_value [log_figure $folder $figures bw_mhz]] \
                [figure_value [log_figure $folder $figures flatness_db]]]
        }
    }

    set script "set logscale x\nset xrange \[1e5:1e9\]\nset format x '%.0s%c'\nset grid\nset key bottom left\n"
    append script "set xlabel 'Frequency (Hz)'\nset ylabel 'Transimpedance (dBOhm)'\n"
    append script "set title [gp_string "Transimpedance at the calibrated code, receiver bench ($sheet(source))\nSign-off run: $sheet(run)"]\n"
    set parts {}
    foreach curve $curves {
        lassign $curve data title colour dash
        lappend parts "[gp_string $data] using 1:(20*log10(\$2)) with lines lw 2 dt $dash lc rgb '$colour' title [gp_string $title]"
    }
    append script "plot [join $parts ", \\\n     "]\n"
    plot [file join $sheet(stage) response.png] "the sign-off run ($sheet(run))" $script

    set text [paragraph \
        "The response at the code that calibration chose, for both diodes at every corner, is plotted from the .ac file" \
        "that each receiver run wrote for that code during its code search." \
        "The transimpedance at 10 MHz read from the same file agrees with the figure that the run printed."]
    append text [figure datasheet/response.png "Transimpedance against frequency" \
        "Transimpedance at the calibrated code (solid 2.0 pF, dashed 0.52 pF), [escape $sheet(source)], $sheet(from_run)."]
    append text [list_table "Calibrated response, receiver bench, [escape $sheet(source)], $sheet(from_run)" \
        {Corner Diode Code {Flattest code} {Transimpedance at 10 MHz (dBOhm)} {-3 dB bandwidth (MHz)} {Flatness (dB)}} $rows]
    return $text
}

proc noise {} {
    global sheet corner_colours
    set spec [spec_row noise]
    lassign [split [dict get $spec figure] .] bench figure_name
    set parts {}
    set rows {}
    foreach corner $sheet(corners) {
        set value [corner_value noise $corner]
        set folder [run_folder $sheet(signoff) $bench [dict get $value where]]
        set figures [read_log $folder]
        set integrated [log_figure $folder $figures $figure_name]
        set code [log_figure $folder $figures best_code]

        # The bench writes the density in A/rtHz, and integrating it again must give the printed figure.
        set data [file join $folder innoise.txt]
        lassign [measure::read_columns $data] freqs density
        set check [expr {[measure::integrate_noise $freqs $density 1e6 80e6] * 1e9}]
        if {abs($check - $integrated) > 0.01 * $integrated} {
            error "$data integrates to [format %.2f $check] nA from 1 to 80 MHz, but the run printed $integrated nA"
        }
        set parameters [dict get $value parameters]
        set temp [expr {[dict exists $parameters temp] ? [dict get $parameters temp] : [dict get $sheet(corner_keys) $corner temp]}]
        set diode [diode_name [dict_need "the noise row at $corner" $parameters cpd]]
        lappend parts "[gp_string [file normalize $data]] using 1:(\$2*1e12) with lines lw 2\
            lc rgb '[dict get $corner_colours $corner]' title [gp_string "$corner, code $code: [format %.1f $integrated] nA"]"
        lappend rows [list [escape $corner] "$temp C" $code [figure_value $integrated]]
    }

    set script "set logscale xy\nset xrange \[1e5:1e9\]\nset format x '%.0s%c'\nset grid\nset key top center\n"
    append script "set object 1 rect from 1e6, graph 0 to 80e6, graph 1 fillcolor rgb '#ececec' fillstyle solid noborder behind\n"
    append script "set xlabel 'Frequency (Hz)'\nset ylabel 'Input-referred current (pA/rtHz)'\n"
    append script "set title [gp_string "Input-referred noise at $temp C, $diode diode, noise bench ($sheet(source))\nSign-off run: $sheet(run)"]\n"
    append script "plot [join $parts ", \\\n     "]\n"
    plot [file join $sheet(stage) noise.png] "the sign-off run ($sheet(run))" $script

    set limits "at most [dict get $spec max] nA"
    foreach other $sheet(specs) {
        if {[dict get $other figure] eq [dict get $spec figure] && [dict get $other name] ne "noise" && [dict exists $other max]} {
            append limits " and the stretch row's [dict get $other max] nA"
        }
    }
    set text [paragraph \
        "The noise runs hold the code at the flattest of the 32 codes and run .noise with the $diode diode and no photocurrent," \
        "at each corner's devices and supply but at $temp C." \
        "The row integrates the input-referred density from 1 to 80 MHz (the grey band) against $limits."]
    append text [figure datasheet/noise.png "Input-referred noise density" \
        "Input-referred current noise density, [escape $sheet(source)], $sheet(from_run)."]
    append text [list_table "Input-referred noise, 1 to 80 MHz, noise bench, [escape $sheet(source)], $sheet(from_run)" \
        {Corner Temperature Code {Noise (nA)}} $rows]
    return $text
}

proc distortion {} {
    global sheet
    set spec [spec_row thd]
    lassign [split [dict get $spec figure] .] bench figure_name
    set rows {}
    foreach corner $sheet(corners) {
        set value [corner_value thd $corner]
        set folder [run_folder $sheet(signoff) $bench [dict get $value where]]
        set figures [read_log $folder]
        set diode [diode_name [dict_need "the thd row at $corner" [dict get $value parameters] cpd]]
        lappend rows [list [escape $corner] [figure_value [log_figure $folder $figures best_code]] \
            [figure_value [log_figure $folder $figures $figure_name]] [figure_value [log_figure $folder $figures thd_n1_db]]]
    }
    set text [paragraph \
        "The THD runs drive 1 uA plus 1 uA peak of photocurrent at 10 MHz with the $diode diode at the flattest code," \
        "and they take the harmonics at OUT, which the row judges against at most [dict get $spec max] dB, and at N1."]
    append text [list_table "THD, thd bench, [escape $sheet(source)], $sheet(from_run)" \
        {Corner Code {THD at OUT (dB)} {THD at N1 (dB)}} $rows]
    return $text
}

proc check_codes {file row} {
    foreach {what value} [list code [lindex $row 2] "best code" [lindex $row 3]] {
        if {![string is integer -strict $value] || $value < 0 || $value > 31} {
            error "$file: $what $value is not a code of the bank"
        }
    }
}

proc model_codes {} {
    global sheet
    set model_note $sheet(from_model)

    # Diode scan at 27 C from 0.4 to 2.2 pF
    set previous ""
    foreach row $sheet(scan) {
        check_codes diode_scan.txt $row
        lassign $row cpd temp
        if {abs($temp - 27) > 1e-9} { error "diode_scan.txt has a row at $temp C, expected 27 C" }
        if {$previous ne "" && $cpd <= $previous} { error "diode_scan.txt: the capacitance does not increase at $cpd pF" }
        set previous $cpd
    }
    if {abs([lindex $sheet(scan) 0 0] - 0.4) > 1e-6 || abs([lindex $sheet(scan) end 0] - 2.2) > 1e-6} {
        error "diode_scan.txt runs from [lindex $sheet(scan) 0 0] to [lindex $sheet(scan) end 0] pF, expected 0.4 to 2.2 pF"
    }

    # Both diodes from -40 to 105 C
    set by_diode [dict create]
    foreach row $sheet(temperature) {
        check_codes temperature.txt $row
        set cpd [lindex $row 0]
        set diode [expr {abs($cpd - 0.52) < 1e-6 ? "0.52" : (abs($cpd - 2.0) < 1e-6 ? "2.0" : "")}]
        if {$diode eq ""} { error "temperature.txt has a row at $cpd pF, expected 0.52 or 2.0 pF" }
        dict lappend by_diode $diode $row
    }
    set sweeps [list "Diode scan at 27 C" $sheet(scan)]
    foreach diode {2.0 0.52} {
        if {![dict exists $by_diode $diode]} { error "temperature.txt has no row for the $diode pF diode" }
        set rows [lsort -real -index 1 [dict get $by_diode $diode]]
        if {abs([lindex $rows 0 1] + 40) > 1e-6 || abs([lindex $rows end 1] - 105) > 1e-6} {
            error "temperature.txt runs from [lindex $rows 0 1] to [lindex $rows end 1] C with the $diode pF diode, expected -40 to 105 C"
        }
        dict set by_diode $diode $rows
        lappend sweeps "$diode pF diode, -40 to 105 C" $rows
    }
    if {[lmap row [dict get $by_diode 2.0] { lindex $row 1 }] ne [lmap row [dict get $by_diode 0.52] { lindex $row 1 }]} {
        error "temperature.txt has different temperatures for the two diodes"
    }

    set summary_rows {}
    foreach {title rows} $sweeps {
        set codes [lsort -integer [lmap row $rows { lindex $row 2 }]]
        set bests [lsort -integer [lmap row $rows { lindex $row 3 }]]
        set distance 0
        set worst 0
        foreach row $rows {
            lassign $row - - code best flatness
            set distance [expr {max($distance, abs($code - $best))}]
            set worst [expr {max($worst, $flatness)}]
        }
        lappend summary_rows [list $title [llength $rows] "[lindex $codes 0] to [lindex $codes end]" \
            "[lindex $bests 0] to [lindex $bests end]" $distance [figure_value $worst]]
    }

    set script "set grid\nset key top left\nset yrange \[0:31\]\nset ytics 0,4,31\n"
    append script "set xlabel 'Diode capacitance (pF)'\nset ylabel 'Code'\n"
    append script "set title [gp_string "Code against diode capacitance at 27 C (model)\nModel: $sheet(model_label)"]\n"
    append script [datablock scan $sheet(scan)]
    append script "plot \$scan using 1:4 with lines lw 2 lc rgb '#888888' title 'flattest code', \\\n"
    append script "     \$scan using 1:3 with points pt 7 ps 1.2 lc rgb '#1f5fa8' title 'calibrated code'\n"
    plot [file join $sheet(stage) code_diode.png] "the model ($sheet(model_label))" $script

    set script "set grid\nset key center right\nset yrange \[0:31\]\nset ytics 0,4,31\nset xrange \[-45:110\]\n"
    append script "set xlabel 'Temperature (C)'\nset ylabel 'Code'\n"
    append script "set title [gp_string "Code against temperature (model)\nModel: $sheet(model_label)"]\n"
    set parts {}
    foreach {diode colour name} {2.0 #c8341c large 0.52 #1f5fa8 small} {
        append script [datablock $name [dict get $by_diode $diode]]
        lappend parts "\$$name using 2:4 with lines lw 2 dt 2 lc rgb '$colour' title '$diode pF, flattest code'"
        lappend parts "\$$name using 2:3 with points pt 7 ps 1.2 lc rgb '$colour' title '$diode pF, calibrated code'"
    }
    append script "plot [join $parts ", \\\n     "]\n"
    plot [file join $sheet(stage) code_temperature.png] "the model ($sheet(model_label))" $script

    set text [paragraph \
        "These figures come from the channel's real-number model ([escape $sheet(model_label)]), not from transistors." \
        "The model calibrates over a scan of the diode's capacitance at 27 C and over temperature with both diodes," \
        "and for each point it also finds its flattest code."]
    append text [figure datasheet/code_diode.png "Code against diode capacitance" \
        "Calibrated and flattest code against the diode's capacitance at 27 C, $model_note."]
    append text [figure datasheet/code_temperature.png "Code against temperature" \
        "Calibrated and flattest code against temperature, $model_note."]
    append text [list_table "Calibration in the model, $model_note" \
        {Sweep Points {Calibrated code} {Flattest code} {Largest distance (LSB)} {Worst flatness (dB)}} $summary_rows]
    return $text
}

proc eyes {} {
    global sheet eye_pattern
    set model_note $sheet(from_model)
    set rows {}
    set figures ""
    foreach diode {2.0 0.52} {
        lassign [dict get $sheet(eyes) $diode] data traces summary
        set stem [string map {. p} $diode]
        set height [figure_value [dict get $summary eye_height_mv]]
        set width [figure_value [dict get $summary eye_width_ui]]
        set script "set grid\nset xrange \[0:2\]\nset xtics 0,0.25,2\n"
        append script "set xlabel 'Time (UI)'\nset ylabel 'OUT (mV)'\n"
        append script "set title [gp_string "Eye at OUT, $diode pF diode, $eye_pattern (model): $height mV, $width UI\nModel: $sheet(model_label)"]\n"
        append script "plot [gp_string [file normalize $data]] using 1:2 with lines lw 1 lc rgb '#1f3f78' notitle\n"

        # pngcairo writes each of the many antialiased traces in true colour, which takes an eye past
        # 60 kB, so the eyes go through libgd's palette PNG instead.
        plot [file join $sheet(stage) eye_$stem.png] "the model ($sheet(model_label))" $script png
        append figures [figure datasheet/eye_$stem.png "Eye diagram, $diode pF diode" \
            "Eye at OUT with the $diode pF diode, $eye_pattern, $model_note."]
        lappend rows [list "$diode pF" $traces $height $width]
    }
    set text [paragraph \
        "The model's output for $eye_pattern at the calibrated code is folded over two unit intervals." \
        "These are model figures ([escape $sheet(model_label)]), not transistor runs."]
    append text $figures
    append text [list_table "Eye opening, $model_note" {Diode Traces {Eye height (mV)} {Eye width (UI)}} $rows]
    return $text
}

proc decision_yield {} {
    global sheet
    set record $sheet(yield)
    set source "from the model ([escape $sheet(yield_file)])"
    set rows {}
    foreach corner $sheet(corners) {
        foreach diode {"2.0 pF" "0.52 pF"} {
            set case [dict get $record cases [list $corner $diode]]
            lappend rows [list [escape $corner] $diode [dict get $case sigma] [dict get $case best] \
                [dict get $case noiseless] [format %.1f [expr {[dict get $case off_by_one] * 100.0}]] \
                [format %.1f [expr {[dict get $case beyond_one] * 100.0}]]]
        }
    }
    lassign [measure::worst_case [dict get $record cases]] corner diode
    # The record is taken apart from the sign-off run, so say whether both name the same commit.
    set label [dict get $record label]
    if {[regexp {commit ([0-9a-f]{7,40})} $label -> record_commit] &&
            [regexp {commit ([0-9a-f]{7,40})} $sheet(run) -> run_commit]} {
        if {[string range $record_commit 0 6] eq [string range $run_commit 0 6]} {
            set same "The record and the sign-off run are of the same commit."
        } else {
            set same "The record's commit is not the sign-off run's, so its sigmas and codes are of the channel at commit $record_commit."
        }
    } else {
        set same "The labels of the record and of the sign-off run do not both name a commit, so whether they are of the same channel is not known here."
    }
    set text [paragraph \
        "The channel's model carries the decision noise of the receiver bench as a Gaussian added to P - M at every decision of the latch." \
        "Each case calibrates the model [dict get $record calibrations] times from fixed seeds," \
        "and the table gives the shares of calibrations that end one code and more than one code from the model's flattest code." \
        "These are model figures, not transistor runs, and the record was generated by make decision-yield" \
        "[escape $label]." $same \
        "The worst case is [escape $corner] with the $diode diode."]
    append text [list_table "Calibrated codes with decision noise, [dict get $record calibrations] calibrations a case, $source" \
        {Corner Diode {Sigma (uV)} {Flattest code} {Code without noise} {Off by one (%)} {More than one code off (%)}} $rows]
    return $text
}

proc layout {} {
    global sheet root
    set rows {}
    set inputs [dict_need "receiver/report.json" $sheet(report) inputs]
    foreach block $sheet(drawn) {
        set report [json_file [file join $sheet(signoff) $block report.json]]
        set verdict [dict_need "$block/report.json" $report verdict]
        set checks [dict_need "$block/report.json" $report checks]
        foreach check {drc lvs spec} { dict_need "$block/report.json" $checks $check status }

        # The area is taken from the GDS that the run simulated, never from a newer one.
        set gds [file join $sheet(layout) $block.gds]
        if {![file isfile $gds]} { error "missing input $gds" }
        set key build/layout/$block.gds
        if {![dict exists $inputs $key]} { error "receiver/report.json lists no input $key" }
        if {[lindex [exec sha256sum $gds] 0] ne [dict get $inputs $key]} {
            error "$gds is not the layout that the sign-off run simulated"
        }
        set measure "import sys, klayout.db as db\nlayout = db.Layout()\nlayout.read(sys.argv\[1\])\n"
        append measure "cells = layout.top_cells()\nassert len(cells) == 1, 'expected one top cell'\n"
        append measure "box = cells\[0\].dbbox()\nprint(cells\[0\].name, box.width(), box.height())\n"
        if {[catch {exec $sheet(python) -c $measure $gds 2>@1} result]} {
            error "cannot measure $gds with $sheet(python) and its klayout module: $result"
        }
        lassign [lindex [split [string trim $result] \n] end] top width height
        if {$top ne $block} { error "$gds has the top cell '$top', expected $block" }
        number "the width of $gds" $width
        number "the height of $gds" $height

        set own {}
        foreach item [dict get $checks spec items] {
            if {[dict get $item name] eq "corners"} { continue }
            set worst [lindex [split [dict get $item text] ";"] 0]
            lappend own "[literal [dict get $item name]] [escape $worst], [dict get $item status]."
        }
        set extracted {}
        set schematic {}
        foreach folder [glob -nocomplain -type d -directory [file join $sheet(signoff) $block spec] */*] {
            lassign [run_cells $folder] more_extracted more_schematic
            lappend extracted {*}$more_extracted
            lappend schematic {*}$more_schematic
        }
        if {![llength $extracted] && ![llength $schematic]} { error "no run of $block's own rows under [file join $sheet(signoff) $block spec]" }
        set picture [file join $root doc layout_$block.png]
        if {![file isfile $picture]} { error "missing picture $picture" }
        lappend rows [list [escape $block] "[format %.1f $width] x [format %.1f $height]" \
            [format %.0f [expr {$width * $height}]] [dict get $checks drc status] [dict get $checks lvs status] \
            [join $own " "] [escape [netlist_text [lsort -unique $extracted] [lsort -unique $schematic]]] "SIGNOFF $verdict"]
    }

    set text [paragraph \
        "The input stage, the equalizer and the C\\_eq bank are drawn, each by one Magic script in layout/ that places" \
        "the kit's device generators. Each area is the bounding box of the block's GDS that the sign-off run built (build/layout/BLOCK.gds)," \
        "whose hash must match the one that the run recorded. The checks and the verdict are those of the block's own" \
        "configuration (signoff/BLOCK.toml) in the same run, and the Netlist column says what its own rows simulated."]
    append text [list_table "Drawn blocks, $sheet(from_run)" \
        {Block {Size (um)} {Area (um2)} DRC LVS {Own rows} Netlist Verdict} $rows "10 14 10 7 7 30 12 10"]
    append text [paragraph \
        "The pictures are those kept in doc/, drawn by make pictures. This target does not redraw them," \
        "so they show each block as last drawn into doc/, which need not be the layout of the run."]
    foreach block $sheet(drawn) {
        append text [figure layout_$block.png "Layout of $block" "Layout of [escape $block] (doc/layout\\_[escape $block].png, make pictures)."]
    }
    return $text
}

proc faults {} {
    global sheet root
    set rows {}
    foreach config [lsort [glob -directory [file join $root signoff] *.toml]] {
        set file [file join signoff [file tail $config]]
        set name [regsub {\.limits$} [file rootname [file tail $config]] ""]
        set entries {}
        foreach table [read_toml $config] {
            if {[lindex $table 0] eq "fault" && [lindex $table 2] eq $file} { lappend entries [lindex $table 1] }
        }
        if {![llength $entries]} { continue }
        set report [json_file [file join $sheet(signoff) $name report.json]]
        set items [dict create]
        foreach item [dict_need "$name/report.json" $report checks faults items] {
            dict set items [dict get $item name] $item
        }
        foreach fault $entries {
            set patch [dict_need "a fault of $file" $fault patch]
            set fails [dict_need "a fault of $file" $fault fails]
            set fault_name [file rootname [file tail $patch]]
            if {![dict exists $items $fault_name]} { error "$name/report.json has no result of the fault $fault_name" }
            set item [dict get $items $fault_name]
            if {![regexp {^(.*?)\n\s*\n} "[string trim [slurp [file join $root $patch]]]\n\n" -> description]
                    || [string match "---*" $description]} {
                error "$patch does not begin with a description"
            }
            set description [regsub {^Deliberate test bug:\s*} [regsub -all {\s+} $description " "] ""]
            set description [string toupper [string index $description 0]][string range $description 1 end]
            set result [lindex [split [dict get $item text] ";"] 0]
            if {[dict get $item status] ne "pass"} { set result "not caught, $result" }
            lappend rows [list [escape $file] [literal $patch] [escape $description] [literal $fails] [escape $result]]
        }
    }
    if {![llength $rows]} { error "no \[\[fault\]\] in signoff/*.toml" }
    set text [paragraph \
        "A configuration can plant faults, each a patch that signoff applies before it rebuilds and runs again." \
        "A fault is caught when the row or check that it names fails, as report.json of the same run records it."]
    append text [list_table "Planted faults, $sheet(from_run)" \
        {Configuration Patch Fault {Must fail} Result} $rows "14 20 34 12 20"]
    return $text
}

# Options

array set option [list -signoff build/signoff -model build/model -layout build/layout -run "" \
    -yield doc/decision_yield.rst -python python3 -out doc/datasheet.rst -work build/datasheet]
if {[llength $argv] % 2} { puts stderr $usage; exit 2 }
foreach {name value} $argv {
    if {![info exists option($name)]} { puts stderr $usage; exit 2 }
    set option($name) $value
}

proc main {} {
    global option sheet target
    set sheet(run) [string trim $option(-run)]
    if {$sheet(run) eq ""} { error "no run label: give -run (DATASHEET_RUN of the Makefile)" }
    set sheet(signoff) $option(-signoff)
    set sheet(model) $option(-model)
    set sheet(layout) $option(-layout)
    set sheet(yield_file) $option(-yield)
    set sheet(python) $option(-python)
    set sheet(stage) [file normalize [file join $option(-work) plots]]
    file delete -force $sheet(stage)
    file mkdir $sheet(stage)

    read_inputs

    set text ".. Generated by tcl/datasheet.tcl with $target. Do not edit.\n\n"
    append text [heading "atazero-receiver" =]
    append text [description]
    foreach {title section} {
        "Ports and supplies" ports
        "Results" results
        "Calibration sequence" calibration
        "Frequency response" response
        "Input-referred noise" noise
        "Distortion" distortion
        "Calibration over the diode and temperature (model)" model_codes
        "Eye diagrams (model)" eyes
        "Decision noise in the calibration (model)" decision_yield
        "Layout" layout
        "Planted faults" faults
    } {
        append text [heading $title] [$section]
    }

    # Publish only once everything has been read and drawn
    set plots [file join [file dirname $option(-out)] datasheet]
    file mkdir $plots
    foreach png [glob -directory $sheet(stage) *.png] {
        file copy -force $png [file join $plots [file tail $png]]
    }
    spit $option(-out) $text
    puts "wrote $option(-out) and [llength [glob -directory $sheet(stage) *.png]] plots in $plots"
}

if {[catch main message]} {
    puts stderr "datasheet.tcl: $message"
    exit 1
}

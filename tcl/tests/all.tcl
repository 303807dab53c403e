# Runs every *.test file here in its own tclsh and sums the results
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $here *.test]] {
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe}]
    puts -nonewline $output

    # A file that dies before its summary counts as one failure.
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total file_passed skipped file_failed]} {
        puts "[file tail $file] ended without a summary"
        incr failed
        continue
    }

    # Skipped tests count as failed, because a check that did not run proves nothing.
    incr passed $file_passed
    incr failed [expr {$file_failed + $skipped}]
    if {$status && $file_failed + $skipped == 0} {
        puts "[file tail $file] exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

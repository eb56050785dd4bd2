# Runs each tests/NAME.test in a tclsh of its own, or only those named, and closes on
# the line "N passed, N failed". A file that crashes or reports no total fails.
set here [file dirname [file normalize [info script]]]
set names $argv
if {![llength $names]} {
    set names [lmap path [lsort [glob -directory $here *.test]] {file rootname [file tail $path]}]
}
set passed 0
set failed 0
set broken {}
foreach name $names {
    set path [file join $here $name.test]
    if {![file exists $path]} {
        lappend broken "$name (no such test file)"
        continue
    }
    set started [clock milliseconds]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name (no total)"
        incr failed
        continue
    }
    if {$skip > 0} {
        lappend broken "$name ($skip skipped)"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    puts [format "%s: %d passed, %d failed, %.1f s" $name $pass $fail [expr {([clock milliseconds] - $started) / 1000.0}]]
}
if {[llength $broken]} {
    puts "broken: [join $broken {; }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]

set here [file dirname [file normalize [info script]]]
set names $argv
if {![llength $names]} {
    set names [lmap path [lsort [glob -directory $here *.test]] {file rootname [file tail $path]}]
}

# Most test files start a pool of ngspice workers, one a core unless SELVO_JOBS says
# otherwise, so four files at once already keep every core of an eight-core machine
# busy. SELVO_TEST_JOBS overrides the count and is read as ::selvo::whole reads one,
# since the runner does not load the package it tests.
proc jobs {} {
    global env
    if {[info exists env(SELVO_TEST_JOBS)]} {
        set value $env(SELVO_TEST_JOBS)
        if {![regexp {^[0-9]+$} $value]} {
            error "SELVO_TEST_JOBS must be a decimal whole number, not $value"
        }
        regsub {^0+(?=[0-9])} $value {} count
        if {$count < 1} {
            error "SELVO_TEST_JOBS must be at least 1, not $value"
        }
        return $count
    }
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        return 1
    }
    return [expr {min(4, $cores)}]
}

proc start {index} {
    global names here results running
    set path [file join $here [lindex $names $index].test]
    if {![file exists $path]} {
        set results($index) [dict create missing 1]
        return
    }
    set started [clock milliseconds]
    if {[catch {open |[list [info nameofexecutable] $path 2>@1] r} channel]} {
        set results($index) [dict create missing 0 output $channel ended "not started" seconds 0.0]
        return
    }
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list gather $channel $index $started]
}

proc gather {channel index started} {
    global output results running
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    # only a blocking close waits for the tclsh and reports how it ended
    fconfigure $channel -blocking 1
    regsub {\n$} $output($index) {} text
    set ended ""
    if {[catch {close $channel} message options]} {
        append text \n$message
        set code [dict get $options -errorcode]
        switch [lindex $code 0] {
            CHILDSTATUS {set ended "exit status [lindex $code 2]"}
            CHILDKILLED {set ended "killed by [lindex $code 2]"}
            default {set ended $message}
        }
    }
    set results($index) [dict create missing 0 output $text ended $ended \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    unset output($index)
    incr running -1
}

# A file that reports its total but exits abnormally has crashed after its tests, and
# counts as one failure like a file with no total.
proc report {index} {
    global names results passed failed broken
    set name [lindex $names $index]
    set result $results($index)
    unset results($index)
    if {[dict get $result missing]} {
        lappend broken "$name (no such test file)"
        return
    }
    puts [dict get $result output]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} [dict get $result output] -> total pass skip fail]} {
        lappend broken "$name (no total)"
        incr failed
        return
    }
    if {$skip > 0} {
        lappend broken "$name ($skip skipped)"
    }
    if {[dict get $result ended] ne ""} {
        lappend broken "$name ([dict get $result ended])"
        incr failed
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    puts [format "%s: %d passed, %d failed, %.1f s" $name $pass $fail [dict get $result seconds]]
}

if {[catch {jobs} jobs]} {
    puts stderr $jobs
    exit 1
}

# The files run several at a time, and each one's output is printed whole in the order
# of the names once it and every file before it have ended.
set passed 0
set failed 0
set broken {}
set running 0
set next 0
for {set shown 0} {$shown < [llength $names]} {incr shown} {
    while {![info exists results($shown)]} {
        while {$running < $jobs && $next < [llength $names]} {
            start $next
            incr next
        }
        if {![info exists results($shown)]} {
            vwait running
        }
    }
    report $shown
    flush stdout
}
if {[llength $broken]} {
    puts "broken: [join $broken {; }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join /tmp selvo-crossing-test-[pid]]
set ::env(SELVO_BUILD) [file join $scratch build]

# The stand-in cell wraps the extracted dfxtp_1 and drives its Q back to the old rail
# for about 100 ps after each edge, so Q crosses 50% three times in the window.
proc standin {} {
    global root
    set flop [::selvo::extract::cell dfxtp_1]
    set text [::selvo::readfile [file join $root tests cases three_crossings.spice]]
    ::selvo::writefile [::selvo::build extracted three_crossings.spice] ".include $flop\n$text"
    set description [dict replace [::selvo::cell::load dfxtp_1] name three_crossings]
    set facts [::selvo::measure::thresholds]
    set deck [::selvo::measure::clock_to_q_deck $description 0.01 0.0618331 $facts]
    set results [lindex [::selvo::deck::run crossing [list [dict create label "three crossings" \
        text [dict get $deck text] expected [dict get $deck expected] optional [dict get $deck optional]]]] 0]
    ::selvo::measure::clock_to_q $results [dict get $deck times] $facts "three crossings"
}

set measured [standin]

test crossing-1 {tpcq takes the last of three crossings of Q} -body {
    list [expr {[dict get $measured tpcq_rise] - [dict get $measured tccq_rise] > 0.3}] \
        [expr {[dict get $measured tpcq_fall] - [dict get $measured tccq_fall] > 0.3}]
} -result {1 1}

test crossing-2 {tccq takes the first crossing, before the glitch} -body {
    list [expr {[dict get $measured tccq_rise] < 0.3}] [expr {[dict get $measured tccq_fall] < 0.3}]
} -result {1 1}

# a cell whose Q never leaves ground: ngspice runs clean and the judge reads the level
test crossing-3 {a window in which Q never switched fails on its level, not on a missing crossing} -body {
    ::selvo::writefile [::selvo::build extracted stuck_output.spice] \
        [::selvo::readfile [file join $root tests cases stuck_output.spice]]
    set description [dict replace [::selvo::cell::load dfxtp_1] name stuck_output]
    set facts [::selvo::measure::thresholds]
    set deck [::selvo::measure::clock_to_q_deck $description 0.01 0.0005 $facts]
    set results [lindex [::selvo::deck::run stuck [list [dict create label stuck \
        text [dict get $deck text] expected [dict get $deck expected] optional [dict get $deck optional]]]] 0]
    list [lsort [dict keys $results]] [catch {::selvo::measure::clock_to_q $results [dict get $deck times] $facts stuck} message] $message
} -result {{level_fall level_rise start_fall start_rise} 1 {stuck: Q did not rise: 0.000 V at the end of the window}}

file delete -force $scratch
cleanupTests

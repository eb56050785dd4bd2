package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-cross-step-test-[pid]]
file delete -force $scratch
set env(SELVO_BUILD) [file join $scratch build]
unset -nocomplain env(SELVO_LAUNCH)

# The time step's part of the resolution share. The four corners of the template are
# searched under the default criterion with the family's stop width, once at the bench's
# step and once at a quarter of it, and every table of the two runs must agree within
# the part that the stop width was planned for.

set description [::selvo::cell::load dfxtp_1]
::selvo::extract::cell dfxtp_1
set facts [::selvo::measure::thresholds]
set rule [::selvo::measure::criterion pushout 0.1]
set width [::selvo::cross::width]
set step $::selvo::measure::constraintstep
set nodes {{0.01 0.01} {0.01 1.5} {1.5 0.01} {1.5 1.5}}

# The fine run's brackets are centred on the coarse results, 2 ps either side, since
# its probes take four times as long.
proc decks {step centres} {
    global description facts rule width nodes
    set decks {}
    set index 0
    foreach node $nodes {
        lassign $node related constrained
        foreach edge {rise fall} {
            set point [dict create related $related constrained $constrained]
            foreach task {setup hold} {
                if {[llength $centres]} {
                    set search [dict create guess [lindex $centres $index] half 2.0 width $width]
                } else {
                    set search [dict create guess 0 half $::selvo::measure::firsthalf width $width]
                }
                dict set point $task $search
                incr index
            }
            set deck [::selvo::measure::constraint_deck $description $edge [list $point] $facts $rule {reference setup hold} $step]
            lappend decks [dict create label "$edge at $related, $constrained, step $step ps" \
                text [dict get $deck text] expected [dict get $deck expected]]
        }
    }
    return $decks
}

# setup and hold of each node and edge, in ps
proc searched {step {centres {}}} {
    global rule width nodes
    set results [::selvo::deck::run dfxtp_1 [decks $step $centres]]
    set out {}
    set index 0
    foreach node $nodes {
        foreach edge {rise fall} {
            set values [lindex $results $index]
            foreach task {setup hold} n {1 2} {
                lappend out [dict get [::selvo::measure::search $values $n $rule "$node $edge $task" $width] value]
            }
            incr index
        }
    }
    return $out
}

set coarse [searched $step]
set fine [searched [expr {$step / 4.0}] $coarse]

test cross-step-part {a quarter of the bench's step moves no search by more than the step's part} -body {
    set moved {}
    set largest 0.0
    foreach a $coarse b $fine {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    puts [format "largest move between %g and %g ps steps: %.3f ps over %d searches" \
        $step [expr {$step / 4.0}] $largest [llength $coarse]]
    expr {$largest <= $::selvo::cross::steppart}
} -result 1

test cross-step-sensitive {the two steps are different runs, and at least one search moved} -body {
    expr {$coarse ne $fine}
} -result 1

file delete -force $scratch
cleanupTests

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
set rule [::selvo::constraint::criterion pushout 0.1]
set width [::selvo::cross::width]
set step $::selvo::constraint::step
set nodes {{0.01 0.01} {0.01 1.5} {1.5 0.01} {1.5 1.5}}

# The fine run's brackets are centred on the coarse results, 2 ps either side, since
# its probes take four times as long. Each node and edge of Q is a line of its own, so
# that its searches run beside the others'.
proc lines {centres} {
    global nodes
    set lines {}
    set index 0
    foreach node $nodes {
        lassign $node related constrained
        foreach edge {rise fall} tables {{setup_rise hold_fall} {setup_fall hold_rise}} {
            set brackets [dict create]
            foreach table $tables {
                if {[llength $centres]} {
                    dict set brackets $table [dict create guess [lindex $centres $index] half 2.0 chain 0]
                } else {
                    dict set brackets $table [dict create guess 0 half $::selvo::constraint::firsthalf chain 0]
                }
                incr index
            }
            lappend lines [dict create edge $edge tables $tables \
                nodes [list [dict create related $related constrained $constrained along 0.0 brackets $brackets]]]
        }
    }
    return $lines
}

# setup and hold of each node and edge, in ps
proc searched {step {centres {}}} {
    global description facts rule width nodes
    try {
        set results [::selvo::constraint::lines dfxtp_1 $description [lines $centres] $facts $rule $width $step]
    } finally {
        ::selvo::probe::finish dfxtp_1
    }
    set out {}
    set index 0
    foreach node $nodes {
        foreach edge {rise fall} tables {{setup_rise hold_fall} {setup_fall hold_rise}} {
            set point [dict get [lindex $results $index] [::selvo::cross::key {*}$node]]
            foreach table $tables {
                lappend out [dict get $point $table]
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

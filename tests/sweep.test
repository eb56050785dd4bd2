package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-sweep-test-[pid]]
file delete -force $scratch
set env(SELVO_BUILD) [file join $scratch build]
set env(OMP_NUM_THREADS) 1
unset -nocomplain env(SELVO_LAUNCH)

# The second simulation is tests/cases/setup_hold_sweep.sp, a deck written for this test
# with a stimulus of its own. It sweeps the data offset in fixed steps at 10 ps clock and
# data slews, first every 4 ps and then every 0.25 ps across the interval where each
# criterion changes, and these tests read setup and hold off the sweep. selvo's own
# searches at the same point must agree within 1 ps.

set flop [::selvo::extract::cell dfxtp_1]
set template [string map [list MODELS [::selvo::kit::file models] NETLIST $flop] \
    [::selvo::readfile [file join $root tests cases setup_hold_sweep.sp]]]

# table: level D starts at, level captured, swept parameter, coarse range in ns
set tables {
    setup_rise {0 1.8 setup 0.02 0.14}
    setup_fall {1.8 0 setup 0.02 0.14}
    hold_rise {1.8 0 hold -0.11 0.01}
    hold_fall {0 1.8 hold -0.11 0.01}
}

proc sweepdeck {label before after swept first step count} {
    set text [string map [list BEFORE $before AFTER $after SWEPT $swept FIRST $first STEP $step COUNT $count] $::template]
    dict create label $label text $text expected {}
}

# each line "probe k offset level delay"; offsets in ns, delays in ps
proc probes {log after} {
    set out {}
    foreach {- k offset level delay} [regexp -all -inline -line {^probe (\d+) (\S+) (\S+) (\S+)$} $log] {
        lappend out [list $offset [expr {abs($level - $after) < 0.18}] $delay]
    }
    if {![llength $out]} {
        error "no probe lines in the sweep's log"
    }
    lsort -real -index 0 $out
}

# the decks print what these tests read, so they run outside selvo's result parser
proc sweep {decks} {
    set logs {}
    foreach deck $decks {
        set path [file join $::scratch [dict get $deck label].sp]
        file mkdir $::scratch
        set f [open $path w]
        puts $f [dict get $deck text]
        close $f
        lappend channels [open "|ngspice -b $path 2>@1" r]
    }
    foreach channel $channels {
        lappend logs [read $channel]
        close $channel
    }
    return $logs
}

proc passes {probe rule limit} {
    lassign $probe offset captured delay
    expr {$captured && ($rule eq "passfail" || $delay <= $limit)}
}

# the coarse interval in which a criterion changes from failing to passing
proc interval {probes rule limit} {
    set last {}
    foreach probe $probes {
        if {![passes $probe $rule $limit]} {
            set last $probe
        } elseif {$last ne ""} {
            return [list [lindex $last 0] [lindex $probe 0]]
        }
    }
    error "the sweep found no change of $rule"
}

# pass-fail: the first passing offset of the fine sweep; pushout: where the delay
# crosses its limit, interpolated between the fine probes either side
proc threshold {probes rule limit} {
    set last {}
    foreach probe $probes {
        if {[passes $probe $rule $limit]} {
            if {$rule eq "passfail" || [lindex $last 1] == 0} {
                return [expr {1000.0 * [lindex $probe 0]}]
            }
            lassign $last x0 - d0
            lassign $probe x1 - d1
            return [expr {1000.0 * ($x0 + ($limit - $d0) * ($x1 - $x0) / ($d1 - $d0))}]
        }
        set last $probe
    }
    error "the fine sweep never passes $rule"
}

# references, then the coarse sweeps
set decks {}
foreach {name levels} {rise {0 1.8} fall {1.8 0}} {
    lappend decks [sweepdeck reference_$name {*}$levels setup 2.0 0 1]
}
dict for {table entry} $tables {
    lassign $entry before after swept low high
    lappend decks [sweepdeck coarse_$table $before $after $swept $low 0.004 [expr {round(($high - $low) / 0.004) + 1}]]
}
set logs [sweep $decks]
set reference [dict create rise [lindex [probes [lindex $logs 0] 1.8] 0 2] fall [lindex [probes [lindex $logs 1] 0] 0 2]]
set coarse {}
foreach table [dict keys $tables] log [lrange $logs 2 end] {
    dict set coarse $table [probes $log [lindex [dict get $tables $table] 1]]
}

# the fine sweeps, 0.25 ps apart across each criterion's coarse interval
set decks {}
set fine {}
foreach rule {pushout passfail} {
    dict for {table entry} $tables {
        lassign $entry before after swept
        set limit [expr {1.1 * [dict get $reference [expr {$after > 0 ? "rise" : "fall"}]]}]
        lassign [interval [dict get $coarse $table] $rule $limit] low high
        lappend decks [sweepdeck fine_${rule}_$table $before $after $swept $low 0.00025 [expr {round(($high - $low) / 0.00025) + 1}]]
        lappend fine [list $rule $table $limit]
    }
}
set swept {}
foreach entry $fine log [sweep $decks] {
    lassign $entry rule table limit
    dict set swept $rule $table [threshold [probes $log [lindex [dict get $tables $table] 1]] $rule $limit]
}

# selvo's searches at the same point, run inside the tests so that a failed search
# fails them rather than this file
set description [::selvo::cell::load dfxtp_1]
set facts [::selvo::measure::thresholds]
set searched {}
proc searched {rule} {
    global searched description facts
    if {![dict exists $searched $rule]} {
        try {
            set found [::selvo::sample::Measure $description [::selvo::sample::Jobs row {0.01} {0.01} chain] {} \
                $facts [::selvo::constraint::criterion $rule 0.1] [::selvo::cross::width]]
        } finally {
            ::selvo::probe::finish dfxtp_1
        }
        dict set searched $rule [dict get $found [::selvo::cross::key 0.01 0.01]]
    }
    dict get $searched $rule
}

set number 0
foreach rule {pushout passfail} {
    foreach table [dict keys $tables] {
        incr number
        test sweep-$number "$table under $rule: selvo's search agrees with the sweep within 1 ps" -body {
            set value [expr {1000.0 * [dict get [searched $rule] $table]}]
            if {abs($value - [dict get $swept $rule $table]) > 1.0} {
                format "search %.2f ps, sweep %.2f ps" $value [dict get $swept $rule $table]
            } else {
                list agrees
            }
        } -result agrees
    }
}

# the comparison would catch a factor of 2 and a swapped edge only where they move
# a value by more than 1 ps
test sweep-sensitive-factor {every swept value lies more than 1 ps from zero, so doubling or halving it shows} -body {
    set near {}
    dict for {rule values} $swept {
        dict for {table value} $values {
            if {abs($value) <= 1.0} {lappend near "$rule $table [format %.2f $value]"}
        }
    }
    set near
} -result {}

test sweep-sensitive-edge {rise and fall differ by more than 2 ps, so swapping them shows} -body {
    set near {}
    dict for {rule values} $swept {
        foreach kind {setup hold} {
            if {abs([dict get $values ${kind}_rise] - [dict get $values ${kind}_fall]) <= 2.0} {lappend near "$rule $kind"}
        }
    }
    set near
} -result {}

test sweep-reference-flat {the sweep's reference clock-to-Q lies within 0.5 ps of selvo's reference} -body {
    set point [searched pushout]
    list [expr {abs(1000.0 * [dict get $point reference_rise] - [dict get $reference rise]) < 0.5}] \
        [expr {abs(1000.0 * [dict get $point reference_fall] - [dict get $reference fall]) < 0.5}]
} -result {1 1}

file delete -force $scratch
cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-latch-sweep-test-[pid]]
file delete -force $scratch
set env(SELVO_BUILD) [file join $scratch build]
set env(OMP_NUM_THREADS) 1
unset -nocomplain env(SELVO_LAUNCH)

# The second simulation for the latch dlxtp_1. tests/cases/latch_setup_sweep.sp is a deck
# written for this test with a stimulus of its own: GATE high from the operating point
# and falling at a fixed time, D moving a swept offset before that closing edge. It
# sweeps the offset in fixed steps at 10 ps GATE and D slews and 0.5 fF on Q, first
# every 4 ps and then every 0.25 ps across the interval where the pushout criterion
# changes, and these tests read setup_rise and setup_fall off the sweep. selvo's own
# searches at the same point must agree within 1 ps. tests/cases/latch_tpdq.sp measures
# D to Q with .measure at the same slew and load, against selvo's data_to_q.

set latch [::selvo::extract::cell dlxtp_1]
set models [::selvo::kit::file models]
set template [string map [list MODELS $models NETLIST $latch] \
    [::selvo::readfile [file join $root tests cases latch_setup_sweep.sp]]]
set tpdqtemplate [string map [list MODELS $models NETLIST $latch] \
    [::selvo::readfile [file join $root tests cases latch_tpdq.sp]]]

# table: level D starts at, level Q captures, coarse range of the D lead in ns
set tables {
    setup_rise {0 1.8 0.10 0.30}
    setup_fall {1.8 0 -0.06 0.14}
}
set fraction 0.1
set coarsestep 0.004
set finestep 0.00025
# probes a deck, so that the sweep of one table runs in several ngspice processes
set chunk 9

proc sweepdeck {label before after first step count} {
    set text [string map [list BEFORE $before AFTER $after FIRST [format %.7g $first] \
        STEP [format %.7g $step] COUNT $count] $::template]
    dict create label $label text $text count $count after $after
}

# the decks of COUNT probes from FIRST on, at most CHUNK a deck
proc chunks {label before after first step count} {
    set decks {}
    for {set i 0} {$i < $count} {incr i $::chunk} {
        lappend decks [sweepdeck ${label}_$i $before $after [expr {$first + $i * $step}] $step \
            [expr {min($::chunk, $count - $i)}]]
    }
    return $decks
}

# Each line "probe k offset start final delay": offsets in ns, Q's level where D starts
# to move and after GATE has fallen in V, tpdq in ps. A probe captured when Q ends
# within 10% of the swing of the new level. The log must hold exactly COUNT probes in
# order, each a number, with Q at its old level when D moved and a positive delay
# wherever it captured, and no error from ngspice.
proc probes {log after count} {
    set before [expr {1.8 - $after}]
    if {[regexp -line -nocase {^.*error.*$} $log line]} {
        error "the sweep's log reports an error: [string trim $line]"
    }
    set out {}
    set k 0
    foreach line [split $log \n] {
        if {![string match "probe*" $line]} {
            continue
        }
        if {![regexp {^probe (\d+) (\S+) (\S+) (\S+) (\S+)$} [string trim $line] -> index offset start final delay]
                || ![string is double -strict $offset] || ![string is double -strict $start]
                || ![string is double -strict $final] || ![string is double -strict $delay]} {
            error "garbled probe line in the sweep's log: $line"
        }
        if {$index != $k} {
            error "probe $index in the sweep's log where probe $k was due"
        }
        if {abs($start - $before) >= 0.18} {
            error "probe $k: Q was at $start V, not its old level, when D moved"
        }
        set captured [expr {abs($final - $after) < 0.18}]
        if {$captured && $delay <= 0} {
            error "probe $k captured with no positive delay: $line"
        }
        lappend out [list $offset $captured $delay]
        incr k
    }
    if {!$k} {
        error "no probe lines in the sweep's log"
    }
    if {$k != $count} {
        error "the sweep's log holds $k probes, not $count"
    }
    lsort -real -index 0 $out
}

# a value that .measure printed, "name = value ..."
proc measured {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no number for $name in the .measure log"
    }
    return $value
}

# The decks print what these tests read, so they run outside selvo's result parser,
# each in an ngspice of its own and all at once. ngspice's exit status goes into the log.
proc sweep {decks} {
    file mkdir $::scratch
    set channels {}
    foreach deck $decks {
        set path [file join $::scratch [dict get $deck label].sp]
        set f [open $path w]
        puts $f [dict get $deck text]
        close $f
        lappend channels [open |[list ngspice -b $path 2>@1] r]
    }
    set logs {}
    foreach channel $channels {
        set log [read $channel]
        if {[catch {close $channel} message]} {
            append log "\nngspice error: $message"
        }
        lappend logs $log
    }
    return $logs
}

proc passes {probe limit} {
    lassign $probe offset captured delay
    expr {$captured && $delay <= $limit}
}

# the coarse interval in which the criterion changes from failing to passing
proc interval {probes limit} {
    set last {}
    foreach probe $probes {
        if {![passes $probe $limit]} {
            set last $probe
        } elseif {$last ne ""} {
            return [list [lindex $last 0] [lindex $probe 0]]
        }
    }
    error "the sweep found no change from failing to passing"
}

# where the delay crosses its limit, interpolated between the fine probes either side,
# or the first passing probe where the one before it did not capture; in ps
proc threshold {probes limit} {
    set last {}
    foreach probe $probes {
        if {[passes $probe $limit]} {
            if {$last eq "" || [lindex $last 1] == 0} {
                return [expr {1000.0 * [lindex $probe 0]}]
            }
            lassign $last x0 - d0
            lassign $probe x1 - d1
            return [expr {1000.0 * ($x0 + ($limit - $d0) * ($x1 - $x0) / ($d1 - $d0))}]
        }
        set last $probe
    }
    error "the fine sweep never passes"
}

# The sweeps run here, and a failure among them fails the tests that read them rather
# than this file. swept holds each table's setup in ps, reference the tpdq of each edge
# with D 1.0 and 1.4 ns before GATE falls, coarse the coarse probes, hand the .measure
# tpdq of each edge in ps.
proc sweeps {} {
    global tables coarsestep finestep fraction tpdqtemplate
    # the references and the .measure decks, then the coarse sweeps
    set decks {}
    foreach {edge levels} {rise {0 1.8} fall {1.8 0}} {
        lappend decks [sweepdeck reference_$edge {*}$levels 1.0 0.4 2]
    }
    foreach {edge levels} {rise {0 1.8 rise} fall {1.8 0 fall}} {
        lassign $levels before after word
        lappend decks [dict create label tpdq_$edge \
            text [string map [list BEFORE $before AFTER $after EDGE $word] $tpdqtemplate]]
    }
    set owners {}
    dict for {table entry} $tables {
        lassign $entry before after low high
        foreach deck [chunks coarse_$table $before $after $low $coarsestep \
                [expr {round(($high - $low) / $coarsestep) + 1}]] {
            lappend decks $deck
            lappend owners $table
        }
    }
    set logs [sweep $decks]
    set result [dict create]
    set coarse {}
    foreach edge {rise fall} log [lrange $logs 0 1] after {1.8 0} {
        dict set result reference $edge [lmap probe [probes $log $after 2] {lindex $probe 2}]
    }
    foreach edge {rise fall} log [lrange $logs 2 3] after {1.8 0} {
        if {[regexp -line -nocase {^.*error.*$} $log line]} {
            error "the .measure log of tpdq $edge reports an error: [string trim $line]"
        }
        if {abs([measured $log qbefore] - (1.8 - $after)) >= 0.18 || abs([measured $log qafter] - $after) >= 0.18} {
            error "Q did not go over in the .measure deck of tpdq $edge"
        }
        dict set result hand $edge [expr {1e12 * [measured $log tpdq]}]
    }
    foreach table $owners deck [lrange $decks 4 end] log [lrange $logs 4 end] {
        dict lappend coarse $table {*}[probes $log [dict get $deck after] [dict get $deck count]]
    }
    # the fine sweeps across each coarse interval
    set decks {}
    set owners {}
    set limits {}
    dict for {table entry} $tables {
        lassign $entry before after
        set probes [lsort -real -index 0 [dict get $coarse $table]]
        dict set result coarse $table $probes
        set edge [expr {$after > 0 ? "rise" : "fall"}]
        set limit [expr {(1 + $fraction) * [lindex [dict get $result reference $edge] end]}]
        dict set limits $table $limit
        lassign [interval $probes $limit] low high
        foreach deck [chunks fine_$table $before $after $low $finestep \
                [expr {round(($high - $low) / $finestep) + 1}]] {
            lappend decks $deck
            lappend owners $table
        }
    }
    set fine {}
    foreach table $owners deck $decks log [sweep $decks] {
        dict lappend fine $table {*}[probes $log [dict get $deck after] [dict get $deck count]]
    }
    dict for {table probes} $fine {
        dict set result swept $table [threshold [lsort -real -index 0 $probes] [dict get $limits $table]]
    }
    return $result
}

set started [clock milliseconds]
if {[catch {sweeps} found]} {
    set sweepfailure "the sweep failed: $found"
    set found {}
} else {
    set sweepfailure ""
}
set sweepseconds [expr {([clock milliseconds] - $started) / 1000.0}]

# selvo's searches and its data_to_q at the same point, run inside the tests so that a
# failed search fails them rather than this file: the reference and a setup search of
# each Q edge, bracketed as a first node's, 200 ps either side of 0, values in ps
set description [::selvo::cell::load dlxtp_1]
set facts [::selvo::measure::thresholds]
set rule [::selvo::constraint::criterion pushout $fraction]
set searched {}
proc searched {} {
    global searched description facts rule
    if {![llength $searched]} {
        try {
            set found [::selvo::sample::Measure $description [::selvo::sample::Jobs row {0.01} {0.01} chain] {} \
                $facts $rule [::selvo::cross::width] {setup_rise setup_fall}]
        } finally {
            ::selvo::probe::finish dlxtp_1
        }
        set point [dict get $found [::selvo::cross::key 0.01 0.01]]
        set out {}
        foreach name {reference_rise reference_fall setup_rise setup_fall} {
            dict set out $name [expr {1000.0 * [dict get $point $name]}]
        }
        set searched $out
    }
    return $searched
}

set tpdq {}
proc tpdq {} {
    global tpdq description facts
    if {![llength $tpdq]} {
        set point {0.01 0.0005}
        set deck [::selvo::measure::data_to_q_deck $description $point $facts]
        set values [lindex [::selvo::deck::run dlxtp_1 [list [dict create label "dlxtp_1 D to Q" \
            text [dict get $deck text] expected [dict get $deck expected] optional [dict get $deck optional]]]] 0]
        set tpdq [::selvo::measure::data_to_q $values $point $facts "dlxtp_1 D to Q"]
    }
    return $tpdq
}

set number 0
foreach table [dict keys $tables] {
    incr number
    test latch-sweep-$number "$table under pushout: selvo's search agrees with the sweep within 1 ps" -body {
        if {$sweepfailure ne ""} {
            return $sweepfailure
        }
        set value [dict get [searched] $table]
        if {abs($value - [dict get $found swept $table]) > 1.0} {
            format "search %.2f ps, sweep %.2f ps" $value [dict get $found swept $table]
        } else {
            list agrees
        }
    } -result agrees
}

# D to Q: a factor of 2 or a swapped edge moves tpdq by far more than 1%. selvo's fall
# follows D's rise by 1.8 ns, where the .measure deck's D was high from the operating
# point, and the latch's slowly settling internal node makes the two differ by some ps.
foreach edge {rise fall} {
    test latch-sweep-tpdq-$edge "tpdq $edge by .measure agrees with selvo's data_to_q within 1%" -body {
        if {$sweepfailure ne ""} {
            return $sweepfailure
        }
        set value [expr {1000.0 * [dict get [tpdq] tpdq_$edge]}]
        set hand [dict get $found hand $edge]
        if {abs($value - $hand) > 0.01 * $hand} {
            format "data_to_q %.3f ps, .measure %.3f ps" $value $hand
        } else {
            list agrees
        }
    } -result agrees
}

test latch-sweep-reference-flat {the sweep's reference tpdq is the same with D 1.0 and 1.4 ns before GATE falls, within 0.1 ps} -body {
    if {$sweepfailure ne ""} {
        return $sweepfailure
    }
    lmap edge {rise fall} {
        lassign [dict get $found reference $edge] near far
        expr {abs($near - $far) <= 0.1}
    }
} -result {1 1}

test latch-sweep-reference-search {the sweep's reference tpdq lies within 0.5 ps of the reference of selvo's search} -body {
    if {$sweepfailure ne ""} {
        return $sweepfailure
    }
    lmap edge {rise fall} {
        expr {abs([dict get [searched] reference_$edge] - [lindex [dict get $found reference $edge] end]) <= 0.5}
    }
} -result {1 1}

test latch-sweep-reference-measure {the sweep's reference tpdq lies within 0.1 ps of the .measure deck's} -body {
    if {$sweepfailure ne ""} {
        return $sweepfailure
    }
    lmap edge {rise fall} {
        expr {abs([dict get $found hand $edge] - [lindex [dict get $found reference $edge] end]) <= 0.1}
    }
} -result {1 1}

# selvo's search takes the criterion to change once; the coarse sweep fails and then
# passes, with no failing probe after the first that passes
test latch-sweep-monotonic {the coarse sweep fails below and passes above one offset} -body {
    if {$sweepfailure ne ""} {
        return $sweepfailure
    }
    set out {}
    dict for {table probes} [dict get $found coarse] {
        lassign [dict get $tables $table] before after
        set limit [expr {(1 + $fraction) * [lindex [dict get $found reference [expr {$after > 0 ? "rise" : "fall"}]] end]}]
        set outcomes [join [lmap probe $probes {passes $probe $limit}] ""]
        lappend out $table [regexp {^0+1+$} $outcomes]
    }
    set out
} -result {setup_rise 1 setup_fall 1}

# the comparison catches a factor of 2 and a swapped edge only where they move a value
# by more than 1 ps
test latch-sweep-sensitive-factor {each swept setup lies more than 1 ps from zero, so doubling or halving it shows} -body {
    if {$sweepfailure ne ""} {
        return $sweepfailure
    }
    set near {}
    dict for {table value} [dict get $found swept] {
        if {abs($value) <= 1.0} {lappend near "$table [format %.2f $value]"}
    }
    set near
} -result {}

test latch-sweep-sensitive-edge {setup_rise and setup_fall differ by more than 2 ps, and tpdq rise and fall by more than 2%, so swapping them shows} -body {
    if {$sweepfailure ne ""} {
        return $sweepfailure
    }
    set rise [dict get $found hand rise]
    set fall [dict get $found hand fall]
    list [expr {abs([dict get $found swept setup_rise] - [dict get $found swept setup_fall]) > 2.0}] \
        [expr {abs($rise - $fall) > 0.02 * max($rise, $fall)}]
} -result {1 1}

# the readers fail on a log that does not hold what the deck prints
test latch-sweep-reader-empty {an empty sweep log fails the reader} -body {
    probes "" 1.8 2
} -returnCodes error -result {no probe lines in the sweep's log}

test latch-sweep-reader-garbled {a garbled probe line fails the reader} -body {
    probes "probe 0 0.2 1.99e-07 1.8 338.3\nprobe 1 0.204 1.99e-07 1.8e 330.1\n" 1.8 2
} -returnCodes error -result {garbled probe line in the sweep's log: probe 1 0.204 1.99e-07 1.8e 330.1}

test latch-sweep-reader-short {a sweep log cut short fails the reader} -body {
    probes "probe 0 0.2 1.99e-07 1.8 338.3\n" 1.8 2
} -returnCodes error -result {the sweep's log holds 1 probes, not 2}

test latch-sweep-reader-order {a sweep log with a probe missing in the middle fails the reader} -body {
    probes "probe 0 0.2 1.99e-07 1.8 338.3\nprobe 2 0.208 1.99e-07 1.8 327.6\n" 1.8 2
} -returnCodes error -result {probe 2 in the sweep's log where probe 1 was due}

test latch-sweep-reader-error {a sweep log in which ngspice reports an error fails the reader} -body {
    probes "probe 0 0.2 1.99e-07 1.8 338.3\nError: no such vector crossing\nprobe 1 0.204 1.99e-07 1.8 0\n" 1.8 2
} -returnCodes error -result {the sweep's log reports an error: Error: no such vector crossing}

test latch-sweep-reader-nodelay {a probe that captured with no delay fails the reader} -body {
    probes "probe 0 0.2 1.99e-07 1.8 0\n" 1.8 1
} -returnCodes error -result {probe 0 captured with no positive delay: probe 0 0.2 1.99e-07 1.8 0}

test latch-sweep-reader-measure {a .measure log without a number for tpdq fails the reader} -body {
    list [catch {measured "" tpdq} empty] $empty [catch {measured "tpdq                =  failed\n" tpdq} failed] $failed
} -result {1 {no number for tpdq in the .measure log} 1 {no number for tpdq in the .measure log}}

if {$sweepfailure eq "" && ![catch {searched} point] && ![catch {tpdq} delays]} {
    puts [format "latch sweep, %.1f s: setup_rise sweep %.2f ps, selvo %.2f ps; setup_fall sweep %.2f ps, selvo %.2f ps" \
        $sweepseconds [dict get $found swept setup_rise] [dict get $point setup_rise] \
        [dict get $found swept setup_fall] [dict get $point setup_fall]]
    puts [format "latch sweep: reference tpdq rise %.3f / fall %.3f ps (sweep), %.3f / %.3f ps (selvo's search)" \
        {*}[lmap edge {rise fall} {lindex [dict get $found reference $edge] end}] \
        [dict get $point reference_rise] [dict get $point reference_fall]]
    puts [format "latch sweep: tpdq rise %.3f / fall %.3f ps (.measure), %.3f / %.3f ps (data_to_q)" \
        [dict get $found hand rise] [dict get $found hand fall] \
        [expr {1000.0 * [dict get $delays tpdq_rise]}] [expr {1000.0 * [dict get $delays tpdq_fall]}]]
}

file delete -force $scratch
cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-plain-test-[pid]]
file delete -force $scratch
set env(SELVO_BUILD) [file join $scratch build]

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

proc described {arcs {inputs A} {outputs Y}} {
    set pins {}
    foreach pin $inputs {
        dict set pins $pin {direction input}
    }
    foreach pin $outputs {
        dict set pins $pin {direction output function !A}
    }
    dict create name sky130_fd_sc_hd__inv_2 short inv_2 storage {} pins $pins arcs $arcs
}

# A table over slews {0.1 0.3} and loads {0.01 0.03} whose probes are the mid-points
# 0.2 and 0.02. Every table is the plane BASE + slew + load except at the mid-point of
# the slew interval at load 0.01, which is off by OFFSET (ns) in TABLE.
proc plane {base table offset} {
    set points {}
    foreach slew {0.1 0.2 0.3} {
        foreach load {0.01 0.02 0.03} {
            if {$slew == 0.2 && $load == 0.02} {
                continue
            }
            set point [dict create slew $slew load $load]
            foreach name {cell_rise cell_fall rise_transition fall_transition} {
                set value [expr {$base + $slew + $load}]
                if {$name eq $table && $slew == 0.2 && $load == 0.01} {
                    set value [expr {$value + $offset}]
                }
                dict set point $name $value
            }
            lappend points $point
        }
    }
    return $points
}

# the arc

test plain-arc {inv_2's one arc is read from its description} -body {
    ::selvo::plain::arc [::selvo::cell::load inv_2]
} -result {from A to Y type combinational sense negative_unate}

test plain-arc-two {a cell with two combinational arcs is no plain cell} -body {
    failure {::selvo::plain::arc [described {{from A to Y type combinational sense negative_unate}
        {from A to Y type combinational sense positive_unate}}]}
} -result {sky130_fd_sc_hd__inv_2: a plain cell needs one input, one output and one combinational arc}

test plain-arc-inputs {a cell with two inputs is no plain cell} -body {
    failure {::selvo::plain::arc [described {{from A to Y type combinational sense negative_unate}} {A B}]}
} -result {sky130_fd_sc_hd__inv_2: a plain cell needs one input, one output and one combinational arc}

test plain-arc-sense {a non_unate arc has no output edge for each input edge} -body {
    failure {::selvo::plain::arc [described {{from A to Y type combinational sense non_unate}}]}
} -result {sky130_fd_sc_hd__inv_2: arc A to Y must be positive_unate or negative_unate}

test plain-edges {the output edge of each window follows the sense} -body {
    list [::selvo::plain::edges negative_unate] [::selvo::plain::edges positive_unate]
} -result {{fall rise} {rise fall}}

# interpolation misses, at the limit of 30% of the bound

test plain-misses-exact {a plane misses nowhere} -body {
    set judged [::selvo::plain::misses [plane 0.0 cell_rise 0.0] {0.1 0.3} {0.01 0.03}]
    list [expr {[lindex [dict get $judged slew] 0] < 1e-9}] [expr {[lindex [dict get $judged load] 0] < 1e-9}] \
        [expr {[dict get $judged worst share] < 1e-9}]
} -result {1 1 1}

# Below 40 ps the bound is 2 ps, so 30% of it is 0.6 ps. The plane is 10 ps at the
# mid-point here (base -0.2 ns).
test plain-misses-absolute {0.61 ps off a 10 ps plane is over the share, 0.59 ps under} -body {
    set over [::selvo::plain::misses [plane -0.2 cell_fall 0.00061] {0.1 0.3} {0.01 0.03}]
    set under [::selvo::plain::misses [plane -0.2 cell_fall 0.00059] {0.1 0.3} {0.01 0.03}]
    list [format %.4f [lindex [dict get $over slew] 0]] [format %.4f [lindex [dict get $under slew] 0]] \
        [::selvo::plain::grow {0.1 0.3} [dict get $over slew]] [::selvo::plain::grow {0.1 0.3} [dict get $under slew]] \
        [dict get $over worst table]
} -result {0.3050 0.2950 {0.1 0.173205 0.3} {0.1 0.3} cell_fall}

# Above 40 ps the bound is 5%: with d ns off a 200 ps plane the share is
# d / (0.05 * (0.2 + d)), which is 0.3 at d = 3.0457 ps.
test plain-misses-relative {3.06 ps off a 200 ps plane is over the share, 3.03 ps under} -body {
    set over [::selvo::plain::misses [plane -0.01 rise_transition 0.00306] {0.1 0.3} {0.01 0.03}]
    set under [::selvo::plain::misses [plane -0.01 rise_transition 0.00303] {0.1 0.3} {0.01 0.03}]
    list [format %.4f [lindex [dict get $over slew] 0]] [format %.4f [lindex [dict get $under slew] 0]]
} -result {0.3014 0.2985}

# the plane is -20 ps at the mid-point (base -0.23 ns)
test plain-misses-negative {a delay below zero is judged against 2 ps} -body {
    set judged [::selvo::plain::misses [plane -0.23 cell_fall 0.00061] {0.1 0.3} {0.01 0.03}]
    format %.4f [dict get $judged worst share]
} -result 0.3050

test plain-misses-worst {the worst miss is found whichever order the points come in} -body {
    set points [plane 0.0 cell_rise 0.01]
    foreach point $points {
        if {[dict get $point slew] == 0.1 && [dict get $point load] == 0.02} {
            set index [lsearch -exact $points $point]
        }
    }
    # a second, smaller miss on the load axis
    lset points $index [dict replace [lindex $points $index] fall_transition [expr {0.1 + 0.02 + 0.005}]]
    set forward [::selvo::plain::misses $points {0.1 0.3} {0.01 0.03}]
    set backward [::selvo::plain::misses [lreverse $points] {0.1 0.3} {0.01 0.03}]
    list [dict get $forward worst table] [dict get $backward worst table] \
        [expr {[dict get $forward worst share] == [dict get $backward worst share]}] \
        [expr {[lindex [dict get $forward load] 0] > 0.3}]
} -result {cell_rise cell_rise 1 1}

test plain-misses-missing {a probe without a run fails} -body {
    set points [lrange [plane 0.0 cell_rise 0.0] 1 end]
    failure {::selvo::plain::misses $points {0.1 0.3} {0.01 0.03}}
} -result {no direct run at slew 0.1 ns, load 0.01 pF}

# growth of an axis

test plain-grow-order {with room for one point the worse interval is split, in either order} -body {
    set axis {}
    for {set i 1} {$i <= 24} {incr i} {
        lappend axis $i
    }
    set shares [lrepeat 23 0.0]
    set first [::selvo::plain::grow $axis [lreplace $shares 0 1 0.5 0.9]]
    set second [::selvo::plain::grow $axis [lreplace $shares 0 1 0.9 0.5]]
    list [llength $first] [lsearch -inline -not -exact $first [lsearch -inline -exact $first 1.41421]] \
        [expr {"1.41421" in $first}] [expr {"2.44949" in $first}] \
        [expr {"1.41421" in $second}] [expr {"2.44949" in $second}]
} -match glob -result {25 * 0 1 1 0}

test plain-grow-full {an axis of 25 points grows no more} -body {
    set axis {}
    for {set i 1} {$i <= 25} {incr i} {
        lappend axis $i
    }
    expr {[::selvo::plain::grow $axis [lrepeat 24 1.0]] eq $axis}
} -result 1

test plain-grow-log {an interval is split at its log mid-point} -body {
    ::selvo::plain::grow {0.01 1.0} {0.31}
} -result {0.01 0.1 1.0}

test plain-probes {a probe at the mid-point of every interval of each axis} -body {
    ::selvo::plain::probes {0.1 0.3} {0.01 0.02 0.04}
} -result {{0.2 0.01} {0.2 0.02} {0.2 0.04} {0.1 0.015} {0.1 0.03} {0.3 0.015} {0.3 0.03}}

# figures of one point, from the deck's results in ps and volts

set facts [dict create vdd 1.8 temperature 25 derate 1.0 input_threshold_pct_rise 0.5 \
    output_threshold_pct_rise 0.5 slew_lower_threshold_pct_rise 0.2 slew_upper_threshold_pct_rise 0.8]
set good {start_1_0 1.8 end_1_0 0.001 end_2_0 1.799 delay_1_0 -5.25 transition_1_0 40.5 early_1_0 -6.0
    delay_2_0 30.75 transition_2_0 55.0 early_2_0 30.75}

test plain-figures {an inverter's first window is its fall, and a negative delay stands} -body {
    ::selvo::plain::figures $good 0 {0.5 0.001} negative_unate $facts here
} -result {cell_fall -0.00525 fall_transition 0.0405 early_fall -0.006 cell_rise 0.03075 rise_transition 0.055 early_rise 0.03075}

test plain-figures-buffer {a buffer's first window is its rise} -body {
    set results [dict replace $good start_1_0 0.0 end_1_0 1.8 end_2_0 0.0]
    dict keys [::selvo::plain::figures $results 0 {0.5 0.001} positive_unate $facts here]
} -result {cell_rise rise_transition early_rise cell_fall fall_transition early_fall}

test plain-figures-level {an output that did not reach the other rail fails} -body {
    failure {::selvo::plain::figures [dict replace $good end_1_0 0.19] 0 {0.5 0.001} negative_unate $facts here}
} -result {here: the output did not fall: 0.190 V at the end of its window}

test plain-figures-level-inside {an output 10% from its rail passes the level check} -body {
    dict get [::selvo::plain::figures [dict replace $good end_1_0 0.17] 0 {0.5 0.001} negative_unate $facts here] cell_fall
} -result -0.00525

test plain-figures-missing {a missing level fails} -body {
    failure {::selvo::plain::figures [dict remove $good end_2_0] 0 {0.5 0.001} negative_unate $facts here}
} -result {here: result end_2_0 missing or not a number}

test plain-figures-garbled {a delay that is no number fails} -body {
    failure {::selvo::plain::figures [dict replace $good delay_2_0 nan] 0 {0.5 0.001} negative_unate $facts here}
} -result {here: result delay_2_0 missing or not a number}

test plain-figures-no-delay {a full swing without its delay fails} -body {
    failure {::selvo::plain::figures [dict remove $good transition_1_0] 0 {0.5 0.001} negative_unate $facts here}
} -result {here: result transition_1_0 missing or not a number}

test plain-figures-early {a first crossing after the last fails, one before it stands} -body {
    list [failure {::selvo::plain::figures [dict replace $good early_1_0 -5.0] 0 {0.5 0.001} negative_unate $facts here}] \
        [dict get [::selvo::plain::figures [dict replace $good early_2_0 30.5] 0 {0.5 0.001} negative_unate $facts here] early_rise]
} -result {{here: the first crossing of the output lies after the last (fall)} 0.0305}

# The window at slew 0.5 ns and 1 fF is the ramp, 0.8333 ns, and five times the
# estimate of 0.356 ns, 2.6133 ns in all; a 370 ps slew needs 2.6833 ns.
test plain-figures-window {a slew too slow for its window fails, one just inside passes} -body {
    list [failure {::selvo::plain::figures [dict replace $good transition_2_0 370.0] 0 {0.5 0.001} negative_unate $facts here}] \
        [dict get [::selvo::plain::figures [dict replace $good transition_2_0 355.0] 0 {0.5 0.001} negative_unate $facts here] rise_transition]
} -result {{here: window 2.613 ns is shorter than the ramp and five times the delay or slew (2.683 ns, rise)} 0.355}

# the written tables

test plain-tables {rows follow the slews, and a missing grid point fails} -body {
    set samples [dict create cell inv delay [dict create index_1 {0.1 0.3} index_2 {0.01 0.03} \
        points [plane 0.0 cell_rise 0.0]]]
    set tables [::selvo::plain::tables $samples]
    dict set samples delay points [lrange [dict get $samples delay points] 0 end-1]
    list [dict get $tables cell_rise values] [failure {::selvo::plain::tables $samples}]
} -result {{{0.11 0.13} {0.31 0.33}} {inv: no direct run at slew 0.3 ns, load 0.03 pF for cell_rise}}

test plain-deck {one deck holds every point, each with its ramp, load and edges} -setup {
    ::selvo::extract::cell inv_2
} -body {
    set deck [::selvo::plain::deck [::selvo::cell::load inv_2] {{0.01 0.0005} {1.5 0.331431}} [::selvo::measure::thresholds]]
    set text [dict get $deck text]
    list [regexp -line {^compose rin values 16.6667 2500 0$} $text] [regexp -line {^compose cl values 0.5 331.431 0$} $text] \
        [regexp -line {^let points = 2$} $text] [regexp -line {^let first = 1.8} $text] [llength [dict get $deck expected]] \
        [llength [dict get $deck optional]]
} -result {1 1 1 1 6 12}

# signoff runs its builds with OMP_NUM_THREADS=1, which nproc follows, so a copy built
# there has one worker where the project had eight
test plain-groups {the points of a round go to eight decks in turn, whatever the worker count} -setup {
    set saved [array get env SELVO_JOBS]
} -body {
    set points {}
    for {set n 0} {$n < 19} {incr n} {
        lappend points [list 0.01 $n]
    }
    set grouped {}
    foreach jobs {1 3 8} {
        set env(SELVO_JOBS) $jobs
        lappend grouped [::selvo::plain::groups $points]
    }
    list [llength [lindex $grouped 0]] [expr {[lindex $grouped 0] eq [lindex $grouped 1] && [lindex $grouped 1] eq [lindex $grouped 2]}] \
        [lmap group [lindex $grouped 0] {lmap point $group {lindex $point 1}}] \
        [::selvo::plain::groups {{0.01 0.0005} {1.5 0.331431}}]
} -cleanup {
    unset -nocomplain env(SELVO_JOBS)
    array set env $saved
} -result {8 1 {{0 8 16} {1 9 17} {2 10 18} {3 11} {4 12} {5 13} {6 14} {7 15}} {{{0.01 0.0005}} {{1.5 0.331431}}}}

# A fit record of a plain cell refuses tables that still miss the share, which happens
# when an axis is full before interpolation holds.
test plain-fit-refused {a plain record whose interpolation misses is refused, and one that holds is not} -setup {
    set samples [dict create cell sky130_fd_sc_hd__inv_2 seed 1 arc {from A to Y sense negative_unate} \
        capacitance {A {capacitance 0.0047 rise_capacitance 0.0047 fall_capacitance 0.0047}} \
        delay [dict create index_1 {0.1 0.3} index_2 {0.01 0.03} rounds 1 decks 1 points [plane -0.2 cell_fall 0.00061]]]
} -body {
    set refused [failure {::selvo::fit::plain $samples}]
    dict set samples delay points [plane -0.2 cell_fall 0.00059]
    set path [::selvo::fit::plain $samples]
    list $refused [dict get [::selvo::readjson $path] refused]
} -match glob -result {{sky130_fd_sc_hd__inv_2: cell_fall: linear interpolation misses the bench by 30.5% of the bound at slew 0.2 ns, load 0.01 pF * (recorded in *)} {}}

test plain-direct {a plain cell has no direct samples apart from its own, nor a basis study} -body {
    list [failure {::selvo::predict::direct inv_2 [file join $scratch lib] [::selvo::constraint::criterion pushout 0.1]}] \
        [failure {::selvo::predict::study buf_2 ""}]
} -result {{sky130_fd_sc_hd__inv_2 is a plain cell: its samples are direct runs already, and it has no -direct samples or basis study} {sky130_fd_sc_hd__buf_2 is a plain cell: its samples are direct runs already, and it has no -direct samples or basis study}}

file delete -force $scratch
cleanupTests

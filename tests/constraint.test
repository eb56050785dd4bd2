package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-constraint-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(SELVO_BUILD) [file join $scratch build]
unset -nocomplain env(SELVO_LAUNCH)

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

set pushout [::selvo::measure::criterion pushout 0.1]
set passfail [::selvo::measure::criterion passfail 0.1]

# rules and edges

test constraint-criterion {the two criteria are taken, any other name or fraction fails} -body {
    list [dict get $pushout fraction] [dict get $passfail criterion] \
        [failure {::selvo::measure::criterion bisection 0.1}] \
        [failure {::selvo::measure::criterion pushout 0}] [failure {::selvo::measure::criterion pushout 1}] \
        [failure {::selvo::measure::criterion pushout 0x10}]
} -result {0.1 passfail {criterion must be pushout or passfail, not bisection} {pushout fraction must be a number between 0 and 1, not 0} {pushout fraction must be a number between 0 and 1, not 1} {pushout fraction must be a number between 0 and 1, not 0x10}}

test constraint-tag {the default rule has no tag; others name the criterion or fraction} -body {
    list [::selvo::measure::tag $pushout] [::selvo::measure::tag $passfail] \
        [::selvo::measure::tag [::selvo::measure::criterion pushout 0.2]]
} -result {{} -passfail -pushout0.2}

test constraint-same {a record of another rule fails, in both directions} -body {
    list [failure {::selvo::measure::same $pushout {criterion passfail fraction 0.1} here}] \
        [failure {::selvo::measure::same $passfail {criterion pushout fraction 0.1} here}] \
        [failure {::selvo::measure::same $pushout {criterion pushout fraction 0.2} here}] \
        [failure {::selvo::measure::same $pushout {criterion pushout} here}] \
        [failure {::selvo::measure::same $pushout {criterion pushout fraction 0.1} here}]
} -result {{here was made under pass-fail, not pushout 0.1; run it again with -criterion pushout -pushout 0.1} {here was made under pushout 0.1, not pass-fail; run it again with -criterion passfail -pushout 0.1} {here was made under pushout 0.2, not pushout 0.1; run it again with -criterion pushout -pushout 0.1} {here records no fraction} {no error}}

test constraint-output-edge {setup of a rising D and hold of a falling D capture a 1} -body {
    lmap {kind edge} {setup rise setup fall hold rise hold fall} {::selvo::measure::output_edge $kind $edge}
} -result {rise fall fall rise}

test constraint-output-edge-bad {} -body {
    failure {::selvo::measure::output_edge recovery rise}
} -result {no constraint table recovery rise}

# the kit header's figures, written out so that these tests read no kit file
proc facts {} {
    set facts [dict create vdd 1.8 temperature 25.0 derate 1.0]
    foreach edge {rise fall} {
        dict set facts input_threshold_pct_$edge 0.5
        dict set facts output_threshold_pct_$edge 0.5
        dict set facts slew_lower_threshold_pct_$edge 0.2
        dict set facts slew_upper_threshold_pct_$edge 0.8
    }
    return $facts
}

test constraint-timing {ramps, a large offset of at least 1 ns and five estimates, and the window} -body {
    set fast [::selvo::measure::constraint_timing 0.01 0.5 [facts]]
    set slow [::selvo::measure::constraint_timing 1.5 0.01 [facts]]
    # estimate at 0.5 fF: 0.35 + 0.3 slew + 0.005 ns
    lmap value [list [dict get $fast rc] [dict get $fast rd] [dict get $fast big] [dict get $fast window] \
        [dict get $slow rc] [dict get $slow big] [dict get $slow window]] {format %.2f $value}
} -result {16.67 833.33 1790.00 1806.67 2500.00 4025.00 6525.00}

test constraint-grid {the 3 by 3 template gains its log mid-points} -body {
    ::selvo::sample::constraint_grid {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}}
} -result {index_1 {0.01 0.0707107 0.5 0.866025 1.5} index_2 {0.01 0.0707107 0.5 0.866025 1.5}}

test constraint-chain {each point is followed by its nearest, from the one nearest a measured point} -body {
    set grid {index_1 {0.01 0.1 1.0} index_2 {0.01 0.1 1.0}}
    list [::selvo::sample::chain {{0.01 0.01} {1.0 1.0} {0.1 0.01}} {} $grid] \
        [::selvo::sample::chain {{0.01 0.01} {1.0 1.0} {0.1 0.01}} {{related 1.0 constrained 0.1}} $grid]
} -result {{{0.01 0.01} {0.1 0.01} {1.0 1.0}} {{1.0 1.0} {0.1 0.01} {0.01 0.01}}}

# the reference pair, judged

proc reference {first second {status 0} {window 1806.67} {searched 1649.4}} {
    set timing [dict create rc 16.6667 rd 16.6667 big 1790.0 window $window]
    ::selvo::measure::reference [dict create reference_0 $first confirm_0 $second status_0 $status \
        window_0 $searched] 0 $timing here
}

test constraint-flatness-inside {two reference delays 0.1% apart are flat} -body {
    reference 272.0 272.272
} -result {272.0 272.272}

test constraint-flatness-past {just past 0.1% there is no flat region, in both orders} -body {
    list [failure {reference 272.0 272.28}] [failure {reference 272.28 272.0}]
} -result {{here: no flat region, clock-to-Q is 272.000 ps with data 1790 ps before the clock and 272.280 ps at 3580 ps} {here: no flat region, clock-to-Q is 272.280 ps with data 1790 ps before the clock and 272.000 ps at 3580 ps}}

test constraint-reference-uncaptured {a reference probe that did not capture fails the point} -body {
    failure {reference 0 0 6}
} -result {here: Q did not capture with data 1790 or 3580 ps before the clock}

test constraint-reference-window {a reference or search window just shorter than the ramp plus five delays fails} -body {
    list [reference 300.0 300.0 0 1516.67 1516.67] [failure {reference 300.0 300.0 0 1516.66}] \
        [failure {reference 300.0 300.0 0 1806.67 1516.66}]
} -result {{300.0 300.0} {here: window 1517 ps is shorter than five delays plus the ramp (1517 ps)} {here: window 1517 ps is shorter than five delays plus the ramp (1517 ps)}}

test constraint-reference-garbled {a missing or garbled reference fails} -body {
    set timing {rc 16.6667 rd 16.6667 big 1790.0 window 1806.67}
    list [failure {::selvo::measure::reference {reference_0 272 window_0 1900 status_0 0} 0 $timing here}] \
        [failure {::selvo::measure::reference {reference_0 272 confirm_0 nan window_0 1900 status_0 0} 0 $timing here}]
} -result {{here: result confirm_0 missing or not a number} {here: result confirm_0 missing or not a number}}

# one search, judged

proc search {status {low 72.7} {high 72.75} {lowoutcome 0} {highoutcome 1} {probes 10} {widenings 0} {rule {}}} {
    if {$rule eq ""} {
        set rule $::pushout
    }
    set results {}
    foreach name {status probes widenings low high lowoutcome highoutcome} {
        dict set results ${name}_1 [set $name]
    }
    ::selvo::measure::search $results 1 $rule here
}

test constraint-search-closed {a closed search gives its passing end} -body {
    search 0
} -result {value 72.75 probes 10 widenings 0}

test constraint-search-statuses {each failed search names its ends and their outcomes} -body {
    list [failure {search 1 -345.63 -337.71 1 1 4 8}] [failure {search 2 60 75 -1 1 30}] \
        [failure {search 3 60 75 1 -1}] [failure {search 4}] [failure {search 5}] [failure {search 9}]
} -result {{here: no bracket after 8 widenings, ends -345.63 ps (passed) and -337.71 ps (passed)} {here: not closed within 30 probes, ends 60.00 ps (not captured) and 75.00 ps (passed)} {here: passes below where it fails, ends 60.00 ps (passed) and 75.00 ps (not captured)} {here: Q was not at its old level when the clock rose, ends 72.70 ps (pushed out) and 72.75 ps (passed)} {here: searched without a flat reference} {here: search ended with status 9}}

test constraint-search-resolution {a pushout bracket just wider than 0.1 ps, or pass-fail than 0.25 ps, is not closed} -body {
    list [dict get [search 0 72.65 72.75] value] [failure {search 0 72.6 72.75}] \
        [dict get [search 0 41.0 41.25 -1 1 13 0 $passfail] value] [failure {search 0 41.0 41.3 -1 1 13 0 $passfail}]
} -result {72.75 {here: search reported closed with ends 72.60 ps (pushed out) and 72.75 ps (passed) after 10 probes and 0 widenings} 41.25 {here: search reported closed with ends 41.00 ps (not captured) and 41.30 ps (passed) after 13 probes and 0 widenings}}

test constraint-search-counts {a closed search past 30 probes or 8 widenings is garbled} -body {
    list [failure {search 0 72.7 72.75 0 1 31}] [failure {search 0 72.7 72.75 0 1 30 9}] \
        [dict get [search 0 72.7 72.75 0 1 30 8] probes]
} -result {{here: search reported closed with ends 72.70 ps (pushed out) and 72.75 ps (passed) after 31 probes and 0 widenings} {here: search reported closed with ends 72.70 ps (pushed out) and 72.75 ps (passed) after 30 probes and 9 widenings} 30}

test constraint-search-garbled {a missing or garbled search output fails} -body {
    list [failure {::selvo::measure::search {status_1 0 probes_1 9} 1 $pushout here}] \
        [failure {::selvo::measure::search {status_1 0 probes_1 9 widenings_1 0 low_1 1e3x high_1 2 lowoutcome_1 0 highoutcome_1 1} 1 $pushout here}]
} -result {{here: result widenings_1 missing or not a number} {here: result low_1 missing or not a number}}

test constraint-largest {the largest of each table over side states, in both orders} -body {
    set a {setup_rise 0.07 hold_fall -0.03}
    set b {setup_rise 0.05 hold_fall -0.01}
    list [::selvo::measure::largest [list $a $b]] [::selvo::measure::largest [list $b $a]] \
        [failure {::selvo::measure::largest {}}] [failure {::selvo::measure::largest [list $a {setup_rise 0.05}]}]
} -result {{setup_rise 0.07 hold_fall -0.01} {setup_rise 0.07 hold_fall -0.01} {no side state measured} {side states measured hold_fall, setup_rise and setup_rise}}

test constraint-deck-bad {a deck without points or with an unknown task, or a search without its reference, fails} -body {
    set description [::selvo::cell::load dfxtp_1]
    list [failure {::selvo::measure::constraint_deck $description rise {} [facts] $pushout {reference}}] \
        [failure {::selvo::measure::constraint_deck $description rise {{related 0.01 constrained 0.01}} [facts] $pushout {recovery}}] \
        [failure {::selvo::measure::constraint_deck $description rise {{related 0.01 constrained 0.01 setup {guess 0 half 200}}} [facts] $pushout {setup}}] \
        [failure {::selvo::measure::constraint_deck $description up {{related 0.01 constrained 0.01}} [facts] $pushout {reference}}]
} -result {{a constraint deck needs at least one point and one task} {unknown constraint task recovery} {a search needs the reference first} {output edge must be rise or fall, not up}}

# ngspice on the extracted cell, 10 ps slews

set description {}
set facts {}
proc deck {edge points tasks {rule {}}} {
    global description facts
    if {$description eq ""} {
        ::selvo::extract::cell dfxtp_1
        set description [::selvo::cell::load dfxtp_1]
        set facts [::selvo::measure::thresholds]
    }
    if {$rule eq ""} {
        set rule $::pushout
    }
    set deck [::selvo::measure::constraint_deck $description $edge $points $facts $rule $tasks]
    lindex [::selvo::deck::run constraint [list [dict create label "constraint test" \
        text [dict get $deck text] expected [dict get $deck expected]]]] 0
}

test constraint-three-probes {a probe far out captures flat, one close in is pushed out, one past the clock does not capture} -body {
    set results [deck rise {{related 0.01 constrained 0.01 offsets {1790 60 -20}}} {reference listsetup}]
    set reference [dict get $results reference_0]
    list [dict get $results outcome_3] [expr {abs([dict get $results delay_3] - $reference) < 0.01}] \
        [dict get $results outcome_4] [expr {[dict get $results delay_4] > 1.1 * $reference}] \
        [dict get $results outcome_5] [dict get $results delay_5]
} -result {1 1 0 1 -1 0}

test constraint-hold-probes {a hold probe far out is flat, one before the clock fails} -body {
    set results [deck fall {{related 0.01 constrained 0.01 offsets {1000 -120}}} {reference listhold}]
    list [dict get $results outcome_2] [expr {abs([dict get $results delay_2] - [dict get $results reference_0]) < 0.3}] \
        [dict get $results outcome_3]
} -result {1 1 -1}

# A setup search whose bracket starts 20 ps either side of a guess below the setup
# widens upward by twice its width each time, so its high end lies g + 20 + 40 (2^(k+1) - 2)
# ps after k widenings. From -15 ns the setup near 73 ps is passed at the eighth widening,
# from -30 ns only at a ninth.
test constraint-widening-limit {eight widenings find the bracket, a ninth is not tried} -body {
    set results [deck rise [list [dict create related 0.01 constrained 0.01 setup {guess -15000 half 20}] \
        [dict create related 0.01 constrained 0.01 setup {guess -30000 half 20}]] {reference setup}]
    list [dict get $results status_1] [dict get $results widenings_1] \
        [expr {abs([dict get $results high_1] - 72.8) < 2}] \
        [failure {::selvo::measure::search $results 3 $pushout far}]
} -match glob -result {0 8 1 {far: no bracket after 8 widenings, ends * ps (not captured) and * ps (not captured)}}

test constraint-probe-limit {a search that needs one probe more than its limit fails, at its limit it closes} -setup {
    set saved $::selvo::measure::mostprobes
} -body {
    set point {{related 0.01 constrained 0.01 setup {guess 70 half 20}}}
    set free [deck rise $point {reference setup}]
    set needed [dict get $free probes_1]
    set decks {}
    foreach most [list $needed [expr {$needed - 1}]] {
        set ::selvo::measure::mostprobes $most
        set deck [::selvo::measure::constraint_deck $description rise $point $facts $pushout {reference setup}]
        lappend decks [dict create label "$most probes" text [dict get $deck text] expected [dict get $deck expected]]
    }
    lassign [::selvo::deck::run constraint $decks] exact short
    list [dict get $exact status_1] [dict get $exact probes_1] [dict get $short status_1] \
        [expr {[dict get $short probes_1] == $needed - 1}] \
        [failure {::selvo::measure::search $short 1 $pushout short}]
} -cleanup {
    set ::selvo::measure::mostprobes $saved
} -match glob -result [list 0 * 2 1 "short: not closed within * probes, ends *"]

test constraint-flatness-deck {a deck asked for a flatness it cannot meet searches nothing and the point fails} -setup {
    set saved $::selvo::measure::flatness
} -body {
    set ::selvo::measure::flatness 1e-7
    set results [deck rise {{related 0.01 constrained 0.01 setup {guess 70 half 20}}} {reference setup}]
    set timing [::selvo::measure::constraint_timing 0.01 0.01 $facts]
    list [dict get $results status_0] [dict get $results status_1] [dict get $results probes_1] \
        [failure {::selvo::measure::reference $results 0 $timing flat}]
} -cleanup {
    set ::selvo::measure::flatness $saved
} -match glob -result {5 5 0 {flat: no flat region, clock-to-Q is * ps with data 1790 ps before the clock and * ps at 3580 ps}}

file delete -force $scratch
cleanupTests

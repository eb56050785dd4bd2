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

set pushout [::selvo::constraint::criterion pushout 0.1]
set passfail [::selvo::constraint::criterion passfail 0.1]

# rules and edges

test constraint-criterion {the two criteria are taken, any other name or fraction fails} -body {
    list [dict get $pushout fraction] [dict get $passfail criterion] \
        [failure {::selvo::constraint::criterion bisection 0.1}] \
        [failure {::selvo::constraint::criterion pushout 0}] [failure {::selvo::constraint::criterion pushout 1}] \
        [failure {::selvo::constraint::criterion pushout 0x10}]
} -result {0.1 passfail {criterion must be pushout or passfail, not bisection} {pushout fraction must be a number between 0 and 1, not 0} {pushout fraction must be a number between 0 and 1, not 1} {pushout fraction must be a number between 0 and 1, not 0x10}}

test constraint-tag {the default rule has no tag; others name the criterion or fraction} -body {
    list [::selvo::constraint::tag $pushout] [::selvo::constraint::tag $passfail] \
        [::selvo::constraint::tag [::selvo::constraint::criterion pushout 0.2]]
} -result {{} -passfail -pushout0.2}

test constraint-same {a record of another rule fails, in both directions} -body {
    list [failure {::selvo::constraint::same $pushout {criterion passfail fraction 0.1} here}] \
        [failure {::selvo::constraint::same $passfail {criterion pushout fraction 0.1} here}] \
        [failure {::selvo::constraint::same $pushout {criterion pushout fraction 0.2} here}] \
        [failure {::selvo::constraint::same $pushout {criterion pushout} here}] \
        [failure {::selvo::constraint::same $pushout {criterion pushout fraction 0.1} here}]
} -result {{here was made under pass-fail, not pushout 0.1; run it again with -criterion pushout -pushout 0.1} {here was made under pushout 0.1, not pass-fail; run it again with -criterion passfail -pushout 0.1} {here was made under pushout 0.2, not pushout 0.1; run it again with -criterion pushout -pushout 0.1} {here records no fraction} {no error}}

test constraint-output-edge {setup of a rising D and hold of a falling D capture a 1} -body {
    lmap {kind edge} {setup rise setup fall hold rise hold fall} {::selvo::constraint::output_edge $kind $edge}
} -result {rise fall fall rise}

test constraint-output-edge-bad {} -body {
    failure {::selvo::constraint::output_edge recovery rise}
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
    set fast [::selvo::constraint::timing 0.01 0.5 [facts]]
    set slow [::selvo::constraint::timing 1.5 0.01 [facts]]
    # estimate at 0.5 fF: 0.35 + 0.3 slew + 0.005 ns
    lmap value [list [dict get $fast rc] [dict get $fast rd] [dict get $fast big] [dict get $fast window] \
        [dict get $slow rc] [dict get $slow big] [dict get $slow window]] {format %.2f $value}
} -result {16.67 833.33 1790.00 1806.67 2500.00 4025.00 6525.00}

test constraint-grid {the 3 by 3 template gains its log mid-points} -body {
    ::selvo::sample::constraint_grid {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}}
} -result {index_1 {0.01 0.0707107 0.5 0.866025 1.5} index_2 {0.01 0.0707107 0.5 0.866025 1.5}}

# A chain line searches its first node from 200 ps either side of zero, its second from
# 20 ps either side of the first result and the others from 10 ps either side of the
# straight line through the two results before.
test constraint-chain {each node of a chain line after the first is bracketed around the results before it} -body {
    set line [lindex [::selvo::sample::Lines [::selvo::sample::Jobs row {0.01} {0.01 0.1 1.0} chain] {} \
        {setup_rise hold_fall}] 0]
    list [dict get $line edge] [dict get $line tables] \
        [lmap node [dict get $line nodes] {dict get $node brackets setup_rise}] \
        [lmap node [dict get $line nodes] {format %.4f [dict get $node along]}]
} -result {rise {setup_rise hold_fall} {{guess 0 half 200.0 chain 0} {guess 0 half 20.0 chain 1} {guess 0 half 10.0 chain 1}} {-4.6052 -2.3026 0.0000}}

# the reference pair, judged

proc reference {first second {status closed} {window 1806.67} {searched 1649.4}} {
    set timing [dict create rc 16.6667 rd 16.6667 big 1790.0 window $window]
    ::selvo::constraint::accept_reference [dict create status $status reference $first confirm $second \
        window $window flat 1 limit [expr {1.1 * $first}] span $searched] $timing here
}

test constraint-flatness-inside {two reference delays 0.1% apart are flat} -body {
    reference 272.0 272.272
} -result {272.0 272.272}

test constraint-flatness-past {just past 0.1% there is no flat region, in both orders} -body {
    list [failure {reference 272.0 272.28}] [failure {reference 272.28 272.0}]
} -result {{here: no flat region, clock-to-Q is 272.000 ps with data 1790 ps before the clock and 272.280 ps at 3580 ps} {here: no flat region, clock-to-Q is 272.280 ps with data 1790 ps before the clock and 272.000 ps at 3580 ps}}

test constraint-reference-uncaptured {a reference probe that did not capture fails the point} -body {
    failure {reference 0 0 noreference}
} -result {here: Q did not capture with data 1790 or 3580 ps before the clock}

test constraint-reference-window {a reference or search window just shorter than the ramp plus five delays fails} -body {
    list [reference 300.0 300.0 closed 1516.67 1516.67] [failure {reference 300.0 300.0 closed 1516.66}] \
        [failure {reference 300.0 300.0 closed 1806.67 1516.66}]
} -result {{300.0 300.0} {here: window 1517 ps is shorter than five delays plus the ramp (1517 ps)} {here: window 1517 ps is shorter than five delays plus the ramp (1517 ps)}}

test constraint-reference-status {a reference that ended otherwise, or with delays that are not positive, fails} -body {
    list [failure {reference 272.0 272.0 searching}] [failure {reference 0.0 0.0}] [failure {reference -1.0 -1.0}]
} -result {{here: reference ended with status searching} {here: reference delays 0 and 0 ps are not positive} {here: reference delays -1 and -1 ps are not positive}}

# one search, judged

proc search {status {low 72.7} {high 72.75} {lowoutcome 0} {highoutcome 1} {probes 10} {widenings 0} {width 0.1}} {
    set results {}
    foreach name {status probes widenings low high lowoutcome highoutcome} {
        dict set results $name [set $name]
    }
    ::selvo::constraint::accept_search $results $width here
}

test constraint-search-closed {a closed search gives its passing end} -body {
    search closed
} -result {value 72.75 probes 10 widenings 0}

test constraint-search-statuses {each failed search names its ends and their outcomes} -body {
    list [failure {search nobracket -345.63 -337.71 1 1 4 8}] [failure {search probelimit 60 75 -1 1 30}] \
        [failure {search inverted 60 75 1 -1}] [failure {search notold}] [failure {search noreference}] \
        [failure {search searching}]
} -result {{here: no bracket after 8 widenings, ends -345.63 ps (passed) and -337.71 ps (passed)} {here: not closed within 30 probes, ends 60.00 ps (not captured) and 75.00 ps (passed)} {here: passes below where it fails, ends 60.00 ps (passed) and 75.00 ps (not captured)} {here: Q was not at its old level when the clock rose, ends 72.70 ps (pushed out) and 72.75 ps (passed)} {here: searched without a flat reference} {here: search ended with status searching}}

test constraint-search-resolution {a bracket just wider than a stop width of 0.1 ps, or of 0.25 ps, is not closed} -body {
    list [dict get [search closed 72.65 72.75] value] [failure {search closed 72.6 72.75}] \
        [dict get [search closed 41.0 41.25 -1 1 13 0 0.25] value] [failure {search closed 41.0 41.3 -1 1 13 0 0.25}]
} -result {72.75 {here: search reported closed with ends 72.60 ps (pushed out) and 72.75 ps (passed) after 10 probes and 0 widenings} 41.25 {here: search reported closed with ends 41.00 ps (not captured) and 41.30 ps (passed) after 13 probes and 0 widenings}}

test constraint-search-counts {a closed search past 30 probes or 8 widenings is garbled} -body {
    list [failure {search closed 72.7 72.75 0 1 31}] [failure {search closed 72.7 72.75 0 1 30 9}] \
        [dict get [search closed 72.7 72.75 0 1 30 8] probes]
} -result {{here: search reported closed with ends 72.70 ps (pushed out) and 72.75 ps (passed) after 31 probes and 0 widenings} {here: search reported closed with ends 72.70 ps (pushed out) and 72.75 ps (passed) after 30 probes and 9 widenings} 30}

test constraint-search-missing {a search output without one of its fields fails} -body {
    list [failure {::selvo::constraint::accept_search {status closed probes 9} 0.1 here}] \
        [failure {::selvo::constraint::accept_search {status closed probes 9 widenings 0 low 72.7 high 72.75 lowoutcome 0} 0.1 here}]
} -result {{here: the search gave no widenings} {here: the search gave no highoutcome}}

# the bench and its probes' commands, on the extracted cells

set extracted {}
proc cell {name} {
    global extracted
    if {![dict exists $extracted $name]} {
        ::selvo::extract::cell $name
        dict set extracted $name [::selvo::cell::load $name]
    }
    dict get $extracted $name
}

proc point {related constrained {latch 0}} {
    dict create related $related constrained $constrained \
        timing [::selvo::constraint::timing $related $constrained [::selvo::measure::thresholds] $latch]
}

test constraint-bench-bad {an output edge other than rise or fall, or a time step that is no positive number, fails} -body {
    set flop [::selvo::cell::load dfxtp_1]
    lmap {edge step} {up {} rise 0 rise -4 rise 4ps} {
        failure {::selvo::constraint::bench $flop $edge [facts] $pushout {} $step}
    }
} -result {{output edge must be rise or fall, not up} {a constraint probe's time step must be a positive number of ps, not 0} {a constraint probe's time step must be a positive number of ps, not -4} {a constraint probe's time step must be a positive number of ps, not 4ps}}

# string is double takes NaN and Inf, and NaN is not at most zero
test constraint-bench-step-nan {a time step of NaN or Inf fails} -body {
    set flop [::selvo::cell::load dfxtp_1]
    lmap step {nan Inf} {
        failure {::selvo::constraint::bench $flop rise [facts] $pushout {} $step}
    }
} -result {{a constraint probe's time step must be a positive number of ps, not nan} {a constraint probe's time step must be a positive number of ps, not Inf}}

test constraint-lines-bad {an unknown table, or a table that captures the other edge of Q, fails before any probe} -body {
    set flop [cell dfxtp_1]
    set node [dict create related 0.01 constrained 0.01 along 0 brackets {}]
    lmap table {recovery_rise setup_fall hold_rise} {
        failure {::selvo::constraint::lines constraint $flop [list [dict create edge rise tables [list $table] \
            nodes [list $node]]] [::selvo::measure::thresholds] $pushout 0.1}
    }
} -result {{no constraint table recovery_rise} {setup_fall does not capture a Q rise} {hold_rise does not capture a Q rise}}

test constraint-bench-filled {every placeholder of the bench is filled, and the bench sets every parameter it lists} -body {
    set bench [::selvo::constraint::bench [cell dfxtp_1] rise [::selvo::measure::thresholds] $pushout]
    set circuit [dict get $bench circuit]
    list [regexp {@[A-Za-z0-9_]*@} $circuit] [dict get $bench parameters] \
        [lindex [regexp -inline -line {^\.param lead=.*$} $circuit] 0] \
        [lindex [regexp -inline -line {^xdut .*$} $circuit] 0] [lindex [regexp -inline -line {^cload .*$} $circuit] 0]
} -result {0 {lead back t1 rc rd old new load} {.param lead=1000 back=1e6 t1=2000 rc=16.6667 rd=16.6667 old=0 new=1.8000000000 load=0.5} {xdut clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1} {cload q 0 {load*1e-15}}}

# the first line, the parameters altered in order, whether reset follows the last of
# them at once and the transient follows reset
proc order {request} {
    set lines [dict get $request lines]
    set names {}
    set last -1
    set index 0
    foreach line $lines {
        if {[regexp {^alterparam (\S+) = \S+$} $line -> name]} {
            lappend names $name
            set last $index
        }
        incr index
    }
    set reset [lsearch -exact $lines reset]
    list [lindex $lines 0] $names [expr {$reset == $last + 1}] [string match "tran *" [lindex $lines $reset+1]]
}

# finding R24: ngspice keeps an altered parameter across reset, so a probe that left one
# out would run with the value of the probe before it
test constraint-request-parameters {every probe sets every parameter of the bench, side pins included, in order before reset} -body {
    set facts [::selvo::measure::thresholds]
    set out {}
    foreach {name edge sides} {dfxtp_1 rise {} dfxtp_1 fall {SCD 0} dlxtp_1 rise {} dlxtp_1 fall {} } {
        set bench [::selvo::constraint::bench [cell $name] $edge $facts $pushout $sides]
        set point [point 0.01 0.01 [dict get $bench latch]]
        foreach kind {reference setup hold} {
            set request [::selvo::constraint::request $bench $point $kind 72.5 1800 $kind here]
            lappend out [expr {[order $request] eq [list {destroy all} [dict get $bench parameters] 1 1]}]
        }
    }
    list [dict get [::selvo::constraint::bench [cell dfxtp_1] fall $facts $pushout {SCD 0}] parameters] $out
} -result {{lead back t1 rc rd old new load side_scd} {1 1 1 1 1 1 1 1 1 1 1 1}}

proc altered {request name} {
    lindex [regexp -inline -line "^alterparam $name = (\\S+)\$" [join [dict get $request lines] \n]] 1
}

test constraint-request-rounded {offsets enter the command rounded to 0.001 ps, in both directions} -body {
    set bench [::selvo::constraint::bench [cell dfxtp_1] rise [::selvo::measure::thresholds] $pushout]
    set point [point 0.01 0.01]
    set setup [::selvo::constraint::request $bench $point setup 72.34567 1800 setup_rise here]
    set early [::selvo::constraint::request $bench $point setup 72.34549 1800 setup_rise here]
    set hold [::selvo::constraint::request $bench $point hold -72.34567 1800 hold_fall here]
    list [altered $setup lead] [dict get $setup label] [altered $early lead] [altered $hold back] [dict get $hold label]
} -result {72.346 {here, setup probe at 72.346 ps} 72.345 -72.346 {here, hold probe at -72.346 ps}}

test constraint-request-hold {a hold probe moves D the reference offset and its own ramp before the clock, and back at the offset} -body {
    set bench [::selvo::constraint::bench [cell dfxtp_1] fall [::selvo::measure::thresholds] $pushout]
    set point [point 0.01 0.5]
    set hold [::selvo::constraint::request $bench $point hold -120 1800 hold_rise here]
    set setup [::selvo::constraint::request $bench $point setup 60 1800 setup_fall here]
    # big 1790 ps and a ramp of 833.333 ps at 0.5 ns
    list [altered $hold lead] [altered $hold back] [altered $setup lead] [altered $setup back]
} -result {2623.333 -120.0 60.0 1e6}

test constraint-request-step {the transient takes the bench's time step} -body {
    set facts [::selvo::measure::thresholds]
    lmap step {{} 1.0 0.25} {
        set bench [::selvo::constraint::bench [cell dfxtp_1] rise $facts $pushout {} $step]
        lindex [lsearch -inline -glob [dict get [::selvo::constraint::request $bench [point 0.01 0.01] setup 70 1800 setup_rise here] lines] {tran *}] 1
    }
} -result {4p 1p 0.25p}

test constraint-request-latch-hold {a latch's hold probe reads the lowest Q capturing a 1 and the highest capturing a 0, and the flip-flop's none} -body {
    set facts [::selvo::measure::thresholds]
    set out {}
    foreach {name edge kind} {dlxtp_1 rise hold dlxtp_1 fall hold dlxtp_1 rise setup dfxtp_1 rise hold} {
        set bench [::selvo::constraint::bench [cell $name] $edge $facts $pushout]
        set request [::selvo::constraint::request $bench [point 0.01 0.01 [dict get $bench latch]] $kind -100 1800 $kind here]
        lappend out [list [lindex [lsearch -inline -glob [dict get $request lines] {meas tran qkept *}] 3] \
            [dict get $request expected]]
    }
    set out
} -result {{min {qstart qend qkept}} {max {qstart qend qkept}} {{} {qstart qend}} {{} {qstart qend}}}

# results in which Q stays at its old level, captures the new one, or did not capture
proc wanted {bench kind} {
    set request [::selvo::constraint::request $bench [point 0.01 0.01] $kind 70 1800 $kind here]
    list [expr {[dict get $request crossing] ne ""}] \
        [lmap results {{qstart 0.0 qend 1.8} {qstart 0.0 qend 0.5} {qstart 1.0 qend 1.8}} {
            ::selvo::probe::Wanted $request $results
        }]
}

test constraint-request-crossing {the crossing is measured where Q switched, under pass-fail too, but not for a latch's hold under pass-fail} -body {
    set facts [::selvo::measure::thresholds]
    set out {}
    foreach rule [list $pushout $passfail] {
        set bench [::selvo::constraint::bench [cell dfxtp_1] rise $facts $rule]
        foreach kind {reference setup hold} {
            lappend out [wanted $bench $kind]
        }
    }
    foreach rule [list $pushout $passfail] {
        set bench [::selvo::constraint::bench [cell dlxtp_1] rise $facts $rule]
        set request [::selvo::constraint::request $bench [point 0.01 0.01] hold 70 1800 hold here]
        lappend out [expr {[dict get $request crossing] ne ""}]
    }
    set out
} -result {{1 {1 0 0}} {1 {1 0 0}} {1 {1 0 0}} {1 {1 0 0}} {1 {1 0 0}} {1 {1 0 0}} 1 0}

# one probe's results, judged

proc judged {kind results {rule {}} {edge rise} {limit 300.0}} {
    if {$rule eq ""} {
        set rule $::pushout
    }
    set bench [::selvo::constraint::bench [cell dfxtp_1] $edge [::selvo::measure::thresholds] $rule]
    set request [::selvo::constraint::request $bench [point 0.01 0.01] $kind 70 1800 $kind here]
    # the crossing in s, where the delay from the clock's edge is DELAY ps
    if {[dict exists $results delay]} {
        dict set results crossing [expr {([dict get $results delay] + [dict get $request origin]) * 1e-12}]
        dict unset results delay
    }
    lassign [::selvo::constraint::judge $bench $request $results $kind $limit] outcome delay f
    list $outcome [format %.3f $delay] [format %.3f $f]
}

# Q is settled within 10% of the 1.8 V swing, 0.18 V, and pushed out past 1.1 times the
# reference, here a limit of 300 ps
test constraint-judge-levels {Q 0.17 V from its old level passes and 0.19 V does not; 0.17 V from the new one captures and 0.19 V does not} -body {
    list [judged setup {qstart 0.17 qend 1.8 delay 280}] [judged setup {qstart 0.19 qend 1.8 delay 280}] \
        [judged setup {qstart 0.0 qend 1.63 delay 280}] [judged setup {qstart 0.0 qend 1.61}] \
        [judged setup {qstart 1.63 qend 0.0 delay 280} {} fall] [judged setup {qstart 1.61 qend 0.0 delay 280} {} fall] \
        [judged setup {qstart 1.8 qend 0.19} {} fall]
} -result {{1 280.000 -20.000} {-2 0.000 0.000} {1 280.000 -20.000} {-1 0.000 0.000} {1 280.000 -20.000} {-2 0.000 0.000} {-1 0.000 0.000}}

test constraint-judge-pushout {a delay just past the limit is pushed out under pushout, never for the reference, and read but never pushed out under pass-fail} -body {
    list [judged setup {qstart 0.0 qend 1.8 delay 299.99}] [judged setup {qstart 0.0 qend 1.8 delay 300.01}] \
        [judged hold {qstart 0.0 qend 1.8 delay 300.01}] [judged reference {qstart 0.0 qend 1.8 delay 300.01}] \
        [judged setup {qstart 0.0 qend 1.8 delay 300.01} $passfail] [judged hold {qstart 0.0 qend 1.8 delay 300.01} $passfail]
} -result {{1 299.990 -0.010} {0 300.010 0.010} {0 300.010 0.010} {1 300.010 0.010} {1 300.010 0.010} {1 300.010 0.010}}

test constraint-judge-garbled {a missing or garbled result fails the probe} -body {
    list [failure {judged setup {qstart 0.0 delay 280}}] [failure {judged setup {qstart nan qend 1.8 delay 280}}] \
        [failure {judged setup {qstart 0.0 qend 1.8e}}] [failure {judged setup {qstart 0.0 qend 1.8}}] \
        [failure {judged setup {qstart 0.0 qend 1.8 crossing 1e-9x}}]
} -result {{here, setup probe at 70.000 ps: result qend missing or not a number} {here, setup probe at 70.000 ps: result qstart missing or not a number} {here, setup probe at 70.000 ps: result qend missing or not a number} {here, setup probe at 70.000 ps: result crossing missing or not a number} {here, setup probe at 70.000 ps: result crossing missing or not a number}}

# probes on ngspice, extracted dfxtp_1 at 10 ps slews

# the stop width the searches of these tests close at, in ps
set width 0.1

# runs TASKS on the pool and ends its ngspice processes
proc probes {tasks} {
    try {
        ::selvo::probe::run constraint $tasks
    } finally {
        ::selvo::probe::finish constraint
    }
}

proc bench {edge {rule {}}} {
    if {$rule eq ""} {
        set rule $::pushout
    }
    ::selvo::constraint::bench [cell dfxtp_1] $edge [::selvo::measure::thresholds] $rule
}

# a task: the reference pair, then one probe of KIND at each offset, in the window and
# against the limit of the searches
proc Listed {bench point kind offsets} {
    set reference [::selvo::constraint::reference $bench $point "constraint test"]
    set outcomes {}
    foreach x $offsets {
        lappend outcomes [::selvo::constraint::probe $bench $point $kind $x [dict get $reference span] \
            [dict get $reference limit] $kind "constraint test"]
    }
    list $reference $outcomes
}

# a task: one search of KIND once the reference task has ended
proc Searched {bench point kind guess half} {
    set reference [::selvo::probe::await reference]
    ::selvo::constraint::search $bench $point $kind $guess $half $::width $reference $kind "constraint test"
}

# the reference task, then a setup search from each guess, 20 ps either side
proc searches {guesses} {
    set bench [bench rise]
    set point [point 0.01 0.01]
    set tasks [dict create reference [list ::selvo::constraint::reference $bench $point "constraint test"]]
    foreach guess $guesses {
        dict set tasks $guess [list Searched $bench $point setup $guess 20]
    }
    probes $tasks
}

test constraint-three-probes {a probe far out captures flat, one close in is pushed out, one past the clock does not capture} -body {
    lassign [dict get [probes [dict create listed [list Listed [bench rise] [point 0.01 0.01] setup {1790 60 -20}]]] listed] \
        reference outcomes
    set first [dict get $reference reference]
    lassign $outcomes far close past
    list [lindex $far 0] [expr {abs([lindex $far 1] - $first) < 0.01}] \
        [lindex $close 0] [expr {[lindex $close 1] > 1.1 * $first}] \
        [lindex $past 0] [format %g [lindex $past 1]]
} -result {1 1 0 1 -1 0}

test constraint-hold-probes {a hold probe far out is flat, one before the clock fails} -body {
    lassign [dict get [probes [dict create listed [list Listed [bench fall] [point 0.01 0.01] hold {1000 -120}]]] listed] \
        reference outcomes
    lassign $outcomes far before
    list [lindex $far 0] [expr {abs([lindex $far 1] - [dict get $reference reference]) < 0.3}] [lindex $before 0]
} -result {1 1 -1}

# A setup search whose bracket starts 20 ps either side of a guess below the setup
# widens upward by twice its width each time, so its high end lies g + 20 + 40 (2^(k+1) - 2)
# ps after k widenings. From -15 ns the setup near 73 ps is passed at the eighth widening,
# from -30 ns only at a ninth.
test constraint-widening-limit {eight widenings find the bracket, a ninth is not tried} -body {
    set results [searches {-15000 -30000}]
    set near [dict get $results -15000]
    list [dict get $near status] [dict get $near widenings] [expr {abs([dict get $near high] - 72.8) < 2}] \
        [failure {::selvo::constraint::accept_search [dict get $results -30000] $width far}]
} -match glob -result {closed 8 1 {far: no bracket after 8 widenings, ends * ps (not captured) and * ps (not captured)}}

test constraint-probe-limit {a search that needs one probe more than its limit fails, at its limit it closes} -setup {
    set saved $::selvo::constraint::mostprobes
} -body {
    set needed [dict get [searches 70] 70 probes]
    set ::selvo::constraint::mostprobes $needed
    set exact [dict get [searches 70] 70]
    set ::selvo::constraint::mostprobes [expr {$needed - 1}]
    set short [dict get [searches 70] 70]
    list [dict get $exact status] [expr {[dict get $exact probes] == $needed}] [dict get $short status] \
        [expr {[dict get $short probes] == $needed - 1}] \
        [failure {::selvo::constraint::accept_search $short $width short}]
} -cleanup {
    set ::selvo::constraint::mostprobes $saved
} -match glob -result [list closed 1 probelimit 1 "short: not closed within * probes, ends *"]

test constraint-flatness-probes {a reference asked for a flatness it cannot meet leaves its searches without probes and the point fails} -setup {
    set saved $::selvo::constraint::flatness
} -body {
    set ::selvo::constraint::flatness 1e-7
    set results [searches 70]
    set reference [dict get $results reference]
    list [dict get $reference status] [dict get $results 70 status] [dict get $results 70 probes] \
        [failure {::selvo::constraint::accept_reference $reference [dict get [point 0.01 0.01] timing] flat}]
} -cleanup {
    set ::selvo::constraint::flatness $saved
} -match glob -result {unflat noreference 0 {flat: no flat region, clock-to-Q is * ps with data 1790 ps before the clock and * ps at 3580 ps}}

file delete -force $scratch
cleanupTests

namespace eval ::selvo::measure {
    # data edges are kept sharp and far from the clock, so their slew does not matter
    variable dataslew 0.05
    variable settle 1.0
    variable margin 1.5
}

# bench facts from the shipped header: volts, thresholds as fractions, derate
proc ::selvo::measure::thresholds {} {
    set header [::selvo::liberty::header]
    set facts [dict create vdd [dict get $header nom_voltage] \
        temperature [dict get $header temperature] \
        derate [dict get $header slew_derate_from_library]]
    foreach name {input_threshold_pct_rise output_threshold_pct_rise
                  slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
                  input_threshold_pct_fall output_threshold_pct_fall
                  slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        dict set facts $name [expr {[dict get $header $name] / 100.0}]
    }
    foreach edge {rise fall} {
        if {[dict get $facts input_threshold_pct_$edge] != [dict get $facts input_threshold_pct_rise]
            || [dict get $facts output_threshold_pct_$edge] != [dict get $facts output_threshold_pct_rise]
            || [dict get $facts slew_lower_threshold_pct_$edge] != [dict get $facts slew_lower_threshold_pct_rise]
            || [dict get $facts slew_upper_threshold_pct_$edge] != [dict get $facts slew_upper_threshold_pct_rise]} {
            ::selvo::fail "the benches take rise and fall thresholds to be equal, and the header's differ"
        }
    }
    return $facts
}

# full swing of a straight ramp whose slew runs between the slew thresholds
proc ::selvo::measure::ramp {slew facts} {
    set share [expr {[dict get $facts slew_upper_threshold_pct_rise] - [dict get $facts slew_lower_threshold_pct_rise]}]
    expr {$slew * [dict get $facts derate] / $share}
}

# An upper estimate of CLK-to-Q delay for windows and steps. The window is checked
# against the measured delay afterwards, so a low estimate fails the point.
proc ::selvo::measure::estimate {slew load} {
    expr {0.35 + 0.3 * $slew + 10.0 * $load}
}

# Breakpoints are written to 0.01 ps. Edge starts are placed on a 1 ps grid by the
# timelines, since ngspice-45 stopped with "timestep too small" at some unaligned ones.
proc ::selvo::measure::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.5fn $time] [format %.6g $value]
    }
    return [join $words " "]
}

proc ::selvo::measure::align {time} {
    expr {ceil($time * 1000.0 - 1e-6) / 1000.0}
}

proc ::selvo::measure::step {ramp load} {
    set fastest [expr {min($ramp, 0.02 + 10.0 * $load)}]
    expr {min(0.01, max(0.001, $fastest / 50.0))}
}

# Clock edges: a priming edge that sets Q from its power-up state, a capture of 1
# (Q rises) and a capture of 0 (Q falls). D moves in the low phase, far from every edge.
proc ::selvo::measure::timeline {slew load facts} {
    variable dataslew
    variable settle
    variable margin
    set vdd [dict get $facts vdd]
    set ramp [ramp $slew $facts]
    set dataramp [ramp $dataslew $facts]
    set window [expr {$ramp + 5.0 * [estimate $slew $load]}]
    set clock [list 0 0]
    set data [list 0 0]
    set time 0.5
    set edges {}
    foreach next {1 0 {}} {
        lappend clock $time 0 [expr {$time + $ramp}] $vdd
        lappend edges [list $time [expr {$time + $window}]]
        set time [align [expr {$time + $window}]]
        lappend clock $time $vdd [expr {$time + $ramp}] 0
        set time [align [expr {$time + $ramp + $settle}]]
        if {$next ne ""} {
            set from [expr {$next ? 0 : $vdd}]
            set to [expr {$next ? $vdd : 0}]
            lappend data $time $from [expr {$time + $dataramp}] $to
            set time [align [expr {$time + $dataramp + $margin + $ramp}]]
        }
    }
    set time [expr {$time + 1.0}]
    lappend clock $time 0
    lappend data $time 0
    dict create clock [pwl $clock] data [pwl $data] ramp $ramp window $window \
        rise [lindex $edges 1] fall [lindex $edges 2] stop $time \
        step [step $ramp $load]
}

proc ::selvo::measure::instance {netlist cell} {
    set text [::selvo::readfile $netlist]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        ::selvo::fail "[file tail $netlist] has no .subckt $cell"
    }
    string tolower [string trim $ports]
}

proc ::selvo::measure::netlist {cell} {
    set path [::selvo::build extracted $cell.spice]
    if {![file readable $path]} {
        ::selvo::fail "$cell: no extracted netlist $path; run selvo extract first"
    }
    return $path
}

proc ::selvo::measure::common {description facts} {
    set cell [dict get $description name]
    set netlist [netlist $cell]
    dict create CELL $cell MODELS [::selvo::kit::file models] NETLIST $netlist \
        CONNECT [instance $netlist $cell] TEMP [dict get $facts temperature] \
        VDD [dict get $facts vdd]
}

proc ::selvo::measure::clock_to_q_deck {description slew load facts} {
    set clock [string tolower [::selvo::cell::clock $description]]
    set data [string tolower [::selvo::cell::data $description]]
    set output [string tolower [lindex [::selvo::cell::pins $description output] 0]]
    set vdd [dict get $facts vdd]
    set times [timeline $slew $load $facts]
    set values [common $description $facts]
    dict set values SLEW $slew
    dict set values LOAD $load
    dict set values LOADFF [format %.6g [expr {$load * 1e3}]]
    dict set values SIDES ""
    dict set values CLOCKPIN $clock
    dict set values DATAPIN $data
    dict set values OUTPIN $output
    dict set values CLOCK [dict get $times clock]
    dict set values DATA [dict get $times data]
    dict set values STEP [format %.4gn [dict get $times step]]
    dict set values STOP [format %.5fn [dict get $times stop]]
    dict set values VCLOCK [expr {$vdd * [dict get $facts input_threshold_pct_rise]}]
    dict set values VOUT [expr {$vdd * [dict get $facts output_threshold_pct_rise]}]
    dict set values VLOW [expr {$vdd * [dict get $facts slew_lower_threshold_pct_rise]}]
    dict set values VHIGH [expr {$vdd * [dict get $facts slew_upper_threshold_pct_rise]}]
    dict set values DERATE [dict get $facts derate]
    dict set values VSETTLE [expr {0.1 * $vdd}]
    foreach edge {rise fall} {
        lassign [dict get $times $edge] start end
        dict set values START_[string toupper $edge] [format %.5fn $start]
        dict set values END_[string toupper $edge] [format %.5fn $end]
    }
    dict create text [::selvo::deck::expand clock_to_q $values] times $times \
        expected {start_rise level_rise start_fall level_fall} \
        optional {tpcq_rise tccq_rise transition_rise tpcq_fall tccq_fall transition_fall}
}

proc ::selvo::measure::Result {results name label} {
    if {![dict exists $results $name] || ![::selvo::deck::finite [dict get $results $name]]} {
        ::selvo::fail "$label: result $name missing or not a number"
    }
    dict get $results $name
}

# Q is judged by its levels at the start and end of each window before any delay is
# read: a window in which Q did not go from within 10% of its old rail to within 10%
# of its new one did not capture.
proc ::selvo::measure::clock_to_q {results times facts label} {
    set vdd [dict get $facts vdd]
    set out [dict create]
    foreach edge {rise fall} origin [list 0.0 $vdd] target [list $vdd 0.0] {
        set start [Result $results start_$edge $label]
        set level [Result $results level_$edge $label]
        if {abs($start - $origin) > 0.1 * $vdd} {
            ::selvo::fail "$label: Q did not $edge: [format %.3f $start] V at the start of the window"
        }
        if {abs($level - $target) > 0.1 * $vdd} {
            ::selvo::fail "$label: Q did not $edge: [format %.3f $level] V at the end of the window"
        }
        foreach name {tpcq tccq transition} {
            # seconds from the bench, nanoseconds in Liberty
            set value [expr {[Result $results ${name}_$edge $label] * 1e9}]
            if {$value <= 0} {
                ::selvo::fail "$label: $name $edge is [format %.4g $value] ns, not positive"
            }
            dict set out ${name}_$edge $value
        }
        if {[dict get $out tccq_$edge] > [dict get $out tpcq_$edge]} {
            ::selvo::fail "$label: the first crossing of Q lies after the last ($edge)"
        }
        set needed [expr {[dict get $times ramp] + 5.0 * [dict get $out tpcq_$edge]}]
        if {[dict get $times window] < $needed} {
            ::selvo::fail "$label: window [format %.3f [dict get $times window]] ns is shorter than\
                five delays plus the ramp ([format %.3f $needed] ns, $edge)"
        }
    }
    return $out
}

# D to Q of a latch, with the enable held at the level that opens it from the start, so
# that the operating point already has Q following D.
proc ::selvo::measure::data_to_q_deck {description point facts} {
    set enable [::selvo::cell::clock $description]
    set data [::selvo::cell::data $description]
    set output [lindex [::selvo::cell::pins $description output] 0]
    set arc [dict create from $data to $output sense positive_unate]
    set sides [list "vside_[string tolower $enable] [string tolower $enable] 0 [dict get $facts vdd]"]
    ::selvo::plain::deck $description [list $point] $facts $arc $sides ::selvo::measure::estimate
}

proc ::selvo::measure::data_to_q {results point facts label} {
    set figures [::selvo::plain::figures $results 0 $point positive_unate $facts $label ::selvo::measure::estimate]
    set out [dict create]
    foreach edge {rise fall} {
        dict set out tpdq_$edge [dict get $figures cell_$edge]
        dict set out tcdq_$edge [dict get $figures early_$edge]
        dict set out data_transition_$edge [dict get $figures ${edge}_transition]
        if {[dict get $out tpdq_$edge] <= 0} {
            ::selvo::fail "$label: tpdq $edge is [format %.4g [dict get $out tpdq_$edge]] ns, not positive"
        }
    }
    return $out
}

# The pin is ramped up and down twice, and the second pair is measured, after the
# cell has settled into the state that the side pins set.
proc ::selvo::measure::capacitance_deck {description pin sides facts} {
    set vdd [dict get $facts vdd]
    set ramp [ramp 0.01 $facts]
    set lines {}
    set names {}
    foreach {side level} $sides {
        lappend lines "vside_[string tolower $side] [string tolower $side] 0 [expr {$level ? $vdd : 0}]"
        lappend names $side=$level
    }
    set points [list 0 0]
    set time 0.5
    set windows {}
    foreach cycle {1 2} {
        lappend points $time 0 [expr {$time + $ramp}] $vdd
        lappend windows $time [expr {$time + $ramp + 2.0}]
        set time [expr {$time + 3.0}]
        lappend points $time $vdd [expr {$time + $ramp}] 0
        lappend windows $time [expr {$time + $ramp + 2.0}]
        set time [expr {$time + 3.0}]
    }
    lappend points $time 0
    set loads {}
    foreach output [::selvo::cell::pins $description output] {
        lappend loads "cload_[string tolower $output] [string tolower $output] 0 0.5f"
    }
    lassign [lrange $windows 4 7] risefrom riseto fallfrom fallto
    set values [common $description $facts]
    dict set values PIN $pin
    dict set values SIDE [expr {[llength $names] ? [join $names ", "] : "no side pins"}]
    dict set values SIDES [join $lines \n]
    dict set values PINNODE [string tolower $pin]
    dict set values RAMP [pwl $points]
    dict set values LOADS [join $loads \n]
    dict set values STEP 1p
    dict set values STOP [format %.5fn $time]
    dict set values RISE_FROM [format %.5fn $risefrom]
    dict set values RISE_TO [format %.5fn $riseto]
    dict set values FALL_FROM [format %.5fn $fallfrom]
    dict set values FALL_TO [format %.5fn $fallto]
    dict create text [::selvo::deck::expand capacitance $values] \
        expected {capacitance_rise capacitance_fall}
}

# the largest over side states, for each edge; capacitance is the mean of the two
proc ::selvo::measure::pin_capacitance {states label} {
    if {![llength $states]} {
        ::selvo::fail "$label: no capacitance measured"
    }
    set rise -1
    set fall -1
    foreach results $states {
        foreach edge {rise fall} {
            set value [dict get $results capacitance_$edge]
            if {$value <= 0} {
                ::selvo::fail "$label: $edge capacitance [format %.4g $value] F is not positive"
            }
            set $edge [expr {max([set $edge], $value)}]
        }
    }
    dict create rise_capacitance $rise fall_capacitance $fall \
        capacitance [expr {($rise + $fall) / 2.0}]
}

namespace eval ::selvo::measure {
    # Searches stop at these resolutions (ps), after at most this many probes a search
    # and this many widenings of a bracket. A bracket opens 20 ps either side of its
    # neighbour's result, or 200 ps either side of zero at the first node.
    variable resolution {pushout 0.1 passfail 0.25}
    variable mostprobes 30
    variable mostwidenings 8
    variable neighbourhalf 20.0
    variable firsthalf 200.0
    variable flatness 0.001
    # Q carries the lightest load of the delay template while constraints are measured
    variable constraintload 0.0005
    # the priming edge and the earliest data and capture edges, in ps
    variable priming {50 66.6667 400 416.667}
    variable datafloor 500.0
    variable clockfloor 1000.0
    variable criteria {pushout passfail}
    # the largest time step of a constraint probe, in ps
    variable constraintstep 4.0
}

# The file-name tag and the words of a rule; the default rule has no tag
proc ::selvo::measure::tag {rule} {
    if {[dict get $rule criterion] eq "passfail"} {
        return -passfail
    }
    if {[dict get $rule fraction] == 0.1} {
        return ""
    }
    return -pushout[format %g [dict get $rule fraction]]
}

proc ::selvo::measure::describe {rule} {
    if {[dict get $rule criterion] eq "passfail"} {
        return "pass-fail"
    }
    format "pushout %g" [dict get $rule fraction]
}

# a record made under another rule than the one asked for stops the command
proc ::selvo::measure::same {rule record where} {
    foreach key {criterion fraction} {
        if {![dict exists $record $key]} {
            ::selvo::fail "$where records no $key"
        }
    }
    set made [criterion [dict get $record criterion] [dict get $record fraction]]
    if {[dict get $made criterion] ne [dict get $rule criterion]
            || ([dict get $rule criterion] eq "pushout" && [dict get $made fraction] != [dict get $rule fraction])} {
        ::selvo::fail "$where was made under [describe $made], not [describe $rule];\
            run it again with -criterion [dict get $rule criterion] -pushout [dict get $rule fraction]"
    }
}

proc ::selvo::measure::criterion {name fraction} {
    variable criteria
    if {$name ni $criteria} {
        ::selvo::fail "criterion must be [join $criteria { or }], not $name"
    }
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction >= 1} {
        ::selvo::fail "pushout fraction must be a number between 0 and 1, not $fraction"
    }
    dict create criterion $name fraction [expr {double($fraction)}]
}

# Q's level before and after a capture that makes it rise or fall
proc ::selvo::measure::levels {edge vdd} {
    expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}
}

# The edge of Q that a table's probes capture: setup of a rising D and hold of a
# falling D both capture a 1, since the hold probe's D was high at the clock.
proc ::selvo::measure::output_edge {kind edge} {
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        ::selvo::fail "no constraint table $kind $edge"
    }
    expr {($kind eq "setup") == ($edge eq "rise") ? "rise" : "fall"}
}

# Ramps, the large offset of the flat reference and the window, in ps. A latch's
# reference delay runs from D's edge, so it is estimated at the constrained slew.
proc ::selvo::measure::constraint_timing {related constrained facts {latch 0}} {
    variable constraintload
    set flat [expr {1000.0 * [estimate [expr {$latch ? $constrained : $related}] $constraintload]}]
    set rc [expr {1000.0 * [ramp $related $facts]}]
    set rd [expr {1000.0 * [ramp $constrained $facts]}]
    dict create rc $rc rd $rd big [expr {max(1000.0, 5.0 * $flat)}] window [expr {$rc + 5.0 * $flat}]
}

# a vector element for compose, where an unbracketed minus would join its neighbour
proc ::selvo::measure::Number {value} {
    set text [format %.6g $value]
    expr {$value < 0 ? "($text)" : $text}
}

# One deck holds every probe that captures one edge of Q at a list of points: the
# flat reference, then the setup and hold searches that share it, in one ngspice
# process. Each point is a dict of related and constrained slew (ns), a guess and half
# width (ps) for each search task, and offsets (ps) for listed probes.
proc ::selvo::measure::constraint_deck {description edge points facts rule tasks {step {}}} {
    variable resolution
    variable constraintstep
    variable mostprobes
    variable mostwidenings
    variable flatness
    variable priming
    variable datafloor
    variable clockfloor
    variable constraintload
    set codes {reference 0 setup 1 hold 2 listsetup 3 listhold 4}
    if {$edge ni {rise fall}} {
        ::selvo::fail "output edge must be rise or fall, not $edge"
    }
    if {![llength $points] || ![llength $tasks]} {
        ::selvo::fail "a constraint deck needs at least one point and one task"
    }
    set listed 0
    foreach task $tasks {
        if {![dict exists $codes $task]} {
            ::selvo::fail "unknown constraint task $task"
        }
        if {$task in {setup hold} && [lindex $tasks 0] ne "reference"} {
            ::selvo::fail "a search needs the reference first"
        }
        if {$task in {listsetup listhold}} {
            set listed [llength [dict get [lindex $points 0] offsets]]
        }
    }
    set latch [::selvo::cell::is_latch $description]
    set vdd [dict get $facts vdd]
    lassign [levels $edge $vdd] old new
    if {$step eq ""} {
        set step $constraintstep
    }
    if {![string is double -strict $step] || $step <= 0} {
        ::selvo::fail "a constraint deck's time step must be a positive number of ps, not $step"
    }
    set default [dict get $resolution [dict get $rule criterion]]
    set vectors {RC {} RD {} BIG {} WINDOW {} GUESS {} HALF {} WIDTH {} CHAIN {} ALONG {} OFFSETS {}}
    foreach point $points {
        set timing [constraint_timing [dict get $point related] [dict get $point constrained] $facts $latch]
        foreach key {rc rd big window} {
            dict lappend vectors [string toupper $key] [Number [dict get $timing $key]]
        }
        dict lappend vectors ALONG [Number [expr {[dict exists $point along] ? [dict get $point along] : 0}]]
        foreach task $tasks {
            if {$task in {setup hold}} {
                set width [expr {[dict exists $point $task width] ? [dict get $point $task width] : $default}]
                if {![string is double -strict $width] || $width <= 0} {
                    ::selvo::fail "a search's stop width must be a positive number of ps, not $width"
                }
                dict lappend vectors GUESS [Number [dict get $point $task guess]]
                dict lappend vectors HALF [Number [dict get $point $task half]]
                dict lappend vectors WIDTH [Number $width]
                dict lappend vectors CHAIN [expr {[dict exists $point $task chain] && [dict get $point $task chain]}]
            } else {
                dict lappend vectors GUESS 0
                dict lappend vectors HALF 0
                dict lappend vectors WIDTH 0
                dict lappend vectors CHAIN 0
            }
            if {$task in {listsetup listhold}} {
                if {[llength [dict get $point offsets]] != $listed} {
                    ::selvo::fail "every point of a listed deck needs $listed offsets"
                }
                foreach offset [dict get $point offsets] {
                    dict lappend vectors OFFSETS [Number $offset]
                }
            } else {
                for {set j 0} {$j < $listed} {incr j} {
                    dict lappend vectors OFFSETS 0
                }
            }
        }
    }
    set values [common $description $facts]
    dict for {key list} $vectors {
        dict set values $key [expr {[llength $list] ? [join $list " "] : 0}]
    }
    set criterion [dict get $rule criterion]
    dict set values TITLE "[join $tasks {, }] capturing a [expr {$edge eq "rise" ? 1 : 0}]"
    dict set values CRITERION [expr {$criterion eq "pushout" ? "pushout [dict get $rule fraction]" : "pass-fail"}]
    dict set values SIDES ""
    dict set values CLOCKPIN [string tolower [::selvo::cell::clock $description]]
    dict set values DATAPIN [string tolower [::selvo::cell::data $description]]
    dict set values OUTPIN [string tolower [lindex [::selvo::cell::pins $description output] 0]]
    dict set values LOADFF [Number [expr {$constraintload * 1e3}]]
    lassign $priming rise top fall low
    # A flip-flop's priming pulse stores D's old level. A latch's gate is open from the
    # operating point on, passing D, until its closing edge at t1. A gate opened during
    # the run leaves an internal node settling for tens of ns, over which the D-to-Q
    # delay of dlxtp_1 grew by 3 ps, and the reference would depend on when D moved.
    if {$latch} {
        dict set values PRIMING ""
        dict set values BEFORE $vdd
        dict set values AFTER 0
    } else {
        dict set values PRIMING "${rise}p 0 ${top}p $vdd ${fall}p $vdd ${low}p 0"
        dict set values BEFORE 0
        dict set values AFTER $vdd
    }
    dict set values LATCH $latch
    dict set values FARTHEST [expr {$new > $old ? "min" : "max"}]
    dict set values DATAFLOOR $datafloor
    dict set values CLOCKFLOOR $clockfloor
    dict set values TASKS [join [lmap task $tasks {dict get $codes $task}] " "]
    dict set values NTASKS [llength $tasks]
    dict set values POINTS [llength $points]
    dict set values LISTED $listed
    dict set values PUSHOUT [expr {$criterion eq "pushout"}]
    dict set values FRACTION [dict get $rule fraction]
    dict set values FLATNESS $flatness
    dict set values MOSTPROBES $mostprobes
    dict set values MOSTWIDENINGS $mostwidenings
    dict set values OLD $old
    dict set values NEW $new
    dict set values VSETTLE [expr {0.1 * $vdd}]
    dict set values VOUT [expr {$vdd * [dict get $facts output_threshold_pct_rise]}]
    dict set values STEP [format %.6g $step]
    set expected {}
    set n 0
    foreach point $points {
        foreach task $tasks {
            switch -- $task {
                reference {lappend expected reference_$n confirm_$n window_$n status_$n}
                setup - hold {
                    foreach name {status probes widenings low high lowoutcome highoutcome} {
                        lappend expected ${name}_$n
                    }
                }
                default {
                    for {set j 0} {$j < $listed} {incr j} {
                        lappend expected outcome_[expr {$n * $listed + $j}] delay_[expr {$n * $listed + $j}]
                    }
                }
            }
            incr n
        }
    }
    dict create text [::selvo::deck::expand constraint $values] expected $expected
}

proc ::selvo::measure::Outcome {code} {
    switch -- $code {
        1 {return passed}
        0 {return "pushed out"}
        -1 {return "not captured"}
        -2 {return "Q not at its old level"}
    }
    return "outcome $code"
}

# The reference pair of one point: both probes captured, the two delays within the
# flatness share of each other, and the window long enough for five such delays.
proc ::selvo::measure::reference {results n timing label} {
    variable flatness
    set status [Result $results status_$n $label]
    set first [Result $results reference_$n $label]
    set second [Result $results confirm_$n $label]
    set big [dict get $timing big]
    if {$status == 6} {
        ::selvo::fail "$label: Q did not capture with data [format %.0f $big] or [format %.0f [expr {2 * $big}]] ps before the clock"
    }
    if {$status ni {0 5}} {
        ::selvo::fail "$label: reference ended with status $status"
    }
    if {$first <= 0 || $second <= 0} {
        ::selvo::fail "$label: reference delays [format %.4g $first] and [format %.4g $second] ps are not positive"
    }
    if {abs($second - $first) > $flatness * abs($second)} {
        ::selvo::fail [format "%s: no flat region, clock-to-Q is %.3f ps with data %.0f ps before the clock and %.3f ps at %.0f ps" \
            $label $first $big $second [expr {2 * $big}]]
    }
    # the reference probes ran in the estimated window and the searches in the deck's own
    set needed [expr {[dict get $timing rc] + 5.0 * max($first, $second)}]
    set searched [Result $results window_$n $label]
    foreach window [list [dict get $timing window] $searched] {
        if {$window < $needed} {
            ::selvo::fail [format "%s: window %.0f ps is shorter than five delays plus the ramp (%.0f ps)" \
                $label $window $needed]
        }
    }
    list $first $second
}

# One search: its passing end, with the probes and widenings it took. A search that
# found no bracket or did not close it fails the point with both ends and their outcomes.
proc ::selvo::measure::search {results n rule label {width {}}} {
    variable resolution
    variable mostprobes
    variable mostwidenings
    foreach name {status probes widenings low high lowoutcome highoutcome} {
        set $name [Result $results ${name}_$n $label]
    }
    set ends [format "%.2f ps (%s) and %.2f ps (%s)" $low [Outcome $lowoutcome] $high [Outcome $highoutcome]]
    switch -- $status {
        0 {}
        1 {::selvo::fail "$label: no bracket after $widenings widenings, ends $ends"}
        2 {::selvo::fail "$label: not closed within $mostprobes probes, ends $ends"}
        3 {::selvo::fail "$label: passes below where it fails, ends $ends"}
        4 {::selvo::fail "$label: Q was not at its old level when the clock rose, ends $ends"}
        5 {::selvo::fail "$label: searched without a flat reference"}
        default {::selvo::fail "$label: search ended with status $status"}
    }
    set tolerance [expr {$width eq "" ? [dict get $resolution [dict get $rule criterion]] : $width}]
    if {$highoutcome != 1 || $lowoutcome == 1 || $high - $low > $tolerance + 1e-6
            || $probes > $mostprobes || $widenings > $mostwidenings} {
        ::selvo::fail "$label: search reported closed with ends $ends after $probes probes and $widenings widenings"
    }
    dict create value $high probes $probes widenings $widenings
}

# The largest value of each table over the side states of one point
proc ::selvo::measure::largest {states} {
    if {![llength $states]} {
        ::selvo::fail "no side state measured"
    }
    set tables [lsort [dict keys [lindex $states 0]]]
    foreach state $states {
        if {[lsort [dict keys $state]] ne $tables} {
            ::selvo::fail "side states measured [join $tables {, }] and [join [lsort [dict keys $state]] {, }]"
        }
    }
    set out [dict create]
    foreach state $states {
        dict for {table value} $state {
            if {![dict exists $out $table] || $value > [dict get $out $table]} {
                dict set out $table $value
            }
        }
    }
    return $out
}

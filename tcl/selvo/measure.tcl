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


# Q's level before and after a capture that makes it rise or fall
proc ::selvo::measure::levels {edge vdd} {
    expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}
}

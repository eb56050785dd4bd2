package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-measure-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set savedenv [array get env SELVO_*]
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

proc near {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-30)}
}

# the kit header's figures, written out so that these tests read no kit file
proc facts {{lower 0.2} {upper 0.8} {derate 1.0}} {
    set facts [dict create vdd 1.8 temperature 25.0 derate $derate]
    foreach edge {rise fall} {
        dict set facts input_threshold_pct_$edge 0.5
        dict set facts output_threshold_pct_$edge 0.5
        dict set facts slew_lower_threshold_pct_$edge $lower
        dict set facts slew_upper_threshold_pct_$edge $upper
    }
    return $facts
}

# ramps

test measure-ramp-10ps {a 10 ps slew from 20% to 80% with derate 1 is a 16.667 ps ramp} -body {
    format %.6f [::selvo::measure::ramp 0.01 [facts]]
} -result 0.016667

test measure-ramp-thresholds {the slew thresholds and the derate set the ramp} -body {
    list [format %.6f [::selvo::measure::ramp 0.01 [facts 0.1 0.9]]] \
        [format %.6f [::selvo::measure::ramp 0.01 [facts 0.2 0.8 0.5]]]
} -result {0.012500 0.008333}

test measure-thresholds-kit {the kit header gives 1.8 V, 20% to 80% and derate 1} -body {
    set facts [::selvo::measure::thresholds]
    lmap name {vdd derate input_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise} {
        format %.3g [dict get $facts $name]
    }
} -result {1.8 1 0.5 0.2 0.8}

# timelines

# pwl text to a list of edges, each {start end from to}
proc edges {pwl} {
    set points [lmap word [split $pwl] {string trimright $word n}]
    set edges {}
    foreach {time value} [lrange $points 0 end-2] {nexttime nextvalue} [lrange $points 2 end] {
        if {$value != $nextvalue} {
            lappend edges [list $time $nexttime $value $nextvalue]
        }
    }
    return $edges
}

set points {{0.01 0.0005} {0.0123 0.00131045} {0.0531329 0.0235923} {1.5 0.0005} {1.5 0.162058}}

test measure-timeline-window {every window lasts at least the ramp plus five delay estimates} -body {
    lmap point $points {
        lassign $point slew load
        set times [::selvo::measure::timeline $slew $load [facts]]
        set least [expr {[::selvo::measure::ramp $slew [facts]] + 5.0 * [::selvo::measure::estimate $slew $load]}]
        set ok [expr {[dict get $times window] >= $least - 1e-12}]
        foreach edge {rise fall} {
            lassign [dict get $times $edge] start end
            set ok [expr {$ok && $end - $start >= $least - 1e-12 && $end < [dict get $times stop]}]
        }
        set ok
    }
} -result {1 1 1 1 1}

test measure-timeline-separation {every data edge lies at least 1 ns from every clock edge} -body {
    lmap point $points {
        lassign $point slew load
        set times [::selvo::measure::timeline $slew $load [facts]]
        set closest Inf
        foreach data [edges [dict get $times data]] {
            lassign $data datastart dataend
            foreach clock [edges [dict get $times clock]] {
                lassign $clock clockstart clockend
                set gap [expr {max($datastart - $clockend, $clockstart - $dataend)}]
                set closest [expr {min($closest, $gap)}]
            }
        }
        expr {$closest >= 1.0 - 1e-9}
    }
} -result {1 1 1 1 1}

test measure-timeline-grid {every edge starts on a 1 ps grid} -body {
    lmap point $points {
        lassign $point slew load
        set times [::selvo::measure::timeline $slew $load [facts]]
        set ok 1
        foreach edge [concat [edges [dict get $times clock]] [edges [dict get $times data]]] {
            set picoseconds [expr {[lindex $edge 0] * 1000.0}]
            set ok [expr {$ok && abs($picoseconds - round($picoseconds)) < 1e-6}]
        }
        set ok
    }
} -result {1 1 1 1 1}

test measure-timeline-sequence {the priming edge, a capture of 1 and a capture of 0, in their windows} -body {
    set times [::selvo::measure::timeline 0.0123 0.00131045 [facts]]
    set clock [edges [dict get $times clock]]
    set data [edges [dict get $times data]]
    set rises [lmap edge $clock {if {[lindex $edge 3] > [lindex $edge 2]} {lindex $edge 0} else continue}]
    list [llength $clock] [lmap edge $data {lindex $edge 3}] \
        [expr {[lindex $rises 1] == [lindex [dict get $times rise] 0]}] \
        [expr {[lindex $rises 2] == [lindex [dict get $times fall] 0]}] \
        [expr {[lindex $data 0 1] < [lindex $rises 1] && [lindex $data 1 1] < [lindex $rises 2]}]
} -result {6 {1.8 0} 1 1 1}

# clock-to-Q judge

set clean {start_rise 0.0 level_rise 1.8 start_fall 1.8 level_fall 0.0 tpcq_rise 2.7e-10 tccq_rise 2.6e-10 transition_rise 2.5e-11
           tpcq_fall 2.9e-10 tccq_fall 2.8e-10 transition_fall 1.8e-11}
set times {ramp 0.016667 window 2.0}

proc judge {args} {
    ::selvo::measure::clock_to_q [dict merge $::clean $args] $::times [facts] point
}

proc judgewindow {window args} {
    ::selvo::measure::clock_to_q [dict merge $::clean $args] [dict create ramp 0.016667 window $window] [facts] point
}

test measure-judge-clean {a clean set passes, in ns} -body {
    set out [judge]
    lmap {name value} {tpcq_rise 0.27 tccq_rise 0.26 transition_rise 0.025 tpcq_fall 0.29 tccq_fall 0.28 transition_fall 0.018} {
        near [dict get $out $name] $value
    }
} -result {1 1 1 1 1 1}

test measure-judge-rise-level {Q 10% of the swing below the rail, just inside and just outside} -body {
    list [dict exists [judge level_rise 1.6201] tpcq_rise] [failure {judge level_rise 1.6199}]
} -result {1 {point: Q did not rise: 1.620 V at the end of the window}}

test measure-judge-rise-start {Q must start a rise within 10% of ground, just inside and just outside} -body {
    list [dict exists [judge start_rise 0.1799] tpcq_rise] [failure {judge start_rise 0.1801}]
} -result {1 {point: Q did not rise: 0.180 V at the start of the window}}

test measure-judge-fall-start {Q must start a fall within 10% of the supply, just inside and just outside} -body {
    list [dict exists [judge start_fall 1.6201] tpcq_fall] [failure {judge start_fall 1.6199}]
} -result {1 {point: Q did not fall: 1.620 V at the start of the window}}

test measure-judge-missing {a level or delay missing from the results fails} -body {
    list [failure {::selvo::measure::clock_to_q [dict remove $::clean level_fall] $::times [facts] point}] \
        [failure {::selvo::measure::clock_to_q [dict remove $::clean tccq_rise] $::times [facts] point}]
} -result {{point: result level_fall missing or not a number} {point: result tccq_rise missing or not a number}}

test measure-judge-fall-level {Q 10% of the swing above ground, just inside and just outside} -body {
    list [dict exists [judge level_fall 0.1799] tpcq_fall] [failure {judge level_fall 0.1801}]
} -result {1 {point: Q did not fall: 0.180 V at the end of the window}}

test measure-judge-tccq-after-tpcq {a first crossing after the last fails, for rise and for fall} -body {
    list [dict exists [judge tccq_rise 2.7e-10 tccq_fall 2.9e-10] tpcq_rise] \
        [failure {judge tccq_rise 2.701e-10}] [failure {judge tccq_fall 2.901e-10}]
} -result {1 {point: the first crossing of Q lies after the last (rise)} {point: the first crossing of Q lies after the last (fall)}}

test measure-judge-non-positive {a zero or negative delay or transition fails} -body {
    list [failure {judge tpcq_rise 0.0}] [failure {judge tccq_fall -1e-12}] [failure {judge transition_fall 0}]
} -result {{point: tpcq rise is 0 ns, not positive} {point: tccq fall is -0.001 ns, not positive} {point: transition fall is 0 ns, not positive}}

test measure-judge-window-fall {a window just shorter than the ramp plus five slower fall delays fails} -body {
    list [dict exists [judgewindow 1.4667] tpcq_fall] [failure {judgewindow 1.4666}]
} -result {1 {point: window 1.467 ns is shorter than five delays plus the ramp (1.467 ns, fall)}}

test measure-judge-window-rise {with the rise slower, the rise delay sets the window} -body {
    list [dict exists [judgewindow 1.4667 tpcq_rise 2.9e-10 tpcq_fall 2.7e-10 tccq_fall 2.6e-10] tpcq_rise] \
        [failure {judgewindow 1.4666 tpcq_rise 2.9e-10 tpcq_fall 2.7e-10 tccq_fall 2.6e-10}]
} -result {1 {point: window 1.467 ns is shorter than five delays plus the ramp (1.467 ns, rise)}}

test measure-judge-missing {a missing result fails} -body {
    ::selvo::measure::clock_to_q [dict remove $clean transition_fall] $times [facts] point
} -returnCodes error -match glob -result *transition_fall*

test measure-judge-garbled {a result that is no number fails} -body {
    judge tpcq_fall 2.9e-10x
} -returnCodes error -match glob -result *

# pin capacitance

test measure-capacitance-largest {the largest over side states is taken for each edge, in either order} -body {
    set a {capacitance_rise 1.0e-15 capacitance_fall 2.0e-15}
    set b {capacitance_rise 3.0e-15 capacitance_fall 0.5e-15}
    lmap states [list [list $a $b] [list $b $a]] {
        set out [::selvo::measure::pin_capacitance $states pin]
        lmap {name value} {rise_capacitance 3.0e-15 fall_capacitance 2.0e-15 capacitance 2.5e-15} {
            near [dict get $out $name] $value
        }
    }
} -result {{1 1 1} {1 1 1}}

test measure-capacitance-one {one state gives its own values and their mean} -body {
    set out [::selvo::measure::pin_capacitance {{capacitance_rise 2.0e-15 capacitance_fall 1.0e-15}} pin]
    list [near [dict get $out capacitance] 1.5e-15] [near [dict get $out rise_capacitance] 2.0e-15]
} -result {1 1}

test measure-capacitance-none {no states fails} -body {
    failure {::selvo::measure::pin_capacitance {} pin}
} -result {pin: no capacitance measured}

test measure-capacitance-non-positive {a zero or negative capacitance in any state fails} -body {
    list [failure {::selvo::measure::pin_capacitance {{capacitance_rise 1e-15 capacitance_fall 1e-15}
                                                       {capacitance_rise 2e-15 capacitance_fall 0}} pin}] \
        [failure {::selvo::measure::pin_capacitance {{capacitance_rise -1e-16 capacitance_fall 1e-15}} pin}]
} -result {{pin: fall capacitance 0 F is not positive} {pin: rise capacitance -1e-16 F is not positive}}

test measure-capacitance-missing {a state without a fall value fails} -body {
    ::selvo::measure::pin_capacitance {{capacitance_rise 1e-15}} pin
} -returnCodes error -match glob -result *capacitance_fall*

# simulations of extracted dfxtp_1

set netlist [::selvo::extract::cell dfxtp_1]
set description [::selvo::cell::load dfxtp_1]
set kitfacts [::selvo::measure::thresholds]

# The clock pin is charged from 0 to the supply by 1 uA with D low, so C = I t / V,
# against the sampler's charge integral of a 10 ps ramp over both D levels.
test measure-capacitance-current {CLK capacitance from a constant current agrees with the sampler within 10%} -body {
    set ports [lindex [regexp -inline -line {^\.subckt sky130_fd_sc_hd__dfxtp_1 (.*)$} [::selvo::readfile $netlist]] 1]
    if {$ports ne "CLK D VGND VNB VPB VPWR Q"} {
        error "the hand-written deck connects CLK D VGND VNB VPB VPWR Q, the netlist has $ports"
    }
    set deck [file join $scratch capacitance_current.sp]
    ::selvo::writefile $deck [string map [list @MODELS@ [::selvo::kit::file models] @NETLIST@ $netlist] \
        [::selvo::readfile [file join $root tests cases capacitance_current.sp]]]
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^charge_time = (\S+)$} $log -> time]} {
        error "no charge_time in the log:\n$log"
    }
    set current [expr {1e-6 * $time / 1.8 * 1e12}]
    set sampled [dict get [::selvo::sample::capacitances $description $kitfacts] CLK rise_capacitance]
    expr {abs($current / $sampled - 1.0) <= 0.1 ? "within 10%" : "current $current pF, sampled $sampled pF"}
} -result {within 10%}

test measure-clock-to-q-run {one clock-to-Q run of dfxtp_1 at 10 ps and 0.5 fF passes the judge} -body {
    set deck [::selvo::measure::clock_to_q_deck $description 0.01 0.0005 $kitfacts]
    set label [::selvo::sample::label dfxtp_1 0.01 0.0005]
    set results [::selvo::deck::run dfxtp_1 [list [dict create label $label \
        text [dict get $deck text] expected [dict get $deck expected] optional [dict get $deck optional]]]]
    set out [::selvo::measure::clock_to_q [lindex $results 0] [dict get $deck times] $kitfacts $label]
    lmap {name low high} {tpcq_rise 0.27 0.29 tpcq_fall 0.27 0.29
                          transition_rise 0.018 0.026 transition_fall 0.018 0.026} {
        set value [dict get $out $name]
        expr {$value >= $low && $value <= $high ? "$name in range" : "$name [format %.4f $value] ns"}
    }
} -result {{tpcq_rise in range} {tpcq_fall in range} {transition_rise in range} {transition_fall in range}}

file delete -force $scratch
unset -nocomplain env(SELVO_BUILD) env(SELVO_JOBS) env(SELVO_LAUNCH)
array set env $savedenv
cleanupTests

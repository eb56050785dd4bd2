package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-search-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set savedenv [array get env SELVO_*]
unset -nocomplain env(SELVO_LAUNCH) env(SELVO_KIT)

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

# The probes never reach ngspice, so the cache keys carry a stand-in simulator version
# and the file runs where ngspice is not installed.
set ::selvo::deck::version synthetic

set description [::selvo::cell::load dfxtp_1]
set facts [::selvo::measure::thresholds]
set pushout [::selvo::constraint::criterion pushout 0.1]
set passfail [::selvo::constraint::criterion passfail 0.1]

# a fresh build folder holding the stand-in netlist, so that no probe comes from the cache
proc fresh {name} {
    global env scratch root
    file delete -force [file join $scratch $name]
    set env(SELVO_BUILD) [file join $scratch $name build]
    file mkdir [::selvo::build extracted]
    file copy [file join $root tests cases search dfxtp_1.spice] \
        [::selvo::build extracted sky130_fd_sc_hd__dfxtp_1.spice]
}

# The synthetic flip-flop. D captures when its offset (lead for setup, back for hold)
# exceeds the edge of its kind, moved by BEND times the square roots of the two slews
# in ns (a ramp of r ps has a slew of 0.6 r / 1000 ns). Clock-to-Q is d0 + tau ln(1 + a / (x - edge)), with tau such that the delay
# reaches 1.1 d0 at exactly a past the edge. INVERT captures below the edge with a
# flat delay, NOTOLD starts Q at its new level, GARBLE replaces results (an empty value
# removes one), FAIL is an error message for every probe, and WAIT the bound of the
# random answer delay in ms. FLAT keeps clock-to-Q at d0 on the passing side, so that
# a pass-fail search has no growth to follow and bisects.
proc model {args} {
    set ::model [dict merge {d0 100.0 a 10.0 setup 31.7125 hold -18.3125 bend 0.0 invert 0 notold 0 garble {}
        fail {} wait 1 flat 0} $args]
}

proc edge {kind rc rd} {
    expr {[dict get $::model $kind] + [dict get $::model bend] * (sqrt($rc * 6e-4) + sqrt($rd * 6e-4))}
}

proc synthetic {worker request callback} {
    global model seen
    lappend seen [::selvo::probe::text $request]
    if {[catch {answer $request} results]} {
        after 0 [list {*}$callback error $results {}]
    } elseif {[dict get $model fail] ne ""} {
        after 0 [list {*}$callback error [dict get $model fail] {}]
    } else {
        after [expr {int(rand() * [dict get $model wait])}] [list {*}$callback ok $results 0.0]
    }
}

proc answer {request} {
    global model
    set values [dict create]
    set asked {}
    foreach line [dict get $request lines] {
        if {[regexp {^alterparam (\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {[regexp {^meas tran (qstart|qend) find v\(q\) at=\S+$} $line -> name]
                || [regexp {^meas tran (qkept) (?:min|max) v\(q\) from=\S+ to=\S+$} $line -> name]} {
            lappend asked $name
        } elseif {$line ni {{destroy all} reset} && ![regexp {^tran \S+p \S+$} $line]} {
            error "synthetic probe cannot read: $line"
        }
    }
    set crossing [dict get $request crossing]
    if {$crossing ne "" && ![regexp {^meas tran crossing when v\(q\)=\S+ cross=last from=\S+ to=\S+$} $crossing]} {
        error "synthetic probe cannot read: $crossing"
    }
    foreach name {lead back t1 rc rd old new} {
        if {![dict exists $values $name]} {
            error "synthetic probe: no parameter $name"
        }
        set $name [dict get $values $name]
    }
    set kind [expr {$back == 1e6 ? "setup" : "hold"}]
    set x [expr {$kind eq "setup" ? $lead : $back}]
    set at [edge $kind $rc $rd]
    set d0 [dict get $model d0]
    set captured [expr {[dict get $model invert] ? $x < $at : $x > $at}]
    set results [dict create qstart [expr {[dict get $model notold] ? $new : $old}] \
        qend [expr {$captured ? $new : $old}]]
    if {"qkept" in $asked} {
        dict set results qkept [dict get $results qend]
    }
    if {[::selvo::probe::Wanted $request $results]} {
        set delay $d0
        if {![dict get $model invert] && ![dict get $model flat]} {
            set tau [expr {0.1 * $d0 / log(2.0)}]
            set delay [expr {$d0 + $tau * log(1.0 + [dict get $model a] / ($x - $at))}]
        }
        dict set results crossing [format %.15e [expr {($t1 + $delay) * 1e-12}]]
    }
    dict for {name value} [dict get $model garble] {
        if {$value eq ""} {
            dict unset results $name
        } else {
            dict set results $name $value
        }
    }
    return $results
}

proc synthetic_on {} {
    set ::selvo::probe::runner synthetic
    set ::seen {}
    model
}

proc synthetic_off {} {
    set ::selvo::probe::runner ::selvo::probe::Ngspice
}

# the offsets of the probes the runner saw, in the order it saw them
proc offsets {} {
    lmap text $::seen {
        regexp -line {^alterparam lead = (\S+)$} $text -> lead
        set lead
    }
}

proc point {} {
    dict create related 0.01 constrained 0.01 timing [::selvo::constraint::timing 0.01 0.01 $::facts]
}

# One setup search at the 10 ps corner against a flat reference at d0, whose limit of
# 1.1 d0 puts the pushout threshold at the setup edge plus a.
proc search {rule centre half width} {
    set bench [::selvo::constraint::bench $::description rise $::facts $rule]
    set d0 [dict get $::model d0]
    set reference [dict create status closed flat 1 limit [expr {1.1 * $d0}] span 2000 reference $d0 confirm $d0]
    set task [list ::selvo::constraint::search $bench [point] setup $centre $half $width $reference setup_rise here]
    dict get [::selvo::probe::run search [dict create one $task]] one
}

proc threshold {rule} {
    set edge [dict get $::model setup]
    expr {[dict get $rule criterion] eq "pushout" ? $edge + [dict get $::model a] : $edge}
}

# status, widenings and probes of a search, whether its passing end lies at or above
# the threshold and within the width of it, and how far above
proc summary {search rule width} {
    set distance [expr {[dict get $search high] - [threshold $rule]}]
    list [dict get $search status] [dict get $search widenings] [dict get $search probes] \
        [expr {$distance >= 0 && $distance <= $width}] [format %.4f $distance]
}

set env(SELVO_JOBS) 2

# searches against the synthetic probe

test search-bracket-at-once {a bracket around the pushout threshold closes without widening} -setup {
    synthetic_on
    fresh at-once
} -body {
    summary [search $pushout 40.0 20.0 0.1] $pushout 0.1
} -cleanup synthetic_off -result {closed 0 8 1 0.0035}

test search-widen-down {a bracket that passes at both ends is widened down once} -setup {
    synthetic_on
    fresh widen-down
} -body {
    set found [search $pushout 300.0 100.0 0.1]
    list [lrange [offsets] 0 2] {*}[summary $found $pushout 0.1]
} -cleanup synthetic_off -result {{200.0 400.0 -200.0} closed 1 13 1 0.0255}

test search-widen-up {a bracket that fails at both ends is widened up once} -setup {
    synthetic_on
    fresh widen-up
} -body {
    set found [search $pushout -300.0 100.0 0.1]
    list [lrange [offsets] 0 2] {*}[summary $found $pushout 0.1]
} -cleanup synthetic_off -result {{-400.0 -200.0 200.0} closed 1 13 1 0.0255}

test search-widening-limit-down {a search down that needs eight widenings closes, one that needs nine has no bracket} -setup {
    synthetic_on
    model flat 1
} -body {
    set edge [dict get $model setup]
    set out {}
    foreach centre {1001.0 2001.0} {
        fresh limit-down
        set needed [expr {int(ceil(log(($centre - 1.0 - $edge) / 4.0 + 1.0) / log(2.0)))}]
        set found [search $passfail $centre 1.0 0.25]
        lappend out $needed [dict get $found status] [dict get $found widenings] [dict get $found probes] \
            [dict get $found low] [dict get $found high]
    }
    lappend out [failure {::selvo::constraint::accept_search $found 0.25 here}]
} -cleanup synthetic_off -result {8 closed 8 21 31.5 31.75 9 nobracket 8 10 980.0 1492.0 {here: no bracket after 8 widenings, ends 980.00 ps (passed) and 1492.00 ps (passed)}}

test search-widening-limit-up {a search up that needs eight widenings closes, one that needs nine has no bracket} -setup {
    synthetic_on
    model flat 1
} -body {
    set edge [dict get $model setup]
    set out {}
    foreach centre {-901.0 -1901.0} {
        fresh limit-up
        set needed [expr {int(ceil(log(($edge - $centre - 1.0) / 4.0 + 1.0) / log(2.0)))}]
        set found [search $passfail $centre 1.0 0.25]
        lappend out $needed [dict get $found status] [dict get $found widenings] [dict get $found probes] \
            [dict get $found low] [dict get $found high]
    }
    lappend out [failure {::selvo::constraint::accept_search $found 0.25 here}]
} -cleanup synthetic_off -result {8 closed 8 21 31.5 31.75 9 nobracket 8 10 -1392.0 -880.0 {here: no bracket after 8 widenings, ends -1392.00 ps (not captured) and -880.00 ps (not captured)}}

test search-probe-limit {pass-fail bisection that needs 30 probes closes, one that needs 31 stops at 30} -setup {
    synthetic_on
    model flat 1
} -body {
    set width 0.25
    set out {}
    foreach half [list [expr {2**25}] [expr {2**26}]] {
        fresh probe-limit
        set needed [expr {2 + int(round(log(2.0 * $half / $width) / log(2.0)))}]
        set found [search $passfail 0.0 $half $width]
        lappend out $needed [dict get $found status] [dict get $found probes] \
            [format %.2f [dict get $found low]] [format %.2f [dict get $found high]]
    }
    lappend out [failure {::selvo::constraint::accept_search $found $width here}]
} -cleanup synthetic_off -result {30 closed 30 31.50 31.75 31 probelimit 30 31.50 32.00 {here: not closed within 30 probes, ends 31.50 ps (not captured) and 32.00 ps (passed)}}

test search-illinois {the Illinois secant under pushout ends at most the stop width above the analytic threshold} -setup {
    synthetic_on
} -body {
    set out {}
    foreach width {0.1 0.02} {
        fresh illinois
        lappend out {*}[summary [search $pushout 0.0 200.0 $width] $pushout $width]
    }
    return $out
} -cleanup synthetic_off -result {closed 0 12 1 0.0255 closed 0 13 1 0.0005}

test search-bisection {bisection under pass-fail ends at most the stop width above the capture edge} -setup {
    synthetic_on
    model flat 1
} -body {
    set out {}
    foreach width {0.25 0.02} {
        fresh bisection
        lappend out {*}[summary [search $passfail 0.0 200.0 $width] $passfail $width]
    }
    return $out
} -cleanup synthetic_off -result {closed 0 13 1 0.1235 closed 0 17 1 0.0025}

# A pass-fail search from a bracket of 1 ps either side of a centre near the capture
# edge, which follows the growth of clock-to-Q once three probes passed, against the
# same search with a flat clock-to-Q, which bisects.
test search-growth {the growth step ends pass-fail searches within the stop width, in fewer probes than bisection} -setup {
    synthetic_on
} -body {
    set edge [dict get $model setup]
    set out {}
    foreach flat {0 1} {
        set probes 0
        set placed 1
        foreach offset {-0.6 -0.35 -0.1 0.15 0.4 0.65} {
            fresh growth
            model flat $flat
            set found [search $passfail [expr {$edge + $offset}] 1.0 0.02]
            incr probes [dict get $found probes]
            set distance [expr {[dict get $found high] - $edge}]
            set placed [expr {$placed && [dict get $found status] eq "closed" && $distance >= 0 && $distance <= 0.02}]
        }
        lappend out $placed $probes
    }
    return $out
} -cleanup synthetic_off -result {1 52 1 54}

test search-inverted {a lower end that passes where the upper fails is inverted} -setup {
    synthetic_on
    fresh inverted
    model invert 1
} -body {
    set found [search $pushout 0.0 200.0 0.1]
    list [dict get $found status] [dict get $found probes] [failure {::selvo::constraint::accept_search $found 0.1 here}]
} -cleanup synthetic_off -result {inverted 2 {here: passes below where it fails, ends -200.00 ps (passed) and 200.00 ps (not captured)}}

test search-probe-fails {a probe whose runner reports an error fails the search, named by the probe} -setup {
    synthetic_on
    fresh probe-fails
    model fail {synthetic failure}
} -body {
    failure {search $pushout 40.0 200.0 0.1}
} -cleanup synthetic_off -result {here, setup probe at -160.000 ps: synthetic failure}

test search-garbled {a result that is no number, or missing where it is wanted, fails the search} -setup {
    synthetic_on
} -body {
    set out {}
    foreach garble {{qend nan} {qend 1.8.0} {qstart {}} {crossing {}} {crossing inf}} {
        fresh garbled
        model garble $garble
        lappend out [failure {search $pushout 40.0 200.0 0.1}]
    }
    return $out
} -cleanup synthetic_off -result {{here, setup probe at -160.000 ps: result qend missing or not a number} {here, setup probe at -160.000 ps: result qend missing or not a number} {here, setup probe at -160.000 ps: result qstart missing or not a number} {here, setup probe at 240.000 ps: result crossing missing or not a number} {here, setup probe at 240.000 ps: result crossing missing or not a number}}

test search-notold {Q not at its old level ends the search at that probe with status notold} -setup {
    synthetic_on
    fresh notold
    model notold 1
} -body {
    set found [search $pushout 40.0 200.0 0.1]
    list [dict get $found status] [dict get $found probes]
} -cleanup synthetic_off -result {notold 1}

test search-notold-ends {the refusal of a notold search gives the outcome of the probe that ended it} -setup {
    synthetic_on
    fresh notold-ends
    model notold 1
} -body {
    set found [search $passfail 40.0 200.0 0.25]
    list [dict get $found lowoutcome] \
        [string match {*ends -160.00 ps (Q not at its old level)*} [failure {::selvo::constraint::accept_search $found 0.25 here}]]
} -cleanup synthetic_off -result {-2 1}

# the reference pair against the synthetic probe

proc reference {} {
    set bench [::selvo::constraint::bench $::description rise $::facts $::pushout]
    set reference [dict get [::selvo::probe::run reference [dict create one \
        [list ::selvo::constraint::reference $bench [point] here]]] one]
    set accepted [failure {
        set pair [::selvo::constraint::accept_reference $reference [dict get [point] timing] here]
    }]
    if {$accepted eq "no error"} {
        set accepted [lmap delay $pair {format %.3f $delay}]
    }
    list [dict get $reference status] [dict get $reference flat] $accepted
}

test search-reference-flat {a flat pair is accepted with both delays} -setup {
    synthetic_on
    fresh reference-flat
} -body {
    reference
} -cleanup synthetic_off -result {closed 1 {100.082 100.041}}

test search-reference-unflat {a pair past the flatness is refused with both delays, in both orders} -setup {
    synthetic_on
} -body {
    set out {}
    foreach a {200.0 -200.0} {
        fresh reference-unflat
        model a $a
        lappend out {*}[reference]
    }
    return $out
} -cleanup synthetic_off -result {unflat 0 {here: no flat region, clock-to-Q is 101.554 ps with data 1790 ps before the clock and 100.791 ps at 3580 ps} unflat 0 {here: no flat region, clock-to-Q is 98.258 ps with data 1790 ps before the clock and 99.163 ps at 3580 ps}}

test search-reference-window {a delay just past a fifth of the window is refused, one just inside accepted} -setup {
    synthetic_on
} -body {
    set out {}
    foreach d0 {357.5 358.0} {
        fresh reference-window
        model d0 $d0
        lappend out {*}[reference]
    }
    return $out
} -cleanup synthetic_off -result {closed 1 {357.793 357.645} closed 1 {here: window 1807 ps is shorter than five delays plus the ramp (1808 ps)}}

test search-reference-no-switch {a reference whose Q does not switch is refused} -setup {
    synthetic_on
    fresh reference-no-switch
    model setup 5000.0
} -body {
    reference
} -cleanup synthetic_off -result {noreference 0 {here: Q did not capture with data 1790 or 3580 ps before the clock}}

# the growth step alone

test search-growth-step {the step lands half a stop width above the asymptote, in any order of the probes, and there is none otherwise} -body {
    set delays [lmap x {31.0 31.5 32.5} {list $x [expr {90.0 - 12.0 * log($x - 30.0)}]}]
    set inside [::selvo::constraint::Growth $delays 29.0 33.0 0.02]
    set shuffled [::selvo::constraint::Growth [lreverse $delays] 29.0 33.0 0.02]
    set flat [::selvo::constraint::Growth {{31.0 90.0} {31.5 90.0} {32.5 90.0}} 29.0 33.0 0.02]
    set straight [::selvo::constraint::Growth {{31.0 93.0} {31.5 92.0} {32.5 90.0}} 29.0 33.0 0.02]
    set above [::selvo::constraint::Growth $delays 30.02 33.0 0.02]
    set below [::selvo::constraint::Growth $delays 29.0 30.0 0.02]
    list [format %.6f $inside] [expr {$shuffled == $inside}] $flat $straight $above $below
} -result {30.010000 1 {} {} {} {}}

# the order of the pool

test search-task-order {with one worker the probes of the earliest task go first, so tasks finish in turn} -setup {
    synthetic_on
    fresh task-order
    set env(SELVO_JOBS) 1
} -body {
    set bench [::selvo::constraint::bench $::description rise $::facts $::pushout]
    set reference [dict create status closed flat 1 limit 110.0 span 2000 reference 100.0 confirm 100.0]
    set tasks [dict create]
    foreach name {first second third} centre {30.0 45.0 60.0} {
        dict set tasks $name [list ::selvo::constraint::search $bench [point] setup $centre 20.0 0.1 $reference setup_rise $name]
    }
    set results [::selvo::probe::run order $tasks]
    set counts [lmap name {first second third} {dict get $results $name probes}]
    set offsets [offsets]
    lassign $counts one two
    set three [expr {$one + $two}]
    list [llength $offsets] [::tcl::mathop::+ {*}$counts] [lrange $offsets 0 1] [lrange $offsets $one $one+1] \
        [lrange $offsets $three $three+1]
} -cleanup {
    synthetic_off
    set env(SELVO_JOBS) 2
} -result {25 25 {10.0 50.0} {25.0 65.0} {40.0 80.0}}

# the centre of a column node

test search-cubic {the cubic through four crossings reproduces a cubic in log slew between and past them} -body {
    set curve {{x} {expr {3.0 - 2.0 * log($x) + 0.5 * log($x) ** 2 - 0.25 * log($x) ** 3}}}
    set known [lmap r {0.01 0.0707107 0.5 1.5} {list $r [apply $curve $r]}]
    lmap x {0.0265915 0.866025 1.3 0.01} {
        expr {abs([::selvo::sample::Cubic [lreverse $known] $x] - [apply $curve $x]) < 1e-9}
    }
} -result {1 1 1 1}

# a cross sample against the synthetic probe

# One cross sample of a two by two grid. The setup and hold edges bend with the square
# roots of the slews, so that two levels of mid-points miss their interpolation and the
# check nodes find values off the skeleton lines.
proc sample {seed jobs {rule {}} {axes {}}} {
    global env
    if {$rule eq ""} {
        set rule $::pushout
    }
    if {$axes eq ""} {
        set axes [file join $::scratch noaxes]
    }
    fresh sample
    set env(SELVO_JOBS) $jobs
    expr {srand($seed)}
    set ::seen {}
    set ::selvo::sample::familycpu {}
    set ::selvo::probe::cpu {}
    set cached [dict get $::selvo::probe::tally cached]
    set ::selvo::axes::folder $axes
    set cross [::selvo::sample::cross $::description {index_1 {0.01 0.1 1.0} index_2 {0.01 0.1 1.0}} $::facts $rule]
    list $::seen $cross [expr {[dict get $::selvo::probe::tally cached] - $cached}]
}

# the searched values of a sample that lie below their analytic threshold or more than
# the stop width above it
proc misplaced {cross {rule {}}} {
    set d0 [dict get $::model d0]
    set tau [expr {0.1 * $d0 / log(2.0)}]
    set pushout [expr {$rule eq "" || [dict get $rule criterion] eq "pushout"}]
    set out {}
    foreach point [dict get $cross points] {
        set rc [format %.6g [expr {1000.0 * [::selvo::measure::ramp [dict get $point related] $::facts]}]]
        set rd [format %.6g [expr {1000.0 * [::selvo::measure::ramp [dict get $point constrained] $::facts]}]]
        foreach {table kind reference} {setup_rise setup reference_rise setup_fall setup reference_fall
                hold_rise hold reference_fall hold_fall hold reference_rise} {
            set limit [expr {1.1 * 1000.0 * [dict get $point $reference]}]
            set threshold [edge $kind $rc $rd]
            if {$pushout} {
                set threshold [expr {$threshold + [dict get $::model a] / (exp(($limit - $d0) / $tau) - 1.0)}]
            }
            set distance [expr {1000.0 * [dict get $point $table] - $threshold}]
            if {$distance < -1e-9 || $distance > [dict get $cross width] + 1e-9} {
                lappend out [list [dict get $point related] [dict get $point constrained] $table $distance]
            }
        }
    }
    return $out
}

test search-sample-order {two cross samples with random answer delays in pools of 3 and 4 see the same probes and agree} -setup {
    synthetic_on
    model bend 60.0 wait 3
} -body {
    lassign [sample 1 3] seen1 cross1 cached1
    lassign [sample 2 4] seen2 cross2 cached2
    list [expr {$seen1 ne $seen2}] [expr {[lsort $seen1] eq [lsort $seen2]}] [expr {$cross1 eq $cross2}] \
        $cached1 $cached2 [llength $seen1] [dict get $cross1 rounds] [dict get $cross1 index_1] \
        [dict get $cross1 index_2] [llength [dict get $cross1 points]] [misplaced $cross1]
} -cleanup {
    synthetic_off
    set env(SELVO_JOBS) 2
} -result {1 1 1 0 0 3022 4 {0.01 0.0316228 0.1 0.177828 0.316228 0.562342 1} {0.01 0.0316228 0.1 0.177828 0.316228 0.562342 1} 48 {}}

test search-sample-refine-cap {a refinement that fills an axis with a miss left fails the sample} -setup {
    synthetic_on
    model bend 60.0 wait 1
    set most $::selvo::cross::mostvalues
    set ::selvo::cross::mostvalues 6
} -body {
    failure {sample 1 3}
} -cleanup {
    set ::selvo::cross::mostvalues $most
    synthetic_off
    set env(SELVO_JOBS) 2
} -match glob -result {sky130_fd_sc_hd__dfxtp_1: the * axis holds 6 values and an interval still misses linear interpolation by * ps, past 0.68 ps}

test search-sample-template {an axes file refined from another template or skeleton stops the sample before any probe} -setup {
    synthetic_on
    set folder [file join $scratch template]
    file delete -force $folder
    file mkdir $folder
} -body {
    set text [::selvo::readfile [file join $root tests cases axes_dfxtp_1.axes]]
    ::selvo::writefile [file join $folder dfxtp_1.axes] $text
    set out [list [failure {sample 1 3 $pushout $folder}] [llength $::seen]]
    ::selvo::writefile [file join $folder dfxtp_1.axes] [regsub -line {^template_1 .*$} $text {template_1 0.01 0.4 1.5}]
    lappend out [failure {::selvo::sample::cross $::description {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}} $::facts $::pushout}] \
        [llength $::seen]
} -cleanup {
    synthetic_off
    set env(SELVO_JOBS) 2
} -match glob -result {{sky130_fd_sc_hd__dfxtp_1: */template/dfxtp_1.axes was refined from the template 0.01, 0.5, 1.5, not the shipped 0.01, 0.1, 1.0} 0 {sky130_fd_sc_hd__dfxtp_1: */template/dfxtp_1.axes was refined from the template 0.01, 0.4, 1.5, not the shipped 0.01, 0.5, 1.5} 0}

# A sample with the axes file of a refined one searches each skeleton node from a bracket
# centred on the file's value, and a pass-fail sample with the same file searches the
# rows as chains and centres the columns on their cubics.
test search-sample-axes {samples with an axes file: centred on its values, or chained under another rule} -setup {
    synthetic_on
    model bend 60.0 wait 1
} -body {
    lassign [sample 1 3] - refined
    set folder [file join $scratch axes]
    file delete -force $folder
    file mkdir $folder
    file copy [::selvo::build axes dfxtp_1.axes] $folder
    lassign [sample 1 3 $pushout $folder] seen centred
    set searches [expr {4 * [llength [dict get $centred points]]}]
    set out [list [dict get $centred axes] [dict get $centred centred] [dict get $centred rounds] \
        [expr {[dict get $centred index_1] eq [dict get $refined index_1]}] [llength [dict get $centred points]] \
        [format %.2f [expr {double([llength $seen] - 2 * $searches / 2) / $searches}]] [misplaced $centred]]
    lassign [sample 1 3 $passfail $folder] seen chained
    lappend out [dict get $chained centred] [dict get $chained rounds] [llength [dict get $chained points]] \
        [misplaced $chained $passfail]
} -cleanup {
    synthetic_off
    set env(SELVO_JOBS) 2
} -match glob -result {*/axes/dfxtp_1.axes 1 2 1 48 4.17 {} 0 3 48 {}}

file delete -force $scratch
unset -nocomplain env(SELVO_BUILD) env(SELVO_JOBS)
foreach {name value} $savedenv {
    set env($name) $value
}
cleanupTests

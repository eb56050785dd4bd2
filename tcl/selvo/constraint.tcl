namespace eval ::selvo::constraint {
    # A search stops after at most this many probes and this many widenings of its
    # bracket. A bracket opens 20 ps either side of its neighbour's result, or 200 ps
    # either side of zero at the first node.
    variable mostprobes 30
    variable mostwidenings 8
    variable neighbourhalf 20.0
    variable firsthalf 200.0
    variable flatness 0.001
    # Q carries the lightest load of the delay template while constraints are measured
    variable load 0.0005
    # the priming edge and the earliest data and capture edges, in ps
    variable priming {50 66.6667 400 416.667}
    variable datafloor 500.0
    variable clockfloor 1000.0
    variable criteria {pushout passfail}
    # the largest time step of a constraint probe, in ps
    variable step 4.0
    # every parameter of the bench, each of which every probe sets, since ngspice keeps
    # an altered value across reset
    variable parameters {lead back t1 rc rd old new load}
}

# The file-name tag and the words of a rule; the default rule has no tag
proc ::selvo::constraint::tag {rule} {
    if {[dict get $rule criterion] eq "passfail"} {
        return -passfail
    }
    if {[dict get $rule fraction] == 0.1} {
        return ""
    }
    return -pushout[format %g [dict get $rule fraction]]
}

proc ::selvo::constraint::describe {rule} {
    if {[dict get $rule criterion] eq "passfail"} {
        return "pass-fail"
    }
    format "pushout %g" [dict get $rule fraction]
}

# Whether two rules search alike: the same criterion, and under pushout the same fraction
proc ::selvo::constraint::equal {rule made} {
    expr {[dict get $made criterion] eq [dict get $rule criterion]
        && ([dict get $rule criterion] ne "pushout" || [dict get $made fraction] == [dict get $rule fraction])}
}

# a record made under another rule than the one asked for stops the command
proc ::selvo::constraint::same {rule record where} {
    foreach key {criterion fraction} {
        if {![dict exists $record $key]} {
            ::selvo::fail "$where records no $key"
        }
    }
    set made [criterion [dict get $record criterion] [dict get $record fraction]]
    if {![equal $rule $made]} {
        ::selvo::fail "$where was made under [describe $made], not [describe $rule];\
            run it again with -criterion [dict get $rule criterion] -pushout [dict get $rule fraction]"
    }
}

proc ::selvo::constraint::criterion {name fraction} {
    variable criteria
    if {$name ni $criteria} {
        ::selvo::fail "criterion must be [join $criteria { or }], not $name"
    }
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction >= 1} {
        ::selvo::fail "pushout fraction must be a number between 0 and 1, not $fraction"
    }
    dict create criterion $name fraction [expr {double($fraction)}]
}


# The edge of Q that a table's probes capture: setup of a rising D and hold of a
# falling D both capture a 1, since the hold probe's D was high at the clock.
proc ::selvo::constraint::output_edge {kind edge} {
    if {$kind ni {setup hold} || $edge ni {rise fall}} {
        ::selvo::fail "no constraint table $kind $edge"
    }
    expr {($kind eq "setup") == ($edge eq "rise") ? "rise" : "fall"}
}

# Ramps, the large offset of the flat reference and the window, in ps. A latch's
# reference delay runs from D's edge, so it is estimated at the constrained slew.
proc ::selvo::constraint::timing {related constrained facts {latch 0}} {
    variable load
    set flat [expr {1000.0 * [::selvo::measure::estimate [expr {$latch ? $constrained : $related}] $load]}]
    set rc [expr {1000.0 * [::selvo::measure::ramp $related $facts]}]
    set rd [expr {1000.0 * [::selvo::measure::ramp $constrained $facts]}]
    dict create rc $rc rd $rd big [expr {max(1000.0, 5.0 * $flat)}] window [expr {$rc + 5.0 * $flat}]
}

# The bench circuit of a cell that captures one edge of Q, with its fixed parameter
# list. SIDES holds a level for each side pin, set as a parameter of its own.
proc ::selvo::constraint::bench {description edge facts rule {sides {}} {step {}}} {
    variable priming
    variable load
    variable parameters
    variable datafloor
    variable clockfloor
    if {$edge ni {rise fall}} {
        ::selvo::fail "output edge must be rise or fall, not $edge"
    }
    if {$step eq ""} {
        set step $::selvo::constraint::step
    }
    if {![::selvo::deck::finite $step] || $step <= 0} {
        ::selvo::fail "a constraint probe's time step must be a positive number of ps, not $step"
    }
    set cell [dict get $description name]
    set latch [::selvo::cell::is_latch $description]
    set vdd [dict get $facts vdd]
    lassign [::selvo::measure::levels $edge $vdd] old new
    set values [::selvo::measure::common $description $facts]
    set lines {}
    set defaults [dict create lead 1000 back 1e6 t1 2000 rc 16.6667 rd 16.6667 old $old new $new \
        load [format %.6g [expr {$load * 1e3}]]]
    set names $parameters
    dict for {pin level} $sides {
        set name side_[string tolower $pin]
        lappend lines ".param $name=[expr {$level ? $vdd : 0}]" "v$name [string tolower $pin] 0 {$name}"
        lappend names $name
        dict set defaults $name [expr {$level ? $vdd : 0}]
    }
    dict set values EDGE $edge
    dict set values SIDES [join $lines \n]
    dict set values OLD $old
    dict set values NEW $new
    dict set values LOADFF [dict get $defaults load]
    dict set values CLOCKPIN [string tolower [::selvo::cell::clock $description]]
    dict set values DATAPIN [string tolower [::selvo::cell::data $description]]
    set output [string tolower [lindex [::selvo::cell::pins $description output] 0]]
    dict set values OUTPIN $output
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
    dict create cell $cell edge $edge latch $latch rule $rule step $step \
        circuit [::selvo::deck::expand constraint $values] parameters $names defaults $defaults \
        output $output old $old new $new settle [expr {0.1 * $vdd}] \
        vout [expr {$vdd * [dict get $facts output_threshold_pct_rise]}] \
        farthest [expr {$new > $old ? "min" : "max"}] datafloor $datafloor clockfloor $clockfloor
}

# offsets and instants enter the command rounded to 0.001 ps
proc ::selvo::constraint::Round {value} {
    expr {round($value * 1000.0) / 1000.0}
}

proc ::selvo::constraint::Seconds {ps} {
    format %.9e [expr {$ps * 1e-12}]
}

# The probe of KIND (reference, setup or hold) at offset X, in ps: its request, with
# the instants that judge it. Q is judged by its level before any crossing is read.
proc ::selvo::constraint::request {bench point kind x span account label} {
    if {$kind ni {reference setup hold}} {
        ::selvo::fail "$label: no probe of kind $kind"
    }
    set timing [dict get $point timing]
    set rc [dict get $timing rc]
    set rd [dict get $timing rd]
    set big [dict get $timing big]
    set x [Round $x]
    set lead $x
    set back 1e6
    # a hold probe moves D its own ramp earlier than the reference, still in the flat region
    if {$kind eq "hold"} {
        set lead [Round [expr {$big + $rd}]]
        set back $x
    }
    set t1 [expr {max([dict get $bench clockfloor] + $rc / 2.0, [dict get $bench datafloor] + $lead + $rd / 2.0)}]
    set start [expr {$t1 - $rc / 2.0}]
    set end [expr {$t1 + $rc / 2.0 + $span}]
    set from $start
    set origin $t1
    # An open latch passes D on long before its closing edge, so Q's old level is read
    # before D moves and its delay is timed from D's edge.
    if {[dict get $bench latch]} {
        set from [expr {$t1 - $lead - $rd / 2.0}]
        set origin [expr {$t1 - $lead}]
    }
    set stop [expr {$end + 2.0}]
    set values [dict merge [dict get $bench defaults] [dict create lead $lead back $back \
        t1 [format %.6f $t1] rc [format %.6g $rc] rd [format %.6g $rd]]]
    set lines {{destroy all}}
    foreach name [dict get $bench parameters] {
        lappend lines "alterparam $name = [dict get $values $name]"
    }
    set output [dict get $bench output]
    lappend lines reset "tran [format %.6g [dict get $bench step]]p [Seconds $stop]" \
        "meas tran qstart find v($output) at=[Seconds $from]" \
        "meas tran qend find v($output) at=[Seconds $end]"
    set expected {qstart qend}
    # a latch holds when Q keeps its stored level from the start of the closing edge on
    if {[dict get $bench latch] && $kind eq "hold"} {
        lappend lines "meas tran qkept [dict get $bench farthest] v($output) from=[Seconds $start] to=[Seconds $end]"
        lappend expected qkept
    }
    set crossing ""
    set when {{results} {expr 0}}
    # under pass-fail the delay of a passing probe guides the next one
    if {[dict get $bench rule criterion] eq "pushout" || ![keeps [dict get $bench latch] $kind]} {
        set crossing "meas tran crossing when v($output)=[dict get $bench vout] cross=last from=[Seconds $from] to=[Seconds $end]"
        set when [list {results} "::selvo::constraint::switched [dict get $bench old] [dict get $bench new]\
            [dict get $bench settle] [expr {"qkept" in $expected ? "qkept" : "qend"}] \$results"]
    }
    dict create circuit [dict get $bench circuit] lines $lines crossing $crossing when $when \
        expected $expected stop $stop origin $origin account $account \
        label "$label, $kind probe at [format %.3f $x] ps"
}

# A latch's hold passes when Q keeps its stored level, so its passing probes have no
# delay and its search bisects under either criterion.
proc ::selvo::constraint::keeps {latch kind} {
    expr {$latch && $kind eq "hold"}
}

# Q left its old level only after D moved, and reached the new one
proc ::selvo::constraint::switched {old new settle name results} {
    expr {abs([dict get $results qstart] - $old) <= $settle && abs([dict get $results $name] - $new) < $settle}
}

# Inside a task: one probe, its outcome (1 passed, 0 pushed out, -1 not captured, -2 Q
# not at its old level), its delay in ps and the delay's excess over LIMIT.
proc ::selvo::constraint::probe {bench point kind x span limit account label} {
    set request [request $bench $point $kind $x $span $account $label]
    set results [::selvo::probe::ask $request]
    judge $bench $request $results $kind $limit
}

proc ::selvo::constraint::judge {bench request results kind limit} {
    set label [dict get $request label]
    set names [dict get $request expected]
    foreach name $names {
        if {![dict exists $results $name] || ![::selvo::deck::finite [dict get $results $name]]} {
            ::selvo::fail "$label: result $name missing or not a number"
        }
    }
    set level [expr {"qkept" in $names ? "qkept" : "qend"}]
    set delay 0.0
    set f 0.0
    if {abs([dict get $results qstart] - [dict get $bench old]) > [dict get $bench settle]} {
        return [list -2 $delay $f]
    }
    if {![switched [dict get $bench old] [dict get $bench new] [dict get $bench settle] $level $results]} {
        return [list -1 $delay $f]
    }
    set outcome 1
    if {[dict get $request crossing] ne ""} {
        if {![dict exists $results crossing] || ![::selvo::deck::finite [dict get $results crossing]]} {
            ::selvo::fail "$label: result crossing missing or not a number"
        }
        set delay [expr {[dict get $results crossing] * 1e12 - [dict get $request origin]}]
        set f [expr {$delay - $limit}]
        if {$kind ne "reference" && [dict get $bench rule criterion] eq "pushout" && $f > 0} {
            set outcome 0
        }
    }
    list $outcome $delay $f
}

# Inside a task: the reference pair of a point, with the data edge at the large
# offset and at twice it, and the window and limit of the searches that use it.
proc ::selvo::constraint::reference {bench point label} {
    variable flatness
    set timing [dict get $point timing]
    set big [dict get $timing big]
    set window [dict get $timing window]
    set account reference_[dict get $bench edge]
    set out [dict create status noreference reference 0 confirm 0 window $window flat 0 \
        limit 1e9 span $window]
    lassign [probe $bench $point reference $big $window 1e9 $account $label] outcome first
    if {$outcome < 1} {
        return $out
    }
    dict set out reference $first
    lassign [probe $bench $point reference [expr {2 * $big}] $window 1e9 $account $label] outcome second
    if {$outcome < 1} {
        return $out
    }
    dict set out confirm $second
    dict set out status closed
    dict set out limit [expr {(1 + [dict get $bench rule fraction]) * $first}]
    # the searches' windows last the ramp and six measured flat delays
    dict set out span [expr {[dict get $timing rc] + 6 * $first}]
    if {abs($second - $first) <= $flatness * abs($second)} {
        dict set out flat 1
    } else {
        dict set out status unflat
    }
    return $out
}

# Inside a task: one search of KIND (setup or hold) from a bracket of HALF either side
# of CENTRE, in ps. Both ends are probed, the bracket is widened by twice its width
# while both ends agree, and then narrowed by the Illinois secant on the delay's excess
# under pushout, or by bisection and the growth of clock-to-Q under pass-fail, until
# it is no wider than WIDTH.
proc ::selvo::constraint::search {bench point kind centre half width reference account label} {
    variable mostprobes
    variable mostwidenings
    set pushout [expr {[dict get $bench rule criterion] eq "pushout"}]
    set out [dict create status searching probes 0 widenings 0 low 0 high 0 lowoutcome 0 highoutcome 0]
    if {![dict get $reference flat]} {
        dict set out status noreference
        return $out
    }
    set span [dict get $reference span]
    set limit [dict get $reference limit]
    # a hold probe's data pulse keeps its two ramps apart
    set floor -1e9
    if {$kind eq "hold"} {
        set floor [Round [expr {-[dict get $point timing big] + 1}]]
    }
    set low [Round [expr {$centre - $half}]]
    set high [Round [expr {$centre + $half}]]
    if {$low < $floor} {
        set low $floor
    }
    set x $low
    set phase low
    set side 0
    set probes 0
    set widenings 0
    set lowoutcome 0
    set highoutcome 0
    set lowf 0.0
    set highf 0.0
    set passing {}
    set growth [expr {!$pushout && ![keeps [dict get $bench latch] $kind]}]
    set stepped 0
    set after none
    set status searching
    while {$status eq "searching"} {
        lassign [probe $bench $point $kind $x $span $limit $account $label] outcome delay f
        incr probes
        if {$growth && $outcome == 1} {
            lappend passing [list $x $delay]
        }
        # A growth step that passed is followed by a probe one stop width below it less
        # the 0.001 ps that offsets are rounded to, so that it closes the bracket, and
        # one that failed by bisection.
        set after [expr {!$stepped ? "none" : $outcome == 1 ? "passed" : "failed"}]
        set stepped 0
        # the end that saw Q away from its old level is reported with that outcome
        if {$outcome == -2} {
            set status notold
            if {$phase in {high up}} {
                set high $x
                set highoutcome $outcome
            } else {
                set low $x
                set lowoutcome $outcome
            }
        }
        set next 0
        if {$status eq "searching"} {
            switch -- $phase {
                low {
                    set lowoutcome $outcome
                    set lowf $f
                    set x $high
                    set phase high
                }
                inside {
                    if {$outcome == 1} {
                        set high $x
                        set highoutcome $outcome
                        set highf $f
                        if {$side == 2 && $lowoutcome == 0} {
                            set lowf [expr {$lowf / 2.0}]
                        }
                        set side 2
                    } else {
                        set low $x
                        set lowoutcome $outcome
                        set lowf $f
                        if {$side == 1} {
                            set highf [expr {$highf / 2.0}]
                        }
                        set side 1
                    }
                    set next 1
                }
                default {
                    if {$phase in {high up}} {
                        set highoutcome $outcome
                        set highf $f
                    } else {
                        set lowoutcome $outcome
                        set lowf $f
                    }
                    set span2 [expr {$high - $low}]
                    if {$lowoutcome == 1 && $highoutcome == 1} {
                        if {$low <= $floor || $widenings >= $mostwidenings} {
                            set status nobracket
                        } else {
                            incr widenings
                            set high $low
                            set highoutcome $lowoutcome
                            set highf $lowf
                            set low [Round [expr {$low - 2 * $span2}]]
                            if {$low < $floor} {
                                set low $floor
                            }
                            set x $low
                            set phase down
                        }
                    } elseif {$lowoutcome < 1 && $highoutcome < 1} {
                        if {$widenings >= $mostwidenings} {
                            set status nobracket
                        } else {
                            incr widenings
                            set low $high
                            set lowoutcome $highoutcome
                            set lowf $highf
                            set high [Round [expr {$high + 2 * $span2}]]
                            set x $high
                            set phase up
                        }
                    } elseif {$lowoutcome == 1} {
                        set status inverted
                    } else {
                        set phase inside
                        set next 1
                    }
                }
            }
        }
        if {$next} {
            if {$high - $low <= $width} {
                set status closed
            } elseif {$probes >= $mostprobes} {
                set status probelimit
            } else {
                set x [expr {($low + $high) / 2.0}]
                if {$pushout && $lowoutcome == 0} {
                    set x [expr {$high - $highf * ($high - $low) / ($highf - $lowf)}]
                } elseif {$growth && $after eq "passed"} {
                    set x [expr {$high - $width + 0.001}]
                } elseif {$growth && $after eq "none" && [llength $passing] >= 3} {
                    set proposed [Growth $passing $low $high $width]
                    if {$proposed ne ""} {
                        set x $proposed
                        set stepped 1
                    }
                }
                if {$x < $low + $width / 2.0} {
                    set x [expr {$low + $width / 2.0}]
                }
                if {$x > $high - $width / 2.0} {
                    set x [expr {$high - $width / 2.0}]
                }
                set x [Round $x]
            }
        }
        if {$status eq "searching" && $probes >= $mostprobes && !$next} {
            set status probelimit
        }
    }
    dict create status $status probes $probes widenings $widenings low $low high $high \
        lowoutcome $lowoutcome highoutcome $highoutcome
}

# The next pass-fail probe from the growth of clock-to-Q near the boundary x0,
# d = a - tau ln(x - x0), fitted through the three passing probes nearest it: half the
# stop width above x0. There is no step, and the search bisects, wherever it would
# leave the bracket or the delays do not grow toward the boundary.
proc ::selvo::constraint::Growth {passing low high width} {
    lassign [lrange [lsort -real -index 0 $passing] 0 2] first second third
    lassign $first nearest nearestdelay
    lassign $second middle middledelay
    lassign $third farthest farthestdelay
    if {!($nearest < $middle && $middle < $farthest && $nearestdelay > $middledelay && $middledelay > $farthestdelay)} {
        return ""
    }
    # the delays' ratio falls from infinity at x0 = nearest to the straight line's far below
    set ratio [expr {($nearestdelay - $middledelay) / ($middledelay - $farthestdelay)}]
    if {$ratio <= ($middle - $nearest) / ($farthest - $middle)} {
        return ""
    }
    # bisection on the log of the asymptote's distance below the nearest probe
    set close -12.0
    set distant 12.0
    for {set step 0} {$step < 60} {incr step} {
        set gap [expr {($close + $distant) / 2.0}]
        set asymptote [expr {$nearest - exp($gap)}]
        set shape [expr {log(($middle - $asymptote) / ($nearest - $asymptote))
            / log(($farthest - $asymptote) / ($middle - $asymptote))}]
        if {$shape > $ratio} {
            set close $gap
        } else {
            set distant $gap
        }
    }
    set x [expr {$nearest - exp(($close + $distant) / 2.0) + $width / 2.0}]
    if {$x <= $low || $x >= $high} {
        return ""
    }
    return $x
}

proc ::selvo::constraint::Outcome {code} {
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
proc ::selvo::constraint::accept_reference {reference timing label} {
    variable flatness
    foreach name {status reference confirm span} {
        if {![dict exists $reference $name]} {
            ::selvo::fail "$label: the reference pair gave no $name"
        }
    }
    set status [dict get $reference status]
    set first [dict get $reference reference]
    set second [dict get $reference confirm]
    set big [dict get $timing big]
    if {$status eq "noreference"} {
        ::selvo::fail "$label: Q did not capture with data [format %.0f $big] or [format %.0f [expr {2 * $big}]] ps before the clock"
    }
    if {$status ni {closed unflat}} {
        ::selvo::fail "$label: reference ended with status $status"
    }
    if {$first <= 0 || $second <= 0} {
        ::selvo::fail "$label: reference delays [format %.4g $first] and [format %.4g $second] ps are not positive"
    }
    if {abs($second - $first) > $flatness * abs($second)} {
        ::selvo::fail [format "%s: no flat region, clock-to-Q is %.3f ps with data %.0f ps before the clock and %.3f ps at %.0f ps" \
            $label $first $big $second [expr {2 * $big}]]
    }
    # the reference probes ran in the estimated window and the searches in their own
    set needed [expr {[dict get $timing rc] + 5.0 * max($first, $second)}]
    foreach window [list [dict get $timing window] [dict get $reference span]] {
        if {$window < $needed} {
            ::selvo::fail [format "%s: window %.0f ps is shorter than five delays plus the ramp (%.0f ps)" \
                $label $window $needed]
        }
    }
    list $first $second
}

# One search: its passing end, with the probes and widenings it took. A search that
# found no bracket or did not close it fails the point with both ends and their outcomes.
proc ::selvo::constraint::accept_search {search width label} {
    variable mostprobes
    variable mostwidenings
    foreach name {status probes widenings low high lowoutcome highoutcome} {
        if {![dict exists $search $name]} {
            ::selvo::fail "$label: the search gave no $name"
        }
        set $name [dict get $search $name]
    }
    set ends [format "%.2f ps (%s) and %.2f ps (%s)" $low [Outcome $lowoutcome] $high [Outcome $highoutcome]]
    switch -- $status {
        closed {}
        nobracket {::selvo::fail "$label: no bracket after $widenings widenings, ends $ends"}
        probelimit {::selvo::fail "$label: not closed within $mostprobes probes, ends $ends"}
        inverted {::selvo::fail "$label: passes below where it fails, ends $ends"}
        notold {::selvo::fail "$label: Q was not at its old level when the clock rose, ends $ends"}
        noreference {::selvo::fail "$label: searched without a flat reference"}
        default {::selvo::fail "$label: search ended with status $status"}
    }
    if {$highoutcome != 1 || $lowoutcome == 1 || $high - $low > $width + 1e-6
            || $probes > $mostprobes || $widenings > $mostwidenings} {
        ::selvo::fail "$label: search reported closed with ends $ends after $probes probes and $widenings widenings"
    }
    dict create value $high probes $probes widenings $widenings
}

proc ::selvo::constraint::label {cell related constrained} {
    format "%s at related slew %.4g ns, constrained slew %.4g ns" $cell $related $constrained
}

# the search and the data edge of a table, setup_rise being the setup of a rising D
proc ::selvo::constraint::kind {table} {
    if {![regexp {^(setup|hold)_(rise|fall)$} $table -> kind edge]} {
        ::selvo::fail "no constraint table $table"
    }
    list $kind $edge
}

# Searches the tables of LINES through the probe pool and returns, for each line, a
# dict by node of the reference pair and each table's passing end, probes and
# widenings, in ps. A line holds the edge of Q it captures, its tables and its nodes,
# each with its slews, its position ALONG the line and the bracket of each table: a
# guess and half width, and CHAIN where the bracket is centred on the line's previous
# result instead, or on the straight line through its two previous results.
proc ::selvo::constraint::lines {pool description lines facts rule width {step {}}} {
    set cell [dict get $description name]
    set latch [::selvo::cell::is_latch $description]
    set benches [dict create]
    set tasks [dict create]
    set l 0
    foreach line $lines {
        set edge [dict get $line edge]
        if {![dict exists $benches $edge]} {
            dict set benches $edge [bench $description $edge $facts $rule {} $step]
        }
        set bench [dict get $benches $edge]
        set points {}
        set n 0
        foreach node [dict get $line nodes] {
            set related [dict get $node related]
            set constrained [dict get $node constrained]
            set point [dict create related $related constrained $constrained \
                timing [timing $related $constrained $facts $latch]]
            lappend points $point
            dict set tasks reference,$l,$n [list ::selvo::constraint::Reference $bench $point \
                "[label $cell $related $constrained], reference of Q $edge"]
            incr n
        }
        foreach table [dict get $line tables] {
            if {[::selvo::constraint::output_edge {*}[kind $table]] ne $edge} {
                ::selvo::fail "$table does not capture a Q $edge"
            }
            # a chain runs as one task, in its order, and every other node as a task of its own
            set members {}
            set n 0
            foreach node [dict get $line nodes] {
                set bracket [dict get $node brackets $table]
                if {[llength $members] && !([dict exists $bracket chain] && [dict get $bracket chain])} {
                    dict set tasks search,$l,$table,[lindex $members 0] [list ::selvo::constraint::Chain \
                        $bench $l $points [dict get $line nodes] $members $table $width $cell]
                    set members {}
                }
                lappend members $n
                incr n
            }
            if {[llength $members]} {
                dict set tasks search,$l,$table,[lindex $members 0] [list ::selvo::constraint::Chain \
                    $bench $l $points [dict get $line nodes] $members $table $width $cell]
            }
        }
        incr l
    }
    set results [::selvo::probe::run $pool $tasks]
    set searches [dict create]
    dict for {id result} $results {
        if {[string match search,* $id]} {
            lassign [split $id ,] - l table
            dict for {n search} $result {
                dict set searches $l,$table,$n $search
            }
        }
    }
    set out {}
    set l 0
    foreach line $lines {
        set found [dict create]
        set n 0
        foreach node [dict get $line nodes] {
            set key [::selvo::cross::key [dict get $node related] [dict get $node constrained]]
            set edge [dict get $line edge]
            lassign [dict get $results reference,$l,$n pair] first second
            dict set found $key related [dict get $node related]
            dict set found $key constrained [dict get $node constrained]
            dict set found $key reference_$edge $first
            dict set found $key confirm_$edge $second
            foreach table [dict get $line tables] {
                set search [dict get $searches $l,$table,$n]
                dict set found $key $table [dict get $search value]
                dict set found $key probes_$table [dict get $search probes]
                dict set found $key widenings_$table [dict get $search widenings]
            }
            incr n
        }
        lappend out $found
        incr l
    }
    return $out
}

# a task: the reference pair of one point, judged
proc ::selvo::constraint::Reference {bench point label} {
    set reference [reference $bench $point $label]
    lassign [accept_reference $reference [dict get $point timing] $label] first second
    dict merge $reference [dict create pair [list $first $second]]
}

# A task: the searches of one table at the nodes MEMBERS of a line, in the line's order,
# each chained bracket centred on the results before it. Returns the searches by node.
proc ::selvo::constraint::Chain {bench l points nodes members table width cell} {
    lassign [kind $table] kind
    set out [dict create]
    set last {}
    set earlier {}
    foreach n $members {
        set point [lindex $points $n]
        set node [lindex $nodes $n]
        set reference [::selvo::probe::await reference,$l,$n]
        set bracket [dict get $node brackets $table]
        set centre [dict get $bracket guess]
        if {[dict exists $bracket chain] && [dict get $bracket chain] && [llength $last]} {
            lassign $last lastalong lastresult
            set centre $lastresult
            if {[llength $earlier]} {
                lassign $earlier earlieralong earlierresult
                if {$lastalong != $earlieralong} {
                    set centre [expr {$lastresult + ($lastresult - $earlierresult) \
                        * ([dict get $node along] - $lastalong) / ($lastalong - $earlieralong)}]
                }
            }
        }
        set label "[label $cell [dict get $point related] [dict get $point constrained]], $table"
        set search [search $bench $point $kind $centre [dict get $bracket half] $width $reference $table $label]
        set accepted [accept_search $search $width $label]
        set earlier $last
        set last [list [dict get $node along] [dict get $accepted value]]
        dict set out $n $accepted
    }
    return $out
}

namespace eval ::selvo::plain {
    # the input's first edge, in ps
    variable start 100.0
    # A direct table has only its own points between which to interpolate, so its axes
    # may grow past the 13 points of a fitted one. The count bounds the runs.
    variable most 25
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    # The points of a round go to this many decks whatever the worker count, so that a
    # deck and its cache key do not depend on the machine or on SELVO_JOBS.
    variable rounddecks 8
}

# a cell with no storage group, whose tables are written from direct runs
proc ::selvo::plain::is {description} {
    expr {[dict get $description storage] eq ""}
}

# the one single-input combinational arc that a plain cell must have
proc ::selvo::plain::arc {description} {
    set cell [dict get $description name]
    set found {}
    foreach arc [dict get $description arcs] {
        if {[dict get $arc type] eq "combinational"} {
            lappend found $arc
        }
    }
    set inputs [::selvo::cell::pins $description input]
    set outputs [::selvo::cell::pins $description output]
    if {[llength $found] != 1 || [llength $inputs] != 1 || [llength $outputs] != 1} {
        ::selvo::fail "$cell: a plain cell needs one input, one output and one combinational arc"
    }
    set arc [lindex $found 0]
    if {[dict get $arc sense] ni {positive_unate negative_unate}} {
        ::selvo::fail "$cell: arc [dict get $arc from] to [dict get $arc to] must be positive_unate or negative_unate"
    }
    return $arc
}

# An upper estimate of delay and output slew for windows and steps. The window is
# checked against the measured figures afterwards, so a low estimate fails the point.
proc ::selvo::plain::estimate {slew load} {
    expr {0.15 + 0.4 * $slew + 6.0 * $load}
}

# ramp, window, second edge, stop and step of one point, in ps and fF for the deck
proc ::selvo::plain::timing {slew load facts {estimate ::selvo::plain::estimate}} {
    variable start
    set ramp [::selvo::measure::ramp $slew $facts]
    set window [expr {$ramp + 5.0 * [$estimate $slew $load]}]
    set second [expr {1000.0 * [::selvo::measure::align [expr {$start / 1000.0 + $window}]]}]
    set stop [expr {$second + 1000.0 * $window}]
    dict create ramp $ramp window $window rin [expr {1000.0 * $ramp}] cl [expr {1000.0 * $load}] \
        second $second stop $stop step [expr {1000.0 * [::selvo::measure::step $ramp $load]}]
}

# the output edge in the first window, where the input rises
proc ::selvo::plain::edges {sense} {
    expr {$sense eq "positive_unate" ? {rise fall} : {fall rise}}
}

# A storage cell's combinational arc is measured with the same bench, its side pins
# held by SIDES and its windows sized by its own estimate.
proc ::selvo::plain::deck {description points facts {arc {}} {sides {}} {estimate ::selvo::plain::estimate}} {
    variable start
    if {$arc eq ""} {
        set arc [arc $description]
    }
    set vdd [dict get $facts vdd]
    set vectors {RIN {} CL {} T2 {} STOP {} STEPS {}}
    foreach point $points {
        lassign $point slew load
        set timing [timing $slew $load $facts $estimate]
        foreach {key name} {RIN rin CL cl T2 second STOP stop STEPS step} {
            dict lappend vectors $key [format %.6g [dict get $timing $name]]
        }
    }
    set values [::selvo::measure::common $description $facts]
    dict for {key list} $vectors {
        dict set values $key [join $list " "]
    }
    set first [lindex [edges [dict get $arc sense]] 0]
    dict set values FROM [dict get $arc from]
    dict set values TO [dict get $arc to]
    dict set values POINTS [llength $points]
    dict set values START [format %.6g $start]
    dict set values SIDES [join $sides \n]
    dict set values INPIN [string tolower [dict get $arc from]]
    dict set values OUTPIN [string tolower [dict get $arc to]]
    lassign [::selvo::measure::levels $first $vdd] old new
    dict set values FIRST $old
    dict set values SECOND $new
    dict set values VSETTLE [expr {0.1 * $vdd}]
    dict set values VIN [expr {$vdd * [dict get $facts input_threshold_pct_rise]}]
    dict set values VOUT [expr {$vdd * [dict get $facts output_threshold_pct_rise]}]
    dict set values VLOW [expr {$vdd * [dict get $facts slew_lower_threshold_pct_rise]}]
    dict set values VHIGH [expr {$vdd * [dict get $facts slew_upper_threshold_pct_rise]}]
    dict set values DERATE [dict get $facts derate]
    set expected {}
    set optional {}
    for {set n 0} {$n < [llength $points]} {incr n} {
        lappend expected start_1_$n end_1_$n end_2_$n
        lappend optional delay_1_$n transition_1_$n early_1_$n delay_2_$n transition_2_$n early_2_$n
    }
    dict create text [::selvo::deck::expand combinational $values] expected $expected optional $optional
}

# The output is judged by its levels before any figure is read: each window must take
# it from within 10% of one rail to within 10% of the other. Figures come back in ps.
proc ::selvo::plain::figures {results n point sense facts label {estimate ::selvo::plain::estimate}} {
    lassign $point slew load
    set vdd [dict get $facts vdd]
    set timing [timing $slew $load $facts $estimate]
    set out [dict create]
    set levels [list [Level $results start_1_$n $label] [Level $results end_1_$n $label] [Level $results end_2_$n $label]]
    foreach window {1 2} edge [edges $sense] from {0 1} {
        lassign [::selvo::measure::levels $edge $vdd] old new
        set before [lindex $levels $from]
        set after [lindex $levels $from+1]
        foreach level [list $before $after] target [list $old $new] where {start end} {
            if {abs($level - $target) > 0.1 * $vdd} {
                ::selvo::fail "$label: the output did not $edge: [format %.3f $level] V at the $where of its window"
            }
        }
        foreach name {delay transition early} {
            if {![dict exists $results ${name}_${window}_$n] || ![::selvo::deck::finite [dict get $results ${name}_${window}_$n]]} {
                ::selvo::fail "$label: result ${name}_${window}_$n missing or not a number"
            }
        }
        set delay [expr {[dict get $results delay_${window}_$n] / 1000.0}]
        set transition [expr {[dict get $results transition_${window}_$n] / 1000.0}]
        set early [expr {[dict get $results early_${window}_$n] / 1000.0}]
        if {$early > $delay} {
            ::selvo::fail "$label: the first crossing of the output lies after the last ($edge)"
        }
        if {$transition <= 0} {
            ::selvo::fail "$label: $edge transition [format %.4g $transition] ns is not positive"
        }
        set needed [expr {[dict get $timing ramp] + 5.0 * max(abs($delay), $transition)}]
        if {[dict get $timing window] < $needed} {
            ::selvo::fail "$label: window [format %.3f [dict get $timing window]] ns is shorter than\
                the ramp and five times the delay or slew ([format %.3f $needed] ns, $edge)"
        }
        dict set out cell_$edge $delay
        dict set out ${edge}_transition $transition
        dict set out early_$edge $early
    }
    return $out
}

proc ::selvo::plain::Level {results name label} {
    if {![dict exists $results $name] || ![::selvo::deck::finite [dict get $results $name]]} {
        ::selvo::fail "$label: result $name missing or not a number"
    }
    dict get $results $name
}

# Points are dealt out in turn to a fixed number of decks, so that the models load
# once a deck and not once a point.
proc ::selvo::plain::groups {points} {
    variable rounddecks
    set count [expr {min($rounddecks, [llength $points])}]
    set groups [lrepeat $count {}]
    set index 0
    foreach point $points {
        set slot [expr {$index % $count}]
        lset groups $slot [concat [lindex $groups $slot] [list $point]]
        incr index
    }
    return $groups
}

proc ::selvo::plain::measure {description points facts} {
    set cell [dict get $description name]
    set sense [dict get [arc $description] sense]
    set groups [groups $points]
    set decks {}
    foreach group $groups {
        set deck [deck $description $group $facts]
        lassign [lindex $group 0] slew load
        lappend decks [dict create label "$cell, [llength $group] points from [::selvo::sample::label $cell $slew $load]" \
            text [dict get $deck text] expected [dict get $deck expected] optional [dict get $deck optional]]
    }
    set results [::selvo::deck::run [dict get $description short] $decks]
    set out {}
    foreach group $groups values $results {
        set n 0
        foreach point $group {
            lassign $point slew load
            set figures [figures $values $n $point $sense $facts [::selvo::sample::label $cell $slew $load]]
            lappend out [dict merge [dict create slew $slew load $load] $figures]
            incr n
        }
    }
    return $out
}

proc ::selvo::plain::Key {slew load} {
    list [format %.6g $slew] [format %.6g $load]
}

proc ::selvo::plain::midpoint {low high} {
    format %.6g [expr {($low + $high) / 2.0}]
}

# the mid-point of every interval of each axis, at every index value of the other
proc ::selvo::plain::probes {slews loads} {
    set out {}
    foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
        foreach load $loads {
            lappend out [list [midpoint $low $high] $load]
        }
    }
    foreach slew $slews {
        foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
            lappend out [list $slew [midpoint $low $high]]
        }
    }
    return $out
}

# Linear interpolation between the ends of each interval against the bench at its
# mid-point, as a share of the bound there. Returns the worst share of each interval of
# each axis, and the worst of all with its table and point.
proc ::selvo::plain::misses {measured slews loads} {
    variable tables
    set values [dict create]
    foreach point $measured {
        dict set values [Key [dict get $point slew] [dict get $point load]] $point
    }
    set axes [dict create slew {} load {}]
    set worst [dict create share 0.0 table {} slew {} load {}]
    foreach axis {slew load} values_of_axis [list $slews $loads] others [list $loads $slews] {
        for {set i 0} {$i < [llength $values_of_axis] - 1} {incr i} {
            set low [lindex $values_of_axis $i]
            set high [lindex $values_of_axis $i+1]
            set middle [midpoint $low $high]
            set fraction [expr {($middle - $low) / double($high - $low)}]
            set largest 0.0
            foreach other $others {
                set keys [expr {$axis eq "slew"
                    ? [list [Key $low $other] [Key $high $other] [Key $middle $other]]
                    : [list [Key $other $low] [Key $other $high] [Key $other $middle]]}]
                foreach key $keys {
                    if {![dict exists $values $key]} {
                        ::selvo::fail "no direct run at slew [lindex $key 0] ns, load [lindex $key 1] pF"
                    }
                }
                lassign [lmap key $keys {dict get $values $key}] a b m
                foreach table $tables {
                    set linear [expr {(1 - $fraction) * [dict get $a $table] + $fraction * [dict get $b $table]}]
                    set exact [dict get $m $table]
                    set share [expr {abs($linear - $exact) / [::selvo::fit::bound delay $exact]}]
                    set largest [expr {max($largest, $share)}]
                    if {$share > [dict get $worst share]} {
                        set worst [dict create share $share table $table \
                            slew [dict get $m slew] load [dict get $m load] linear $linear bench $exact]
                    }
                }
            }
            dict lappend axes $axis $largest
        }
    }
    dict set axes worst $worst
    return $axes
}

# Each interval over its share is split at its log mid-point, the worst first, while
# the axis has room. The index values grow geometrically and so does the curvature
# towards their small end, where a split at the linear mid-point would leave the lower
# half as far off as before.
proc ::selvo::plain::grow {axis shares} {
    variable most
    set limit [::selvo::fit::share interpolation]
    set order {}
    set i 0
    foreach share $shares {
        if {$share > $limit} {
            lappend order $i $share
        }
        incr i
    }
    set added {}
    foreach {i share} [lsort -real -decreasing -stride 2 -index 1 $order] {
        if {[llength $axis] + [llength $added] >= $most} {
            break
        }
        lappend added [format %.6g [expr {sqrt([lindex $axis $i] * [lindex $axis $i+1])}]]
    }
    lsort -real [concat $axis $added]
}

# Every point of the template grid, then every mid-point of its intervals. Where
# interpolation misses a mid-point by more than its share of the bound, the interval is
# split, and the new intervals are judged in turn.
proc ::selvo::plain::sample {description facts indices} {
    set slews [lmap value [dict get $indices index_1] {format %.6g $value}]
    set loads [lmap value [dict get $indices index_2] {format %.6g $value}]
    set measured {}
    set done [dict create]
    set rounds 0
    set decks 0
    while 1 {
        set wanted {}
        foreach point [concat [::selvo::sample::candidates [dict create index_1 $slews index_2 $loads]] [probes $slews $loads]] {
            set key [Key {*}$point]
            if {![dict exists $done $key]} {
                dict set done $key 1
                lappend wanted $key
            }
        }
        if {[llength $wanted]} {
            lappend measured {*}[measure $description $wanted $facts]
            incr rounds
            incr decks [llength $::selvo::deck::cpu]
            ::selvo::sample::Tally delay
        }
        set judged [misses $measured $slews $loads]
        set grown [list [grow $slews [dict get $judged slew]] [grow $loads [dict get $judged load]]]
        if {$grown eq [list $slews $loads]} {
            break
        }
        lassign $grown slews loads
    }
    dict create index_1 $slews index_2 $loads points $measured rounds $rounds decks $decks \
        worst [dict get $judged worst]
}

# the written tables, one value a grid point, from the direct runs
proc ::selvo::plain::tables {samples} {
    variable tables
    set first [dict get $samples delay index_1]
    set second [dict get $samples delay index_2]
    set values [dict create]
    foreach point [dict get $samples delay points] {
        dict set values [Key [dict get $point slew] [dict get $point load]] $point
    }
    set out {}
    foreach table $tables {
        set rows {}
        foreach slew $first {
            set row {}
            foreach load $second {
                set key [Key $slew $load]
                if {![dict exists $values $key]} {
                    ::selvo::fail "[dict get $samples cell]: no direct run at slew $slew ns, load $load pF for $table"
                }
                lappend row [format %.6g [dict get $values $key $table]]
            }
            lappend rows $row
        }
        dict set out $table [dict create family delay index_1 $first index_2 $second values $rows]
    }
    return $out
}

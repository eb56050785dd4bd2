namespace eval ::selvo::sample {
    variable seed 1
    # table name, the bench result it is fitted to
    variable delaytables {
        cell_rise tpcq_rise
        cell_fall tpcq_fall
        rise_transition transition_rise
        fall_transition transition_fall
    }
}

proc ::selvo::sample::candidates {indices} {
    set points {}
    foreach slew [dict get $indices index_1] {
        foreach load [dict get $indices index_2] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# log coordinates scaled to the unit square, so both axes weigh alike
proc ::selvo::sample::coordinates {point indices} {
    lassign $point slew load
    set out {}
    foreach value [list $slew $load] axis {index_1 index_2} {
        set values [dict get $indices $axis]
        set low [::tcl::mathfunc::min {*}$values]
        set high [::tcl::mathfunc::max {*}$values]
        lappend out [expr {$high > $low ? log($value / $low) / log($high / $low) : 0.0}]
    }
    return $out
}

proc ::selvo::sample::distance {a b} {
    lassign $a ax ay
    lassign $b bx by
    expr {hypot($ax - $bx, $ay - $by)}
}

# Farthest-point distance, with the distance along each axis added. Plain maximin on
# a square grid puts the first eight points on three slews and three loads, where a
# basis with a cubic term in slew is singular.
proc ::selvo::sample::separation {here chosen indices} {
    lassign $here u v
    set nearest Inf
    set alongslew Inf
    set alongload Inf
    foreach other $chosen {
        set there [coordinates $other $indices]
        lassign $there p q
        set nearest [expr {min($nearest, [distance $here $there])}]
        set alongslew [expr {min($alongslew, abs($u - $p))}]
        set alongload [expr {min($alongload, abs($v - $q))}]
    }
    expr {$nearest + $alongslew + $alongload}
}

# The four corners, then farthest-point selection; equal distances are settled by a
# generator with a fixed seed, so the same grid always gives the same points.
proc ::selvo::sample::spread {indices count seed} {
    set all [candidates $indices]
    if {$count > [llength $all]} {
        ::selvo::fail "$count points asked of a grid of [llength $all]"
    }
    set slews [dict get $indices index_1]
    set loads [dict get $indices index_2]
    set chosen {}
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            if {[list $slew $load] ni $chosen && [llength $chosen] < $count} {
                lappend chosen [list $slew $load]
            }
        }
    }
    expr {srand($seed)}
    while {[llength $chosen] < $count} {
        set best -1.0
        set ties {}
        foreach point $all {
            if {$point in $chosen} {
                continue
            }
            set nearest [separation [coordinates $point $indices] $chosen $indices]
            if {$nearest > $best + 1e-9} {
                set best $nearest
                set ties [list $point]
            } elseif {abs($nearest - $best) <= 1e-9} {
                lappend ties $point
            }
        }
        if {![llength $ties]} {
            break
        }
        lappend chosen [lindex $ties [expr {int(rand() * [llength $ties])}]]
    }
    return $chosen
}

# Two thirds of the budget fill the grid before the adaptive points, and never fewer
# than the basis has terms plus one, since the spread needs every leave-one-out fit.
proc ::selvo::sample::initial {budget terms} {
    expr {min($budget, max(int(ceil(2.0 * $budget / 3.0)), $terms + 1))}
}

proc ::selvo::sample::label {cell slew load} {
    format "%s at slew %.4g ns, load %.4g pF" $cell $slew $load
}

proc ::selvo::sample::delay_points {description points facts} {
    set cell [dict get $description name]
    set decks {}
    set timelines {}
    foreach point $points {
        lassign $point slew load
        set deck [::selvo::measure::clock_to_q_deck $description $slew $load $facts]
        lappend decks [dict create label [label $cell $slew $load] text [dict get $deck text] \
            expected [dict get $deck expected] optional [dict get $deck optional]]
        lappend timelines [dict get $deck times]
    }
    set results [::selvo::deck::run [dict get $description short] $decks]
    set out {}
    foreach point $points results $results times $timelines job $decks {
        lassign $point slew load
        set values [::selvo::measure::clock_to_q $results $times $facts [dict get $job label]]
        lappend out [dict merge [dict create slew $slew load $load] $values]
    }
    return $out
}

proc ::selvo::sample::training {measured table} {
    variable delaytables
    set result [dict get $delaytables $table]
    set points {}
    foreach point $measured {
        lappend points [dict create slew [dict get $point slew] load [dict get $point load] \
            value [dict get $point $result]]
    }
    return $points
}

# the candidate whose worst spread over the tables, against its bound, is largest
proc ::selvo::sample::largest {candidates spreadlists} {
    if {![llength $spreadlists]} {
        ::selvo::fail "no spreads to choose the next point by"
    }
    foreach spreads $spreadlists {
        if {[llength $spreads] != [llength $candidates]} {
            ::selvo::fail "[llength $spreads] spreads for [llength $candidates] candidates"
        }
    }
    set worst [lrepeat [llength $candidates] 0.0]
    foreach spreads $spreadlists {
        set worst [lmap a $worst b $spreads {expr {max($a, $b)}}]
    }
    set best -1
    set pick {}
    foreach candidate $candidates value $worst {
        if {$value > $best} {
            set best $value
            set pick $candidate
        }
    }
    return $pick
}

proc ::selvo::sample::next {measured candidates basis} {
    variable delaytables
    set spreadlists {}
    foreach {table result} $delaytables {
        lappend spreadlists [::selvo::fit::spread [training $measured $table] $basis delay $candidates]
    }
    largest $candidates $spreadlists
}

proc ::selvo::sample::delays {description budget indices facts} {
    variable seed
    set basis [::selvo::fit::chosen delay]
    set terms [llength [::selvo::fit::terms $basis]]
    if {$budget < $terms + 1} {
        ::selvo::fail "[dict get $description name]: budget $budget is below the $terms terms of\
            basis $basis plus one"
    }
    set all [candidates $indices]
    if {$budget > [llength $all]} {
        ::selvo::fail "[dict get $description name]: budget $budget is more than the [llength $all] grid points"
    }
    set chosen [spread $indices [initial $budget $terms] $seed]
    set measured [delay_points $description $chosen $facts]
    while {[llength $measured] < $budget} {
        set left {}
        foreach point $all {
            if {$point ni $chosen} {
                lappend left $point
            }
        }
        set pick [next $measured $left $basis]
        lappend chosen $pick
        lappend measured {*}[delay_points $description [list $pick] $facts]
    }
    return $measured
}

proc ::selvo::sample::capacitances {description facts} {
    set cell [dict get $description name]
    set inputs [::selvo::cell::pins $description input]
    set decks {}
    set owners {}
    foreach pin $inputs {
        set others [lsearch -all -inline -not -exact $inputs $pin]
        foreach state [states $others] {
            set deck [::selvo::measure::capacitance_deck $description $pin $state $facts]
            lappend decks [dict create label "$cell pin $pin with $state" \
                text [dict get $deck text] expected [dict get $deck expected]]
            lappend owners $pin
        }
    }
    set results [::selvo::deck::run [dict get $description short] $decks]
    set out [dict create]
    foreach pin $inputs {
        set mine {}
        foreach owner $owners values $results {
            if {$owner eq $pin} {
                lappend mine $values
            }
        }
        set measured [::selvo::measure::pin_capacitance $mine "$cell pin $pin"]
        # farads from the bench, picofarads in Liberty
        dict for {name value} $measured {
            dict set out $pin $name [expr {$value * 1e12}]
        }
    }
    return $out
}

# every combination of levels on the other input pins
proc ::selvo::sample::states {pins} {
    set states [list {}]
    foreach pin $pins {
        set grown {}
        foreach state $states {
            lappend grown [list {*}$state $pin 0] [list {*}$state $pin 1]
        }
        set states $grown
    }
    return $states
}

proc ::selvo::sample::run {name budget {mode sample}} {
    variable seed
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    set facts [::selvo::measure::thresholds]
    set indices [dict get [::selvo::liberty::indices $cell] delay]
    if {$mode eq "direct"} {
        set measured [delay_points $description [candidates $indices] $facts]
        set path [::selvo::build samples $cell.direct.json]
    } else {
        set measured [delays $description $budget $indices $facts]
        set path [::selvo::build samples $cell.json]
    }
    set capacitance [capacitances $description $facts]
    ::selvo::writefile $path [encode $cell $budget $seed $indices $measured $capacitance]
    puts stderr "selvo sample: $cell, [llength $measured] clock-to-Q points,\
        [dict get $::selvo::deck::tally ran] ngspice runs, [dict get $::selvo::deck::tally cached] results from the cache"
    return $path
}

proc ::selvo::sample::encode {cell budget seed indices measured capacitance} {
    set points {}
    foreach point $measured {
        set fields {}
        dict for {key value} $point {
            lappend fields $key $value
        }
        lappend points [::json::write object {*}$fields]
    }
    set pins {}
    dict for {pin values} $capacitance {
        set fields {}
        dict for {key value} $values {
            lappend fields $key $value
        }
        lappend pins $pin [::json::write object {*}$fields]
    }
    ::json::write object \
        cell [::json::write string $cell] \
        budget $budget \
        seed $seed \
        source [::json::write string [::selvo::source_hash $cell]] \
        delay [::json::write object \
            index_1 [::json::write array {*}[dict get $indices index_1]] \
            index_2 [::json::write array {*}[dict get $indices index_2]] \
            points [::json::write array {*}$points]] \
        capacitance [::json::write object {*}$pins]
}

proc ::selvo::sample::load {name {suffix ""}} {
    set cell [::selvo::kit::fullname $name]
    set path [::selvo::build samples $cell$suffix.json]
    if {![file exists $path]} {
        ::selvo::fail "$cell: no samples $path; run selvo sample first"
    }
    set data [::selvo::readjson $path]
    foreach key {cell delay capacitance} {
        if {![dict exists $data $key]} {
            ::selvo::fail "$cell: samples $path lack $key"
        }
    }
    return $data
}

namespace eval ::selvo::sample {
    variable seed 1
    variable familycpu {}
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

proc ::selvo::sample::next {measured candidates basis {family delay}} {
    variable delaytables
    variable constrainttables
    set spreadlists {}
    foreach {table -} [expr {$family eq "delay" ? $delaytables : $constrainttables}] {
        set points [expr {$family eq "delay" ? [training $measured $table] : [constraint_training $measured $table]}]
        lappend spreadlists [::selvo::fit::spread $points $basis $family $candidates]
    }
    largest $candidates $spreadlists
}

# a budget must give every leave-one-out fit of the family's basis a point to spare,
# and fit in its grid; returns the basis's number of terms
proc ::selvo::sample::budget {cell budget family grid} {
    set basis [::selvo::fit::chosen $family]
    set terms [llength [::selvo::fit::terms $basis $family]]
    set words [expr {$family eq "delay" ? "" : "$family "}]
    if {$budget < $terms + 1} {
        ::selvo::fail "$cell: budget $budget is below the $terms terms of ${words}basis $basis plus one"
    }
    set count [llength [candidates $grid]]
    if {$budget > $count} {
        ::selvo::fail "$cell: budget $budget is more than the $count ${words}grid points"
    }
    return $terms
}

proc ::selvo::sample::delays {description budget indices facts} {
    variable seed
    set basis [::selvo::fit::chosen delay]
    set terms [budget [dict get $description name] $budget delay $indices]
    set all [candidates $indices]
    set chosen [spread $indices [initial $budget $terms] $seed]
    set measured [delay_points $description $chosen $facts]
    Tally delay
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
        Tally delay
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

# the ngspice CPU time of the last pool, added to its family's
proc ::selvo::sample::Tally {family} {
    foreach seconds $::selvo::deck::cpu {
        Account $family $seconds
    }
}

proc ::selvo::sample::Account {name seconds} {
    variable familycpu
    if {![dict exists $familycpu $name]} {
        dict set familycpu $name {seconds 0.0 unknown 0}
    }
    if {$seconds eq ""} {
        dict set familycpu $name unknown 1
    } else {
        dict set familycpu $name seconds [expr {[dict get $familycpu $name seconds] + $seconds}]
    }
}

proc ::selvo::sample::Seconds {family} {
    variable familycpu
    if {[dict get $familycpu $family unknown]} {
        return "unknown"
    }
    format "%.1f s" [dict get $familycpu $family seconds]
}

# the probes of every search: mean and largest
proc ::selvo::sample::probes {measured} {
    variable constrainttables
    set counts {}
    foreach point $measured {
        foreach {table search} $constrainttables {
            lappend counts [dict get $point probes_$table]
        }
    }
    if {![llength $counts]} {
        return {0 0 0}
    }
    list [llength $counts] [expr {double([::tcl::mathop::+ {*}$counts]) / [llength $counts]}] \
        [::tcl::mathfunc::max {*}$counts]
}

proc ::selvo::sample::run {name budget {mode sample} {rule {}}} {
    variable seed
    variable familycpu
    if {$rule eq ""} {
        set rule [::selvo::measure::criterion pushout 0.1]
    }
    set familycpu {}
    foreach family {delay capacitance constraint} {
        dict set familycpu $family {seconds 0.0 unknown 0}
    }
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    set facts [::selvo::measure::thresholds]
    set indices [::selvo::liberty::indices $cell]
    set delayindices [dict get $indices delay]
    if {[::selvo::plain::is $description]} {
        return [plain $description $facts $delayindices]
    }
    if {![dict exists $indices constraint]} {
        ::selvo::fail "$cell: the shipped Liberty has no setup table to take the constraint index from"
    }
    set grid [constraint_grid [dict get $indices constraint]]
    if {$mode eq "direct"} {
        set measured [delay_points $description [candidates $delayindices] $facts]
        Tally delay
        set constrained [constraint_direct $description $grid $facts $rule]
        Tally constraint
        set path [::selvo::build samples $cell.direct[::selvo::measure::tag $rule].json]
    } else {
        # both budgets are checked before the first run
        budget $cell $budget delay $delayindices
        budget $cell $budget constraint $grid
        set measured [delays $description $budget $delayindices $facts]
        set constrained [constraints $description $budget $grid $facts $rule]
        set path [::selvo::build samples $cell.json]
    }
    set capacitance [capacitances $description $facts]
    Tally capacitance
    ::selvo::writefile $path [encode $cell $budget $seed $delayindices $measured $capacitance \
        $rule [dict get $indices constraint] $grid $constrained]
    lassign [probes $constrained] searches mean most
    puts stderr [format "selvo sample: %s, %d clock-to-Q points, %d constraint points under %s\
        (%d searches, %.1f probes a search on average, %d at most), %d ngspice runs,\
        %d results from the cache; ngspice CPU: clock-to-Q %s, capacitance %s, constraints %s" \
        $cell [llength $measured] [llength $constrained] [::selvo::measure::describe $rule] \
        $searches $mean $most [dict get $::selvo::deck::tally ran] [dict get $::selvo::deck::tally cached] \
        [Seconds delay] [Seconds capacitance] [Seconds constraint]]
    # the two tables of each constraint deck share its reference and its time
    dict for {name entry} $familycpu {
        if {[string match "* and *" $name]} {
            puts stderr "selvo sample: ngspice CPU of the decks of $name: [Seconds $name]"
        }
    }
    return $path
}

# A plain cell is simulated at every point of its written grid and at the mid-points
# that judge interpolation; there is no budget, fit or constraint family.
proc ::selvo::sample::plain {description facts indices} {
    variable seed
    set cell [dict get $description name]
    set arc [::selvo::plain::arc $description]
    set measured [::selvo::plain::sample $description $facts $indices]
    set capacitance [capacitances $description $facts]
    Tally capacitance
    set pins {}
    dict for {pin values} $capacitance {
        lappend pins $pin [lindex [Objects [list $values]] 0]
    }
    set worst [dict get $measured worst]
    set path [::selvo::build samples $cell.json]
    ::selvo::writefile $path [::json::write object \
        cell [::json::write string $cell] \
        kind [::json::write string plain] \
        budget null \
        seed $seed \
        source [::json::write string [::selvo::source_hash $cell]] \
        arc [::json::write object from [::json::write string [dict get $arc from]] \
            to [::json::write string [dict get $arc to]] sense [::json::write string [dict get $arc sense]]] \
        delay [::json::write object \
            template_1 [::json::write array {*}[dict get $indices index_1]] \
            template_2 [::json::write array {*}[dict get $indices index_2]] \
            index_1 [::json::write array {*}[dict get $measured index_1]] \
            index_2 [::json::write array {*}[dict get $measured index_2]] \
            rounds [dict get $measured rounds] \
            decks [dict get $measured decks] \
            points [::json::write array {*}[Objects [dict get $measured points]]]] \
        capacitance [::json::write object {*}$pins]]
    puts stderr [format "selvo sample: %s, %d direct points in %d rounds of %d decks, %d by %d written,\
        worst interpolation miss %.0f%% of the bound, %d ngspice runs, %d results from the cache;\
        ngspice CPU: delay and slew %s, capacitance %s" \
        $cell [llength [dict get $measured points]] [dict get $measured rounds] [dict get $measured decks] \
        [llength [dict get $measured index_1]] [llength [dict get $measured index_2]] \
        [expr {100 * [dict get $worst share]}] \
        [dict get $::selvo::deck::tally ran] [dict get $::selvo::deck::tally cached] \
        [Seconds delay] [Seconds capacitance]]
    return $path
}

proc ::selvo::sample::Objects {records} {
    set objects {}
    foreach record $records {
        set fields {}
        dict for {key value} $record {
            lappend fields $key $value
        }
        lappend objects [::json::write object {*}$fields]
    }
    return $objects
}

proc ::selvo::sample::encode {cell budget seed indices measured capacitance rule template grid constrained} {
    set pins {}
    dict for {pin values} $capacitance {
        lappend pins $pin [lindex [Objects [list $values]] 0]
    }
    ::json::write object \
        cell [::json::write string $cell] \
        budget $budget \
        seed $seed \
        source [::json::write string [::selvo::source_hash $cell]] \
        delay [::json::write object \
            index_1 [::json::write array {*}[dict get $indices index_1]] \
            index_2 [::json::write array {*}[dict get $indices index_2]] \
            points [::json::write array {*}[Objects $measured]]] \
        constraint [::json::write object \
            criterion [::json::write string [dict get $rule criterion]] \
            fraction [dict get $rule fraction] \
            template_1 [::json::write array {*}[dict get $template index_1]] \
            template_2 [::json::write array {*}[dict get $template index_2]] \
            index_1 [::json::write array {*}[dict get $grid index_1]] \
            index_2 [::json::write array {*}[dict get $grid index_2]] \
            points [::json::write array {*}[Objects $constrained]]] \
        capacitance [::json::write object {*}$pins]
}

# the samples of a cell, or with a rule its direct samples under that rule
proc ::selvo::sample::load {name {rule {}}} {
    set cell [::selvo::kit::fullname $name]
    if {$rule eq ""} {
        set path [::selvo::build samples $cell.json]
        set command "selvo sample [::selvo::kit::cell $cell]"
    } else {
        if {[::selvo::plain::is [::selvo::cell::load $cell]]} {
            ::selvo::fail "$cell is a plain cell: its samples are direct runs already, and it has no -direct samples or basis study"
        }
        set path [::selvo::build samples $cell.direct[::selvo::measure::tag $rule].json]
        set command "selvo sample [::selvo::kit::cell $cell] -direct -criterion [dict get $rule criterion]"
        if {[dict get $rule criterion] eq "pushout"} {
            append command " -pushout [format %g [dict get $rule fraction]]"
        }
    }
    if {![file exists $path]} {
        ::selvo::fail "$cell: no samples $path; run $command first"
    }
    set data [::selvo::readjson $path]
    set keys {cell delay constraint capacitance}
    if {[dict exists $data kind] && [dict get $data kind] eq "plain"} {
        set keys {cell arc delay capacitance}
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            ::selvo::fail "$cell: samples $path lack $key"
        }
    }
    return $data
}

namespace eval ::selvo::sample {
    # constraint tables: the search and the data edge each is measured with
    variable constrainttables {
        setup_rise {setup rise}
        setup_fall {setup fall}
        hold_rise {hold rise}
        hold_fall {hold fall}
    }
}

# the template's index with the log mid-point of each interval added
proc ::selvo::sample::midpoints {axis} {
    set out {}
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend out $low [format %.6g [expr {sqrt($low * $high)}]]
    }
    lappend out [lindex $axis end]
}

proc ::selvo::sample::constraint_grid {indices} {
    dict create index_1 [midpoints [dict get $indices index_1]] index_2 [midpoints [dict get $indices index_2]]
}

# the measured point nearest in log coordinates, or nothing
proc ::selvo::sample::nearest {point measured indices} {
    set best {}
    set distance Inf
    set here [coordinates $point $indices]
    foreach other $measured {
        set there [coordinates [list [dict get $other related] [dict get $other constrained]] $indices]
        set d [distance $here $there]
        if {$d < $distance} {
            set distance $d
            set best $other
        }
    }
    return $best
}

# A chain through the points, each followed by the nearest one left, starting from
# the one nearest to a measured point, so that every bracket starts from a neighbour.
proc ::selvo::sample::chain {points measured indices} {
    set left $points
    set start 0
    if {[llength $measured]} {
        set distance Inf
        set index 0
        foreach point $left {
            set near [nearest $point $measured $indices]
            set d [distance [coordinates $point $indices] \
                [coordinates [list [dict get $near related] [dict get $near constrained]] $indices]]
            if {$d < $distance} {
                set distance $d
                set start $index
            }
            incr index
        }
    }
    set ordered [list [lindex $left $start]]
    set left [lreplace $left $start $start]
    while {[llength $left]} {
        set here [coordinates [lindex $ordered end] $indices]
        set best 0
        set distance Inf
        set index 0
        foreach point $left {
            set d [distance $here [coordinates $point $indices]]
            if {$d < $distance} {
                set distance $d
                set best $index
            }
            incr index
        }
        lappend ordered [lindex $left $best]
        set left [lreplace $left $best $best]
    }
    return $ordered
}

proc ::selvo::sample::constraint_label {cell related constrained} {
    format "%s at related slew %.4g ns, constrained slew %.4g ns" $cell $related $constrained
}

# Each group of points is one chain, measured by two decks: one for the searches that
# capture a 1 (setup of a rising D, hold of a falling D) and one for those that
# capture a 0, each with the reference of its Q edge. Values come back in ns.
proc ::selvo::sample::constraint_points {description groups measured indices facts rule} {
    variable constrainttables
    set cell [dict get $description name]
    set decks {}
    set layout {}
    foreach group $groups {
        set ordered [chain $group $measured $indices]
        foreach edge {rise fall} {
            set tables {}
            foreach {table search} $constrainttables {
                if {[::selvo::measure::output_edge {*}$search] eq $edge} {
                    lappend tables $table
                }
            }
            set points {}
            set first 1
            foreach point $ordered {
                lassign $point related constrained
                set entry [dict create related $related constrained $constrained]
                set near [nearest $point $measured $indices]
                foreach task {setup hold} table $tables {
                    if {$near ne ""} {
                        set search [dict create guess [expr {1000.0 * [dict get $near $table]}] \
                            half $::selvo::measure::neighbourhalf chain [expr {!$first}]]
                    } elseif {$first} {
                        set search [dict create guess 0 half $::selvo::measure::firsthalf chain 0]
                    } else {
                        set search [dict create guess 0 half $::selvo::measure::neighbourhalf chain 1]
                    }
                    dict set entry $task $search
                }
                lappend points $entry
                set first 0
            }
            set deck [::selvo::measure::constraint_deck $description $edge $points $facts $rule {reference setup hold}]
            lappend decks [dict create label "$cell constraints capturing a [expr {$edge eq "rise"}]\
                at [llength $points] points from [constraint_label $cell {*}[lindex $ordered 0]]" \
                text [dict get $deck text] expected [dict get $deck expected]]
            lappend layout [list $edge $tables $ordered]
        }
    }
    set results [::selvo::deck::run [dict get $description short] $decks]
    foreach entry $layout seconds $::selvo::deck::cpu {
        Account [join [lindex $entry 1] " and "] $seconds
    }
    set byposition [dict create]
    foreach entry $layout values $results {
        lassign $entry edge tables ordered
        set n 0
        foreach point $ordered {
            lassign $point related constrained
            set label [constraint_label $cell $related $constrained]
            set timing [::selvo::measure::constraint_timing $related $constrained $facts]
            lassign [::selvo::measure::reference $values $n $timing "$label, reference of Q $edge"] first second
            dict set byposition $point reference_$edge [expr {$first / 1000.0}]
            dict set byposition $point confirm_$edge [expr {$second / 1000.0}]
            incr n
            foreach table $tables {
                set found [::selvo::measure::search $values $n $rule "$label, $table"]
                # each point is measured in one side state, which is all that dfxtp_1 has
                set state [dict create $table [expr {[dict get $found value] / 1000.0}]]
                dict set byposition $point $table [dict get [::selvo::measure::largest [list $state]] $table]
                dict set byposition $point probes_$table [dict get $found probes]
                dict set byposition $point widenings_$table [dict get $found widenings]
                incr n
            }
        }
    }
    set out {}
    foreach group $groups {
        foreach point $group {
            lassign $point related constrained
            lappend out [dict merge [dict create related $related constrained $constrained] [dict get $byposition $point]]
        }
    }
    return $out
}

proc ::selvo::sample::constraint_training {measured table} {
    set points {}
    foreach point $measured {
        lappend points [dict create related [dict get $point related] \
            constrained [dict get $point constrained] value [dict get $point $table]]
    }
    return $points
}

# Budget points of the 5 by 5 grid: two thirds spread over it, then one at a time
# where the leave-one-out fits of the four tables disagree most.
proc ::selvo::sample::constraints {description budget grid facts rule} {
    variable seed
    set basis [::selvo::fit::chosen constraint]
    set terms [budget [dict get $description name] $budget constraint $grid]
    set all [candidates $grid]
    set chosen [spread $grid [initial $budget $terms] $seed]
    set measured [constraint_points $description [list $chosen] {} $grid $facts $rule]
    Tally constraint
    while {[llength $measured] < $budget} {
        set left [lmap point $all {if {$point in $chosen} continue; set point}]
        set pick [next $measured $left $basis constraint]
        lappend chosen $pick
        lappend measured {*}[constraint_points $description [list [list $pick]] $measured $grid $facts $rule]
        Tally constraint
    }
    return $measured
}

# every point of the grid, a chain along the constrained slew for each related slew
proc ::selvo::sample::constraint_direct {description grid facts rule} {
    set groups {}
    foreach related [dict get $grid index_1] {
        lappend groups [lmap constrained [dict get $grid index_2] {list $related $constrained}]
    }
    constraint_points $description $groups {} $grid $facts $rule
}

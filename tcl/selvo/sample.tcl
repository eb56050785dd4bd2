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
    # a latch's D-to-Q tables, measured at the same points with GATE held open
    variable datatables {
        data_cell_rise tpdq_rise
        data_cell_fall tpdq_fall
        data_rise_transition data_transition_rise
        data_fall_transition data_transition_fall
    }
}

# the delay and slew tables of a cell, each with the bench result it is fitted to
proc ::selvo::sample::tables {description} {
    variable delaytables
    variable datatables
    if {[::selvo::cell::is_latch $description]} {
        return [concat $delaytables $datatables]
    }
    return $delaytables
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
    set latch [::selvo::cell::is_latch $description]
    if {$latch} {
        foreach point $points {
            set deck [::selvo::measure::data_to_q_deck $description $point $facts]
            lappend decks [dict create label "[label $cell {*}$point], D to Q" text [dict get $deck text] \
                expected [dict get $deck expected] optional [dict get $deck optional]]
        }
    }
    set runs [::selvo::deck::run [dict get $description short] $decks]
    set out {}
    foreach point $points results [lrange $runs 0 [llength $points]-1] times $timelines job [lrange $decks 0 [llength $points]-1] {
        lassign $point slew load
        set values [::selvo::measure::clock_to_q $results $times $facts [dict get $job label]]
        lappend out [dict merge [dict create slew $slew load $load] $values]
    }
    if {$latch} {
        set n 0
        foreach point $points results [lrange $runs [llength $points] end] job [lrange $decks [llength $points] end] {
            set values [::selvo::measure::data_to_q $results $point $facts [dict get $job label]]
            lset out $n [dict merge [lindex $out $n] $values]
            incr n
        }
    }
    return $out
}

proc ::selvo::sample::training {measured table} {
    variable delaytables
    variable datatables
    set result [dict get [concat $delaytables $datatables] $table]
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

proc ::selvo::sample::next {measured candidates tables} {
    set spreadlists {}
    foreach {table -} $tables {
        lappend spreadlists [::selvo::fit::spread [training $measured $table] [::selvo::fit::basis $table] delay $candidates]
    }
    largest $candidates $spreadlists
}

# A budget must give every leave-one-out fit of each table's basis a point to spare,
# and fit in its grid. Returns the largest number of terms.
proc ::selvo::sample::budget {cell budget grid tables} {
    set terms 0
    foreach {table result} $tables {
        set count [llength [::selvo::fit::terms [::selvo::fit::basis $table] delay]]
        if {$count > $terms} {
            set terms $count
            set basis [::selvo::fit::basis $table]
        }
    }
    if {$budget < $terms + 1} {
        ::selvo::fail "$cell: budget $budget is below the $terms terms of basis $basis plus one"
    }
    set count [llength [candidates $grid]]
    if {$budget > $count} {
        ::selvo::fail "$cell: budget $budget is more than the $count grid points"
    }
    return $terms
}

proc ::selvo::sample::delays {description budget indices facts} {
    variable seed
    set terms [budget [dict get $description name] $budget $indices [tables $description]]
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
        set pick [next $measured $left [tables $description]]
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

# The ngspice CPU time of the probes and model loads since the last call: the
# constraint family's, and each table's, reference edge's and the loads' by name
proc ::selvo::sample::TallyProbes {} {
    foreach {name seconds} $::selvo::probe::cpu {
        Account constraint $seconds
        Account $name $seconds
    }
    set ::selvo::probe::cpu {}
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

# The probe counts of the searches that follow the secant on pushout and of those that
# bisect, under pass-fail or for a latch's hold
proc ::selvo::sample::Kinds {measured rule latch} {
    variable constrainttables
    set secant {}
    set bisected {}
    foreach point $measured {
        foreach {table search} $constrainttables {
            if {[dict get $rule criterion] eq "passfail" || [::selvo::constraint::keeps $latch [lindex $search 0]]} {
                lappend bisected [dict get $point probes_$table]
            } else {
                lappend secant [dict get $point probes_$table]
            }
        }
    }
    list secant $secant bisected $bisected
}

# the reference runs of the points: a pair for each edge of Q at each node
proc ::selvo::sample::References {measured} {
    set count 0
    foreach point $measured {
        foreach edge {rise fall} {
            if {[dict exists $point reference_$edge]} {
                incr count 2
            }
        }
    }
    return $count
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
        set rule [::selvo::constraint::criterion pushout 0.1]
    }
    set familycpu {}
    foreach family {delay capacitance constraint} {
        dict set familycpu $family {seconds 0.0 unknown 0}
    }
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    set source [::selvo::source_hash $cell]
    set facts [::selvo::measure::thresholds]
    set indices [::selvo::liberty::indices $cell]
    set delayindices [dict get $indices delay]
    if {[::selvo::plain::is $description]} {
        return [plain $description $facts $delayindices $source]
    }
    if {![dict exists $indices constraint]} {
        ::selvo::fail "$cell: the shipped Liberty has no setup table to take the constraint index from"
    }
    if {$mode eq "direct"} {
        set grid [constraint_grid [dict get $indices constraint]]
        set measured [delay_points $description [candidates $delayindices] $facts]
        Tally delay
        set constrained [constraint_direct $description $grid $facts $rule]
        ::selvo::probe::finish [dict get $description short]
        set path [::selvo::build samples $cell.direct[::selvo::constraint::tag $rule].json]
    } else {
        budget $cell $budget $delayindices [tables $description]
        set measured [delays $description $budget $delayindices $facts]
        set before $::selvo::probe::tally
        set cross [cross $description [dict get $indices constraint] $facts $rule]
        set family [dict map {name count} $::selvo::probe::tally {expr {$count - [dict get $before $name]}}]
        ::selvo::probe::finish [dict get $description short]
        set grid [dict create index_1 [dict get $cross index_1] index_2 [dict get $cross index_2]]
        set constrained [dict get $cross points]
        set path [::selvo::build samples $cell.json]
    }
    set capacitance [capacitances $description $facts]
    Tally capacitance
    Unchanged $cell $source
    set extra {}
    if {$mode ne "direct"} {
        set extra [CrossFields $cross]
    }
    ::selvo::writefile $path [encode $cell $budget $seed $delayindices $measured $capacitance \
        $rule [dict get $indices constraint] $grid $constrained $extra]
    lassign [probes $constrained] searches mean most
    set probes $::selvo::probe::tally
    puts stderr [format "selvo sample: %s, %d clock-to-Q points, %d constraint points under %s\
        (%d searches, %.1f probes a search on average, %d at most), %d ngspice decks run,\
        %d deck results from the cache, %d probes run, %d probes from the cache, %d model loads for\
        the probes, %d probe processes replaced; ngspice CPU: clock-to-Q %s, capacitance %s, constraints %s" \
        $cell [llength $measured] [llength $constrained] [::selvo::constraint::describe $rule] \
        $searches $mean $most [dict get $::selvo::deck::tally ran] [dict get $::selvo::deck::tally cached] \
        [dict get $probes ran] [dict get $probes cached] [dict get $probes loads] [dict get $probes replaced] \
        [Seconds delay] [Seconds capacitance] [Seconds constraint]]
    if {$mode ne "direct"} {
        set m [llength [dict get $grid index_1]]
        set n [llength [dict get $grid index_2]]
        set direct [expr {4 * $m * $n}]
        set parts {}
        foreach {kind counts} [Kinds $constrained $rule [::selvo::cell::is_latch $description]] {
            if {[llength $counts]} {
                lappend parts [format "%d %s searches of %.1f probes on average and %d at most" [llength $counts] \
                    $kind [expr {double([::tcl::mathop::+ {*}$counts]) / [llength $counts]}] [::tcl::mathfunc::max {*}$counts]]
            }
        }
        puts stderr [format "selvo sample: %s, constraint tables written on %d by %d values (axes %s) after %d rounds;\
            %d searches, where a direct characterisation of the same grid makes %d (%.0f%%); %s; %d reference runs;\
            %d probes and %d model loads in the family; its ngspice CPU %s" \
            $cell $m $n [dict get $cross axes] [dict get $cross rounds] $searches $direct \
            [expr {100.0 * $searches / $direct}] [join $parts {, }] [References $constrained] \
            [expr {[dict get $family ran] + [dict get $family cached]}] [dict get $family loads] [Seconds constraint]]
    }
    # the probes of each table and of each edge's references, and the model loads
    set parts {}
    foreach name {reference_rise reference_fall setup_rise setup_fall hold_rise hold_fall load} {
        if {[dict exists $familycpu $name]} {
            lappend parts "$name [Seconds $name]"
        }
    }
    if {[llength $parts]} {
        puts stderr "selvo sample: $cell, ngspice CPU of the constraint probes by table: [join $parts {, }]"
    }
    return $path
}

# A plain cell is simulated at every point of its written grid and at the mid-points
# that judge interpolation; there is no budget, fit or constraint family.
proc ::selvo::sample::plain {description facts indices source} {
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
    Unchanged $cell $source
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

proc ::selvo::sample::encode {cell budget seed indices measured capacitance rule template grid constrained {extra {}}} {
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
            {*}$extra \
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
        set path [::selvo::build samples $cell.direct[::selvo::constraint::tag $rule].json]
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

proc ::selvo::sample::constraint_grid {indices} {
    dict create index_1 [::selvo::cross::candidates [dict get $indices index_1]] \
        index_2 [::selvo::cross::candidates [dict get $indices index_2]]
}

proc ::selvo::sample::constraint_training {measured table} {
    set points {}
    foreach point $measured {
        lappend points [dict create related [dict get $point related] \
            constrained [dict get $point constrained] value [dict get $point $table]]
    }
    return $points
}

# every point of the grid, a chain along the constrained slew for each related slew
proc ::selvo::sample::constraint_direct {description grid facts rule} {
    set found [Measure $description [Jobs row [dict get $grid index_1] [dict get $grid index_2] chain] \
        [dict create] $facts $rule [::selvo::cross::width]]
    set out {}
    foreach related [dict get $grid index_1] {
        foreach constrained [dict get $grid index_2] {
            lappend out [dict get $found [::selvo::cross::key $related $constrained]]
        }
    }
    return $out
}

namespace eval ::selvo::sample {
    # Half widths (ps) of the brackets of a skeleton chain after its second point, and
    # the least one of a search whose guess is interpolated between searched neighbours.
    variable chainhalf 10.0
    variable leasthalf 1.0
    # the most points of a skeleton chain
    variable chainpoints 8
}

proc ::selvo::sample::Sorted {values} {
    lsort -real -unique [lmap value $values {format %.6g $value}]
}

proc ::selvo::sample::Midpoints {axis} {
    lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {::selvo::cross::midpoint $low $high}
}

# The value of one table along a line, at X, from the three searched values nearest in
# log slew, with the half width of its bracket from how far that bends away from the
# straight line between its two nearest neighbours.
proc ::selvo::sample::Guess {known x} {
    variable leasthalf
    set near [lrange [lsort -real -index 0 [lmap entry $known {
        list [expr {abs(log([lindex $entry 0] / $x))}] {*}$entry
    }]] 0 2]
    if {[llength $near] < 2} {
        ::selvo::fail "no two searched values to guess from at $x"
    }
    set u [expr {log($x)}]
    set points [lmap entry $near {list [expr {log([lindex $entry 1])}] [lindex $entry 2]}]
    set quadratic 0.0
    foreach i [lsearch -all $points *] {
        lassign [lindex $points $i] ui yi
        set term $yi
        foreach j [lsearch -all $points *] {
            if {$j != $i} {
                set uj [lindex $points $j 0]
                set term [expr {$term * ($u - $uj) / ($ui - $uj)}]
            }
        }
        set quadratic [expr {$quadratic + $term}]
    }
    lassign [lindex $points 0] u0 y0
    lassign [lindex $points 1] u1 y1
    set line [expr {$y0 + ($y1 - $y0) * ($u - $u0) / ($u1 - $u0)}]
    if {[llength $points] < 3} {
        set quadratic $line
    }
    list $quadratic [expr {max($leasthalf, abs($quadratic - $line) / 2.0)}]
}

# The searched values of one table along a line: a row holds the related slew fixed
# and a column the constrained slew.
proc ::selvo::sample::Along {found table kind at} {
    set out {}
    dict for {key point} $found {
        set r [dict get $point related]
        set t [dict get $point constrained]
        if {$kind eq "row" && $r == $at} {
            lappend out [list $t [expr {1000.0 * [dict get $point $table]}]]
        } elseif {$kind eq "column" && $t == $at} {
            lappend out [list $r [expr {1000.0 * [dict get $point $table]}]]
        }
    }
    return $out
}

# The lines of a list of jobs, one for each edge of Q. A chain job searches its nodes
# in order along the line, its first bracket around zero, its second around the first
# result and the others around the line through the two results before. A guessed job
# guesses each search from the values searched along its line, and a given job carries
# a guess and half width for every table at each node.
proc ::selvo::sample::Lines {jobs found only} {
    variable constrainttables
    variable chainhalf
    set lines {}
    foreach job $jobs {
        lassign $job kind at nodes mode
        foreach edge {rise fall} {
            set tables {}
            foreach {table search} $constrainttables {
                if {[::selvo::constraint::output_edge {*}$search] eq $edge && $table in $only} {
                    lappend tables $table
                }
            }
            if {![llength $tables]} {
                continue
            }
            set entries {}
            set position 0
            foreach node $nodes {
                lassign $node related constrained given
                set varying [expr {$kind eq "row" ? $constrained : $related}]
                set brackets [dict create]
                foreach table $tables {
                    if {$mode eq "given"} {
                        lassign [dict get $given $table] guess half
                        set bracket [dict create guess $guess half $half chain 0]
                    } elseif {$mode eq "chain"} {
                        set bracket [switch -- $position {
                            0 {dict create guess 0 half $::selvo::constraint::firsthalf chain 0}
                            1 {dict create guess 0 half $::selvo::constraint::neighbourhalf chain 1}
                            default {dict create guess 0 half $chainhalf chain 1}
                        }]
                    } else {
                        lassign [Guess [Along $found $table $kind $at] $varying] guess half
                        set bracket [dict create guess $guess half $half chain 0]
                    }
                    dict set brackets $table $bracket
                }
                lappend entries [dict create related $related constrained $constrained \
                    along [expr {log($varying)}] brackets $brackets]
                incr position
            }
            lappend lines [dict create edge $edge tables $tables nodes $entries]
        }
    }
    return $lines
}

# Searches the jobs and adds each node's reference pair and searches to FOUND, in ns
proc ::selvo::sample::Measure {description jobs found facts rule width {only {setup_rise setup_fall hold_rise hold_fall}} {step {}}} {
    set lines [Lines $jobs $found $only]
    set results [::selvo::constraint::lines [dict get $description short] $description $lines $facts $rule $width $step]
    TallyProbes
    foreach line $results {
        dict for {key point} $line {
            dict for {name value} $point {
                if {[regexp {^(reference|confirm|setup|hold)_} $name]} {
                    set value [expr {$value / 1000.0}]
                }
                dict set found $key $name $value
            }
        }
    }
    return $found
}

# The jobs that search VALUES on every line of one kind: chains of consecutive values
# in the first round, and all values of a line, each from its own guess, afterwards.
proc ::selvo::sample::Jobs {kind lines values mode} {
    variable chainpoints
    set size [expr {$mode eq "chain" ? $chainpoints : max(1, [llength $values])}]
    set jobs {}
    foreach at $lines {
        for {set i 0} {$i < [llength $values]} {incr i $size} {
            set part [lrange $values $i [expr {$i + $size - 1}]]
            set nodes [lmap x $part {expr {$kind eq "row" ? [list $at $x] : [list $x $at]}}]
            lappend jobs [list $kind $at $nodes $mode]
        }
    }
    return $jobs
}

# The constraint family as a cross approximation on the cell's written axes. The
# skeleton rows and columns are searched at every written value, and then the check
# nodes. Where the axes file was searched under the same rule, every skeleton bracket is
# centred on its value there. Otherwise the rows are searched first as chains, and each
# column node is centred on the cubic through its column's crossings. Each check is
# centred on the cross approximation of the lines. A cell without an axes file is
# refined first, and its skeleton values are those of the refinement.
proc ::selvo::sample::cross {description template facts rule} {
    variable checkhalf
    variable committedhalf
    set cell [dict get $description name]
    set width [::selvo::cross::width]
    set rows [::selvo::cross::skeleton [dict get $template index_1]]
    set columns [::selvo::cross::skeleton [dict get $template index_2]]
    set axes [::selvo::axes::load $cell $rule]
    if {![dict size $axes]} {
        set study [::selvo::axes::refine $description $template $facts $rule]
        set output [::selvo::axes::written $cell $rule]
        ::selvo::writefile $output [::selvo::axes::Text $study $cell $rule [::selvo::axes::command $cell $rule]]
        puts stderr "selvo sample: $cell has no axes file [::selvo::axes::path $cell $rule] or\
            [::selvo::axes::path $cell]; its refined axes are in $output for committing"
        set index1 [dict get $study index_1]
        set index2 [dict get $study index_2]
        set found [dict create]
        foreach node [::selvo::axes::nodes $index1 $index2 $rows $columns] {
            set key [::selvo::cross::key {*}$node]
            dict set found $key [dict get $study found $key]
        }
        set rounds [dict get $study rounds]
        set misses [dict get $study misses]
        set refined [dict get $study found]
        set source "this sample's refinement"
        set centred 0
    } else {
        foreach key {template_1 template_2} name {index_1 index_2} {
            if {[dict get $axes $key] ne [dict get $template $name]} {
                ::selvo::fail "$cell: [dict get $axes path] was refined from the template\
                    [join [dict get $axes $key] {, }], not the shipped [join [dict get $template $name] {, }]"
            }
        }
        foreach key {rows columns} lines [list $rows $columns] {
            if {[dict get $axes $key] ne $lines} {
                ::selvo::fail "$cell: [dict get $axes path] has skeleton $key [join [dict get $axes $key] {, }], not [join $lines {, }]"
            }
        }
        set index1 [dict get $axes index_1]
        set index2 [dict get $axes index_2]
        set misses [dict get $axes misses]
        set refined [dict create]
        set source [dict get $axes path]
        if {[string first $::selvo::root/ $source] == 0} {
            set source [string range $source [string length $::selvo::root/] end]
        }
        set made [::selvo::constraint::criterion [dict get $axes criterion] [dict get $axes fraction]]
        set centred [expr {[::selvo::constraint::equal $rule $made] && [dict get $axes width] == $width
            && [dict get $axes step] == $::selvo::constraint::step}]
        if {$centred} {
            set jobs {}
            foreach node [::selvo::axes::nodes $index1 $index2 $rows $columns] {
                set given [dict create]
                dict for {table value} [dict get $axes nodes [::selvo::cross::key {*}$node]] {
                    dict set given $table [list $value $committedhalf]
                }
                lappend jobs [list given {} [list [list {*}$node $given]] given]
            }
            set found [Measure $description $jobs [dict create] $facts $rule $width]
            set rounds 1
        } else {
            set found [Measure $description [Jobs row $rows $index2 chain] [dict create] $facts $rule $width]
            set jobs {}
            foreach t $columns {
                set nodes {}
                foreach r $index1 {
                    if {[lsearch -real $rows $r] < 0} {
                        set given [dict create]
                        foreach {table search} $::selvo::sample::constrainttables {
                            set known [lmap row $rows {list $row [Searched $found $table $row $t]}]
                            dict set given $table [list [Cubic $known $r] $checkhalf]
                        }
                        lappend nodes [list $r $t $given]
                    }
                }
                lappend jobs [list column $t $nodes given]
            }
            set found [Measure $description $jobs $found $facts $rule $width]
            set rounds 2
        }
    }
    set checks [::selvo::cross::checks $index1 $index2 $rows $columns]
    # checks that the refinement searched already
    foreach node $checks {
        set key [::selvo::cross::key {*}$node]
        if {[dict exists $refined $key]} {
            dict set found $key [dict get $refined $key]
        }
    }
    set found [Measure $description [CheckJobs $checks $rows $columns $found] $found $facts $rule $width]
    incr rounds
    dict create index_1 $index1 index_2 $index2 rows $rows columns $columns checks $checks \
        rounds $rounds cpu [Total constraint] width $width step $::selvo::constraint::step \
        misses $misses axes $source centred $centred points [dict values $found]
}

# the cubic in log slew through the four values KNOWN of a line, at X
proc ::selvo::sample::Cubic {known x} {
    set value 0.0
    foreach entry $known {
        lassign $entry slew term
        foreach other $known {
            set node [lindex $other 0]
            if {$node != $slew} {
                set term [expr {$term * log($x / $node) / log($slew / $node)}]
            }
        }
        set value [expr {$value + $term}]
    }
    return $value
}

namespace eval ::selvo::sample {
    # the rank of the core that guesses the check nodes, and the half width of every
    # bracket centred on a prediction
    variable checkrank 2
    variable checkhalf 1.0
    # A value of the axes file was searched at the same node under the same rule, stop
    # width and time step, so its bracket is five stop widths either side, past the
    # scatter of repeated searches of one node (own:search_repeatability).
    variable committedhalf 0.1
}

# One job a check node not searched yet, its brackets centred on the cross approximation
# of the skeleton lines.
proc ::selvo::sample::CheckJobs {checks rows columns found} {
    variable constrainttables
    variable checkrank
    variable checkhalf
    set jobs {}
    foreach node $checks {
        lassign $node related constrained
        if {[dict exists $found [::selvo::cross::key $related $constrained]]} {
            continue
        }
        set given [dict create]
        foreach {table search} $constrainttables {
            set crossings [lmap r $rows {lmap t $columns {Searched $found $table $r $t}}]
            set core [::selvo::cross::core $crossings $checkrank]
            set along [lmap t $columns {Searched $found $table $related $t}]
            set across [lmap r $rows {Searched $found $table $r $constrained}]
            lassign [::selvo::cross::estimate $along $core $across] guess
            dict set given $table [list $guess $checkhalf]
        }
        lappend jobs [list given {} [list [list $related $constrained $given]] given]
    }
    return $jobs
}

proc ::selvo::sample::Searched {found table related constrained} {
    set key [::selvo::cross::key $related $constrained]
    if {![dict exists $found $key $table]} {
        ::selvo::fail "no $table search at related slew $related, constrained slew $constrained"
    }
    expr {1000.0 * [dict get $found $key $table]}
}

proc ::selvo::sample::Largest {misses} {
    set worst 0.0
    dict for {index miss} $misses {
        set worst [expr {max($worst, $miss)}]
    }
    return $worst
}

# the fields of the constraint record that the cross approximation adds
proc ::selvo::sample::CrossFields {cross} {
    list method [::json::write string cross] \
        rows [::json::write array {*}[dict get $cross rows]] \
        columns [::json::write array {*}[dict get $cross columns]] \
        checks [::json::write array {*}[lmap node [dict get $cross checks] {::json::write array {*}$node}]] \
        rounds [dict get $cross rounds] \
        cpu [dict get $cross cpu] \
        width [dict get $cross width] \
        step [dict get $cross step] \
        misses [::json::write array {*}[dict get $cross misses]] \
        axes [::json::write string [dict get $cross axes]] \
        centred [dict get $cross centred]
}

# the ngspice CPU seconds of a family, or null where a cached result did not record it
proc ::selvo::sample::Total {family} {
    variable familycpu
    if {[dict get $familycpu $family unknown]} {
        return null
    }
    format %.1f [dict get $familycpu $family seconds]
}

# Direct searches of the tables in ONLY at every node of a grid, in chains along the
# constrained slew for each related slew, with the family's stop width; returns the
# searched points and the ngspice CPU seconds of their probes and model loads.
proc ::selvo::sample::direct_grid {description index1 index2 facts rule width only} {
    variable familycpu
    set familycpu [dict create constraint {seconds 0.0 unknown 0}]
    set jobs [Jobs row $index1 $index2 chain]
    set found [Measure $description $jobs [dict create] $facts $rule $width $only]
    ::selvo::probe::finish [dict get $description short]
    list $found [Total constraint]
}

# The samples carry the hash of the sources, so sources changed during a run would
# stamp results made by the old ones with the new hash.
proc ::selvo::sample::Unchanged {cell source} {
    if {[::selvo::source_hash $cell] ne $source} {
        ::selvo::fail "$cell: the sources changed while it was sampled; run selvo sample again (the cache keeps every finished deck and probe)"
    }
}

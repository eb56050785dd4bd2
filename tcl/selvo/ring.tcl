namespace eval ::selvo::ring {
    # periods of start-up, periods measured, and their largest spread over their mean
    variable startup 3
    variable periods 8
    variable spread 0.01
    # The run lasts this many predicted periods, room for the 12 crossings needed even
    # when the ring runs half as slow again as predicted.
    variable length 18
    # slews repeat to 0.01 ps within this many passes
    variable passes 50
    variable repeat 1e-5
    # OpenSTA against selvo's sum, and the simulated period against the predicted one
    variable agreement 0.01
    variable tolerance 0.10
    # the stage that closes the loop of a cell that does not invert
    variable closing inv_2
    variable step 1p
}

# the ring's stage count, a decimal whole number of at least 3
proc ::selvo::ring::stages {value} {
    set count [::selvo::whole "the number of stages" $value]
    if {$count < 3} {
        ::selvo::fail "a ring needs at least 3 stages, not $count"
    }
    return $count
}

proc ::selvo::ring::library {path} {
    if {![file exists $path]} {
        ::selvo::fail "no written library $path; run make lib first"
    }
    return $path
}

# The one arc of a cell with one input and one output, as the written library gives
# it: its pins, sense, the four tables and the input's capacitance on each edge.
proc ::selvo::ring::arc {library name} {
    set cell [::selvo::kit::fullname $name]
    set text [::selvo::readfile $library]
    if {![regexp "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text]} {
        ::selvo::fail "$cell is not in the written library $library"
    }
    set pins [::selvo::liberty::pins $library $cell]
    set inputs {}
    set outputs {}
    dict for {pin attributes} $pins {
        if {[dict exists $attributes direction]} {
            switch -- [dict get $attributes direction] {
                input {lappend inputs $pin}
                output {lappend outputs $pin}
            }
        }
    }
    set groups {}
    if {[llength $inputs] == 1 && [llength $outputs] == 1} {
        set timing [::selvo::liberty::tables $library $cell]
        if {[dict exists $timing [lindex $outputs 0]]} {
            foreach group [dict get $timing [lindex $outputs 0]] {
                set type [expr {[dict exists $group timing_type] ? [dict get $group timing_type] : "combinational"}]
                if {$type eq "combinational" && [dict exists $group related_pin]
                        && [dict get $group related_pin] eq [lindex $inputs 0]} {
                    lappend groups $group
                }
            }
        }
    }
    if {[llength $groups] != 1} {
        ::selvo::fail "$cell has no single-input combinational arc in $library, and a ring stage needs one"
    }
    set group [lindex $groups 0]
    set sense [expr {[dict exists $group timing_sense] ? [dict get $group timing_sense] : ""}]
    if {$sense ni {positive_unate negative_unate}} {
        ::selvo::fail "$cell: the arc of a ring stage must be positive_unate or negative_unate, not '$sense'"
    }
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $group tables $table]} {
            ::selvo::fail "$cell: no $table table in $library"
        }
    }
    set input [lindex $inputs 0]
    set attributes [dict get $pins $input]
    set capacitance {}
    foreach edge {rise fall} {
        foreach key [list ${edge}_capacitance capacitance] {
            if {[dict exists $attributes $key]} {
                dict set capacitance $edge [dict get $attributes $key]
                break
            }
        }
        if {![dict exists $capacitance $edge] || ![string is double -strict [dict get $capacitance $edge]]} {
            ::selvo::fail "$cell: pin $input has no $edge capacitance in $library"
        }
    }
    dict create cell $cell input $input output [lindex $outputs 0] sense $sense \
        tables [dict get $group tables] capacitance $capacitance
}

# N stages of the cell, or of a cell that does not invert N - 1 stages closed by one
# inv_2, each driving the next and the last the first
proc ::selvo::ring::loop {arcs cell count} {
    variable closing
    set cell [::selvo::kit::fullname $cell]
    if {[dict get $arcs $cell sense] eq "negative_unate"} {
        if {$count % 2 == 0} {
            ::selvo::fail "$cell inverts, so its ring needs an odd number of stages, not $count"
        }
        return [lrepeat $count $cell]
    }
    concat [lrepeat [expr {$count - 1}] $cell] [list [::selvo::kit::fullname $closing]]
}

proc ::selvo::ring::Opposite {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

# One rising edge at the first stage's input, followed twice round the loop. Each
# stage's load is the next stage's input capacitance on the edge it receives, as
# OpenSTA takes it. Returns the stages, their summed delay and the slews that reach
# the first stage's input on its falling and rising edge.
proc ::selvo::ring::Follow {arcs loop slew} {
    set count [llength $loop]
    set edge rise
    set stages {}
    set total 0.0
    set falling {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        set cell [lindex $loop [expr {$k % $count}]]
        set next [lindex $loop [expr {($k + 1) % $count}]]
        set arc [dict get $arcs $cell]
        set out [expr {[dict get $arc sense] eq "negative_unate" ? [Opposite $edge] : $edge}]
        set load [dict get $arcs $next capacitance $out]
        set delay [::selvo::liberty::lookup [dict get $arc tables cell_$out] $slew $load]
        set transition [::selvo::liberty::lookup [dict get $arc tables ${out}_transition] $slew $load]
        lappend stages [dict create stage $k cell $cell edge $edge slew $slew load $load \
            delay $delay transition $transition]
        set total [expr {$total + $delay}]
        set edge $out
        set slew $transition
        if {$k == $count - 1} {
            set falling $transition
        }
    }
    list $stages $total $falling $slew
}

# The predicted period, iterated until the rising slew that returns to the first
# stage repeats the one that left it, to 0.01 ps.
proc ::selvo::ring::predict {arcs loop {most ""}} {
    variable passes
    variable repeat
    if {$most eq ""} {
        set most $passes
    }
    set first [dict get $arcs [lindex $loop 0]]
    set slew [lindex [dict get $first tables rise_transition index_1] 0]
    for {set pass 1} {$pass <= $most} {incr pass} {
        lassign [Follow $arcs $loop $slew] stages period falling rising
        set change [expr {abs($rising - $slew)}]
        if {$change <= $repeat} {
            return [dict create period $period slews [dict create rise $slew fall $falling] \
                passes $pass stages $stages]
        }
        set slew $rising
    }
    ::selvo::fail [format "the slews of the ring did not repeat to 0.01 ps within %d passes; the last pass changed the rising slew by %.4g ps" \
        $most [expr {1000.0 * $change}]]
}

# A stage's netlist and the node of each of its ports, by the role the port plays:
# input, output or a supply, which keeps its own name.
proc ::selvo::ring::Ports {cell} {
    set arc [::selvo::plain::arc [::selvo::cell::load $cell]]
    set netlist [::selvo::measure::netlist $cell]
    set roles {}
    foreach port [::selvo::measure::instance $netlist $cell] {
        if {$port eq [string tolower [dict get $arc from]]} {
            lappend roles input
        } elseif {$port eq [string tolower [dict get $arc to]]} {
            lappend roles output
        } elseif {$port in {vgnd vnb vpb vpwr}} {
            lappend roles $port
        } else {
            ::selvo::fail "$cell: port $port of its extracted netlist is no supply and not in its arc"
        }
    }
    list $netlist $roles
}

proc ::selvo::ring::deck {loop estimate facts} {
    variable length
    variable step
    set count [llength $loop]
    set includes {}
    set ports {}
    foreach cell [lsort -unique $loop] {
        lassign [Ports $cell] netlist roles
        lappend includes ".include $netlist"
        dict set ports $cell $roles
    }
    set instances {}
    set k 0
    foreach cell $loop {
        set next [expr {($k + 1) % $count}]
        set nodes [lmap role [dict get $ports $cell] {
            switch -- $role input {string cat n$k} output {string cat n$next} default {set role}
        }]
        lappend instances "x$k [join $nodes { }] $cell"
        incr k
    }
    set names {}
    foreach cell [lsort -unique $loop] {
        lappend names "[llength [lsearch -all -exact $loop $cell]] $cell"
    }
    set stop [expr {$length * $estimate}]
    set most [expr {2 * $length}]
    set values [dict create STAGES $count CELLS [join $names {, }] MODELS [::selvo::kit::file models] \
        INCLUDES [join $includes \n] TEMP [dict get $facts temperature] VDD [dict get $facts vdd] \
        INSTANCES [join $instances \n] STEP $step STOP [format %.5fn $stop] \
        SPAN [format %.5fn [expr {$stop / 2.0}]] \
        VHALF [expr {[dict get $facts vdd] * [dict get $facts input_threshold_pct_rise]}] MOST $most]
    set optional {}
    for {set k 0} {$k < $most} {incr k} {
        lappend optional crossing_$k period_$k
    }
    dict create text [::selvo::deck::expand ring $values] expected {count top bottom} optional $optional \
        stop $stop
}

# The period as the mean of the measured periods, after the start-up ones, from the
# results of the ring deck. Times are ps in the results and ns in the figures.
proc ::selvo::ring::periods {results stop estimate label facts} {
    variable startup
    variable periods
    variable spread
    foreach name {count top bottom} {
        if {![dict exists $results $name] || ![::selvo::deck::finite [dict get $results $name]]} {
            ::selvo::fail "$label: result $name missing or not a number"
        }
    }
    set count [expr {round([dict get $results count])}]
    set swing [expr {[dict get $results top] - [dict get $results bottom]}]
    if {$count < 2 || $swing < 0.8 * [dict get $facts vdd]} {
        ::selvo::fail [format "%s does not oscillate: the first node swings %.3f V over the second half of the %.4g ns run, with %d rising crossings" \
            $label $swing $stop $count]
    }
    set needed [expr {$startup + $periods + 1}]
    if {$count < $needed} {
        ::selvo::fail [format "%s: %d rising crossings in the %.4g ns run, fewer than the %d needed for %d periods of start-up and %d measured; it runs slower than the predicted %.4g ns" \
            $label $count $stop $needed $startup $periods $estimate]
    }
    set measured {}
    for {set k [expr {$startup + 1}]} {$k < $needed} {incr k} {
        if {![dict exists $results period_$k] || ![::selvo::deck::finite [dict get $results period_$k]]} {
            ::selvo::fail "$label: result period_$k missing or not a number"
        }
        set value [expr {[dict get $results period_$k] / 1000.0}]
        if {$value <= 0} {
            ::selvo::fail "$label: period $k is [format %.4g $value] ns, not positive"
        }
        lappend measured $value
    }
    set mean [expr {[::tcl::mathop::+ {*}$measured] / double([llength $measured])}]
    set width [expr {([::tcl::mathfunc::max {*}$measured] - [::tcl::mathfunc::min {*}$measured]) / $mean}]
    if {$width > $spread} {
        ::selvo::fail [format "%s: the %d measured periods spread by %.3f%% of their mean, over %g%%" \
            $label [llength $measured] [expr {100 * $width}] [expr {100 * $spread}]]
    }
    dict create period $mean periods $measured spread $width crossings $count
}

# the loop in ngspice, its run long enough for the needed periods at the estimate
proc ::selvo::ring::simulate {loop estimate} {
    if {![string is double -strict $estimate] || $estimate <= 0} {
        ::selvo::fail "ring: the estimated period must be a positive number of ns, not $estimate"
    }
    set facts [::selvo::measure::thresholds]
    set deck [deck $loop $estimate $facts]
    set label "the ring of [llength $loop] stages"
    set results [::selvo::deck::run ring [list [dict create label $label text [dict get $deck text] \
        expected [dict get $deck expected] optional [dict get $deck optional]]]]
    set figures [periods [lindex $results 0] [dict get $deck stop] $estimate $label $facts]
    dict set figures cpu [lindex $::selvo::deck::cpu 0]
    dict set figures stop [dict get $deck stop]
    return $figures
}

# The 2N stages opened at the first stage's input, timed by OpenSTA with the converged
# slews there and the first stage's input capacitance at the end.
proc ::selvo::ring::opensta {library arcs loop prediction folder} {
    set stages {}
    foreach stage [dict get $prediction stages] {
        set arc [dict get $arcs [dict get $stage cell]]
        lappend stages [dict create cell [dict get $stage cell] input [dict get $arc input] output [dict get $arc output]]
    }
    set first [dict get $arcs [lindex $loop 0]]
    ::selvo::sta::chain $library $stages [dict get $prediction slews] [dict get $first capacitance] rise $folder
}

proc ::selvo::ring::run {name count library} {
    variable agreement
    variable tolerance
    set cell [::selvo::kit::fullname $name]
    set count [stages $count]
    library $library
    set arcs [dict create $cell [arc $library $cell]]
    set loop [loop $arcs $cell $count]
    foreach other [lsort -unique $loop] {
        if {![dict exists $arcs $other]} {
            dict set arcs $other [arc $library $other]
        }
    }
    set prediction [predict $arcs $loop]
    set predicted [dict get $prediction period]
    set simulation [simulate $loop $predicted]
    set simulated [dict get $simulation period]
    set folder [::selvo::build ring $cell-$count]
    set timed [opensta $library $arcs $loop $prediction $folder]
    set ratio [expr {$simulated / $predicted}]
    set difference [expr {abs([dict get $timed delay] - $predicted) / $predicted}]
    set path [::selvo::build ring $cell-$count.json]
    ::selvo::writefile $path [Encode $cell $count $library $loop $prediction $simulation $timed $ratio]
    puts [Report $cell $count $library $prediction $simulation $timed $ratio]
    if {$difference > $agreement} {
        ::selvo::fail [format "ring of %d %s: OpenSTA's delay of the opened loop, %.4f ps, differs from selvo's sum, %.4f ps, by %.3f%%, over %g%% (report in %s)" \
            $count $cell [expr {1000 * [dict get $timed delay]}] [expr {1000 * $predicted}] \
            [expr {100 * $difference}] [expr {100 * $agreement}] $path]
    }
    if {abs($ratio - 1.0) > $tolerance} {
        ::selvo::fail [format "ring of %d %s: simulated over predicted period is %.4f, outside %g%% (report in %s)" \
            $count $cell $ratio [expr {100 * $tolerance}] $path]
    }
    return $path
}

proc ::selvo::ring::Encode {cell count library loop prediction simulation timed ratio} {
    set stages {}
    foreach stage [dict get $prediction stages] {
        lappend stages [::json::write object \
            stage [dict get $stage stage] cell [::json::write string [dict get $stage cell]] \
            edge [::json::write string [dict get $stage edge]] slew [dict get $stage slew] \
            load [dict get $stage load] delay [dict get $stage delay] transition [dict get $stage transition]]
    }
    set cpu [dict get $simulation cpu]
    ::json::write object \
        cell [::json::write string $cell] \
        stages $count \
        loop [::json::write array {*}[lmap item $loop {::json::write string $item}]] \
        library [::json::write string $library] \
        simulated [::json::write object period [dict get $simulation period] \
            periods [::json::write array {*}[dict get $simulation periods]] \
            spread [dict get $simulation spread] crossings [dict get $simulation crossings] \
            run [dict get $simulation stop] cpu [expr {$cpu eq "" ? "null" : $cpu}]] \
        predicted [::json::write object period [dict get $prediction period] \
            passes [dict get $prediction passes] \
            slews [::json::write object rise [dict get $prediction slews rise] fall [dict get $prediction slews fall]] \
            stages [::json::write array {*}$stages]] \
        opensta [::json::write object delay [dict get $timed delay] log [::json::write string [dict get $timed log]]] \
        ratio $ratio
}

proc ::selvo::ring::Report {cell count library prediction simulation timed ratio} {
    variable startup
    variable periods
    set cpu [dict get $simulation cpu]
    set lines [list "ring of $count stages of $cell, tables from $library" \
        [format "simulated period  %9.2f ps  mean of %d periods after %d of start-up, spread %.3f%%, ngspice CPU %s" \
            [expr {1000 * [dict get $simulation period]}] $periods $startup [expr {100 * [dict get $simulation spread]}] \
            [expr {$cpu eq "" ? "unknown" : [format "%.1f s" $cpu]}]] \
        [format "predicted period  %9.2f ps  one edge twice round, slews repeated after %d passes" \
            [expr {1000 * [dict get $prediction period]}] [dict get $prediction passes]] \
        [format "ratio             %9.4f" $ratio] \
        [format "OpenSTA           %9.2f ps  the loop opened at the first stage's input" [expr {1000 * [dict get $timed delay]}]] \
        [format "converged slews   rise %.2f ps, fall %.2f ps at the first stage's input" \
            [expr {1000 * [dict get $prediction slews rise]}] [expr {1000 * [dict get $prediction slews fall]}]] \
        "" [format "%5s  %-24s  %-4s  %9s  %8s  %9s  %9s" stage cell edge "slew ps" "load fF" "delay ps" "out ps"]]
    foreach stage [dict get $prediction stages] {
        lappend lines [format "%5d  %-24s  %-4s  %9.2f  %8.3f  %9.2f  %9.2f" [dict get $stage stage] \
            [dict get $stage cell] [dict get $stage edge] [expr {1000 * [dict get $stage slew]}] \
            [expr {1000 * [dict get $stage load]}] [expr {1000 * [dict get $stage delay]}] \
            [expr {1000 * [dict get $stage transition]}]]
    }
    join $lines \n
}

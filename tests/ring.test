package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set hand [file join $root tests cases ring hand.lib]
set flop [file join $root models sky130_fd_sc_hd__dfxtp_1.lib]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-ring-hand-test-[pid]]
file delete -force $scratch
file mkdir $scratch

set inverter sky130_fd_sc_hd__inv_2
set buffer sky130_fd_sc_hd__buf_2

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

# within 0.01 ps, the repeat the slew iteration asks for
proc near {a b} {
    expr {abs($a - $b) <= 1e-5}
}

proc write {name text} {
    set path [file join $::scratch $name]
    ::selvo::writefile $path $text
    return $path
}

# A table's value at slew x and load y from the four corners of one grid cell, linear
# in each axis and so linear beyond the cell too. v00 is at (x0, y0), v01 at (x0, y1)
# and v10 at (x1, y0). A grid cell at one load is written {x0 x1 y y0 y1 v00 v01 v10 v11}.
proc between {x x0 x1 y y0 y1 v00 v01 v10 v11} {
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set w [expr {($y - $y0) / ($y1 - $y0)}]
    expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}
}

# the same table at its fixed load as a + b x, returned as {a b}
proc line {x0 x1 y y0 y1 v00 v01 v10 v11} {
    set low [between $x0 $x0 $x1 $y $y0 $y1 $v00 $v01 $v10 $v11]
    set high [between $x1 $x0 $x1 $y $y0 $y1 $v00 $v01 $v10 $v11]
    set slope [expr {($high - $low) / ($x1 - $x0)}]
    list [expr {$low - $slope * $x0}] $slope
}

# Each of the 2N stages of a loop worked out from its transition and delay corners. Every
# stage's output slew is a + b s in its input slew s, so the 2N stages compose to
# A + B s and the rising slew that repeats is A / (1 - B). The passes are those of the
# iteration from 0.01 ns until a pass changes the slew by 0.01 ps or less.
proc byhand {stages} {
    set a 0.0
    set b 1.0
    foreach stage $stages {
        lassign [line {*}[dict get $stage transition]] intercept slope
        set a [expr {$intercept + $slope * $a}]
        set b [expr {$slope * $b}]
    }
    set slew 0.01
    set changes [list [expr {abs($a + $b * $slew - $slew)}]]
    while {[lindex $changes end] > 1e-5} {
        set slew [expr {$a + $b * $slew}]
        lappend changes [expr {abs($a + $b * $slew - $slew)}]
    }
    set slew [expr {$a / (1.0 - $b)}]
    set period 0.0
    set slews {}
    set delays {}
    foreach stage $stages {
        lappend slews $slew
        lappend delays [between $slew {*}[dict get $stage delay]]
        set period [expr {$period + [lindex $delays end]}]
        set slew [between $slew {*}[dict get $stage transition]]
    }
    dict create period $period rise [lindex $slews 0] fall [lindex $slews [expr {[llength $stages] / 2}]] \
        slews $slews delays $delays passes [llength $changes] changes $changes
}

# the disagreements of selvo's prediction with the hand figures, none when they agree
proc compare {prediction figures} {
    set out {}
    foreach {name ours theirs} [list period [dict get $prediction period] [dict get $figures period] \
            rise [dict get $prediction slews rise] [dict get $figures rise] \
            fall [dict get $prediction slews fall] [dict get $figures fall]] {
        if {![near $ours $theirs]} {
            lappend out [format "%s: selvo %.5f ps, worked out %.5f ps" $name [expr {1000 * $ours}] [expr {1000 * $theirs}]]
        }
    }
    foreach stage [dict get $prediction stages] slew [dict get $figures slews] delay [dict get $figures delays] {
        foreach {name ours theirs} [list slew [dict get $stage slew] $slew delay [dict get $stage delay] $delay] {
            if {![near $ours $theirs]} {
                lappend out [format "stage %d %s: selvo %.5f ps, worked out %.5f ps" [dict get $stage stage] $name \
                    [expr {1000 * $ours}] [expr {1000 * $theirs}]]
            }
        }
    }
    if {[dict get $prediction passes] != [dict get $figures passes]} {
        lappend out "passes: selvo [dict get $prediction passes], worked out [dict get $figures passes]"
    }
    return $out
}

# whether every value lies strictly between low and high
proc within {values low high} {
    set out 1
    foreach value $values {
        if {$value <= $low || $value >= $high} {
            set out 0
        }
    }
    return $out
}

set arcs [dict create $inverter [::selvo::ring::arc $hand inv_2] $buffer [::selvo::ring::arc $hand buf_2]]

# the inverter's arcs with input capacitances set in the test
proc loaded {rise fall} {
    set out $::arcs
    dict set out $::inverter capacitance [dict create rise $rise fall $fall]
    return $out
}

# Three inverters: a stage with a rising input gives cell_fall and fall_transition at
# the fall capacitance, one with a falling input cell_rise and rise_transition at the
# rise capacitance. Slews in the first interval of index_1, 0.01 to 0.1 ns, and
# loads in the first of index_2, 0.001 to 0.01 pF, use these corners.
proc inverters {rise fall} {
    set rising [dict create \
        transition [list 0.01 0.1 $fall 0.001 0.01 0.009 0.045 0.010 0.046] \
        delay [list 0.01 0.1 $fall 0.001 0.01 0.008 0.030 0.014 0.037]]
    set falling [dict create \
        transition [list 0.01 0.1 $rise 0.001 0.01 0.012 0.060 0.013 0.061] \
        delay [list 0.01 0.1 $rise 0.001 0.01 0.010 0.040 0.016 0.048]]
    byhand [lrepeat 3 $rising $falling]
}

# the same in the last interval of both axes, 0.1 to 1.0 ns and 0.01 to 0.1 pF
proc lastinverters {rise fall} {
    set rising [dict create \
        transition [list 0.1 1.0 $fall 0.01 0.1 0.046 0.401 0.054 0.409] \
        delay [list 0.1 1.0 $fall 0.01 0.1 0.037 0.250 0.075 0.300]]
    set falling [dict create \
        transition [list 0.1 1.0 $rise 0.01 0.1 0.061 0.541 0.070 0.550] \
        delay [list 0.1 1.0 $rise 0.01 0.1 0.048 0.330 0.090 0.390]]
    byhand [lrepeat 3 $rising $falling]
}

# reading the hand library

test ring-arc-inverter {inv_2's one arc, its tables and its capacitance on each edge} -body {
    set arc [dict get $arcs $inverter]
    list [dict get $arc cell] [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
        [dict get $arc capacitance] [lsort [dict keys [dict get $arc tables]]] \
        [dict get $arc tables cell_fall index_1] [dict get $arc tables cell_fall index_2] \
        [dict get $arc tables cell_fall values]
} -result {sky130_fd_sc_hd__inv_2 A Y negative_unate {rise 0.003 fall 0.002}\
    {cell_fall cell_rise fall_transition rise_transition} {0.01 0.1 1.0} {0.001 0.01 0.1}\
    {{0.008 0.03 0.24} {0.014 0.037 0.25} {0.045 0.075 0.3}}}

test ring-arc-buffer {buf_2's one arc does not invert} -body {
    set arc [dict get $arcs $buffer]
    list [dict get $arc input] [dict get $arc output] [dict get $arc sense] [dict get $arc capacitance] \
        [dict get $arc tables rise_transition values]
} -result {A X positive_unate {rise 0.002 fall 0.0012}\
    {{0.015 0.045 0.36} {0.016 0.046 0.361} {0.025 0.055 0.37}}}

test ring-loop {an inverting cell repeats N times, and a buffer's loop is closed by one inv_2} -body {
    list [::selvo::ring::loop $arcs inv_2 3] [::selvo::ring::loop $arcs buf_2 3] [::selvo::ring::loop $arcs buf_2 4]
} -result {{sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2}\
    {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2}\
    {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2}}

# hand calculation

test ring-hand-three {three inverters worked out from the table corners, the first interval of both axes} -body {
    set figures [inverters 0.003 0.002]
    list [within [dict get $figures slews] 0.01 0.1] \
        [format "%.4f %.4f %.4f" [expr {1000 * [dict get $figures period]}] \
            [expr {1000 * [dict get $figures rise]}] [expr {1000 * [dict get $figures fall]}]] \
        [compare [::selvo::ring::predict $arcs [::selvo::ring::loop $arcs inv_2 3]] $figures]
} -result {1 {84.5955 22.7016 13.1411} {}}

test ring-hand-stages {the stages of three inverters, their edges and their loads} -body {
    set out {}
    foreach stage [dict get [::selvo::ring::predict $arcs [::selvo::ring::loop $arcs inv_2 3]] stages] {
        lappend out [list [dict get $stage stage] [dict get $stage edge] [dict get $stage load]]
    }
    set out
} -result {{0 rise 0.002} {1 fall 0.003} {2 rise 0.002} {3 fall 0.003} {4 rise 0.002} {5 fall 0.003}}

test ring-hand-last-interval {three inverters loaded with 0.06 and 0.04 pF, slews and loads in the last interval} -body {
    set figures [lastinverters 0.06 0.04]
    list [within [dict get $figures slews] 0.1 1.0] \
        [compare [::selvo::ring::predict [loaded 0.06 0.04] [::selvo::ring::loop $arcs inv_2 3]] $figures]
} -result {1 {}}

test ring-hand-above {three inverters loaded with 0.35 and 0.3 pF, off the grid above in both axes} -body {
    set figures [lastinverters 0.35 0.3]
    list [within [dict get $figures slews] 1.0 10.0] \
        [compare [::selvo::ring::predict [loaded 0.35 0.3] [::selvo::ring::loop $arcs inv_2 3]] $figures]
} -result {1 {}}

test ring-hand-below {three inverters loaded with 0.0005 and 0.0004 pF, off the grid below in both axes} -body {
    set figures [inverters 0.0005 0.0004]
    list [within [dict get $figures slews] 0.0 0.01] \
        [compare [::selvo::ring::predict [loaded 0.0005 0.0004] [::selvo::ring::loop $arcs inv_2 3]] $figures]
} -result {1 {}}

test ring-hand-buffer {two buffers closed by an inverter, each load the next cell's capacitance on its edge} -body {
    # buffer rise 0.002 and fall 0.0012 pF, inverter rise 0.003 and fall 0.002 pF
    set stages [list \
        [dict create transition {0.01 0.1 0.002 0.001 0.01 0.015 0.045 0.016 0.046} \
            delay {0.01 0.1 0.002 0.001 0.01 0.030 0.050 0.040 0.061}] \
        [dict create transition {0.01 0.1 0.003 0.001 0.01 0.015 0.045 0.016 0.046} \
            delay {0.01 0.1 0.003 0.001 0.01 0.030 0.050 0.040 0.061}] \
        [dict create transition {0.01 0.1 0.0012 0.001 0.01 0.009 0.045 0.010 0.046} \
            delay {0.01 0.1 0.0012 0.001 0.01 0.008 0.030 0.014 0.037}] \
        [dict create transition {0.01 0.1 0.0012 0.001 0.01 0.011 0.035 0.012 0.036} \
            delay {0.01 0.1 0.0012 0.001 0.01 0.035 0.056 0.046 0.068}] \
        [dict create transition {0.01 0.1 0.002 0.001 0.01 0.011 0.035 0.012 0.036} \
            delay {0.01 0.1 0.002 0.001 0.01 0.035 0.056 0.046 0.068}] \
        [dict create transition {0.01 0.1 0.002 0.001 0.01 0.012 0.060 0.013 0.061} \
            delay {0.01 0.1 0.002 0.001 0.01 0.010 0.040 0.016 0.048}]]
    set figures [byhand $stages]
    list [within [dict get $figures slews] 0.0 0.1] \
        [compare [::selvo::ring::predict $arcs [::selvo::ring::loop $arcs buf_2 3]] $figures]
} -result {1 {}}

test ring-hand-swapped-capacitance {rise and fall capacitance swapped change the period by more than 1 ps} -body {
    set right [inverters 0.003 0.002]
    set swapped [inverters 0.002 0.003]
    set loop [::selvo::ring::loop $arcs inv_2 3]
    list [within [dict get $swapped slews] 0.01 0.1] \
        [expr {abs([dict get $swapped period] - [dict get $right period]) > 0.001}] \
        [expr {abs([dict get [::selvo::ring::predict $arcs $loop] period] - [dict get $swapped period]) > 0.001}] \
        [compare [::selvo::ring::predict [loaded 0.002 0.003] $loop] $swapped]
} -result {1 1 1 {}}

test ring-hand-swapped-delay {cell_rise and cell_fall swapped change the period by more than 1 ps} -body {
    set right [inverters 0.003 0.002]
    # the rising input's stage read from cell_rise, the falling input's from cell_fall
    set rising [dict create transition {0.01 0.1 0.002 0.001 0.01 0.009 0.045 0.010 0.046} \
        delay {0.01 0.1 0.002 0.001 0.01 0.010 0.040 0.016 0.048}]
    set falling [dict create transition {0.01 0.1 0.003 0.001 0.01 0.012 0.060 0.013 0.061} \
        delay {0.01 0.1 0.003 0.001 0.01 0.008 0.030 0.014 0.037}]
    set swapped [byhand [lrepeat 3 $rising $falling]]
    set wrong $arcs
    dict set wrong $inverter tables cell_rise [dict get $arcs $inverter tables cell_fall]
    dict set wrong $inverter tables cell_fall [dict get $arcs $inverter tables cell_rise]
    set loop [::selvo::ring::loop $arcs inv_2 3]
    list [expr {abs([dict get $swapped period] - [dict get $right period]) > 0.001}] \
        [expr {abs([dict get [::selvo::ring::predict $arcs $loop] period] - [dict get $swapped period]) > 0.001}] \
        [compare [::selvo::ring::predict $wrong $loop] $swapped]
} -result {1 1 {}}

# the pass limit

test ring-passes-limit {the hand case needs its passes, and one fewer fails} -body {
    set figures [inverters 0.003 0.002]
    set loop [::selvo::ring::loop $arcs inv_2 3]
    set needed [dict get $figures passes]
    list $needed [dict get [::selvo::ring::predict $arcs $loop $needed] passes] \
        [expr {[failure {::selvo::ring::predict $arcs $loop [expr {$needed - 1}]}] eq \
            [format "the slews of the ring did not repeat to 0.01 ps within %d passes; the last pass changed the rising slew by %.4g ps" \
                [expr {$needed - 1}] [expr {1000.0 * [lindex [dict get $figures changes] end-1]}]]}]
} -result {2 2 1}

# An inverter whose tables are the plane p + k s + m c, with k near 1 so that the
# slews repeat slowly. Bilinear lookups of a plane are exact on and off the grid.
proc plane {p k m} {
    set values {}
    foreach s {0.01 0.1 1.0} {
        set row {}
        foreach c {0.001 0.01 0.1} {
            lappend row [expr {$p + $k * $s + $m * $c}]
        }
        lappend values $row
    }
    dict create family delay index_1 {0.01 0.1 1.0} index_2 {0.001 0.01 0.1} values $values
}

proc slow {rising} {
    set tables [dict create cell_rise [plane 0.03 0.2 3.0] cell_fall [plane 0.025 0.15 2.5] \
        rise_transition [plane $rising 0.967 2.0] fall_transition [plane 0.02 0.967 2.0]]
    dict create $::inverter [dict create cell $::inverter input A output Y sense negative_unate \
        tables $tables capacitance {rise 0.003 fall 0.002}]
}

# the corners of the first grid cell of such a plane at one load
proc planecorners {p k m load} {
    set corners [list 0.01 0.1 $load 0.001 0.01]
    foreach s {0.01 0.1} {
        foreach c {0.001 0.01} {
            lappend corners [expr {$p + $k * $s + $m * $c}]
        }
    }
    return $corners
}

proc slowhand {rising} {
    set delay {0.01 0.1 0.002 0.001 0.01 0.0 0.0 0.0 0.0}
    byhand [lrepeat 3 [dict create transition [planecorners 0.02 0.967 2.0 0.002] delay $delay] \
        [dict create transition [planecorners $rising 0.967 2.0 0.003] delay $delay]]
}

test ring-passes-default {the default limit is 50 passes: a ring that needs 50 passes, and one that needs 51 fails} -body {
    set loop [lrepeat 3 $inverter]
    list $::selvo::ring::passes [dict get [slowhand 0.035] passes] [dict get [slowhand 0.05] passes] \
        [dict get [::selvo::ring::predict [slow 0.035] $loop] passes] \
        [regexp {^the slews of the ring did not repeat to 0.01 ps within 50 passes; } [failure {::selvo::ring::predict [slow 0.05] $loop}]]
} -result {50 50 51 50 1}

# bad input

test ring-stages {at least 3 stages, given in decimal} -body {
    list [::selvo::ring::stages 3] [::selvo::ring::stages 011] [failure {::selvo::ring::stages 2}] \
        [failure {::selvo::ring::stages 0}] [failure {::selvo::ring::stages 0x10}] [failure {::selvo::ring::stages -5}] \
        [failure {::selvo::ring::stages {}}]
} -result {3 11 {a ring needs at least 3 stages, not 2} {a ring needs at least 3 stages, not 0}\
    {the number of stages must be a decimal whole number, not 0x10}\
    {the number of stages must be a decimal whole number, not -5}\
    {the number of stages must be a decimal whole number, not }}

test ring-even {an even ring of inverters latches} -body {
    list [failure {::selvo::ring::loop $arcs inv_2 4}] [failure {::selvo::ring::loop $arcs inv_2 10}]
} -result {{sky130_fd_sc_hd__inv_2 inverts, so its ring needs an odd number of stages, not 4}\
    {sky130_fd_sc_hd__inv_2 inverts, so its ring needs an odd number of stages, not 10}}

test ring-library-missing {a library file that does not exist} -body {
    set missing [file join $scratch none.lib]
    list [::selvo::ring::library $hand] [expr {[failure {::selvo::ring::library $missing}] eq "no written library $missing; run make lib first"}]
} -result [list $hand 1]

test ring-flop {dfxtp_1 has no single-input combinational arc} -body {
    expr {[failure {::selvo::ring::arc $flop dfxtp_1}] eq \
        "sky130_fd_sc_hd__dfxtp_1 has no single-input combinational arc in $flop, and a ring stage needs one"}
} -result 1

test ring-cell-missing {a cell the library does not hold, and one selvo does not know} -body {
    list [expr {[failure {::selvo::ring::arc $hand dlxtp_1}] eq "sky130_fd_sc_hd__dlxtp_1 is not in the written library $hand"}] \
        [expr {[failure {::selvo::ring::arc $flop inv_2}] eq "sky130_fd_sc_hd__inv_2 is not in the written library $flop"}] \
        [regexp {^unknown cell nand2_1; } [failure {::selvo::ring::arc $hand nand2_1}]]
} -result {1 1 1}

test ring-arc-garbled {a non-unate arc, a missing table and a missing capacitance fail} -body {
    set text [::selvo::readfile $hand]
    set nonunate [write nonunate.lib [regsub {timing_sense : negative_unate;} $text {timing_sense : non_unate;}]]
    set notable [write notable.lib [regsub {(cell \("sky130_fd_sc_hd__inv_2"\).*?)fall_transition} $text {\1fall_transitions}]]
    set norise [write norise.lib [regsub {(cell \("sky130_fd_sc_hd__inv_2"\).*?)rise_capacitance : 0.003;} $text {\1}]]
    set none [write none.lib [regsub {(cell \("sky130_fd_sc_hd__inv_2"\).*?)capacitance : 0.0025;\s*rise_capacitance : 0.003;} $text {\1}]]
    list [failure {::selvo::ring::arc $nonunate inv_2}] [failure {::selvo::ring::arc $notable inv_2}] \
        [dict get [::selvo::ring::arc $norise inv_2] capacitance] [failure {::selvo::ring::arc $none inv_2}]
} -result [list "sky130_fd_sc_hd__inv_2: the arc of a ring stage must be positive_unate or negative_unate, not 'non_unate'" \
    "sky130_fd_sc_hd__inv_2: no fall_transition table in [file join $scratch notable.lib]" \
    {rise 0.0025 fall 0.002} \
    "sky130_fd_sc_hd__inv_2: pin A has no rise capacitance in [file join $scratch none.lib]"]

# ngspice results of the ring deck: crossings, swing and periods in ps

set facts {vdd 1.8}
set label "the ring of 3 stages"

# the results of a ring of 730 ps, with the periods from the fourth on given
proc results {{periods {}} args} {
    set results [dict create count 14 top 1.8 bottom 0.0]
    for {set k 1} {$k < 14} {incr k} {
        dict set results period_$k 730.0
    }
    set k 4
    foreach period $periods {
        dict set results period_$k $period
        incr k
    }
    dict merge $results $args
}

proc periods {results} {
    ::selvo::ring::periods $results 13.14 0.73 $::label $::facts
}

test ring-periods-regular {regular crossings give their period in ns} -body {
    set out [periods [results]]
    list [dict get $out period] [llength [dict get $out periods]] [dict get $out spread] [dict get $out crossings]
} -result {0.73 8 0.0 14}

test ring-periods-missing {a missing or garbled count, swing or period fails} -body {
    set results [results]
    list [failure {periods [dict remove $results count]}] [failure {periods [dict replace $results count nan]}] \
        [failure {periods [dict remove $results top]}] [failure {periods [dict replace $results bottom {}]}] \
        [failure {periods [dict remove $results period_11]}] [failure {periods [dict replace $results period_7 4.6O8e+02]}] \
        [failure {periods [dict replace $results period_5 -730.0]}] [failure {periods [dict replace $results period_4 0]}]
} -result {{the ring of 3 stages: result count missing or not a number}\
    {the ring of 3 stages: result count missing or not a number}\
    {the ring of 3 stages: result top missing or not a number}\
    {the ring of 3 stages: result bottom missing or not a number}\
    {the ring of 3 stages: result period_11 missing or not a number}\
    {the ring of 3 stages: result period_7 missing or not a number}\
    {the ring of 3 stages: period 5 is -0.73 ns, not positive}\
    {the ring of 3 stages: period 4 is 0 ns, not positive}}

test ring-periods-swing {a swing just under 80% of the supply does not oscillate, one just over does} -body {
    list [failure {periods [results {} top 1.52 bottom 0.09]}] [dict get [periods [results {} top 1.54 bottom 0.09]] crossings]
} -result {{the ring of 3 stages does not oscillate: the first node swings 1.430 V over the second half of the 13.14 ns run, with 14 rising crossings} 14}

test ring-periods-still {a ring with fewer than 2 crossings does not oscillate} -body {
    list [failure {periods [results {} count 1]}] [failure {periods [results {} count 0]}] \
        [regexp {fewer than the 12 needed} [failure {periods [results {} count 2]}]]
} -result {{the ring of 3 stages does not oscillate: the first node swings 1.800 V over the second half of the 13.14 ns run, with 1 rising crossings}\
    {the ring of 3 stages does not oscillate: the first node swings 1.800 V over the second half of the 13.14 ns run, with 0 rising crossings} 1}

test ring-periods-crossings {11 rising crossings are one short of the 12 needed, and 12 pass} -body {
    list [failure {periods [results {} count 11]}] [dict get [periods [results {} count 12]] crossings]
} -result {{the ring of 3 stages: 11 rising crossings in the 13.14 ns run, fewer than the 12 needed for 3 periods of start-up and 8 measured; it runs slower than the predicted 0.73 ns} 12}

test ring-periods-spread {a spread just over 1% fails and one just under passes, the largest period first or last} -body {
    set out {}
    foreach step {0.00502 0.00498} {
        set largest [expr {730.0 * (1 + $step)}]
        set least [expr {730.0 * (1 - $step)}]
        foreach periods [list [list $largest {*}[lrepeat 6 730.0] $least] [list $least {*}[lrepeat 6 730.0] $largest]] {
            if {[catch {periods [results $periods]} result]} {
                lappend out $result
            } else {
                lappend out [format "%.4f %.5f" [dict get $result period] [dict get $result spread]]
            }
        }
    }
    set out
} -result {{the ring of 3 stages: the 8 measured periods spread by 1.004% of their mean, over 1%}\
    {the ring of 3 stages: the 8 measured periods spread by 1.004% of their mean, over 1%}\
    {0.7300 0.00996} {0.7300 0.00996}}

# the command line, with a build folder of its own

proc command {args} {
    set saved [array get ::env SELVO_BUILD]
    set ::env(SELVO_BUILD) [file join $::scratch build]
    try {
        set channel [open |[list [info nameofexecutable] [file join $::root bin selvo] {*}$args 2>@1] r]
        set output [string trimright [read $channel] \n]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "selvo did not finish: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        unset ::env(SELVO_BUILD)
        array set ::env $saved
    }
    list $status $output
}

test ring-command-usage {selvo ring without -cell prints the usage and exits 2} -body {
    lassign [command ring] status output
    lassign [command ring -stages 5] otherstatus other
    list $status [regexp -line {^\s*selvo ring -cell CELL \?-stages N\? \?-lib FILE\?$} $output] \
        $otherstatus [expr {$other eq $output}]
} -result {2 1 2 1}

test ring-command-even {an even count of inverters fails on the command line} -body {
    command ring -stages 4 -cell inv_2 -lib $hand
} -result {1 {selvo: sky130_fd_sc_hd__inv_2 inverts, so its ring needs an odd number of stages, not 4}}

test ring-command-count {a count that is not decimal fails on the command line} -body {
    command ring -cell inv_2 -stages 0x10 -lib $hand
} -result {1 {selvo: the number of stages must be a decimal whole number, not 0x10}}

test ring-command-library {a missing library fails naming it} -body {
    set missing [file join $scratch absent.lib]
    command ring -cell inv_2 -lib $missing
} -result [list 1 "selvo: no written library [file join $scratch absent.lib]; run make lib first"]

test ring-command-nothing-written {the failed commands wrote nothing into their build folder} -body {
    glob -nocomplain -directory [file join $scratch build] *
} -result {}

file delete -force $scratch
cleanupTests

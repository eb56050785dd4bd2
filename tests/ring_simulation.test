package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-ring-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set savedenv [array get env SELVO_*]
set env(SELVO_BUILD) [file join $scratch build]
set env(SELVO_JOBS) 2
set env(OMP_NUM_THREADS) 1
unset -nocomplain env(SELVO_LAUNCH)

# The second simulation is tests/cases/ring/inv_2_11.sp, an 11-stage inv_2 ring written
# for this test with node names, a start, a step and measurements of its own. Its period
# is the mean of the 8 periods of r7 from the fourth rising crossing to the twelfth, and
# selvo's ring of the same cells must agree with it within 0.5%.

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

proc refusal {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# the deck's figures from its log, checked against its crossings; times in ns
proc figures {status log} {
    set names {count period longest least spread startup highest lowest}
    for {set k 1} {$k <= 12} {incr k} {
        lappend names edge$k
    }
    set values [::selvo::deck::check $log $status $names]
    set edges {}
    set last 0.0
    for {set k 1} {$k <= 12} {incr k} {
        set edge [expr {1e9 * [dict get $values edge$k]}]
        if {$edge <= $last} {
            error [format "crossing %d of r7 at %.4f ns does not follow the one before at %.4f ns" $k $edge $last]
        }
        lappend edges $edge
        set last $edge
    }
    set periods {}
    foreach earlier [lrange $edges 3 end-1] later [lrange $edges 4 end] {
        lappend periods [expr {$later - $earlier}]
    }
    set mean [expr {([lindex $edges end] - [lindex $edges 3]) / [llength $periods]}]
    set greatest [tcl::mathfunc::max {*}$periods]
    set smallest [tcl::mathfunc::min {*}$periods]
    lassign [lmap name {count period longest least spread startup highest lowest} {dict get $values $name}] \
        count period longest least spread startup highest lowest
    if {$count != [llength $periods]} {
        error [format "the deck counted %g periods, its crossings give %d" $count [llength $periods]]
    }
    if {abs($period - $mean) > 1e-5 * $mean} {
        error [format "the deck's period %.6f ns is not the mean of its crossings, %.6f ns" $period $mean]
    }
    if {abs($longest - $greatest) > 1e-5 || abs($least - $smallest) > 1e-5} {
        error [format "the deck's longest and least periods %.6f and %.6f ns are not those of its crossings, %.6f and %.6f ns" \
            $longest $least $greatest $smallest]
    }
    if {abs($spread - ($longest - $least) / $period) > 1e-5} {
        error [format "the deck's spread %.6f is not its longest less its least period over their mean" $spread]
    }
    if {abs($startup - [lindex $edges 3]) > 1e-5} {
        error [format "the deck's start-up %.4f ns is not its fourth crossing, %.4f ns" $startup [lindex $edges 3]]
    }
    if {$startup < 3.0 * $period} {
        error [format "start-up of %.4f ns is shorter than three periods of %.4f ns" $startup $period]
    }
    if {$spread >= 0.01} {
        error [format "the periods spread by %.3f%%, 1%% or more" [expr {100.0 * $spread}]]
    }
    if {$highest < 0.9 * 1.8 || $lowest > 0.1 * 1.8} {
        error [format "r7 swings from %.3f V to %.3f V, short of the rails" $lowest $highest]
    }
    dict create period $period periods $periods spread $spread startup $startup
}

# a log in the deck's format from crossing times in ns, with the figures it would print
# and any of them replaced
proc decklog {edges args} {
    set periods {}
    foreach earlier [lrange $edges 3 end-1] later [lrange $edges 4 end] {
        lappend periods [expr {$later - $earlier}]
    }
    set mean [expr {([lindex $edges end] - [lindex $edges 3]) / [llength $periods]}]
    set longest [tcl::mathfunc::max {*}$periods]
    set least [tcl::mathfunc::min {*}$periods]
    set printed [dict create count [llength $periods] period $mean longest $longest least $least \
        spread [expr {($longest - $least) / $mean}] startup [lindex $edges 3] highest 1.95 lowest -0.13]
    set printed [dict merge $printed $args]
    set lines {}
    set k 0
    foreach edge $edges {
        lappend lines [format "%-20s=  %e" edge[incr k] [expr {1e-9 * $edge}]]
    }
    dict for {name value} $printed {
        lappend lines [format "%s = %e" $name $value]
    }
    lappend lines "ngspice-45 done"
    join $lines \n
}

# crossings 0.73 ns apart from 0.22 ns, with the periods given from the fourth crossing on
proc crossings {{periods {}}} {
    set edges {0.22 0.95 1.68 2.41}
    foreach period [concat $periods [lrepeat [expr {8 - [llength $periods]}] 0.73]] {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

test ring-figures-regular {regular crossings give their period and no spread} -body {
    set out [figures 0 [decklog [crossings]]]
    list [format %.6f [dict get $out period]] [llength [dict get $out periods]] [expr {[dict get $out spread] < 1e-5}]
} -result {0.730000 8 1}

test ring-figures-spread-limit {a spread just under 1% passes and one just past it fails, the odd period first or last} -body {
    set out {}
    foreach factor {1.0100 1.0102 0.9902 0.9900} {
        set odd [expr {0.73 * $factor}]
        lappend out [refusal {figures 0 [decklog [crossings [list $odd]]]}] \
            [refusal {figures 0 [decklog [crossings [list {*}[lrepeat 7 0.73] $odd]]]}]
    }
    set out
} -result {accepted accepted {the periods spread by 1.019%, 1% or more} {the periods spread by 1.019%, 1% or more}\
    accepted accepted {the periods spread by 1.001%, 1% or more} {the periods spread by 1.001%, 1% or more}}

test ring-figures-startup {a start-up just short of three periods fails} -body {
    list [refusal {figures 0 [decklog {0.05 0.7 1.4 2.19 2.92 3.65 4.38 5.11 5.84 6.57 7.30 8.03}]}] \
        [refusal {figures 0 [decklog {0.05 0.7 1.4 2.18 2.91 3.64 4.37 5.10 5.83 6.56 7.29 8.02}]}]
} -result {accepted {start-up of 2.1800 ns is shorter than three periods of 0.7300 ns}}

test ring-figures-swing {r7 must come within 10% of each rail} -body {
    list [refusal {figures 0 [decklog [crossings] highest 1.621 lowest 0.179]}] \
        [refusal {figures 0 [decklog [crossings] highest 1.619]}] \
        [refusal {figures 0 [decklog [crossings] lowest 0.181]}]
} -result {accepted {r7 swings from -0.130 V to 1.619 V, short of the rails} {r7 swings from 0.181 V to 1.950 V, short of the rails}}

test ring-figures-order {crossings out of order fail} -body {
    refusal {figures 0 [decklog {0.22 0.95 1.68 2.41 3.14 3.87 3.80 5.33 6.06 6.79 7.52 8.25}]}
} -result {crossing 7 of r7 at 3.8000 ns does not follow the one before at 3.8700 ns}

test ring-figures-arithmetic {deck figures that disagree with its crossings fail} -body {
    list [refusal {figures 0 [decklog [crossings] count 7]}] \
        [refusal {figures 0 [decklog [crossings] period 0.731]}] \
        [refusal {figures 0 [decklog [crossings] longest 0.74]}] \
        [refusal {figures 0 [decklog [crossings] least 0.72]}] \
        [refusal {figures 0 [decklog [crossings {0.74}] spread 0.0]}] \
        [refusal {figures 0 [decklog [crossings] startup 1.68]}]
} -result {{the deck counted 7 periods, its crossings give 8}\
    {the deck's period 0.731000 ns is not the mean of its crossings, 0.730000 ns}\
    {the deck's longest and least periods 0.740000 and 0.730000 ns are not those of its crossings, 0.730000 and 0.730000 ns}\
    {the deck's longest and least periods 0.730000 and 0.720000 ns are not those of its crossings, 0.730000 and 0.730000 ns}\
    {the deck's spread 0.000000 is not its longest less its least period over their mean}\
    {the deck's start-up 1.6800 ns is not its fourth crossing, 2.4100 ns}}

test ring-figures-broken {a missing, garbled or doubled figure, an ngspice error and a failed exit all fail} -body {
    set log [decklog [crossings]]
    list [refusal {figures 0 [regsub -line {^edge12 .*$} $log {}]}] \
        [refusal {figures 0 [regsub -line {^(edge7 +=  )\S+$} $log {\1nan}]}] \
        [refusal {figures 0 [regsub -line {^(edge7 +=  )\S+$} $log {\14.6O8e-09}]}] \
        [refusal {figures 0 "$log\nperiod = 7.300000e-01"}] \
        [refusal {figures 0 "$log\nError: measure  edge12  when(WHEN) : out of interval"}] \
        [refusal {figures 1 $log}] \
        [refusal {figures 0 ""}]
} -result {{result edge12 missing} {result edge7 is not a finite number: nan} {result edge7 is not a finite number: 4.6O8e-09}\
    {result period printed twice} {ngspice said: Error: measure  edge12  when(WHEN) : out of interval}\
    {ngspice exited with status 1} {result count missing}}

# selvo's figures: at least 8 periods, their mean and spread as selvo states them
proc consistent {out} {
    foreach key {period periods spread} {
        if {![dict exists $out $key]} {
            error "selvo's figures have no $key"
        }
    }
    set periods [dict get $out periods]
    foreach value [concat [list [dict get $out period] [dict get $out spread]] $periods] {
        if {![::selvo::deck::finite $value]} {
            error "selvo's figures hold '$value', not a number"
        }
    }
    if {[llength $periods] < 8} {
        error "selvo measured [llength $periods] periods, fewer than 8"
    }
    set mean [expr {[tcl::mathop::+ {*}$periods] / double([llength $periods])}]
    set spread [expr {([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $mean}]
    if {abs([dict get $out period] - $mean) > 1e-6 * $mean} {
        error [format "selvo's period %.6f ns is not the mean of its periods, %.6f ns" [dict get $out period] $mean]
    }
    if {abs([dict get $out spread] - $spread) > 1e-6} {
        error [format "selvo's spread %.6f is not its longest less its least period over their mean, %.6f" \
            [dict get $out spread] $spread]
    }
    if {$spread > 0.01} {
        error [format "selvo's periods spread by %.3f%%, more than 1%%" [expr {100.0 * $spread}]]
    }
    return accepted
}

proc agreement {theirs ours} {
    foreach value [list $theirs $ours] {
        if {![::selvo::deck::finite $value] || $value <= 0} {
            error "period '$value' is not a positive number"
        }
    }
    if {abs($theirs / $ours - 1.0) > 0.005} {
        return [format "selvo %.5f ns, deck %.5f ns, %.3f%% apart" $theirs $ours [expr {100.0 * ($theirs / $ours - 1.0)}]]
    }
    return agrees
}

# selvo's figures as the ring gives them, from a list of periods
proc figured {periods args} {
    set mean [expr {[tcl::mathop::+ {*}$periods] / double([llength $periods])}]
    dict merge [dict create period $mean periods $periods \
        spread [expr {([tcl::mathfunc::max {*}$periods] - [tcl::mathfunc::min {*}$periods]) / $mean}]] $args
}

test ring-consistent-limits {selvo's figures with 8 periods pass, 7 fail, and a spread just past 1% fails with the odd period first or last} -body {
    set out [list [refusal {consistent [figured [lrepeat 8 0.73]]}] [refusal {consistent [figured [lrepeat 7 0.73]]}]]
    foreach odd {0.7373 0.7374} {
        lappend out [refusal {consistent [figured [list $odd {*}[lrepeat 7 0.73]]]}] \
            [refusal {consistent [figured [list {*}[lrepeat 7 0.73] $odd]]}]
    }
    set out
} -result {accepted {selvo measured 7 periods, fewer than 8} accepted accepted\
    {selvo's periods spread by 1.012%, more than 1%} {selvo's periods spread by 1.012%, more than 1%}}

test ring-consistent-broken {selvo's figures with a wrong mean or spread, a missing key or a garbled period fail} -body {
    list [refusal {consistent [figured [lrepeat 8 0.73] period 0.731]}] \
        [refusal {consistent [figured [list 0.74 {*}[lrepeat 7 0.73]] spread 0.0]}] \
        [refusal {consistent [dict remove [figured [lrepeat 8 0.73]] spread]}] \
        [refusal {consistent [dict create period 0.73 periods [list nan {*}[lrepeat 7 0.73]] spread 0.0]}]
} -result {{selvo's period 0.731000 ns is not the mean of its periods, 0.730000 ns}\
    {selvo's spread 0.000000 is not its longest less its least period over their mean, 0.013675}\
    {selvo's figures have no spread} {selvo's figures hold 'nan', not a number}}

test ring-agreement-limits {periods 0.5% apart agree just inside the limit and not just past it, selvo above or below} -body {
    list [agreement [expr {0.73 * 1.00499}] 0.73] [agreement [expr {0.73 * 1.00501}] 0.73] \
        [agreement [expr {0.73 * 0.99501}] 0.73] [agreement [expr {0.73 * 0.99499}] 0.73] \
        [refusal {agreement nan 0.73}] [refusal {agreement 0.73 {}}]
} -result {agrees {selvo 0.73366 ns, deck 0.73000 ns, 0.501% apart} agrees {selvo 0.72634 ns, deck 0.73000 ns, -0.501% apart}\
    {period 'nan' is not a positive number} {period '' is not a positive number}}

# selvo's ring reads the netlist extracted into the scratch build folder
set extracted {}
proc netlist {} {
    global extracted
    if {$extracted eq ""} {
        set extracted [::selvo::extract::cell inv_2]
    }
    return $extracted
}

# the ring deck, run once in a folder of its own
set deckrun {}
proc deck {} {
    global deckrun root scratch
    if {$deckrun eq ""} {
        set folder [file join $scratch deck]
        file mkdir $folder
        set path [file join $folder inv_2_11.sp]
        ::selvo::writefile $path [string map [list MODELS [::selvo::kit::file models] NETLIST [netlist]] \
            [::selvo::readfile [file join $root tests cases ring inv_2_11.sp]]]
        set here [pwd]
        cd $folder
        try {
            set channel [open |[list ngspice -b $path 2>@1] r]
            set log [read $channel]
            set status 0
            if {[catch {close $channel} message options]} {
                set code [dict get $options -errorcode]
                if {[lindex $code 0] ne "CHILDSTATUS"} {
                    error "ngspice did not finish: $message"
                }
                set status [lindex $code 2]
            }
        } finally {
            cd $here
        }
        ::selvo::writefile [file join $folder run.log] $log
        set deckrun [figures $status $log]
    }
    return $deckrun
}

set selvorun {}
proc selvo {} {
    global selvorun
    if {$selvorun eq ""} {
        set estimate [expr {double([format %.1g [dict get [deck] period]])}]
        set selvorun [::selvo::ring::simulate [lrepeat 11 sky130_fd_sc_hd__inv_2] $estimate]
    }
    return $selvorun
}

test ring-deck {the deck gives 8 periods after three of start-up, spread under 1%} -body {
    set out [deck]
    list [llength [dict get $out periods]] [expr {[dict get $out startup] >= 3.0 * [dict get $out period]}] \
        [expr {[dict get $out spread] < 0.01}]
} -result {8 1 1}

test ring-selvo-figures {selvo's period is the mean of at least 8 periods, their spread 1% at most} -body {
    consistent [selvo]
} -result accepted

test ring-agreement {selvo's 11-stage inv_2 ring agrees with the deck's period within 0.5%} -body {
    agreement [dict get [selvo] period] [dict get [deck] period]
} -result agrees

test ring-latch {an even loop of 4 inv_2 latches, and selvo says the ring does not oscillate} -setup {
    netlist
} -body {
    set message [failure {::selvo::ring::simulate [lrepeat 4 sky130_fd_sc_hd__inv_2] 0.3}]
    expr {[regexp {^(no error|not a selvo error)} $message] || ![regexp -nocase {not oscillate} $message] ? $message : "does not oscillate"}
} -result {does not oscillate}

file delete -force $scratch
unset -nocomplain env(SELVO_BUILD) env(SELVO_JOBS) env(SELVO_LAUNCH)
array set env $savedenv
cleanupTests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set cases [file join $root tests cases probe]
set scratch [file normalize [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-probe-test-[pid]]]
file delete -force $scratch
file mkdir $scratch
set savedenv [array get env SELVO_*]
set savedpath $env(PATH)
unset -nocomplain env(SELVO_LAUNCH)
set env(SELVO_JOBS) 1

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

# The cell is extracted once and its netlist copied into the build folder of each run,
# so that every run starts from an empty cache.
set env(SELVO_BUILD) [file join $scratch extract]
set netlist [::selvo::extract::cell dfxtp_1]
set description [::selvo::cell::load dfxtp_1]
set facts [::selvo::measure::thresholds]
set rule [::selvo::constraint::criterion pushout 0.1]
set version [::selvo::deck::simulator]
set ngspice [lindex [auto_execok ngspice] 0]

proc build {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder extracted]
    file copy $::netlist [file join $folder extracted]
    set ::env(SELVO_BUILD) $folder
    return $folder
}

# a copy of the undisturbed run's build folder, cache and all
proc copied {name} {
    reference
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::scratch reference] $folder
    set ::env(SELVO_BUILD) $folder
    return $folder
}

# The searches of one node at 10 ps slews in the current build folder, with the tally
# of their probes. Every run ends the pool, so the next starts its own processes.
proc search {{tables setup_rise}} {
    set ::selvo::probe::tally {ran 0 cached 0 loads 0 replaced 0}
    try {
        set found [::selvo::sample::Measure $::description [::selvo::sample::Jobs row {0.01} {0.01} chain] {} \
            $::facts $::rule [::selvo::cross::width] $tables]
    } finally {
        ::selvo::probe::finish dfxtp_1
    }
    list $found $::selvo::probe::tally
}

# the setup_rise search undisturbed from an empty cache, run once for every test
proc reference {} {
    global undisturbed
    if {![info exists undisturbed]} {
        set saved $::env(SELVO_BUILD)
        build reference
        set undisturbed [search]
        set ::env(SELVO_BUILD) $saved
    }
    return $undisturbed
}

# the rise bench of the current build folder and its point at 10 ps slews
proc bench {} {
    ::selvo::constraint::bench $::description rise $::facts $::rule
}

proc point {} {
    dict create related 0.01 constrained 0.01 timing [::selvo::constraint::timing 0.01 0.01 $::facts]
}

# The stand-in ngspice of tests/cases/probe/ngspice.sh, first on PATH. It logs each
# call and answers -v with the real version, which the cache key holds. MODE exits
# ends every other call at once, tran ends when a transient is asked for, and turn
# answers its first launch's probe with the sentinel of the circuit's load before its
# own, and runs the real ngspice from its second launch on.
proc standin {name mode} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    set text [string map [list @CALLS@ [file join $folder calls] @VERSION@ $::version @MODE@ $mode \
        @NGSPICE@ $::ngspice] [::selvo::readfile [file join $::cases ngspice.sh]]]
    set path [file join $folder ngspice]
    ::selvo::writefile $path $text
    file attributes $path -permissions 0755
    set ::env(PATH) $folder:$::savedpath
    set ::selvo::deck::version {}
    unset -nocomplain ::auto_execs(ngspice)
    return $folder
}

proc restore {} {
    set ::env(PATH) $::savedpath
    set ::selvo::deck::version {}
    unset -nocomplain ::auto_execs(ngspice)
}

# the stand-in's launches and its version queries
proc calls {folder} {
    set path [file join $folder calls]
    set lines [expr {[file exists $path] ? [split [string trim [::selvo::readfile $path]] \n] : {}}]
    list [llength [lsearch -all -not -exact $lines -v]] [llength [lsearch -all -exact $lines -v]]
}

proc alive {process} {
    expr {![catch {::selvo::readfile /proc/$process/stat} stat] && [lindex $stat 2] ne "Z"}
}

proc living {processes} {
    set out {}
    foreach process $processes {
        if {[alive $process]} {
            lappend out $process
        }
    }
    return $out
}

# the live ngspice processes whose parent is the given one
proc children {parent} {
    set found {}
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {::selvo::readfile [file join $entry stat]} stat]} {
            continue
        }
        if {[regexp {^\d+ \((.*)\) (\S) (\d+) } $stat -> name state ppid] && $name eq "ngspice"
                && $state ne "Z" && $ppid == $parent} {
            lappend found [file tail $entry]
        }
    }
    return $found
}

proc entries {} {
    glob -nocomplain -directory [::selvo::build cache] */*.json
}

# the entry whose probe text matches PATTERN, in the current build folder
proc entry {pattern} {
    foreach path [lsort [entries]] {
        if {[string match $pattern [dict get [::selvo::readjson $path] deck]]} {
            return $path
        }
    }
    error "no cache entry matches $pattern"
}

# a process killed in mid-search

# Once three probes have run, the process that the next probe has just been handed to
# is killed before its lines are written.
proc killer {args} {
    global killed seen
    if {![dict exists $::selvo::probe::busy 1]} {
        return
    }
    set process [dict get $::selvo::probe::busy 1]
    if {$process ni $seen} {
        lappend seen $process
    }
    if {$killed eq "" && [dict get $::selvo::probe::tally ran] >= 3} {
        set killed $process
        exec kill -KILL $process
    }
}

test probe-kill {a probe process killed in mid-search is replaced once, and the search ends as an undisturbed one from an empty cache} -setup {
    lassign [reference] found tally
    build kill
    set killed {}
    set seen {}
    trace add variable ::selvo::probe::busy write killer
} -body {
    lassign [search] again counts
    list [expr {$again eq $found}] [dict get $counts replaced] [dict get $counts loads] \
        [expr {[dict get $counts ran] == [dict get $tally ran]}] [dict get $counts cached] \
        [llength $seen] [expr {$killed eq [lindex $seen 0]}] [alive $killed]
} -cleanup {
    trace remove variable ::selvo::probe::busy write killer
} -result {1 1 2 1 0 2 1 0}

# a process that dies twice

set where "sky130_fd_sc_hd__dfxtp_1 at related slew 0.01 ns, constrained slew 0.01 ns, reference of Q rise,\
    reference probe at 1790.000 ps"

test probe-second-failure {a probe whose process ends during it, and again on a new process, fails the point naming the cell, the point and the probe} -setup {
    build second
    set folder [standin dies tran]
} -body {
    set message [failure {search}]
    list $message [calls $folder] $::selvo::probe::tally \
        [file exists [file join $scratch second run probes dfxtp_1 [pid] w1 probe.log]]
} -cleanup {
    restore
} -result [list "$where: the ngspice process ended during the probe, on a new process too\
    (circuit and exchange in [file join $scratch second run probes dfxtp_1 [pid] w1])" {2 1} \
    {ran 0 cached 0 loads 2 replaced 1} 1]

test probe-second-failure-load {a process that ends at once, twice, fails the first probe while the circuit loads} -setup {
    build secondload
    set folder [standin exits exits]
} -body {
    list [failure {search}] [calls $folder] $::selvo::probe::tally
} -cleanup {
    restore
} -result [list "$where: the ngspice process ended while it loaded the circuit, on a new process too\
    (circuit and exchange in [file join $scratch secondload run probes dfxtp_1 [pid] w1])" {2 1} \
    {ran 0 cached 0 loads 2 replaced 1}]

# The second probe of a pair on one process, each pair in a build folder of its own so
# that neither probe comes from the cache. The probes' window and limit are those of
# the undisturbed search.
proc pair {name kind x} {
    lassign [reference] found
    build $name
    set bench [bench]
    set point [point]
    set first [expr {1000.0 * [dict get $found 0.01,0.01 reference_rise]}]
    set span [expr {[dict get $point timing rc] + 6 * $first}]
    set limit [expr {1.1 * $first}]
    set task [list apply {{bench point kind x span limit} {
        list [::selvo::constraint::probe $bench $point $kind $x $span $limit $kind first] \
            [::selvo::constraint::probe $bench $point setup 72.7 $span $limit setup second]
    }} $bench $point $kind $x $span $limit]
    set ::selvo::probe::tally {ran 0 cached 0 loads 0 replaced 0}
    try {
        set outcomes [dict get [::selvo::probe::run dfxtp_1 [dict create pair $task]] pair]
    } finally {
        ::selvo::probe::finish dfxtp_1
    }
    set request [::selvo::constraint::request $bench $point setup 72.7 $span setup second]
    set entry [::selvo::deck::cached [::selvo::deck::key [::selvo::probe::text $request]] [dict get $request expected]]
    dict create outcome [lindex $outcomes 1] results [dict get $entry results] tally $::selvo::probe::tally
}

test probe-after-hold {on one process a setup probe near the pushout region gives the same results after a hold probe as after a setup probe} -setup {
    set env(SELVO_JOBS) 1
} -body {
    set setup [pair aftersetup setup 200.0]
    set hold [pair afterhold hold -30.0]
    concat [lmap name {qstart qend crossing} {
        expr {[dict get $setup results $name] eq [dict get $hold results $name]}
    }] [list [expr {[dict get $setup outcome] eq [dict get $hold outcome]}] [lindex [dict get $setup outcome] 0] \
        [dict get $setup tally] [dict get $hold tally]]
} -result {1 1 1 1 1 {ran 2 cached 0 loads 1 replaced 0} {ran 2 cached 0 loads 1 replaced 0}}

# the cache

test probe-cache-rerun {a rerun of a search takes every probe from the cache and starts no ngspice} -setup {
    lassign [reference] found tally
    set env(SELVO_BUILD) [file join $scratch reference]
    set folder [standin refuses exits]
} -body {
    lassign [search] again counts
    list [expr {$again eq $found}] [calls $folder] [dict get $counts ran] [dict get $counts loads] \
        [dict get $counts replaced] [expr {[dict get $counts cached] == [dict get $tally ran]}]
} -cleanup {
    restore
} -result {1 {0 1} 0 0 0 1}

test probe-cache-edited {an entry with one result edited stops the rerun at that probe, with no ngspice started} -setup {
    copied edited
    set folder [standin editedcalls exits]
} -body {
    set path [entry "*\nalterparam lead = -200.0\n*"]
    set text [::selvo::readfile $path]
    set edited [regsub {("qstart"\s*:\s*)[-+0-9.eE]+} $text {\1 1.000000e-05}]
    ::selvo::writefile $path $edited
    list [expr {$edited ne $text}] \
        [expr {[failure {search}] eq "corrupt cache entry $path: its checksum does not match its contents"}] \
        [calls $folder] $::selvo::probe::tally
} -cleanup {
    restore
} -result {1 1 {0 1} {ran 0 cached 2 loads 0 replaced 0}}

test probe-cache-truncated {a truncated entry stops the rerun at that probe, with no ngspice started} -setup {
    copied truncated
    set folder [standin truncatedcalls exits]
} -body {
    set path [entry "*\nalterparam lead = 1790.0\n*"]
    set text [::selvo::readfile $path]
    ::selvo::writefile $path [string range $text 0 [expr {[string length $text] / 2}]]
    list [expr {[failure {search}] eq "corrupt cache entry $path; remove it to run it again"}] \
        [calls $folder] $::selvo::probe::tally
} -cleanup {
    restore
} -result {1 {0 1} {ran 0 cached 0 loads 0 replaced 0}}

# error lines

proc step {time} {
    return "doAnalyses: TRAN:  Timestep too small; time = $time, timestep = 5e-24: trouble with node \"vdata#branch\""
}

test probe-stop-time {a step too small within half a picosecond of the stop time passes, one just farther before or after it fails} -body {
    list [::selvo::probe::Errors [list {qend                =  1.800000e+00} [step 1.35506e-08]] 13551.0] \
        [::selvo::probe::Errors [list [step 1.35514e-08]] 13551.0] \
        [::selvo::probe::Errors [list [step 1.35504e-08]] 13551.0] \
        [::selvo::probe::Errors [list [step 1.35516e-08]] 13551.0]
} -result [list {} {} "ngspice said: [step 1.35504e-08]" "ngspice said: [step 1.35516e-08]"]

test probe-stop-time-other {another error line fails beside a step too small at the stop time, and a step too small fails where no stop time is given} -body {
    list [::selvo::probe::Errors [list [step 1.35506e-08] {Warning: singular matrix:  check node xdut.a_1#}] 13551.0] \
        [::selvo::probe::Errors [list [step 1.35506e-08]] {}]
} -result [list {ngspice said: Warning: singular matrix:  check node xdut.a_1#} "ngspice said: [step 1.35506e-08]"]

test probe-echoed-command {an echoed command line holding the word error is not taken for an error, the same words printed alone are} -body {
    list [::selvo::probe::Errors {{ngspice 12 -> echo error-free} {ngspice 13 -> meas tran error find v(q) at=1e-09}} 2000.0] \
        [::selvo::probe::Errors {{echo error-free}} 2000.0] \
        [::selvo::probe::Errors {{Error: no such vector as v(zz).}} 2000.0]
} -result {{} {ngspice said: echo error-free} {ngspice said: Error: no such vector as v(zz).}}

# an interrupted selvo

# Both searches capture a rising Q and wait for one reference pair, so the second
# worker's process starts once both reference probes are cached, and the child is
# killed while that process loads the models. The load takes seconds and ngspice reads
# the end of its input only after it, so only the kernel's kill on selvo's death ends it
# within the polls.
test probe-interrupt {SIGKILL to a selvo searching on two workers leaves no ngspice running, and a rerun takes the probes it finished from the cache} -setup {
    lassign [reference] found
    set folder [build interrupt]
    set env(SELVO_JOBS) 2
} -body {
    set child [exec [info nameofexecutable] [file join $cases interrupt.tcl] $root $folder \
        >& [file join $scratch interrupt.log] &]
    for {set poll 0} {$poll < 600 && [llength [children $child]] < 2} {incr poll} {
        after 100
    }
    set processes [children $child]
    set before [llength [entries]]
    exec kill -KILL $child
    for {set poll 0} {$poll < 20 && ([alive $child] || [llength [living $processes]])} {incr poll} {
        after 100
    }
    set left [living $processes]
    set kept [llength [entries]]
    lassign [search {setup_rise hold_fall}] again counts
    list [llength $processes] [expr {$before >= 2}] [alive $child] $left \
        [expr {[dict get $counts cached] == $kept}] \
        [expr {[dict get $again 0.01,0.01 setup_rise] == [dict get $found 0.01,0.01 setup_rise]}]
} -cleanup {
    set env(SELVO_JOBS) 1
} -result {2 1 0 {} 1 1}

# a process out of turn

test probe-sentinel {a process that answers with the sentinel of another exchange is replaced, and the probe gives on the new one what it gave undisturbed} -setup {
    reference
    build sentinel
    set folder [standin turn turn]
} -body {
    set bench [bench]
    set point [point]
    set big [dict get $point timing big]
    set window [dict get $point timing window]
    set task [list ::selvo::constraint::probe $bench $point reference $big $window 1e9 reference_rise sentinel]
    set ::selvo::probe::tally {ran 0 cached 0 loads 0 replaced 0}
    try {
        ::selvo::probe::run dfxtp_1 [dict create probe $task]
    } finally {
        ::selvo::probe::finish dfxtp_1
    }
    set request [::selvo::constraint::request $bench $point reference $big $window reference_rise sentinel]
    set key [::selvo::deck::key [::selvo::probe::text $request]]
    set now [::selvo::deck::cached $key [dict get $request expected]]
    set env(SELVO_BUILD) [file join $scratch reference]
    set before [::selvo::deck::cached $key [dict get $request expected]]
    list [expr {[dict get $now results] eq [dict get $before results]}] [dict exists $now results crossing] \
        [calls $folder] $::selvo::probe::tally
} -cleanup {
    restore
} -result {1 1 {2 1} {ran 1 cached 0 loads 2 replaced 1}}

file delete -force $scratch
unset -nocomplain env(SELVO_BUILD) env(SELVO_JOBS) env(SELVO_LAUNCH)
array set env $savedenv
set env(PATH) $savedpath
cleanupTests

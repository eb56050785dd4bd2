namespace eval ::selvo::probe {
    variable tally {ran 0 cached 0 loads 0 replaced 0}
    # the account and ngspice CPU seconds of each probe and model load, empty where unknown
    variable cpu {}
    # the command that runs one probe: ngspice processes, or a stand-in in the tests
    variable runner ::selvo::probe::Ngspice
    variable counter 0
    variable workers {}
    # process id of each ngspice process that is running a probe, by worker
    variable busy {}
}

# Inside a task: hand a probe to the pool and wait for its results. A request holds
# the circuit, the lines of its first exchange, the results they print, and a crossing
# measurement sent on the same process only where WHEN, applied to the first results,
# holds.
proc ::selvo::probe::ask {request} {
    yield [list probe $request]
}

# inside a task: wait for another task of the same run and take its result
proc ::selvo::probe::await {id} {
    yield [list await $id]
}

# The text a probe is keyed by: its circuit less comments and the full command,
# the crossing measurement included whether or not it is sent.
proc ::selvo::probe::text {request} {
    set circuit [join [lsearch -all -inline -not -regexp [split [dict get $request circuit] \n] {^\s*\*}] \n]
    join [list $circuit {*}[dict get $request lines] [dict get $request crossing]] \n
}

# Runs TASKS, a dict of id and command, each as a coroutine, and returns their results
# by id. A task's probes go to the cache and then to idle workers. After the first
# failure no probe is handed out, the probes running finish and are cached, and the
# run fails with every message.
proc ::selvo::probe::run {pool tasks} {
    variable state
    variable counter
    array unset state
    set state(pool) $pool
    set state(queue) {}
    set state(resume) {}
    set state(waiters) {}
    set state(results) {}
    set state(errors) {}
    set state(running) 0
    set state(open) 0
    set state(names) {}
    set state(event) 0
    set state(total) [dict size $tasks]
    set state(done) 0
    set state(shown) 0
    set state(order) {}
    dict for {id command} $tasks {
        set name ::selvo::probe::task[incr counter]
        dict set state(names) $id $name
        dict set state(order) $id [dict size $state(order)]
        incr state(open)
        lappend state(resume) [list $id start $command]
    }
    while 1 {
        Resume
        Dispatch
        if {!$state(running) && ![llength $state(resume)]} {
            break
        }
        if {![llength $state(resume)]} {
            vwait ::selvo::probe::state(event)
        }
    }
    dict for {id name} $state(names) {
        if {[info commands $name] ne ""} {
            rename $name ""
        }
    }
    if {[llength $state(errors)]} {
        ::selvo::fail [join $state(errors) \n]
    }
    if {$state(open)} {
        ::selvo::fail "$state(open) constraint tasks wait on each other"
    }
    return $state(results)
}

proc ::selvo::probe::Resume {} {
    variable state
    while {[llength $state(resume)]} {
        set state(resume) [lassign $state(resume) entry]
        lassign $entry id how value
        set name [dict get $state(names) $id]
        if {$how eq "start"} {
            set script [list coroutine $name {*}$value]
        } else {
            set script [list $name $value]
        }
        if {[catch {uplevel #0 $script} yielded options]} {
            Failed $id $yielded $options
            continue
        }
        if {[info commands $name] eq ""} {
            Finished $id $yielded
            continue
        }
        lassign $yielded kind argument
        switch -- $kind {
            probe {Request $id $argument}
            await {
                if {[dict exists $state(results) $argument]} {
                    lappend state(resume) [list $id value [dict get $state(results) $argument]]
                } elseif {![dict exists $state(names) $argument]} {
                    Failed $id "no task $argument to wait for" {}
                } else {
                    dict lappend state(waiters) $argument $id
                }
            }
            default {Failed $id "a task yielded $kind" {}}
        }
    }
}

proc ::selvo::probe::Finished {id value} {
    variable state
    variable tally
    dict set state(results) $id $value
    incr state(open) -1
    incr state(done)
    # progress in tenths, where a run has enough tasks to take a while
    set tenth [expr {10 * $state(done) / $state(total)}]
    if {$state(total) >= 20 && $tenth > $state(shown)} {
        set state(shown) $tenth
        puts stderr "selvo: $state(pool) constraints, $state(done) of $state(total) references and search lines done\
            ([dict get $tally ran] probes run, [dict get $tally cached] from the cache)"
    }
    if {[dict exists $state(waiters) $id]} {
        foreach waiter [dict get $state(waiters) $id] {
            lappend state(resume) [list $waiter value $value]
        }
        dict unset state(waiters) $id
    }
}

# a task that fails takes the tasks waiting on it along, with no message of their own
proc ::selvo::probe::Failed {id message options} {
    variable state
    if {$message ne ""} {
        if {[dict exists $options -errorcode] && [dict get $options -errorcode] ni {SELVO NONE}} {
            append message \n[dict get $options -errorinfo]
        }
        lappend state(errors) $message
    }
    incr state(open) -1
    set name [dict get $state(names) $id]
    if {[info commands $name] ne ""} {
        rename $name ""
    }
    if {[dict exists $state(waiters) $id]} {
        set waiters [dict get $state(waiters) $id]
        dict unset state(waiters) $id
        foreach waiter $waiters {
            Failed $waiter "" {}
        }
    }
}

# a probe from the cache resumes its task at once; the others wait for a worker
proc ::selvo::probe::Request {id request} {
    variable state
    variable tally
    if {[catch {
        set text [text $request]
        set key [::selvo::deck::key $text]
        set expected [dict get $request expected]
        set entry [::selvo::deck::cached $key $expected]
    } message options]} {
        Failed $id $message $options
        return
    }
    if {[llength $entry]} {
        set results [dict get $entry results]
        if {[Wanted $request $results] && ![dict exists $results crossing]} {
            Failed $id "corrupt cache entry [::selvo::deck::entry $key]: result crossing missing" {}
            return
        }
        dict incr tally cached
        Account $request [dict get $entry cpu]
        lappend state(resume) [list $id value $results]
        return
    }
    lappend state(queue) [list [dict get $state(order) $id] $id [dict replace $request key $key text $text]]
}

proc ::selvo::probe::Wanted {request results} {
    expr {[dict get $request crossing] ne "" && [apply [dict get $request when] $results]}
}

proc ::selvo::probe::Account {request seconds} {
    variable cpu
    lappend cpu [dict get $request account] $seconds
}

# Hands queued probes to idle workers, those of the earliest task first, so that tasks
# finish one after another rather than all at the end.
proc ::selvo::probe::Dispatch {} {
    variable state
    variable runner
    if {[llength $state(errors)]} {
        set state(queue) {}
        return
    }
    while {[llength $state(queue)]} {
        set worker [Idle]
        if {$worker eq ""} {
            return
        }
        set first 0
        set index 0
        foreach entry $state(queue) {
            if {[lindex $entry 0] < [lindex $state(queue) $first 0]} {
                set first $index
            }
            incr index
        }
        lassign [lindex $state(queue) $first] - id request
        set state(queue) [lreplace $state(queue) $first $first]
        incr state(running)
        {*}$runner $worker $request [list ::selvo::probe::Done $worker $id $request]
    }
}

proc ::selvo::probe::Idle {} {
    variable state
    variable workers
    set count [::selvo::deck::jobs]
    for {set worker 1} {$worker <= $count} {incr worker} {
        if {![dict exists $workers $state(pool),$worker,busy] || ![dict get $workers $state(pool),$worker,busy]} {
            dict set workers $state(pool),$worker,busy 1
            return $worker
        }
    }
    return ""
}

# A runner ends every probe here, with the results or with an error message. Results
# are cached before the task sees them.
proc ::selvo::probe::Done {worker id request outcome value seconds} {
    variable state
    variable workers
    variable tally
    dict set workers $state(pool),$worker,busy 0
    incr state(running) -1
    if {$outcome eq "ok"} {
        dict incr tally ran
        Account $request $seconds
        ::selvo::deck::store [dict get $request key] [dict get $request text] 0 $value $seconds
        lappend state(resume) [list $id value $value]
    } else {
        Failed $id "[dict get $request label]: $value" {}
    }
    incr state(event)
}

# the run folder of one worker of this selvo process
proc ::selvo::probe::folder {pool worker} {
    ::selvo::build run probes $pool [pid] w$worker
}

# Ends every ngspice process of POOL and removes its run folders. A folder is kept
# when its worker's last probe failed, with the circuit and the exchange in it.
proc ::selvo::probe::finish {pool} {
    variable processes
    variable workers
    if {![info exists processes]} {
        set processes {}
    }
    set failed 0
    dict for {key process} $processes {
        if {[lindex $key 0] eq $pool} {
            Stop $process
            dict unset processes $key
        }
    }
    foreach key [dict keys $workers $pool,*,failed] {
        set failed 1
    }
    foreach key [dict keys $workers $pool,*] {
        dict unset workers $key
    }
    if {!$failed} {
        file delete -force [::selvo::build run probes $pool [pid]]
    }
}

proc ::selvo::probe::Stop {process} {
    set channel [dict get $process channel]
    catch {fileevent $channel readable {}}
    catch {puts $channel quit; flush $channel}
    catch {close $channel}
}

# the user and system CPU seconds of a running process, from /proc
proc ::selvo::probe::Seconds {pid} {
    if {[catch {::selvo::readfile /proc/$pid/stat} text]} {
        return {}
    }
    # the command name may hold spaces, so fields are counted after its closing bracket
    set fields [string range $text [string last ")" $text]+2 end]
    lassign [lrange $fields 11 12] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        return {}
    }
    expr {($user + $system) / double([Ticks])}
}

proc ::selvo::probe::Ticks {} {
    variable ticks
    if {![info exists ticks]} {
        if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks] || $ticks < 1} {
            set ticks 100
        }
    }
    return $ticks
}

# The ngspice runner. Each worker keeps one process for each circuit it has served,
# which loads the models and the netlist once. A process that ends or answers out of
# turn is replaced and the probe run once more on the new one; a second failure, or
# an error message other than a step too small at the stop time, fails the probe.
proc ::selvo::probe::Ngspice {worker request callback} {
    Attempt $worker $request $callback 1
}

proc ::selvo::probe::Attempt {worker request callback attempt} {
    variable processes
    variable state
    variable tally
    if {![info exists processes]} {
        set processes {}
    }
    set key [list $state(pool) $worker [Circuit [dict get $request circuit]]]
    set probe [list $worker $request $callback $attempt $key]
    if {[dict exists $processes $key]} {
        Begin $probe
        return
    }
    if {[catch {Launch $state(pool) $worker [dict get $request circuit]} process]} {
        Fail $probe $process
        return
    }
    dict set processes $key $process
    dict incr tally loads
    Send $key [list ::selvo::probe::Loaded $probe] {{set num_threads=1}}
}

# a short name for each circuit text, by which the processes that load it are found
proc ::selvo::probe::Circuit {text} {
    variable circuits
    if {![info exists circuits]} {
        set circuits {}
    }
    if {![dict exists $circuits $text]} {
        dict set circuits $text [dict size $circuits]
    }
    dict get $circuits $text
}

proc ::selvo::probe::Launch {pool worker circuit} {
    variable counter
    ::selvo::deck::simulator
    unset -nocomplain ::auto_execs(setpriv)
    if {[auto_execok setpriv] eq ""} {
        ::selvo::fail "setpriv (util-linux) is not on PATH"
    }
    set launch [expr {[info exists ::env(SELVO_LAUNCH)] ? $::env(SELVO_LAUNCH) : ""}]
    set folder [folder $pool $worker]
    file mkdir $folder
    set name circuit[incr counter].sp
    ::selvo::writefile [file join $folder $name] $circuit
    # setpriv has the kernel kill ngspice when selvo dies, since the shell hands it
    # its own process by exec and the signal setting survives exec
    set command [list setpriv --pdeathsig KILL sh -c {cd "$1" || exit 97; shift; OMP_NUM_THREADS=1 TERM=dumb exec "$@"} \
        sh $folder {*}$launch ngspice -p $name 2>@1]
    set channel [open |$command r+]
    fconfigure $channel -blocking 0 -buffering line -translation {auto lf}
    dict create channel $channel pid [lindex [pid $channel] 0] folder $folder circuit $name \
        launched [expr {$launch ne ""}] sentinel {} then {}
}

# writes LINES and a sentinel, then calls THEN with ok or ended and the lines printed
proc ::selvo::probe::Send {key then lines} {
    variable processes
    variable counter
    variable output
    set sentinel selvo-probe-[incr counter]
    set process [dict get $processes $key]
    set output($key) {}
    dict set processes $key sentinel $sentinel
    dict set processes $key then $then
    set channel [dict get $process channel]
    if {[catch {
        foreach line $lines {
            puts $channel $line
        }
        puts $channel "echo $sentinel"
        flush $channel
    }]} {
        after 0 [list ::selvo::probe::Ended $key]
        return
    }
    fileevent $channel readable [list ::selvo::probe::Read $key]
}

proc ::selvo::probe::Read {key} {
    variable processes
    variable output
    if {![dict exists $processes $key]} {
        return
    }
    set channel [dict get $processes $key channel]
    while {[gets $channel line] >= 0} {
        set line [string trimright $line "\r"]
        if {$line eq [dict get $processes $key sentinel]} {
            fileevent $channel readable {}
            {*}[dict get $processes $key then] ok $output($key)
            return
        }
        if {[regexp {^selvo-probe-[0-9]+$} $line]} {
            # a sentinel of another exchange: the process is out of step
            Ended $key
            return
        }
        lappend output($key) $line
    }
    if {[eof $channel]} {
        Ended $key
    }
}

proc ::selvo::probe::Ended {key} {
    variable processes
    variable output
    if {![dict exists $processes $key]} {
        return
    }
    set then [dict get $processes $key then]
    set lines [expr {[info exists output($key)] ? $output($key) : {}}]
    Stop [dict get $processes $key]
    dict unset processes $key
    {*}$then ended $lines
}

# the exchange of the last probe of a worker, kept beside its circuit
proc ::selvo::probe::Log {probe lines} {
    lassign $probe worker request
    set folder [folder $::selvo::probe::state(pool) $worker]
    catch {::selvo::writefile [file join $folder probe.log] \
        "[join [dict get $request lines] \n]\n[dict get $request crossing]\n\n[join $lines \n]\n"}
}

proc ::selvo::probe::Loaded {probe how lines} {
    variable processes
    lassign $probe worker request callback attempt key
    if {$how ne "ok"} {
        Again $probe $lines "ended while it loaded the circuit"
        return
    }
    if {[set message [Errors $lines {}]] ne ""} {
        Log $probe $lines
        Fail $probe $message
        return
    }
    Account {account load} [Time [dict get $processes $key]]
    Begin $probe
}

proc ::selvo::probe::Begin {probe} {
    variable processes
    variable busy
    lassign $probe worker request callback attempt key
    set process [dict get $processes $key]
    dict set busy $worker [dict get $process pid]
    dict set processes $key before [Time $process]
    Send $key [list ::selvo::probe::Measured $probe] [dict get $request lines]
}

# The results of an exchange in a list of one, or an empty list where the exchange
# failed and the probe has gone to a new process or back to its task as failed
proc ::selvo::probe::Answer {probe how lines expected} {
    lassign $probe worker request
    if {$how ne "ok"} {
        Again $probe $lines "ended during the probe"
        return {}
    }
    set message [Errors $lines [dict get $request stop]]
    # a min or max measurement prints the instant of its value after it
    set lines [lmap line $lines {regsub {^(\s*[A-Za-z_][A-Za-z0-9_]*\s+=\s+\S+)\s+at=\s*\S+\s*$} $line {\1}}]
    if {$message eq "" && [catch {::selvo::deck::results [join $lines \n] $expected} results]} {
        set message $results
    }
    if {$message ne ""} {
        Log $probe $lines
        Fail $probe $message
        return {}
    }
    list $results
}

proc ::selvo::probe::Measured {probe how lines} {
    lassign $probe worker request callback attempt key
    set answer [Answer $probe $how $lines [dict get $request expected]]
    if {![llength $answer]} {
        return
    }
    set results [lindex $answer 0]
    if {[Wanted $request $results]} {
        Send $key [list ::selvo::probe::Crossed $probe $results] [list [dict get $request crossing]]
        return
    }
    Complete $probe $results
}

proc ::selvo::probe::Crossed {probe results how lines} {
    set answer [Answer $probe $how $lines crossing]
    if {[llength $answer]} {
        Complete $probe [dict merge $results [lindex $answer 0]]
    }
}

proc ::selvo::probe::Time {process} {
    expr {[dict get $process launched] ? {} : [Seconds [dict get $process pid]]}
}

proc ::selvo::probe::Complete {probe results} {
    variable processes
    variable busy
    lassign $probe worker request callback attempt key
    set process [dict get $processes $key]
    set before [dict get $process before]
    set after [Time $process]
    dict unset processes $key before
    dict unset busy $worker
    set seconds [expr {$before eq "" || $after eq "" ? "" : $after - $before}]
    {*}$callback ok $results $seconds
}

# the first error line of an exchange, allowing a step too small at the stop time
proc ::selvo::probe::Errors {lines stop} {
    foreach line $lines {
        if {[regexp {^ngspice [0-9]+ -> } $line]} {
            continue
        }
        if {[::selvo::deck::failure $line] && ![AtStop $line $stop]} {
            return "ngspice said: [string trim $line]"
        }
    }
    return ""
}

proc ::selvo::probe::Again {probe lines what} {
    variable tally
    variable processes
    variable busy
    lassign $probe worker request callback attempt key
    dict unset busy $worker
    if {$attempt > 1} {
        Log $probe $lines
        Fail $probe "the ngspice process $what, on a new process too"
        return
    }
    dict incr tally replaced
    Attempt $worker $request $callback [expr {$attempt + 1}]
}

proc ::selvo::probe::Fail {probe message} {
    variable workers
    variable busy
    variable state
    lassign $probe worker request callback
    dict unset busy $worker
    dict set workers $state(pool),$worker,failed 1
    {*}$callback error "$message (circuit and exchange in [folder $state(pool) $worker])" {}
}

# A step too small at the probe's stop time STOP, in ps, within half a picosecond,
# which is after every instant the probe measures.
proc ::selvo::probe::AtStop {line stop} {
    expr {$stop ne "" && [regexp -nocase {timestep too small; time = ([-+0-9.eE]+), timestep = [-+0-9.eE]+: trouble with node} $line -> time]
        && [::selvo::deck::finite $time] && abs($time * 1e12 - $stop) <= 0.5}
}

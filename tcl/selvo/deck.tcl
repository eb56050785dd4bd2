namespace eval ::selvo::deck {
    variable version {}
    variable tally {ran 0 cached 0}
    # CPU seconds of ngspice for each deck of the last run, cached ones as first measured
    variable cpu {}
    # ngspice prints these for runs that must not count; it exits 0 all the same
    variable failures {
        {timestep too small}
        {singular matrix}
        {no convergence}
        {gmin stepping failed}
        {source stepping failed}
        {failed!}
        {out of interval}
        {is not available}
        {no such vector}
        {error}
    }
}

proc ::selvo::deck::template {name} {
    ::selvo::template benches $name.sp deck
}

proc ::selvo::deck::expand {name values} {
    ::selvo::fill [template $name] $values "deck $name"
}

proc ::selvo::deck::includes {text} {
    set files {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(?:lib|include|inc)\s+"?([^"\s]+)"?} $line -> path]} {
            lappend files $path
        }
    }
    return $files
}

proc ::selvo::deck::simulator {} {
    variable version
    if {$version eq ""} {
        unset -nocomplain ::auto_execs(ngspice)
        if {[auto_execok ngspice] eq ""} {
            ::selvo::fail "ngspice is not on PATH"
        }
        catch {exec ngspice -v 2>@1} output
        if {![regexp {ngspice-[0-9][^\s]*} $output version]} {
            ::selvo::fail "cannot read the ngspice version from: [string range $output 0 200]"
        }
    }
    return $version
}

# The key covers the deck, the simulator and the contents of every file the deck reads.
# Contents and not dates, so that a netlist extracted again unchanged keeps its entries.
proc ::selvo::deck::key {text} {
    set material [list [Placed $text] [simulator]]
    foreach path [includes $text] {
        lappend material [Placed $path] [Digest $path]
    }
    return [::sha2::sha256 -hex [encoding convertto utf-8 [join $material \n]]]
}

# The key sees the build folder and the project as fixed tokens, so that a copy of the
# project and its build elsewhere, as signoff makes for each planted fault, finds its
# entries. Where one folder holds the other, the longer path is replaced first. Kit
# files keep their own paths.
proc ::selvo::deck::Placed {text} {
    set places [list [::selvo::build]/ <build>/ $::selvo::root/ <project>/]
    set longest [lsort -stride 2 -index 0 -decreasing -command {apply {{a b} {
        expr {[string length $a] - [string length $b]}
    }}} $places]
    string map $longest $text
}

# a file's SHA-256, read again only when its size or date has changed
proc ::selvo::deck::Digest {path} {
    variable digests
    if {![file readable $path]} {
        ::selvo::fail "deck includes a missing file $path"
    }
    set stamp [list [file size $path] [file mtime $path]]
    if {![info exists digests($path)] || [lindex $digests($path) 0] ne $stamp} {
        set digests($path) [list $stamp [::sha2::sha256 -hex -filename $path]]
    }
    return [lindex $digests($path) 1]
}

proc ::selvo::deck::entry {key} {
    ::selvo::build cache [string range $key 0 1] $key.json
}

# Name = value lines; a name printed twice or a value that is no number is an error.
# Optional results are those a bench prints only under a condition of its own.
proc ::selvo::deck::results {log expected {optional {}}} {
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {$name ni $expected && $name ni $optional} {
                continue
            }
            if {[dict exists $values $name]} {
                return -code error "result $name printed twice"
            }
            if {![finite $value]} {
                return -code error "result $name is not a finite number: $value"
            }
            dict set values $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            return -code error "result $name missing"
        }
    }
    return $values
}

# ngspice prints inf and nan, which Tcl would take as numbers
proc ::selvo::deck::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::selvo::deck::check {log status expected {optional {}}} {
    if {$status != 0} {
        return -code error "ngspice exited with status $status"
    }
    foreach line [split $log \n] {
        if {[failure $line]} {
            return -code error "ngspice said: [string trim $line]"
        }
    }
    results $log $expected $optional
}

# a line holding one of the messages of a run that must not count
proc ::selvo::deck::failure {line} {
    variable failures
    foreach pattern $failures {
        if {[string match -nocase *$pattern* $line]} {
            return 1
        }
    }
    return 0
}

# the results of a cached deck with the CPU time it first took, or nothing
proc ::selvo::deck::cached {key expected} {
    set path [entry $key]
    if {![file exists $path]} {
        return {}
    }
    if {[catch {::selvo::readjson $path} data]
        || ![dict exists $data results] || ![dict exists $data status]
        || [dict get $data status] != 0} {
        ::selvo::fail "corrupt cache entry $path; remove it to run it again"
    }
    if {![dict exists $data checksum] || [dict get $data checksum] ne [Checksum $data]} {
        ::selvo::fail "corrupt cache entry $path: its checksum does not match its contents"
    }
    dict for {name value} [dict get $data results] {
        if {![finite $value]} {
            ::selvo::fail "corrupt cache entry $path: result $name is not a number"
        }
    }
    foreach name $expected {
        if {![dict exists $data results $name]} {
            ::selvo::fail "corrupt cache entry $path: result $name missing"
        }
    }
    # entries written before the time was kept have none
    set seconds {}
    if {[dict exists $data cpu] && [string is double -strict [dict get $data cpu]]} {
        set seconds [dict get $data cpu]
    }
    dict create results [dict get $data results] cpu $seconds
}

# The SHA-256 of an entry's fields as JSON gives them back, numbers as written, so
# that an edited value is caught even where the entry still parses.
proc ::selvo::deck::Checksum {data} {
    set material {}
    foreach field {key simulator status cpu results deck} {
        if {![dict exists $data $field]} {
            return {}
        }
        lappend material $field [dict get $data $field]
    }
    ::sha2::sha256 -hex [encoding convertto utf-8 [join $material \n]]
}

proc ::selvo::deck::store {key text status values seconds} {
    set cpu [expr {$seconds eq "" ? "null" : $seconds}]
    set data [dict create key $key simulator [simulator] status $status cpu $cpu results $values deck $text]
    set fields {}
    dict for {name value} $values {
        lappend fields $name $value
    }
    set json [::json::write object \
        key [::json::write string $key] \
        simulator [::json::write string [simulator]] \
        status $status \
        cpu $cpu \
        results [::json::write object {*}$fields] \
        deck [::json::write string $text] \
        checksum [::json::write string [Checksum $data]]]
    ::selvo::writefile [entry $key] $json
}

proc ::selvo::deck::Optional {job} {
    expr {[dict exists $job optional] ? [dict get $job optional] : {}}
}

proc ::selvo::deck::jobs {} {
    if {[info exists ::env(SELVO_JOBS)]} {
        set count [::selvo::whole SELVO_JOBS $::env(SELVO_JOBS)]
        if {$count < 1} {
            ::selvo::fail "SELVO_JOBS must be at least 1, not $::env(SELVO_JOBS)"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# Runs decks, each a dict of label, text and expected result names, and returns their
# results in the same order. Cached results are taken as they are; the rest run in a pool.
proc ::selvo::deck::run {pool decks} {
    variable tally
    variable cpu
    set results [lrepeat [llength $decks] {}]
    set cpu [lrepeat [llength $decks] {}]
    set queue {}
    set index 0
    foreach job $decks {
        set key [key [dict get $job text]]
        set entry [cached $key [dict get $job expected]]
        if {[llength $entry]} {
            lset results $index [dict get $entry results]
            lset cpu $index [dict get $entry cpu]
            dict incr tally cached
        } else {
            lappend queue [dict replace $job key $key index $index]
        }
        incr index
    }
    if {[llength $queue]} {
        set done [pool $pool $queue]
        dict incr tally ran [llength $queue]
        dict for {index entry} $done {
            lset results $index [dict get $entry values]
            lset cpu $index [dict get $entry cpu]
        }
    }
    return $results
}

# The run folders of one selvo process, so that two processes on one cell never share
# a worker's folder. They are removed after a pool without a failure.
proc ::selvo::deck::folder {name} {
    ::selvo::build run $name [pid]
}

proc ::selvo::deck::pool {name queue} {
    variable state
    simulator
    unset -nocomplain ::auto_execs(setpriv)
    if {[auto_execok setpriv] eq ""} {
        ::selvo::fail "setpriv (util-linux) is not on PATH"
    }
    set launch [expr {[info exists ::env(SELVO_LAUNCH)] ? $::env(SELVO_LAUNCH) : ""}]
    set workers [expr {min([jobs], [llength $queue])}]
    array unset state
    set state(queue) $queue
    set state(running) 0
    set state(done) {}
    set state(errors) {}
    set state(launch) $launch
    set state(runs) 0
    for {set worker 1} {$worker <= $workers} {incr worker} {
        set place [file join [folder $name] w$worker]
        file mkdir $place
        start $worker $place
    }
    while {$state(running) > 0} {
        vwait ::selvo::deck::state(running)
    }
    if {[llength $state(errors)]} {
        ::selvo::fail [join $state(errors) \n]
    }
    file delete -force [folder $name]
    return $state(done)
}

proc ::selvo::deck::start {worker folder} {
    variable state
    if {![llength $state(queue)]} {
        return
    }
    set state(queue) [lassign $state(queue) job]
    set deck [file join $folder deck.sp]
    ::selvo::writefile $deck [dict get $job text]
    file delete [file join $folder run.log]
    file delete [file join $folder cpu.txt]
    # The shell's times builtin gives the CPU time of ngspice, its child. setpriv has
    # the kernel kill the shell when selvo dies and ngspice when the shell dies, so an
    # interrupted run leaves no simulator behind.
    set command [list setpriv --pdeathsig KILL sh -c {cd "$1" || exit 97; shift; OMP_NUM_THREADS=1 setpriv --pdeathsig KILL "$@" >run.log 2>&1; status=$?; times >cpu.txt; exit $status} \
        sh $folder {*}$state(launch) ngspice -b deck.sp]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    incr state(running)
    incr state(runs)
    fileevent $channel readable [list ::selvo::deck::finish $channel $worker $folder $job]
}

proc ::selvo::deck::finish {channel worker folder job} {
    variable state
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set logpath [file join $folder run.log]
    set log [expr {[file exists $logpath] ? [::selvo::readfile $logpath] : ""}]
    if {[catch {check $log $status [dict get $job expected] [Optional $job]} values]} {
        lappend state(errors) "[dict get $job label]: $values (deck and log in $folder)"
    } else {
        set seconds [Times [file join $folder cpu.txt]]
        store [dict get $job key] [dict get $job text] $status $values $seconds
        dict set state(done) [dict get $job index] [dict create values $values cpu $seconds]
    }
    # after a failure no worker takes another deck, so the failed folder stays as it was
    if {![llength $state(errors)]} {
        start $worker $folder
    }
    incr state(running) -1
}

# User and system time of the shell's children, from the second line of times. An
# unreadable record gives an empty time, which the reports print as unknown.
proc ::selvo::deck::Times {path} {
    if {![file exists $path]} {
        return {}
    }
    set lines [split [string trim [::selvo::readfile $path]] \n]
    if {[llength $lines] != 2 || [llength [lindex $lines 1]] != 2} {
        return {}
    }
    set total 0.0
    foreach field [lindex $lines 1] {
        if {![regexp {^(?:([0-9]+)m)?([0-9.]+)s$} $field -> minutes seconds]} {
            return {}
        }
        set total [expr {$total + 60 * ($minutes eq "" ? 0 : $minutes) + $seconds}]
    }
    return $total
}

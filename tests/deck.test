package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set cases [file join $root tests cases deck]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-deck-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set savedenv [array get env SELVO_*]
set env(SELVO_BUILD) [file join $scratch build]
unset -nocomplain env(SELVO_JOBS) env(SELVO_LAUNCH)

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

proc write {name text} {
    set path [file join $::scratch $name]
    ::selvo::writefile $path $text
    return $path
}

proc near {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-30)}
}

# An RC step deck of the given resistance. A level above 1 V is never reached.
proc rc {resistance {level 0.5}} {
    set text [string map [list @RESISTANCE@ $resistance @LEVEL@ $level] \
        [::selvo::readfile [file join $::cases rc.sp]]]
    dict create label "rc $resistance ohm" text $text expected delay
}

# the step is half-way at 5 ps, and the output follows RC ln 2 later, within 2%
proc matches {resistances results} {
    lmap resistance $resistances values $results {
        near [dict get $values delay] [expr {5e-12 + $resistance * 1e-12 * log(2.0)}] 0.02
    }
}

# a stand-in ngspice that logs each call and exits with the given status
proc standin {name status {version ""}} {
    set folder [file join $::scratch $name]
    set script "#!/bin/sh\necho \"\$*\" >> [file join $folder calls]\n"
    if {$version ne ""} {
        append script "echo '$version'\n"
    }
    append script "exit $status\n"
    set path [write [file join $name ngspice] $script]
    file attributes $path -permissions 0755
    return $folder
}

proc calls {folder} {
    set path [file join $folder calls]
    expr {[file exists $path] ? [llength [split [string trim [::selvo::readfile $path]] \n]] : 0}
}

proc placeholders {name} {
    lsort -unique [regexp -all -inline {@[A-Z_]+@} [::selvo::deck::template $name]]
}

proc values {names} {
    set values {}
    foreach name $names {
        dict set values [string trim $name @] [string tolower [string trim $name @]]_value
    }
    return $values
}

# template expansion

test deck-expand-complete {every placeholder given leaves none behind} -body {
    set text [::selvo::deck::expand clock_to_q [values [placeholders clock_to_q]]]
    list [regexp {@[A-Z_]+@} $text] [string match *clockpin_value* $text]
} -result {0 1}

test deck-expand-missing {one placeholder without a value fails and is named} -body {
    set values [values [placeholders clock_to_q]]
    dict unset values LOADFF
    failure {::selvo::deck::expand clock_to_q $values}
} -result {deck clock_to_q: placeholder @LOADFF@ has no value}

test deck-expand-every {a value replaces every occurrence of its placeholder} -body {
    set template [::selvo::deck::template clock_to_q]
    set text [::selvo::deck::expand clock_to_q [values [placeholders clock_to_q]]]
    set wanted [llength [regexp -all -inline {@CLOCKPIN@} $template]]
    list [expr {$wanted > 1}] [expr {[llength [regexp -all -inline {clockpin_value} $text]] == $wanted}]
} -result {1 1}

test deck-expand-no-template {a template that does not exist fails} -body {
    failure {::selvo::deck::expand nosuchbench {}}
} -match glob -result {no deck template */benches/nosuchbench.sp}

# includes and key

set first [write first.sp "* first part\n"]
set second [write second.sp "* second part\n"]
set third [write third.lib "* third part\n"]
set including [string map [list @FIRST@ $first @SECOND@ $second @THIRD@ $third] \
    [::selvo::readfile [file join $cases include.sp]]]

test deck-includes {.include, .inc and .lib paths are read, quoted or not} -body {
    expr {[::selvo::deck::includes $including] eq [list $first $second $third]}
} -result 1

test deck-key-stable {the same deck and files give the same key} -body {
    expr {[::selvo::deck::key $including] eq [::selvo::deck::key $including]}
} -result 1

test deck-key-text {a change of the deck text changes the key} -body {
    expr {[::selvo::deck::key $including] eq [::selvo::deck::key "$including* one more line\n"]}
} -result 0

test deck-key-size {a change of an included file's size changes the key} -setup {
    set before [::selvo::deck::key $including]
    set mtime [file mtime $second]
} -body {
    write second.sp "* second part, longer\n"
    file mtime $second $mtime
    expr {$before eq [::selvo::deck::key $including]}
} -cleanup {
    write second.sp "* second part\n"
    file mtime $second $mtime
} -result 0

test deck-key-mtime {a change of an included file's mtime alone keeps the key} -setup {
    set before [::selvo::deck::key $including]
    set mtime [file mtime $third]
} -body {
    file mtime $third [expr {$mtime - 10}]
    set moved [::selvo::deck::key $including]
    file mtime $third $mtime
    expr {$before eq $moved}
} -result 1

# A process reads a file again only when its size or date has changed, so the memory
# of digests is cleared here as a new process would start without it.
test deck-key-contents {a change of an included file's contents alone, same size and date, changes the key in a new process} -setup {
    set before [::selvo::deck::key $including]
    set mtime [file mtime $third]
} -body {
    write third.lib "* third PART\n"
    file mtime $third $mtime
    array unset ::selvo::deck::digests
    set changed [::selvo::deck::key $including]
    write third.lib "* third part\n"
    file mtime $third $mtime
    array unset ::selvo::deck::digests
    list [expr {$before eq $changed}] [expr {$before eq [::selvo::deck::key $including]}]
} -result {0 1}

test deck-key-written-again {an included file written again with the same text keeps the key} -setup {
    set before [::selvo::deck::key $including]
} -body {
    set mtime [file mtime $first]
    file delete $first
    write first.sp "* first part\n"
    file mtime $first [expr {$mtime + 10}]
    expr {$before eq [::selvo::deck::key $including]}
} -result 1

test deck-key-missing-include {a deck including a missing file fails} -body {
    failure {::selvo::deck::key [string map [list $second [file join $scratch absent.sp]] $including]}
} -result "deck includes a missing file [file join $scratch absent.sp]"

# results

test deck-results-clean {expected results are read and other name = value lines ignored} -body {
    ::selvo::deck::results "settle              =  6.98e-10\ndelay = 1.25e-10\nwidth = 3\nNo. of Data Rows : 5011\n" {delay width}
} -result {delay 1.25e-10 width 3}

test deck-results-missing {a missing expected result fails} -body {
    ::selvo::deck::results "delay = 1.25e-10\n" {delay width}
} -returnCodes error -result {result width missing}

test deck-results-empty-log {an empty log fails} -body {
    ::selvo::deck::results "" delay
} -returnCodes error -result {result delay missing}

test deck-results-garbled {a value that is no number fails} -body {
    ::selvo::deck::results "delay = 0.000000e+00,1.000000e+00\n" delay
} -returnCodes error -result {result delay is not a finite number: 0.000000e+00,1.000000e+00}

test deck-results-not-finite {an infinite or undefined value fails} -body {
    lmap value {-inf inf nan} {
        catch {::selvo::deck::results "delay = $value\n" delay}
    }
} -result {1 1 1}

test deck-results-twice {a result printed twice fails} -body {
    ::selvo::deck::results "delay = 1.25e-10\ndelay = 1.25e-10\n" delay
} -returnCodes error -result {result delay printed twice}

# log check

test deck-check-clean {a clean log with status 0 gives its results} -body {
    ::selvo::deck::check "Circuit: * rc\nNo. of Data Rows : 5011\ndelay = 1.25e-10\nngspice-45 done\n" 0 delay
} -result {delay 1.25e-10}

test deck-check-status {a non-zero exit status fails, even with every result} -body {
    ::selvo::deck::check "delay = 1.25e-10\n" 1 delay
} -returnCodes error -result {ngspice exited with status 1}

test deck-check-messages {each known message in the log fails} -body {
    lmap line {
        {doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1.25e-23: trouble with node "xdut.a_27_47#"}
        {Warning: singular matrix:  check node xdut.a_1059_315#}
        {Note: no convergence in the operating point}
        { meas tran never when v(out)=2 rise=1 failed!}
        {Error: measure  never  when(WHEN) : out of interval}
    } {
        catch {::selvo::deck::check "$line\ndelay = 1.25e-10\n" 0 delay} message
        set message
    }
} -result [list \
    {ngspice said: doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1.25e-23: trouble with node "xdut.a_27_47#"} \
    {ngspice said: Warning: singular matrix:  check node xdut.a_1059_315#} \
    {ngspice said: Note: no convergence in the operating point} \
    {ngspice said: meas tran never when v(out)=2 rise=1 failed!} \
    {ngspice said: Error: measure  never  when(WHEN) : out of interval}]

# pool and cache

test deck-pool-order {four decks on two workers give their results in order, and their folders go} -setup {
    set env(SELVO_JOBS) 2
} -body {
    set results [::selvo::deck::run pool [lmap r {1000 2500 1500 2000} {rc $r}]]
    list [llength $results] $::selvo::deck::state(runs) [matches {1000 2500 1500 2000} $results] \
        [expr {[::selvo::deck::folder pool] eq [::selvo::build run pool [pid]]}] \
        [file exists [::selvo::deck::folder pool]]
} -cleanup {
    unset env(SELVO_JOBS)
} -result {4 4 {1 1 1 1} 1 0}

test deck-pool-one-job {SELVO_JOBS=1 runs every deck on one worker} -setup {
    set env(SELVO_JOBS) 1
} -body {
    matches {1100 1200} [::selvo::deck::run pool [list [rc 1100] [rc 1200]]]
} -cleanup {
    unset env(SELVO_JOBS)
} -result {1 1}

test deck-pool-jobs-zero {SELVO_JOBS=0 fails} -setup {
    set env(SELVO_JOBS) 0
} -body {
    failure {::selvo::deck::run pool [list [rc 1300]]}
} -cleanup {
    unset env(SELVO_JOBS)
} -result {SELVO_JOBS must be at least 1, not 0}

test deck-pool-jobs-hexadecimal {SELVO_JOBS=0x2 fails, and 02 is two} -setup {
    set env(SELVO_JOBS) 0x2
} -body {
    set message [failure {::selvo::deck::run pool [list [rc 1300]]}]
    set env(SELVO_JOBS) 02
    list $message [::selvo::deck::jobs]
} -cleanup {
    unset env(SELVO_JOBS)
} -result {{SELVO_JOBS must be a decimal whole number, not 0x2} 2}

test deck-pool-jobs-garbled {SELVO_JOBS=x fails} -setup {
    set env(SELVO_JOBS) x
} -body {
    failure {::selvo::deck::run pool [list [rc 1300]]}
} -cleanup {
    unset env(SELVO_JOBS)
} -result {SELVO_JOBS must be a decimal whole number, not x}

test deck-pool-launch {a launch prefix of env still runs} -setup {
    set env(SELVO_LAUNCH) env
} -body {
    matches 1400 [::selvo::deck::run pool [list [rc 1400]]]
} -cleanup {
    unset env(SELVO_LAUNCH)
} -result 1

test deck-pool-failed-deck {a deck whose meas finds no crossing fails with its label; the other is cached} -setup {
    set env(SELVO_JOBS) 2
} -body {
    set good [rc 1600]
    set message [failure {::selvo::deck::run pool [list $good [rc 1700 2.0]]}]
    set folder [lindex [regexp -inline {deck and log in (\S+)\)} $message] 1]
    list [string match "rc 1700 ohm: ngspice said: *(deck and log in *)" $message] \
        [string match "*rc 1600*" $message] \
        [file exists [::selvo::deck::entry [::selvo::deck::key [dict get $good text]]]] \
        [string match [::selvo::deck::folder pool]/w* $folder] [file exists [file join $folder run.log]]
} -cleanup {
    unset env(SELVO_JOBS)
    file delete -force [::selvo::deck::folder pool]
} -result {1 0 1 1 1}

test deck-pool-exit-status {a simulator that exits non-zero fails the deck with the status} -setup {
    set savedpath $env(PATH)
    set folder [standin exits 3]
    set env(PATH) $folder:$env(PATH)
} -body {
    list [failure {::selvo::deck::run pool [list [rc 1800]]}] [calls $folder]
} -cleanup {
    set env(PATH) $savedpath
} -match glob -result {{rc 1800 ohm: ngspice exited with status 3 (deck and log in *)} 1}

test deck-cache-second-run {the second run takes the result from the cache without ngspice} -setup {
    set savedpath $env(PATH)
} -body {
    set first [::selvo::deck::run pool [list [rc 1900]]]
    set folder [standin refuses 1]
    set env(PATH) $folder:$env(PATH)
    set second [::selvo::deck::run pool [list [rc 1900]]]
    list [expr {$first eq $second}] [calls $folder] [matches 1900 $second]
} -cleanup {
    set env(PATH) $savedpath
} -result {1 0 1}

test deck-cache-entry {a cache entry holds the deck, the status and the results} -body {
    set deck [rc 1900]
    set key [::selvo::deck::key [dict get $deck text]]
    set data [::selvo::readjson [::selvo::deck::entry $key]]
    list [expr {[dict get $data deck] eq [dict get $deck text]}] [dict get $data status] \
        [expr {[dict get $data key] eq $key}] [expr {[dict get $data simulator] eq [::selvo::deck::simulator]}] \
        [dict keys [dict get $data results]]
} -result {1 0 1 1 delay}

# an entry whose checksum matches the fields given, as selvo would have written them
proc sealed {fields} {
    set pairs {}
    dict for {name value} $fields {
        lappend pairs $name [expr {$name in {key simulator deck} ? [::json::write string $value]
            : $name eq "results" ? [::json::write object {*}$value] : $value}]
    }
    set checksum [::selvo::deck::Checksum [::json::json2dict [::json::write object {*}$pairs]]]
    ::json::write object {*}$pairs checksum [::json::write string $checksum]
}

proc plausible {resistance} {
    set deck [rc $resistance]
    dict create key [::selvo::deck::key [dict get $deck text]] simulator [::selvo::deck::simulator] \
        status 0 cpu 0.5 results {delay 1.6e-09} deck [dict get $deck text]
}

proc corrupt {resistance json} {
    set deck [rc $resistance]
    ::selvo::deck::run pool [list $deck]
    set path [::selvo::deck::entry [::selvo::deck::key [dict get $deck text]]]
    ::selvo::writefile $path $json
    list [failure {::selvo::deck::run pool [list $deck]}] $path
}

test deck-cache-garbled {a cache entry of garbled JSON fails naming the entry} -body {
    lassign [corrupt 2100 {{"status": 0, "results": {"delay": }}}] message path
    expr {$message eq "corrupt cache entry $path; remove it to run it again"}
} -result 1

test deck-cache-missing-result {a cache entry without the expected result fails naming the entry} -body {
    lassign [corrupt 2200 [sealed [dict replace [plausible 2200] results {width 3}]]] message path
    expr {$message eq "corrupt cache entry $path: result delay missing"}
} -result 1

test deck-cache-not-number {a cache entry holding a result that is no number fails naming the entry} -body {
    lassign [corrupt 2250 [sealed [dict replace [plausible 2250] results {delay "\"inf\""}]]] message path
    expr {$message eq "corrupt cache entry $path: result delay is not a number"}
} -result 1

test deck-results-optional {an optional result may be absent, an expected one may not} -body {
    list [::selvo::deck::results "level = 1.8\n" level {delay}] \
        [::selvo::deck::results "level = 1.8\ndelay = 2e-10\n" level {delay}] \
        [catch {::selvo::deck::results "delay = 2e-10\n" level {delay}} message] $message
} -result {{level 1.8} {level 1.8 delay 2e-10} 1 {result level missing}}

test deck-cache-status {a cache entry with a non-zero status fails naming the entry} -body {
    lassign [corrupt 2300 {{"status": 1, "results": {"delay": 1.6e-09}}}] message path
    expr {$message eq "corrupt cache entry $path; remove it to run it again"}
} -result 1

test deck-cache-no-status {a cache entry without a status fails naming the entry} -body {
    lassign [corrupt 2400 {{"results": {"delay": 1.6e-09}}}] message path
    expr {$message eq "corrupt cache entry $path; remove it to run it again"}
} -result 1

test deck-cache-edited {an entry edited to another plausible value fails on its checksum, in results and in cpu} -body {
    set deck [rc 2600]
    ::selvo::deck::run pool [list $deck]
    set path [::selvo::deck::entry [::selvo::deck::key [dict get $deck text]]]
    set text [::selvo::readfile $path]
    set value [dict get [::selvo::readjson $path] results delay]
    set cpu [dict get [::selvo::readjson $path] cpu]
    set messages {}
    foreach {name from to} [list delay $value [expr {$value * 1.07}] cpu $cpu [expr {$cpu + 1.0}]] {
        set edited [regsub "(\"$name\"\\s*:\\s*)[string map {. \\.} $from]" $text "\\1$to"]
        if {$edited eq $text} {
            error "$name $from not found in the entry"
        }
        ::selvo::writefile $path $edited
        lappend messages [expr {[failure {::selvo::deck::run pool [list $deck]}]
            eq "corrupt cache entry $path: its checksum does not match its contents"}]
    }
    ::selvo::writefile $path $text
    lappend messages [matches 2600 [::selvo::deck::run pool [list $deck]]]
} -result {1 1 1}

test deck-cache-no-checksum {an entry without a checksum, or with a garbled one, fails} -body {
    list [lindex [corrupt 2700 [string map {checksum other} [sealed [plausible 2700]]]] 0] \
        [lindex [corrupt 2710 [regsub {("checksum"\s*:\s*)"[0-9a-f]+"} [sealed [plausible 2710]] {\1"zz"}]] 0] \
        [lindex [corrupt 2720 [sealed [plausible 2720]]] 0]
} -match glob -result {{corrupt cache entry *: its checksum does not match its contents} {corrupt cache entry *: its checksum does not match its contents} {no error}}

# keys in copies of the project

# The sources and the stand-in decks of tests/cases/deck, copied to a folder of their
# own. The copy's selvo runs in a tclsh of its own, as it would in another clone, and
# prints what tests/cases/deck/placed.tcl asks of it.
proc project {name} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder tests cases]
    foreach part {bin tcl benches cells tests/cases/deck} {
        file copy [file join $::root $part] [file join $folder $part]
    }
    return $folder
}

proc placed {project mode {build ""}} {
    set environment [expr {$build eq "" ? {-u SELVO_BUILD} : [list SELVO_BUILD=$build]}]
    exec env {*}$environment [info nameofexecutable] [file join $project tests cases deck placed.tcl] $project $mode 2>@1
}

# the key of each bench's deck by name
proc keys {project {build ""}} {
    set keys {}
    foreach line [split [string trim [placed $project keys $build]] \n] {
        dict set keys [lindex $line 0] [lindex $line 1]
    }
    return $keys
}

set one [project one]
set other [project [file join second place other-copy]]

test deck-key-copies {each bench's deck has one key in two copies of the project at other paths, though its text differs} -body {
    set first [split [string trim [placed $one keys]] \n]
    set second [split [string trim [placed $other keys]] \n]
    lmap a $first b $second {
        lassign $a name key text kit
        list $name [expr {$key eq [lindex $b 1]}] [expr {$text eq [lindex $b 2]}] $kit
    }
} -result {{clock_to_q 1 0 1} {capacitance 1 0 1} {constraint 1 0 1} {combinational 1 0 1} {ring 1 0 1} {placed 1 0 0}}

test deck-key-build-elsewhere {a build folder outside the project, given by SELVO_BUILD, gives the keys of one inside it} -body {
    expr {[keys $one] eq [keys $one [file join $scratch outside build]]}
} -result 1

test deck-key-placed-prefix {only the project and build folders themselves are replaced, not a folder whose name begins like theirs} -body {
    ::selvo::deck::Placed ".include $::selvo::root/a.sp\n.include $::selvo::root-other/b.sp\n.include [::selvo::build]/c.sp\n.include [::selvo::build]x/d.sp\n"
} -result ".include <project>/a.sp\n.include $::selvo::root-other/b.sp\n.include <build>/c.sp\n.include [::selvo::build]x/d.sp\n"

test deck-key-placed-holding {a build folder that holds the project leaves the project's own token to its files} -setup {
    set saved $env(SELVO_BUILD)
    set env(SELVO_BUILD) [file dirname $::selvo::root]
} -body {
    ::selvo::deck::Placed ".include $::selvo::root/a.sp\n.include [file dirname $::selvo::root]/other/b.sp\n"
} -cleanup {
    set env(SELVO_BUILD) $saved
} -result ".include <project>/a.sp\n.include <build>/other/b.sp\n"

test deck-key-copy-includes {in a copy, a touched include keeps its key and one with other contents changes it, in the build folder and in the project} -body {
    set load [file join $one build extracted load.spice]
    set driver [file join $one tests cases deck driver.spice]
    set before [dict get [keys $one] placed]
    set marks {}
    foreach path [list $load $driver] {
        set text [::selvo::readfile $path]
        file mtime $path [expr {[file mtime $path] + 100}]
        lappend marks [expr {[dict get [keys $one] placed] eq $before}]
        ::selvo::writefile $path [string map {1p 2p 1k 2k} $text]
        lappend marks [expr {[dict get [keys $one] placed] eq $before}]
        ::selvo::writefile $path $text
    }
    lappend marks [expr {[dict get [keys $one] placed] eq $before}]
} -result {1 0 1 0 1}

# the first copy's run, and the copy of it with cp -a that holds its entry
set moved [file join $scratch third moved]
proc moved {} {
    global one moved
    if {![file exists $moved]} {
        set ::first [placed $one run]
        file mkdir [file dirname $moved]
        exec cp -a $one $moved
    }
    return $::first
}

test deck-cache-copy {an entry copied with the build folder into another copy is used there, touched include and all, with no ngspice run} -body {
    set first [moved]
    set second [placed $moved run]
    set load [file join $moved build extracted load.spice]
    file mtime $load [expr {[file mtime $load] + 100}]
    set third [placed $moved run]
    list [lrange $first 0 1] [lrange $second 0 1] [lrange $third 0 1] \
        [expr {[lindex $first 2] eq [lindex $second 2] && [lindex $second 2] eq [lindex $third 2]}] \
        [llength [glob -directory [file join $moved build cache] */*.json]]
} -result {{1 0} {0 1} {0 1} 1 1}

test deck-cache-copy-garbled {a garbled entry in a copy stops the run, naming the entry in that copy} -body {
    moved
    set path [glob -directory [file join $moved build cache] */*.json]
    set text [::selvo::readfile $path]
    ::selvo::writefile $path [string range $text 0 end-20]
    set caught [catch {placed $moved run} message]
    ::selvo::writefile $path $text
    list $caught [expr {[string first "corrupt cache entry $path; remove it to run it again" $message] >= 0}] \
        [lrange [placed $moved run] 0 1]
} -result {1 1 {0 1}}

# interrupted runs

# a deck of about 5 s of ngspice
proc slow {resistance} {
    set text [string map [list @RESISTANCE@ $resistance] [::selvo::readfile [file join $::cases slow.sp]]]
    dict create label "slow rc $resistance ohm" text $text expected delay
}

# live processes of the given command whose folder lies under the given one
proc running {command folder} {
    set found {}
    foreach entry [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {
            set stat [::selvo::readfile [file join $entry stat]]
            set cwd [file readlink [file join $entry cwd]]
        }]} {
            continue
        }
        if {[regexp {^\d+ \((.*)\) (\S)} $stat -> name state] && $name eq $command && $state ne "Z"
                && [string match $folder/* $cwd]} {
            lappend found [file tail $entry]
        }
    }
    return $found
}

proc alive {process} {
    expr {![catch {::selvo::readfile /proc/$process/stat} stat] && [lindex $stat 2] ne "Z"}
}

# Runs two quick and two slow decks in a tclsh of its own, sends it the signal once both
# quick entries are written and two ngspice runs are under way, and reports what is left.
proc interrupt {signal quick} {
    set decks [concat [lmap r $quick {rc $r}] [list [slow 1000] [slow 1001]]]
    set script [write interrupt.tcl [join [list \
        [list lappend auto_path [file join $::root tcl]] \
        {package require selvo} \
        [list set ::env(SELVO_JOBS) 2] \
        [list ::selvo::deck::run interrupt $decks]] \n]]
    # a shell without job control starts its background jobs with SIGINT ignored
    set child [exec env --default-signal=INT [info nameofexecutable] $script >& [file join $::scratch interrupt.log] &]
    set folder [::selvo::build run interrupt $child]
    set entries [lmap deck [lrange $decks 0 1] {::selvo::deck::entry [::selvo::deck::key [dict get $deck text]]}]
    for {set poll 0} {$poll < 300} {incr poll} {
        if {[llength [running ngspice $folder]] == 2 && [file exists [lindex $entries 0]]
                && [file exists [lindex $entries 1]]} {
            break
        }
        after 100
    }
    set before [llength [running ngspice $folder]]
    exec kill -$signal $child
    for {set poll 0} {$poll < 100 && [alive $child]} {incr poll} {
        after 100
    }
    # a few polls, far fewer than the 5 s a slow deck runs, so that it cannot end by itself
    for {set poll 0} {$poll < 10 && [llength [running ngspice $folder]]} {incr poll} {
        after 50
    }
    set left [llength [running ngspice $folder]]
    set kept [lmap deck $decks {
        expr {[llength [::selvo::deck::cached [::selvo::deck::key [dict get $deck text]] delay]] > 0}
    }]
    set partial [glob -nocomplain -directory [::selvo::build cache] */*.tmp]
    set ran [dict get $::selvo::deck::tally ran]
    ::selvo::deck::run again [lrange $decks 0 1]
    list $before [alive $child] $left $kept [llength $partial] [expr {[dict get $::selvo::deck::tally ran] - $ran}]
}

test deck-interrupt-sigint {SIGINT to a running pool leaves no ngspice running, and its completed entries are reused} -body {
    interrupt INT {2800 2801}
} -result {2 0 0 {1 1 0 0} 0 0}

test deck-interrupt-sigkill {SIGKILL to a running pool leaves no ngspice running, and its completed entries are reused} -body {
    interrupt KILL {2900 2901}
} -result {2 0 0 {1 1 0 0} 0 0}

# simulator

test deck-simulator-version {the version is read from ngspice -v} -body {
    set ::selvo::deck::version {}
    ::selvo::deck::simulator
} -match regexp -result {^ngspice-[0-9]+}

test deck-simulator-missing {ngspice missing from PATH fails} -setup {
    set savedpath $env(PATH)
    set savedversion $::selvo::deck::version
    file mkdir [file join $scratch empty]
    set env(PATH) [file join $scratch empty]
    set ::selvo::deck::version {}
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    failure {::selvo::deck::run pool [list [rc 2500]]}
} -cleanup {
    set env(PATH) $savedpath
    set ::selvo::deck::version $savedversion
    unset -nocomplain ::auto_execs(ngspice)
} -result {ngspice is not on PATH}

test deck-simulator-garbled {an ngspice whose version cannot be read fails} -setup {
    set savedpath $env(PATH)
    set savedversion $::selvo::deck::version
    set env(PATH) [standin garbled 0 "simulator of some kind"]:$env(PATH)
    set ::selvo::deck::version {}
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    failure {::selvo::deck::simulator}
} -cleanup {
    set env(PATH) $savedpath
    set ::selvo::deck::version $savedversion
    unset -nocomplain ::auto_execs(ngspice)
} -result {cannot read the ngspice version from: simulator of some kind}

test deck-times {ngspice CPU time is the children's line of the shell's times, and garbled is unknown} -body {
    set path [file join $scratch times.txt]
    set results {}
    foreach text [list "0m0.01s 0m0.00s\n1m2.50s 0m0.25s\n" "0m0.01s 0m0.00s\n0m3.5s 0m0.5s\n" \
            "0m0.01s 0m0.00s\n" "0m0.01s 0m0.00s\n1m2.50s junk\n"] {
        ::selvo::writefile $path $text
        lappend results [::selvo::deck::Times $path]
    }
    file delete $path
    lappend results [::selvo::deck::Times $path]
} -result {62.75 4.0 {} {} {}}

file delete -force $scratch
unset -nocomplain env(SELVO_BUILD) env(SELVO_JOBS) env(SELVO_LAUNCH)
array set env $savedenv
cleanupTests

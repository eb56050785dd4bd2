package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-sample-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set savedenv [array get env SELVO_*]
set env(SELVO_BUILD) [file join $scratch build]
unset -nocomplain env(SELVO_KIT)

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

# dfxtp_1 CLK-to-Q index vectors of the kit's tt header
set indices {
    index_1 {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}
}
set corners {{0.01 0.0005} {0.01 0.162058} {1.5 0.0005} {1.5 0.162058}}

# spread

test sample-spread-corners {the four corners come first} -body {
    lrange [::selvo::sample::spread $indices 12 1] 0 3
} -result $corners

test sample-spread-centre {the fifth point is the centre of the grid} -body {
    lindex [::selvo::sample::spread $indices 5 1] 4
} -result {0.122474 0.00900162}

test sample-spread-count {the count is honoured, below, at and above the four corners} -body {
    lmap count {1 2 3 4 5 8 12 48 49} {llength [::selvo::sample::spread $indices $count 1]}
} -result {1 2 3 4 5 8 12 48 49}

test sample-spread-few {fewer points than corners are corners} -body {
    ::selvo::sample::spread $indices 2 1
} -result [lrange $corners 0 1]

test sample-spread-seed {the same seed gives the same points, and the points are distinct} -body {
    set a [::selvo::sample::spread $indices 12 1]
    set b [::selvo::sample::spread $indices 12 1]
    list [expr {$a eq $b}] [llength [lsort -unique $a]]
} -result {1 12}

test sample-spread-grid {every point lies on the grid} -body {
    set grid [::selvo::sample::candidates $indices]
    llength [lmap point [::selvo::sample::spread $indices 20 1] {if {$point in $grid} continue else {set point}}]
} -result 0

test sample-spread-one-slew {a grid of one slew gives its points along the load} -body {
    set single {index_1 0.01 index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}}
    set points [::selvo::sample::spread $single 7 1]
    list [lrange $points 0 1] [llength [lsort -unique $points]]
} -result {{{0.01 0.0005} {0.01 0.162058}} 7}

test sample-spread-beyond-grid {a count above the number of grid points fails} -body {
    set single {index_1 0.01 index_2 {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}}
    catch {::selvo::sample::spread $single 8 1}
} -result 1

# initial share

test sample-initial {two thirds rounded up, at least terms plus one, at most the budget} -body {
    lmap {budget terms} {12 7  8 7  13 7  9 7  7 7  30 7  3 1  4 1} {
        ::selvo::sample::initial $budget $terms
    }
} -result {8 8 9 8 7 20 2 3}

# adaptive pick

test sample-largest {the candidate with the largest spread over the lists is picked} -body {
    ::selvo::sample::largest {a b c} {{0.1 0.5 0.2} {0.3 0.1 0.4}}
} -result b

test sample-largest-orders {unequal spreads in both orders of the lists and of the candidates} -body {
    list [::selvo::sample::largest {a b c} {{0.3 0.1 0.4} {0.1 0.5 0.2}}] \
        [::selvo::sample::largest {c b a} {{0.2 0.5 0.1} {0.4 0.1 0.3}}] \
        [::selvo::sample::largest {a b c} {{0.6 0.5 0.2} {0.3 0.1 0.4}}] \
        [::selvo::sample::largest {a b c} {{0.3 0.1 0.4} {0.6 0.5 0.2}}] \
        [::selvo::sample::largest {a b c} {{0.1 0.5 0.2} {0.3 0.1 0.7}}]
} -result {b b a a c}

test sample-largest-no-lists {no spread lists fail} -body {
    catch {::selvo::sample::largest {a b c} {}}
} -result 1

test sample-largest-length {a spread list longer than the candidates fails} -body {
    catch {::selvo::sample::largest {a b} {{0.1 0.2 0.9}}}
} -result 1

test sample-largest-short {a spread list shorter than the candidates fails} -body {
    catch {::selvo::sample::largest {a b c} {{0.1 0.2}}}
} -result 1

# side states

test sample-states {every combination of the other pins' levels} -body {
    list [::selvo::sample::states {}] [::selvo::sample::states D] [::selvo::sample::states {D SCE SCD}]
} -result {{{}} {{D 0} {D 1}} {{D 0 SCE 0 SCD 0} {D 0 SCE 0 SCD 1} {D 0 SCE 1 SCD 0} {D 0 SCE 1 SCD 1} {D 1 SCE 0 SCD 0} {D 1 SCE 0 SCD 1} {D 1 SCE 1 SCD 0} {D 1 SCE 1 SCD 1}}}

# run

# A stand-in ngspice that leaves a mark if called. The temporary build has no extracted
# netlist, so a budget that passes its check fails next on the missing netlist.
set standin [file join $scratch standin]
file mkdir $standin
::selvo::writefile [file join $standin ngspice] "#!/bin/sh\ntouch [file join $scratch called]\nexit 1\n"
file attributes [file join $standin ngspice] -permissions 0755

proc isolated {script} {
    set savedpath $::env(PATH)
    set savedversion $::selvo::deck::version
    set ::env(PATH) $::standin:$::env(PATH)
    set ::selvo::deck::version {}
    unset -nocomplain ::auto_execs(ngspice)
    try {
        uplevel 1 [list failure $script]
    } finally {
        set ::env(PATH) $savedpath
        set ::selvo::deck::version $savedversion
        unset -nocomplain ::auto_execs(ngspice)
    }
}

test sample-run-basis {the chosen delay basis is root_load of 7 terms} -body {
    set basis [::selvo::fit::chosen delay]
    list $basis [llength [::selvo::fit::terms $basis]]
} -result {root_load 7}

test sample-run-budget-low {a budget below the terms plus one fails before any ngspice run} -body {
    list [isolated {::selvo::sample::run dfxtp_1 7}] [file exists [file join $scratch called]]
} -result {{sky130_fd_sc_hd__dfxtp_1: budget 7 is below the 7 terms of basis root_load plus one} 0}

test sample-run-budget-least {a budget of the terms plus one passes the check} -body {
    list [isolated {::selvo::sample::run dfxtp_1 8}] [file exists [file join $scratch called]]
} -match glob -result {{sky130_fd_sc_hd__dfxtp_1: no extracted netlist *; run selvo extract first} 0}

test sample-run-budget-high {a budget above the 49 delay grid points fails before any run, and 26 and 49 pass} -body {
    list [isolated {::selvo::sample::run dfxtp_1 50}] [isolated {::selvo::sample::run dfxtp_1 26}] \
        [isolated {::selvo::sample::run dfxtp_1 49}] [file exists [file join $scratch called]]
} -match glob -result {{sky130_fd_sc_hd__dfxtp_1: budget 50 is more than the 49 grid points} {sky130_fd_sc_hd__dfxtp_1: no extracted netlist *} {sky130_fd_sc_hd__dfxtp_1: no extracted netlist *} 0}

test sample-run-unknown-cell {an unknown cell fails} -body {
    isolated {::selvo::sample::run dfxtp_9 12}
} -match glob -result {unknown cell dfxtp_9; selvo knows dfxtp_1, *}

test sample-run-no-kit {a kit that is not installed fails} -setup {
    set env(SELVO_KIT) nokit
} -body {
    isolated {::selvo::sample::run dfxtp_1 12}
} -cleanup {
    unset env(SELVO_KIT)
} -match glob -result {kit nokit not found*}

test sample-probes {the searches of every point and table, their mean and the largest} -body {
    set points [list {probes_setup_rise 9 probes_setup_fall 12 probes_hold_rise 10 probes_hold_fall 7} \
        {probes_setup_rise 16 probes_setup_fall 8 probes_hold_rise 11 probes_hold_fall 9}]
    list [::selvo::sample::probes $points] [::selvo::sample::probes [lreverse $points]] [::selvo::sample::probes {}]
} -result {{8 10.25 16} {8 10.25 16} {0 0 0}}

test sample-cpu {CPU time adds up per family, and one unreadable record makes it unknown} -setup {
    set saved [list $::selvo::deck::cpu $::selvo::sample::familycpu]
    set ::selvo::sample::familycpu {}
} -body {
    set ::selvo::deck::cpu {1.5 2.25}
    ::selvo::sample::Tally constraint
    set ::selvo::deck::cpu {0.25}
    ::selvo::sample::Tally constraint
    ::selvo::sample::Tally delay
    set ::selvo::deck::cpu {1.0 {}}
    ::selvo::sample::Tally capacitance
    ::selvo::sample::Account "setup_rise and hold_fall" 3.5
    ::selvo::sample::Account "setup_rise and hold_fall" 0.5
    list [::selvo::sample::Seconds constraint] [::selvo::sample::Seconds delay] [::selvo::sample::Seconds capacitance] \
        [::selvo::sample::Seconds "setup_rise and hold_fall"]
} -cleanup {
    lassign $saved ::selvo::deck::cpu ::selvo::sample::familycpu
} -result {{4.0 s} {0.2 s} unknown {4.0 s}}

# cross approximation helpers

test sample-cross-jobs {a row of 12 values is searched in chains of 8 and 4, and guessed values of a line in one job} -body {
    set values {0.01 0.0265915 0.0433625 0.0707107 0.115307 0.18803 0.306619 0.5 0.658037 0.866025 1.13975 1.5}
    list [::selvo::sample::Jobs row {0.5} $values chain] \
        [::selvo::sample::Jobs column {0.01 1.5} {0.0265915 0.18803 0.658037 1.13975} guess]
} -result {{{row 0.5 {{0.5 0.01} {0.5 0.0265915} {0.5 0.0433625} {0.5 0.0707107} {0.5 0.115307} {0.5 0.18803} {0.5 0.306619} {0.5 0.5}} chain} {row 0.5 {{0.5 0.658037} {0.5 0.866025} {0.5 1.13975} {0.5 1.5}} chain}} {{column 0.01 {{0.0265915 0.01} {0.18803 0.01} {0.658037 0.01} {1.13975 0.01}} guess} {column 1.5 {{0.0265915 1.5} {0.18803 1.5} {0.658037 1.5} {1.13975 1.5}} guess}}}

test sample-kinds {searches are counted as secant or bisected by rule and cell, and each reference pair as two runs} -body {
    set points [list \
        {related 0.01 constrained 0.01 reference_rise 0.1 reference_fall 0.1 probes_setup_rise 4 probes_setup_fall 5 probes_hold_rise 7 probes_hold_fall 9} \
        {related 0.5 constrained 0.01 reference_rise 0.1 probes_setup_rise 3 probes_setup_fall 6 probes_hold_rise 8 probes_hold_fall 2}]
    list [::selvo::sample::Kinds $points [::selvo::constraint::criterion pushout 0.1] 0] \
        [::selvo::sample::Kinds $points [::selvo::constraint::criterion pushout 0.1] 1] \
        [lindex [::selvo::sample::Kinds $points [::selvo::constraint::criterion passfail 0.1] 0] 3] \
        [::selvo::sample::References $points]
} -result {{secant {4 5 7 9 3 6 8 2} bisected {}} {secant {4 5 3 6} bisected {7 9 8 2}} {4 5 7 9 3 6 8 2} 6}

# a made-up table along one line, quadratic in log slew, in ps
proc alongline {slew} {
    set u [expr {log($slew)}]
    expr {40.0 + 6.0 * $u + 0.2 * $u * $u}
}

test sample-cross-guess {three values give the quadratic in log slew, two give the line, and the half width follows the bend} -body {
    set known [lmap slew {0.0707107 0.5 1.5} {list $slew [alongline $slew]}]
    lassign [::selvo::sample::Guess $known 0.866025] quadratic half
    set line [expr {[alongline 0.5] + ([alongline 1.5] - [alongline 0.5]) * log(0.866025 / 0.5) / log(1.5 / 0.5)}]
    lassign [::selvo::sample::Guess [lrange $known 1 2] 0.866025] fallback narrow
    set bent [lmap {slew value} {0.0707107 40.0 0.5 60.0 1.5 45.0} {list $slew $value}]
    lassign [::selvo::sample::Guess $bent 0.866025] peak wide
    set straight [expr {60.0 - 15.0 * log(0.866025 / 0.5) / log(1.5 / 0.5)}]
    list [expr {abs($quadratic - [alongline 0.866025]) < 1e-9}] [expr {abs($quadratic - $line) / 2 < 1.0}] $half \
        [expr {abs($fallback - $line) < 1e-9}] $narrow \
        [expr {abs($wide - abs($peak - $straight) / 2) < 1e-9}] [expr {$wide > 1.0}]
} -result {1 1 1.0 1 1.0 1 1}

# whole numbers and the command line

test sample-whole {a count is decimal digits alone, leading zeros read as decimal} -body {
    lmap text {12 012 0 00 0x10 {} -1 +12 1.0 { 12} 1e1 0o17 99999999999999999999} {
        if {[catch {::selvo::whole budget $text} value]} {set value error} else {set value}
    }
} -result {12 12 0 0 error error error error error error error error 99999999999999999999}

test sample-whole-message {a count that is not decimal names the value} -body {
    failure {::selvo::whole budget 0x10}
} -result {budget must be a decimal whole number, not 0x10}

# bin/selvo with its status and everything it printed
proc command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin selvo] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run: $output"}]
        set output [regsub {\nchild process exited abnormally$} $output ""]
    }
    list $status $output
}

test sample-command-hexadecimal {-budget 0x10 fails before any run, and -budget 012 is not octal} -body {
    set savedpath $env(PATH)
    set env(PATH) $standin:$env(PATH)
    try {
        list [command sample dfxtp_1 -budget 0x10] [command sample dfxtp_1 -budget 012] \
            [file exists [file join $scratch called]]
    } finally {
        set env(PATH) $savedpath
    }
} -match glob -result {{1 {selvo: budget must be a decimal whole number, not 0x10}} {1 {selvo: sky130_fd_sc_hd__dfxtp_1: no extracted netlist *}} 0}

test sample-command-no-cell {a command with options and no cell prints the usage and exits 2} -body {
    lmap words {{sample -budget 12} {fit -criterion passfail} {predict -o lib} {merge} {check} {hash} {extract} {study -family constraint} {}} {
        lassign [command {*}$words] status output
        list $status [string match "usage: selvo check CELL...*" $output]
    }
} -result {{2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1}}

test sample-command-option-number {an option value is not read as a number before its check} -body {
    list [command sample dfxtp_1 -pushout 0x0] [command sample dfxtp_1 -budget]
} -result {{1 {selvo: pushout fraction must be a number between 0 and 1, not 0x0}} {1 {selvo: unknown or incomplete option -budget}}}

file delete -force $scratch
unset -nocomplain env(SELVO_BUILD) env(SELVO_KIT)
array set env $savedenv
cleanupTests

namespace eval ::selvo::sta {
    # OpenSTA prints two decimals of a ns unless told otherwise. That is 10 ps, which
    # would spend a 1% comparison on rounding alone, so figures are printed with six
    # and a report with fewer than four is refused.
    variable digits 6
    variable least 4
}

proc ::selvo::sta::expand {name values} {
    ::selvo::fill [::selvo::template sta $name.tcl "OpenSTA script"] $values "OpenSTA script $name"
}

proc ::selvo::sta::program {} {
    unset -nocomplain ::auto_execs(sta)
    if {[auto_execok sta] eq ""} {
        ::selvo::fail "sta (OpenSTA) is not on PATH"
    }
}

# one module, in and out, stage k driving net k into stage k+1
proc ::selvo::sta::netlist {stages} {
    set count [llength $stages]
    set lines [list "module chain (in, out);" "  input in;" "  output out;"]
    if {$count > 1} {
        set wires {}
        for {set k 1} {$k < $count} {incr k} {
            lappend wires net$k
        }
        lappend lines "  wire [join $wires {, }];"
    }
    set k 0
    foreach stage $stages {
        incr k
        set from [expr {$k == 1 ? "in" : "net[expr {$k - 1}]"}]
        set to [expr {$k == $count ? "out" : "net$k"}]
        lappend lines "  [dict get $stage cell] stage$k (.[dict get $stage input]($from), .[dict get $stage output]($to));"
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

proc ::selvo::sta::Stages {stages} {
    if {![llength $stages]} {
        ::selvo::fail "sta chain: no stages"
    }
    set k 0
    foreach stage $stages {
        incr k
        if {[catch {dict size $stage}]} {
            ::selvo::fail "sta chain: stage $k is not a dictionary: $stage"
        }
        foreach key {cell input output} {
            if {![dict exists $stage $key]} {
                ::selvo::fail "sta chain: stage $k has no $key"
            }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $stage $key]]} {
                ::selvo::fail "sta chain: stage $k $key '[dict get $stage $key]' is not a plain Verilog name"
            }
        }
    }
}

# slews must be positive, loads zero or more
proc ::selvo::sta::Pair {what pair} {
    if {[catch {dict size $pair}] || ![dict exists $pair rise] || ![dict exists $pair fall]} {
        ::selvo::fail "sta chain: ${what}s need a rise and a fall value, not '$pair'"
    }
    foreach edge {rise fall} {
        set value [dict get $pair $edge]
        if {![::selvo::deck::finite $value]} {
            ::selvo::fail "sta chain: the $edge $what '$value' is not a number"
        }
        if {$what eq "slew" && $value <= 0} {
            ::selvo::fail "sta chain: the $edge slew $value is not positive"
        }
        if {$value < 0} {
            ::selvo::fail "sta chain: the $edge $what $value is negative"
        }
    }
    list [dict get $pair rise] [dict get $pair fall]
}

proc ::selvo::sta::chain {library stages slews loads edge folder} {
    variable digits
    Stages $stages
    lassign [Pair slew $slews] slewrise slewfall
    lassign [Pair load $loads] loadrise loadfall
    if {$edge ni {rise fall}} {
        ::selvo::fail "sta chain: edge must be rise or fall, not $edge"
    }
    program
    if {![file isfile $library] || ![file readable $library]} {
        ::selvo::fail "sta chain: cannot read library $library"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set netlist [file join $folder chain.v]
    set script [file join $folder chain.tcl]
    set log [file join $folder chain.log]
    ::selvo::writefile $netlist [netlist $stages]
    ::selvo::writefile $script [expand chain [dict create \
        LIBRARY [list [file normalize $library]] NETLIST [list $netlist] \
        SLEW_RISE $slewrise SLEW_FALL $slewfall LOAD_RISE $loadrise LOAD_FALL $loadfall \
        EDGE $edge DIGITS $digits]]
    file delete $log
    if {[catch {exec sta -no_init -no_splash -exit $script < /dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {::selvo::fail "sta exited with status [lindex $code 2]; see $log"}
            CHILDKILLED {::selvo::fail "sta was killed by [lindex $code 2]; see $log"}
            default {::selvo::fail "sta did not run: $message"}
        }
    }
    set text [::selvo::readfile $log]
    quiet $text $log
    set path [report $text]
    Match $path $stages $edge $log
    dict create delay [dict get $path delay] stages [dict get $path stages] log $log
}

proc ::selvo::sta::quiet {text log} {
    foreach line [split $text \n] {
        if {[regexp -nocase {\m(warning|error)\M} $line]} {
            ::selvo::fail "sta reported in $log: [string trim $line]"
        }
    }
}

# the report must be the chain that was asked for, stage by stage
proc ::selvo::sta::Match {path stages edge log} {
    if {[dict get $path start] ne "in" || [dict get $path end] ne "out"} {
        ::selvo::fail "sta report in $log runs from [dict get $path start] to [dict get $path end], not from in to out"
    }
    if {[dict get $path edge] ne $edge} {
        ::selvo::fail "sta report in $log starts on a [dict get $path edge] at in, not a $edge"
    }
    set reported [dict get $path stages]
    if {[llength $reported] != [llength $stages]} {
        ::selvo::fail "sta report in $log has [llength $reported] stages, not [llength $stages]"
    }
    set k 0
    foreach stage $stages line $reported {
        incr k
        set expected [list stage$k [dict get $stage cell] [dict get $stage output]]
        set found [list [dict get $line instance] [dict get $line cell] [dict get $line pin]]
        if {$found ne $expected} {
            ::selvo::fail "sta report in $log: stage $k is [join $found {, }], not [join $expected {, }]"
        }
    }
}

proc ::selvo::sta::Figure {figure line} {
    variable least
    if {![regexp {^-?[0-9]+(?:\.([0-9]*))?$} $figure -> decimals]} {
        ::selvo::fail "sta report: '$figure' is not a number in line: [string trim $line]"
    }
    if {[string length $decimals] < $least} {
        ::selvo::fail "sta report: $figure has [string length $decimals] decimals, fewer than $least, in line: [string trim $line]"
    }
    return $figure
}

# The path of report_checks with the slew and cap fields runs from the input external
# delay through the input port and one output pin a stage to the output port, and
# closes on the data arrival time. Every line of it must parse, and each time must be
# the one before plus its delay, to within the rounding of the printed figures.
proc ::selvo::sta::report {text} {
    set lines [split $text \n]
    set arrivals [lsearch -all -regexp $lines {data arrival time}]
    if {[llength $arrivals] != 1} {
        ::selvo::fail "sta report: the data arrival time appears [llength $arrivals] times, not once"
    }
    set headers [lsearch -all -regexp $lines {^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$}]
    if {[llength $headers] != 1} {
        ::selvo::fail "sta report: [llength $headers] path headers with Cap, Slew, Delay, Time and Description, not one"
    }
    set k [expr {[lindex $headers 0] + 1}]
    if {![regexp {^\s*-+\s*$} [lindex $lines $k]]} {
        ::selvo::fail "sta report: no rule under the path header"
    }
    set path {}
    set arrival {}
    set closed 0
    while {[incr k] < [llength $lines]} {
        set line [lindex $lines $k]
        if {[regexp {^\s*-+\s*$} $line]} {
            set closed 1
            break
        }
        if {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> figure]} {
            set arrival [Figure $figure $line]
            continue
        }
        if {$arrival ne ""} {
            ::selvo::fail "sta report: a path line after the data arrival time: [string trim $line]"
        }
        lappend path [Line $line]
    }
    if {!$closed} {
        ::selvo::fail "sta report: the path has no closing rule"
    }
    if {$arrival eq ""} {
        ::selvo::fail "sta report: the data arrival time lies outside the path"
    }
    set kinds [lmap item $path {dict get $item kind}]
    if {![regexp {^(external )?port (pin )+port$} "[join $kinds { }]"]} {
        ::selvo::fail "sta report: the path is not an input port, pins and an output port: [join $kinds {, }]"
    }
    if {[lindex $kinds 0] eq "external"} {
        set path [lrange $path 1 end]
    }
    set first [lindex $path 0]
    set last [lindex $path end]
    regexp {\.([0-9]*)$} $arrival -> decimals
    set rounding [expr {2 * 10.0 ** -[string length $decimals]}]
    if {abs([dict get $first time]) > $rounding} {
        ::selvo::fail "sta report: the path starts at [dict get $first time] ns, not 0"
    }
    set time [dict get $first time]
    foreach item [lrange $path 1 end] {
        if {abs($time + [dict get $item delay] - [dict get $item time]) > $rounding} {
            ::selvo::fail "sta report: [dict get $item name] arrives at [dict get $item time] ns, not $time ns plus its delay [dict get $item delay] ns"
        }
        set time [dict get $item time]
    }
    if {abs($arrival - $time) > $rounding} {
        ::selvo::fail "sta report: the data arrival time $arrival ns differs from the arrival $time ns at [dict get $last name]"
    }
    set stages {}
    foreach item [lrange $path 1 end-1] {
        lappend stages [dict filter $item key instance cell pin edge delay slew load]
    }
    dict create delay $arrival edge [dict get $first edge] start [dict get $first name] \
        end [dict get $last name] stages $stages
}

proc ::selvo::sta::Line {line} {
    if {![regexp {^\s*(.*?)\s+([v^])\s+(\S.*?)\s*$} $line -> figures sign description]} {
        ::selvo::fail "sta report: cannot parse line: [string trim $line]"
    }
    set figures [lmap figure [regexp -all -inline {\S+} $figures] {Figure $figure $line}]
    set item [dict create edge [expr {$sign eq "^" ? "rise" : "fall"}]]
    if {$description eq "input external delay" && [llength $figures] == 2} {
        dict set item kind external
        lassign $figures delay time
    } elseif {[regexp {^([^\s/()]+)/([^\s/()]+) \(([^\s()]+)\)$} $description -> instance pin cell] && [llength $figures] == 4} {
        dict set item kind pin
        dict set item name $instance/$pin
        dict set item instance $instance
        dict set item pin $pin
        dict set item cell $cell
        lassign $figures load slew delay time
    } elseif {[regexp {^([^\s/()]+) \(([^\s/()]+)\)$} $description -> name same] && $name eq $same
              && [llength $figures] in {3 4}} {
        dict set item kind port
        dict set item name $name
        lassign [lrange $figures end-2 end] slew delay time
    } else {
        ::selvo::fail "sta report: cannot parse line: [string trim $line]"
    }
    foreach name {load slew delay time} {
        if {[info exists $name]} {
            dict set item $name [set $name]
        }
    }
    return $item
}

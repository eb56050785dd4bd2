package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set hand [file join $root tests cases ring hand.lib]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-sta-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

# within 0.05 ps, a small part of the 10 ps that two decimals would leave
proc near {a b} {
    expr {abs($a - $b) <= 5e-5}
}

# OpenSTA's lookup: the grid cell of the two index points around each coordinate,
# linear in each axis, with v00 at (x0, y0), v01 at (x0, y1) and v10 at (x1, y0)
proc between {x x0 x1 y y0 y1 v00 v01 v10 v11} {
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set w [expr {($y - $y0) / ($y1 - $y0)}]
    expr {(1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 + $u * $w * $v11}
}

set inverter {cell sky130_fd_sc_hd__inv_2 input A output Y}
set buffer {cell sky130_fd_sc_hd__buf_2 input A output X}
# input slews and end loads off the grid of hand.lib, in the last interval of each axis
set slews {rise 0.5 fall 0.45}
set loads {rise 0.05 fall 0.06}
set runs 0

proc chain {stages edge {library {}}} {
    if {$library eq ""} {
        set library $::hand
    }
    ::selvo::sta::chain $library $stages $::slews $::loads $edge [file join $::scratch run[incr ::runs]]
}

proc sum {stages} {
    set total 0.0
    foreach stage $stages {
        set total [expr {$total + [dict get $stage delay]}]
    }
    return $total
}

# hand calculation

test sta-one-stage-rise {a rising input gives the inverter's cell_fall and fall_transition at the fall load} -body {
    set result [chain [list $inverter] rise]
    set stage [lindex [dict get $result stages] 0]
    # slew 0.5 ns between 0.1 and 1.0, load 0.06 pF between 0.01 and 0.1
    set delay [between 0.5 0.1 1.0 0.06 0.01 0.1 0.037 0.250 0.075 0.300]
    set slew [between 0.5 0.1 1.0 0.06 0.01 0.1 0.046 0.401 0.054 0.409]
    list [near [dict get $result delay] $delay] [near [dict get $stage delay] $delay] \
        [near [dict get $stage slew] $slew] [dict get $stage instance] [dict get $stage edge] [dict get $stage load]
} -result {1 1 1 stage1 fall 0.060000}

test sta-one-stage-fall {a falling input gives the inverter's cell_rise and rise_transition at the rise load} -body {
    set result [chain [list $inverter] fall]
    set stage [lindex [dict get $result stages] 0]
    set delay [between 0.45 0.1 1.0 0.05 0.01 0.1 0.048 0.330 0.090 0.390]
    set slew [between 0.45 0.1 1.0 0.05 0.01 0.1 0.061 0.541 0.070 0.550]
    list [near [dict get $result delay] $delay] [near [dict get $stage slew] $slew] \
        [dict get $stage edge] [dict get $stage load]
} -result {1 1 rise 0.050000}

test sta-two-stage-rise {the inner net of a rising input falls and is loaded with the buffer's fall_capacitance} -body {
    set result [chain [list $inverter $buffer] rise]
    lassign [dict get $result stages] first second
    # the inverter falls into 0.0012 pF, between 0.001 and 0.01
    set delay1 [between 0.5 0.1 1.0 0.0012 0.001 0.01 0.014 0.037 0.045 0.075]
    set slew1 [between 0.5 0.1 1.0 0.0012 0.001 0.01 0.010 0.046 0.018 0.054]
    # the buffer falls from that slew, between 0.01 and 0.1, into the 0.06 pF fall load
    set delay2 [between $slew1 0.01 0.1 0.06 0.01 0.1 0.056 0.200 0.068 0.213]
    set slew2 [between $slew1 0.01 0.1 0.06 0.01 0.1 0.035 0.290 0.036 0.291]
    list [near [dict get $result delay] [expr {$delay1 + $delay2}]] \
        [near [dict get $first delay] $delay1] [near [dict get $first slew] $slew1] \
        [near [dict get $second delay] $delay2] [near [dict get $second slew] $slew2] \
        [dict get $first load] [dict get $second instance] [dict get $second edge] \
        [expr {abs([sum [dict get $result stages]] - [dict get $result delay]) < 3e-6}]
} -result {1 1 1 1 1 0.001200 stage2 fall 1}

test sta-two-stage-fall {the inner net of a falling input rises and is loaded with the buffer's rise_capacitance} -body {
    set result [chain [list $inverter $buffer] fall]
    lassign [dict get $result stages] first second
    set delay1 [between 0.45 0.1 1.0 0.002 0.001 0.01 0.016 0.048 0.050 0.090]
    set slew1 [between 0.45 0.1 1.0 0.002 0.001 0.01 0.013 0.061 0.022 0.070]
    set delay2 [between $slew1 0.01 0.1 0.05 0.01 0.1 0.050 0.220 0.061 0.232]
    list [near [dict get $result delay] [expr {$delay1 + $delay2}]] \
        [near [dict get $first delay] $delay1] [near [dict get $second delay] $delay2] \
        [dict get $first load] [dict get $second edge]
} -result {1 1 1 0.002000 rise}

test sta-files {the netlist, script and log are written in the folder} -body {
    set folder [file join $scratch files]
    set result [::selvo::sta::chain $hand [list $inverter $buffer $inverter] $slews $loads rise $folder]
    set netlist [::selvo::readfile [file join $folder chain.v]]
    set script [::selvo::readfile [file join $folder chain.tcl]]
    list [dict get $result log] [regexp -all {stage[0-9]+ \(} $netlist] \
        [regexp {\.A\(net2\), \.Y\(out\)} $netlist] [regexp -- {-digits 6\M} $script] \
        [lmap stage [dict get $result stages] {dict get $stage instance}]
} -result [list [file join $scratch files chain.log] 3 1 1 {stage1 stage2 stage3}]

# failures of the run

test sta-not-on-path {} -setup {
    set saved $env(PATH)
    set env(PATH) [file join $scratch empty]
} -body {
    failure {chain [list $inverter] rise}
} -cleanup {
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(sta)
} -result {sta (OpenSTA) is not on PATH}

test sta-missing-library {} -body {
    failure {chain [list $inverter] rise [file join $scratch nolib.lib]}
} -result "sta chain: cannot read library [file join $scratch nolib.lib]"

test sta-exit-status {a library sta cannot parse stops sta with status 1} -body {
    failure {chain [list $inverter] rise [file join $root tests cases liberty unbalanced.lib]}
} -match glob -result {sta exited with status 1; see */chain.log}

test sta-warning {a library that reads with a warning fails though sta exits 0} -body {
    set short [file join $scratch short.lib]
    ::selvo::writefile $short [string map {{"0.010, 0.040, 0.320"} {"0.010, 0.040"}} [::selvo::readfile $hand]]
    failure {chain [list $inverter] rise $short}
} -match glob -result {sta reported in */chain.log: Warning * cell_rise row has 2 columns but axis has 3.}

test sta-missing-cell {a cell the library lacks becomes a black box with a warning} -body {
    failure {chain [list {cell sky130_fd_sc_hd__nand2_1 input A output Y}] rise}
} -match glob -result {sta reported in */chain.log: Warning * module sky130_fd_sc_hd__nand2_1 not found*}

test sta-quiet-error {an error line in the log fails} -body {
    list [failure {::selvo::sta::quiet "report\nError: something\n" chain.log}] \
        [failure {::selvo::sta::quiet "report\nPath Group: unconstrained\n" chain.log}]
} -result {{sta reported in chain.log: Error: something} {no error}}

# arguments

test sta-arguments {stages, slews, loads and the edge are checked before sta runs} -body {
    set folder [file join $scratch arguments]
    list [failure {::selvo::sta::chain $hand {} $slews $loads rise $folder}] \
        [failure {::selvo::sta::chain $hand {{cell sky130_fd_sc_hd__inv_2 input A}} $slews $loads rise $folder}] \
        [failure {::selvo::sta::chain $hand {{cell sky130_fd_sc_hd__inv_2 input A output Y[0]}} $slews $loads rise $folder}] \
        [failure {::selvo::sta::chain $hand [list $inverter] {rise 0.5} $loads rise $folder}] \
        [failure {::selvo::sta::chain $hand [list $inverter] {rise 0.5 fall 0} $loads rise $folder}] \
        [failure {::selvo::sta::chain $hand [list $inverter] $slews {rise -0.001 fall 0.05} rise $folder}] \
        [failure {::selvo::sta::chain $hand [list $inverter] $slews {rise 0.05 fall x} rise $folder}] \
        [failure {::selvo::sta::chain $hand [list $inverter] $slews $loads both $folder}] \
        [file exists $folder]
} -result {{sta chain: no stages} {sta chain: stage 1 has no output} {sta chain: stage 1 output 'Y[0]' is not a plain Verilog name} {sta chain: slews need a rise and a fall value, not 'rise 0.5'} {sta chain: the fall slew 0 is not positive} {sta chain: the rise load -0.001 is negative} {sta chain: the fall load 'x' is not a number} {sta chain: edge must be rise or fall, not both} 0}

test sta-zero-load {a load of zero is accepted} -body {
    set saved $loads
    set loads {rise 0 fall 0}
    dict get [lindex [dict get [chain [list $inverter] rise] stages] 0] load
} -cleanup {
    set loads $saved
} -result 0.000000

# the report parser, on the path OpenSTA 3.1.0 prints for the two-stage chain on
# hand.lib with a rising input, and on garbled copies of it

set printed {Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.003000    0.500000    0.000000    0.000000 ^ in (in)
   0.001200    0.014356    0.028358    0.028358 v stage1/Y (sky130_fd_sc_hd__inv_2)
   0.060000    0.176715    0.136608    0.164966 v stage2/X (sky130_fd_sc_hd__buf_2)
               0.176715    0.000000    0.164966 v out (out)
                                       0.164966   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

}

proc decimals {text count} {
    regsub -all {[0-9]+\.[0-9]+} $text "\[format %.${count}f &\]" text
    subst -novariables -nobackslashes $text
}

test report-reads {delay, edge, ports and each stage's delay, slew and load} -body {
    set path [::selvo::sta::report $printed]
    list [dict get $path delay] [dict get $path edge] [dict get $path start] [dict get $path end] \
        [lmap stage [dict get $path stages] {dict get $stage instance}] \
        [lmap stage [dict get $path stages] {dict get $stage delay}] \
        [lmap stage [dict get $path stages] {dict get $stage slew}] \
        [lmap stage [dict get $path stages] {dict get $stage load}]
} -result {0.164966 rise in out {stage1 stage2} {0.028358 0.136608} {0.014356 0.176715} {0.001200 0.060000}}

test report-four-decimals {four decimals, the least, are read} -body {
    dict get [::selvo::sta::report [decimals $printed 4]] delay
} -result 0.1650

test report-three-decimals {three decimals are refused} -body {
    failure {::selvo::sta::report [decimals $printed 3]}
} -result {sta report: 0.000 has 3 decimals, fewer than 4, in line: 0.000    0.000 ^ input external delay}

test report-two-decimals {the default two decimals are refused, not read rounded} -body {
    failure {::selvo::sta::report [decimals $printed 2]}
} -result {sta report: 0.00 has 2 decimals, fewer than 4, in line: 0.00    0.00 ^ input external delay}

test report-two-decimals-arrival {an arrival of two decimals alone is refused} -body {
    failure {::selvo::sta::report [string map {{0.164966   data} {0.16   data}} $printed]}
} -result {sta report: 0.16 has 2 decimals, fewer than 4, in line: 0.16   data arrival time}

test report-arrival-missing {} -body {
    failure {::selvo::sta::report [regsub -line {^.*data arrival time.*$} $printed {}]}
} -result {sta report: the data arrival time appears 0 times, not once}

test report-arrival-twice {} -body {
    failure {::selvo::sta::report $printed$printed}
} -result {sta report: the data arrival time appears 2 times, not once}

test report-no-paths {} -body {
    failure {::selvo::sta::report "No paths found.\n"}
} -result {sta report: the data arrival time appears 0 times, not once}

test report-non-numeric {} -body {
    list [failure {::selvo::sta::report [string map {{0.028358    0.028358 v} {0.02x358    0.028358 v}} $printed]}] \
        [failure {::selvo::sta::report [string map {{0.164966   data} {nan   data}} $printed]}]
} -result {{sta report: '0.02x358' is not a number in line: 0.001200    0.014356    0.02x358    0.028358 v stage1/Y (sky130_fd_sc_hd__inv_2)} {sta report: 'nan' is not a number in line: nan   data arrival time}}

test report-stage-unparsed {a stage line short of a figure or an edge fails} -body {
    list [failure {::selvo::sta::report [string map {{0.001200    0.014356} {0.014356}} $printed]}] \
        [failure {::selvo::sta::report [string map {{0.028358 v stage1} {0.028358 stage1}} $printed]}]
} -result {{sta report: cannot parse line: 0.014356    0.028358    0.028358 v stage1/Y (sky130_fd_sc_hd__inv_2)} {sta report: cannot parse line: 0.001200    0.014356    0.028358    0.028358 stage1/Y (sky130_fd_sc_hd__inv_2)}}

test report-times {a time that is not the one before plus its delay fails, just past the rounding} -body {
    # the rounding of six decimals allows 0.000002 ns, and a 0.000001 ns slip is the last figure short of it
    list [dict get [::selvo::sta::report [string map {{0.136608    0.164966} {0.136609    0.164966}} $printed]] delay] \
        [failure {::selvo::sta::report [string map {{0.136608    0.164966} {0.136611    0.164966}} $printed]}] \
        [failure {::selvo::sta::report [string map {{0.136608    0.164966} {0.136605    0.164966}} $printed]}]
} -result {0.164966 {sta report: stage2/X arrives at 0.164966 ns, not 0.028358 ns plus its delay 0.136611 ns} {sta report: stage2/X arrives at 0.164966 ns, not 0.028358 ns plus its delay 0.136605 ns}}

test report-arrival-differs {} -body {
    failure {::selvo::sta::report [string map {{0.164966   data} {0.164990   data}} $printed]}
} -result {sta report: the data arrival time 0.164990 ns differs from the arrival 0.164966 ns at out}

test report-unclosed {} -body {
    failure {::selvo::sta::report [string range $printed 0 [string first "data arrival time" $printed]+16]}
} -result {sta report: the path has no closing rule}

test report-no-header {} -body {
    failure {::selvo::sta::report [string map {Description Remark} $printed]}
} -result {sta report: 0 path headers with Cap, Slew, Delay, Time and Description, not one}

test report-order {a path without its output port fails} -body {
    failure {::selvo::sta::report [regsub -line {^.* v out \(out\)$\n} $printed {}]}
} -result {sta report: the path is not an input port, pins and an output port: external, port, pin, pin}

test report-match {a report of another chain or edge than the one asked for fails} -body {
    set path [::selvo::sta::report $printed]
    list [failure {::selvo::sta::Match $path [list $inverter] rise chain.log}] \
        [failure {::selvo::sta::Match $path [list $inverter $inverter] rise chain.log}] \
        [failure {::selvo::sta::Match $path [list $inverter $buffer] fall chain.log}] \
        [failure {::selvo::sta::Match $path [list $inverter $buffer] rise chain.log}]
} -result {{sta report in chain.log has 2 stages, not 1} {sta report in chain.log: stage 2 is stage2, sky130_fd_sc_hd__buf_2, X, not stage2, sky130_fd_sc_hd__inv_2, Y} {sta report in chain.log starts on a rise at in, not a fall} {no error}}

# the library itself

test hand-opensta {OpenSTA reads hand.lib with no warning} -body {
    set script [file join $scratch read.tcl]
    ::selvo::writefile $script "read_liberty [list $hand]\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"
    exec sta -no_init -no_splash -exit $script < /dev/null 2>@1
} -result {cells 2}

test hand-yosys {Yosys reads hand.lib with no error or warning} -body {
    exec yosys -q -p "read_liberty -lib $hand" 2>@1
} -result {}

# the load limit of a committed model

set model [file join $root models sky130_fd_sc_hd__dfxtp_1.lib]

# the rise_transition and fall_transition tables of every arc to an output pin
proc transitions {path cell pin} {
    set tables {}
    foreach timing [dict get [::selvo::liberty::tables $path $cell] $pin] {
        foreach name {rise_transition fall_transition} {
            dict set tables "$cell pin $pin $name from [dict get $timing related_pin]" [dict get $timing tables $name]
        }
    }
    return $tables
}

proc figure {text line} {
    if {![regexp {^-?[0-9]+\.[0-9]{6}$} $text]} {
        error "slew report: '$text' is not a figure of six decimals in line: $line"
    }
    return $text
}

# Every line between the markers must parse, and the verbose report must name one pin.
# With -violators a clean design prints nothing at all, so the verbose report shows
# that the slew of Q was checked.
proc slewreport {text} {
    set lines [split $text \n]
    set marks [lmap mark {violators verbose end} {lsearch -all -exact $lines "selvo $mark"}]
    if {[lmap found $marks {llength $found}] ne {1 1 1} || [lsort -integer [concat {*}$marks]] ne [concat {*}$marks]} {
        error "slew report: the markers are missing, repeated or out of order"
    }
    lassign [concat {*}$marks] first second third
    foreach line [concat [lrange $lines 0 $first-1] [lrange $lines $third+1 end]] {
        if {[string trim $line] ne ""} {
            error "slew report: a line outside the reports: $line"
        }
    }
    set violators {}
    foreach line [lrange $lines $first+1 $second-1] {
        set line [string trim $line]
        if {$line eq "" || $line eq "max slew" || [regexp {^Pin\s+Limit\s+Slew\s+Slack$} $line]
                || [regexp {^-+$} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((VIOLATED|MET)\)$} $line -> pin limit slew slack status]} {
            error "slew report: cannot parse line: $line"
        }
        foreach value [list $limit $slew $slack] {
            figure $value $line
        }
        lappend violators $pin $status
    }
    set verbose {}
    foreach line [lrange $lines $second+1 $third-1] {
        set line [string trim $line]
        if {$line eq "" || $line eq "max slew" || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^Pin (\S+) ([v^])$} $line -> pin edge]} {
            set found [list pin $pin edge [expr {$edge eq "^" ? "rise" : "fall"}]]
        } elseif {[regexp {^max slew\s+(\S+)$} $line -> value]} {
            set found [list limit [figure $value $line]]
        } elseif {[regexp {^slew\s+(\S+)$} $line -> value]} {
            set found [list slew [figure $value $line]]
        } elseif {[regexp {^Slack\s+(\S+) \((MET|VIOLATED)\)$} $line -> value status]} {
            set found [list slack [figure $value $line] status $status]
        } else {
            error "slew report: cannot parse line: $line"
        }
        foreach {key value} $found {
            if {[dict exists $verbose $key]} {
                error "slew report: a second $key in line: $line"
            }
            dict set verbose $key $value
        }
    }
    foreach key {pin edge limit slew slack status} {
        if {![dict exists $verbose $key]} {
            error "slew report: the verbose report has no $key"
        }
    }
    dict create violators $violators verbose $verbose
}

# one dfxtp_1 with Q on an output port, clocked at SLEW and loaded with LOAD
proc slewcheck {library slew load folder} {
    ::selvo::sta::program
    file mkdir $folder
    set netlist [file join $folder top.v]
    set script [file join $folder check.tcl]
    set log [file join $folder check.log]
    ::selvo::writefile $netlist [join {
        "module top (clk, d, q);" "  input clk, d;" "  output q;"
        "  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk), .D(d), .Q(q));" endmodule} \n]\n
    ::selvo::writefile $script [join [list "read_liberty [list $library]" "read_verilog [list $netlist]" \
        "link_design top" {create_clock -name clk -period 20 [get_ports clk]} \
        "set_clock_transition $slew \[get_clocks clk\]" "set_load $load \[get_ports q\]" \
        {puts "selvo violators"} "report_check_types -max_slew -violators -digits 6" \
        {puts "selvo verbose"} "report_check_types -max_slew -verbose -digits 6" {puts "selvo end"}] \n]\n
    exec sta -no_init -no_splash -exit $script < /dev/null >& $log
    set text [::selvo::readfile $log]
    ::selvo::sta::quiet $text $log
    slewreport $text
}

test sta-load-limit {OpenSTA finds no slew violation at dfxtp_1 Q just below its written max_capacitance and one just above it} -body {
    set tables [transitions $model dfxtp_1 Q]
    set pin [dict get [::selvo::liberty::pins $model dfxtp_1] Q]
    ::selvo::liberty::loadlimit $tables [dict get $pin max_transition] worst
    set limit [dict get $pin max_capacitance]
    set edge [expr {[string match *rise_transition* [dict get $worst table]] ? "rise" : "fall"}]
    set table [dict get $tables [dict get $worst table]]
    set results {}
    # 0.01 fF either side moves the slew by about 0.1 ps, far above OpenSTA's single precision
    foreach side {below above} load [list [expr {$limit - 1e-5}] [expr {$limit + 1e-5}]] {
        set report [slewcheck $model [dict get $worst slew] $load [file join $scratch limit $side]]
        set verbose [dict get $report verbose]
        set expected [::selvo::liberty::lookup $table [dict get $worst slew] $load]
        lappend results $side [dict get $report violators] [dict get $verbose pin] \
            [expr {[dict get $verbose edge] eq $edge}] [dict get $verbose limit] [dict get $verbose status] \
            [expr {abs([dict get $verbose slew] - $expected) < 2e-6}]
    }
    set results
} -result {below {} flop/Q 1 1.500000 MET 1 above {flop/Q VIOLATED} flop/Q 1 1.500000 VIOLATED 1}

test sta-report-garbled {a slew report with a line it cannot read, a marker missing or a figure left out fails} -body {
    set clean "selvo violators\nselvo verbose\nmax slew\n\nPin flop/Q ^\nmax slew    1.500000\nslew        1.499932\n--------------------\nSlack       0.000068 (MET)\n\nselvo end\n"
    list [dict get [slewreport $clean] verbose status] \
        [catch {slewreport [string map {{slew        1.499932} {slew        1.4999}} $clean]} message] $message \
        [catch {slewreport [string map {{Pin flop/Q ^} {Pin flop/Q}} $clean]} message] $message \
        [catch {slewreport [string map {"selvo verbose" "flop/Q 1.500000 1.500036 -0.000037\nselvo verbose"} $clean]} message] $message \
        [catch {slewreport [string map {"selvo end\n" ""} $clean]} message] $message \
        [catch {slewreport [string map {{Slack       0.000068 (MET)} {}} $clean]} message] $message
} -result {MET 1 {slew report: '1.4999' is not a figure of six decimals in line: slew        1.4999} 1 {slew report: cannot parse line: Pin flop/Q} 1 {slew report: cannot parse line: flop/Q 1.500000 1.500036 -0.000037} 1 {slew report: the markers are missing, repeated or out of order} 1 {slew report: the verbose report has no slack}}

test sta-model-load-limit {each committed model carries the max_capacitance its transition tables give} -body {
    set differences {}
    foreach cell {dfxtp_1 dlxtp_1 inv_2 buf_2} {
        set path [file join $root models sky130_fd_sc_hd__$cell.lib]
        dict for {pin attributes} [::selvo::liberty::pins $path $cell] {
            if {[dict get $attributes direction] ne "output"} {
                continue
            }
            set limit [::selvo::liberty::loadlimit [transitions $path $cell $pin] [dict get $attributes max_transition]]
            if {![dict exists $attributes max_capacitance] || [dict get $attributes max_capacitance] != $limit} {
                lappend differences "$cell $pin carries\
                    [expr {[dict exists $attributes max_capacitance] ? [dict get $attributes max_capacitance] : "none"}],\
                    the tables give $limit"
            }
        }
    }
    set differences
} -result {}

file delete -force $scratch
cleanupTests

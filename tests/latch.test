package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-latch-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(SELVO_BUILD) [file join $scratch build]
set env(OMP_NUM_THREADS) 1
unset -nocomplain env(SELVO_LAUNCH)

proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne "SELVO"} {
            return "not a selvo error: $message"
        }
        return $message
    }
    return "no error"
}

proc near {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-12)}
}

# the kit header's figures, written out so that the tests in Tcl read no kit file
proc facts {} {
    set facts [dict create vdd 1.8 temperature 25.0 derate 1.0]
    foreach edge {rise fall} {
        dict set facts input_threshold_pct_$edge 0.5
        dict set facts output_threshold_pct_$edge 0.5
        dict set facts slew_lower_threshold_pct_$edge 0.2
        dict set facts slew_upper_threshold_pct_$edge 0.8
    }
    return $facts
}

set pushout [::selvo::constraint::criterion pushout 0.1]
set latch [::selvo::cell::load dlxtp_1]
set flop [::selvo::cell::load dfxtp_1]
set inverter [::selvo::cell::load inv_2]

# cell description

test latch-pins {the latch is clocked by GATE and stores D, the flip-flop by CLK} -body {
    list [::selvo::cell::clock $latch] [::selvo::cell::data $latch] \
        [::selvo::cell::clock $flop] [::selvo::cell::data $flop]
} -result {GATE D CLK D}

test latch-is-latch {only a storage group of kind latch makes a latch} -body {
    list [::selvo::cell::is_latch $latch] [::selvo::cell::is_latch $flop] [::selvo::cell::is_latch $inverter]
} -result {1 0 0}

test latch-storage-incomplete {a storage group without its enable, data or clock fails, and a cell without one} -body {
    set noenable [dict replace $latch storage [dict remove [dict get $latch storage] enable]]
    set nodata [dict replace $latch storage [dict remove [dict get $latch storage] data_in]]
    set noclock [dict replace $flop storage [dict remove [dict get $flop storage] clocked_on]]
    list [failure {::selvo::cell::clock $noenable}] [::selvo::cell::data $noenable] \
        [failure {::selvo::cell::data $nodata}] [failure {::selvo::cell::clock $noclock}] \
        [failure {::selvo::cell::clock $inverter}] [failure {::selvo::measure::data_to_q_deck $noenable {0.01 0.0005} [facts]}]
} -result {{dlxtp_1: storage names no enable} D {dlxtp_1: storage names no data_in} {dfxtp_1: storage names no clocked_on} {inv_2: no storage group} {dlxtp_1: storage names no enable}}

test latch-tables {a latch adds the four D-to-Q tables to those of the flip-flop} -body {
    list [list {*}[::selvo::sample::tables $latch]] [dict keys [::selvo::sample::tables $flop]]
} -result {{cell_rise tpcq_rise cell_fall tpcq_fall rise_transition transition_rise fall_transition transition_fall data_cell_rise tpdq_rise data_cell_fall tpdq_fall data_rise_transition data_transition_rise data_fall_transition data_transition_fall} {cell_rise cell_fall rise_transition fall_transition}}

# constraint timing

test latch-timing {a latch estimates its flat delay at the constrained slew, a flip-flop at the related one} -body {
    lmap {related constrained kind} {1.5 0.01 1 0.01 1.5 1 1.5 0.01 0 0.01 1.5 0} {
        set timing [::selvo::constraint::timing $related $constrained [facts] $kind]
        list [format %.2f [dict get $timing big]] [format %.2f [dict get $timing window]]
    }
} -result {{1790.00 4290.00} {4025.00 4041.67} {4025.00 6525.00} {1790.00 1806.67}}

# D to Q, judged in Tcl

# a clean set, in ps and V, as data_to_q_deck prints it at 10 ps and 0.5 fF
set clean {start_1_0 0.0 end_1_0 1.8 end_2_0 0.0 delay_1_0 310.476 transition_1_0 25.6948 early_1_0 310.476
           delay_2_0 211.136 transition_2_0 17.517 early_2_0 211.136}

proc judge {args} {
    ::selvo::measure::data_to_q [dict merge $::clean $args] {0.01 0.0005} [facts] point
}

test latch-data-clean {a clean set gives tpdq, tcdq and the slews in ns} -body {
    set out [judge early_1_0 300.0 early_2_0 205.0]
    lmap {name value} {tpdq_rise 0.310476 tcdq_rise 0.3 data_transition_rise 0.0256948
                       tpdq_fall 0.211136 tcdq_fall 0.205 data_transition_fall 0.017517} {
        near [dict get $out $name] $value
    }
} -result {1 1 1 1 1 1}

test latch-data-start {Q must start its rise within 10% of the swing from ground, 0.17 V passes and 0.19 V fails} -body {
    list [dict exists [judge start_1_0 0.17] tpdq_rise] [failure {judge start_1_0 0.19}]
} -result {1 {point: the output did not rise: 0.190 V at the start of its window}}

test latch-data-high {Q must reach within 10% of the supply, 1.63 V passes and 1.61 V fails} -body {
    list [dict exists [judge end_1_0 1.63] tpdq_fall] [failure {judge end_1_0 1.61}]
} -result {1 {point: the output did not rise: 1.610 V at the end of its window}}

test latch-data-low {Q must fall back within 10% of ground, 0.17 V passes and 0.19 V fails} -body {
    list [dict exists [judge end_2_0 0.17] tpdq_fall] [failure {judge end_2_0 0.19}]
} -result {1 {point: the output did not fall: 0.190 V at the end of its window}}

test latch-data-early {a first crossing after the last fails, before it passes, on each edge} -body {
    list [dict exists [judge early_1_0 310.475] tpdq_rise] [failure {judge early_1_0 310.477}] \
        [dict exists [judge early_2_0 211.135] tpdq_fall] [failure {judge early_2_0 211.137}]
} -result {1 {point: the first crossing of the output lies after the last (rise)} 1 {point: the first crossing of the output lies after the last (fall)}}

# Windows are sized by the clock-to-Q estimate, 0.358 ns at this point, so they last
# 1.8067 ns and hold five delays or slews of 357.9 ps but not of 358.1 ps.
test latch-data-window {the larger of the delay and the slew sets the window, in both orders} -body {
    list [dict exists [judge delay_2_0 357.9 early_2_0 357.9] tpdq_fall] \
        [failure {judge delay_2_0 358.1 early_2_0 358.1}] \
        [dict exists [judge transition_2_0 357.9] tpdq_fall] [failure {judge transition_2_0 358.1}]
} -result {1 {point: window 1.807 ns is shorter than the ramp and five times the delay or slew (1.807 ns, fall)} 1 {point: window 1.807 ns is shorter than the ramp and five times the delay or slew (1.807 ns, fall)}}

test latch-data-positive {a D-to-Q delay of zero fails} -body {
    failure {judge delay_1_0 0 early_1_0 -4.0}
} -result {point: tpdq rise is 0 ns, not positive}

test latch-data-garbled {a missing delay or level and a result that is no number fail} -body {
    list [failure {::selvo::measure::data_to_q [dict remove $clean delay_1_0] {0.01 0.0005} [facts] point}] \
        [failure {::selvo::measure::data_to_q [dict remove $clean start_1_0] {0.01 0.0005} [facts] point}] \
        [failure {::selvo::measure::data_to_q [dict remove $clean early_2_0] {0.01 0.0005} [facts] point}] \
        [failure {judge transition_2_0 17.5x}] [failure {judge delay_2_0 nan}]
} -result {{point: result delay_1_0 missing or not a number} {point: result start_1_0 missing or not a number} {point: result early_2_0 missing or not a number} {point: result transition_2_0 missing or not a number} {point: result delay_2_0 missing or not a number}}

# bench and deck text

set extracted {}
proc extracted {cell} {
    global extracted
    if {![dict exists $extracted $cell]} {
        dict set extracted $cell [::selvo::extract::cell $cell]
    }
    dict get $extracted $cell
}

proc deckline {text name} {
    lindex [regexp -inline -line "^$name .*\$" $text] 0
}

test latch-deck-gate {the latch's gate is open from the operating point and closes at t1, a flip-flop's clock rises at t1} -body {
    extracted dlxtp_1
    extracted dfxtp_1
    set facts [::selvo::measure::thresholds]
    set latchbench [::selvo::constraint::bench $latch rise $facts $pushout]
    set flopbench [::selvo::constraint::bench $flop rise $facts $pushout]
    list [deckline [dict get $latchbench circuit] vclk] [dict get $latchbench latch] \
        [deckline [dict get $flopbench circuit] vclk] [dict get $flopbench latch]
} -result {{vclk gate 0 pwl(0 1.8000000000  {(t1-rc/2)*1e-12} 1.8000000000 {(t1+rc/2)*1e-12} 0)} 1 {vclk clk 0 pwl(0 0 50p 0 66.6667p 1.8000000000 400p 1.8000000000 416.667p 0 {(t1-rc/2)*1e-12} 0 {(t1+rc/2)*1e-12} 1.8000000000)} 0}

test latch-deck-farthest {a hold probe reads the lowest Q when capturing a 1 and the highest when capturing a 0} -body {
    extracted dlxtp_1
    set facts [::selvo::measure::thresholds]
    set point [dict create related 0.01 constrained 0.01 timing [::selvo::constraint::timing 0.01 0.01 $facts 1]]
    lmap edge {rise fall} {
        set bench [::selvo::constraint::bench $latch $edge $facts $pushout]
        set request [::selvo::constraint::request $bench $point hold 300 1800 hold "dlxtp_1 hold"]
        lindex [regexp -inline -line {^meas tran qkept \S+ v\(q\)} [join [dict get $request lines] \n]] 0
    }
} -result {{meas tran qkept min v(q)} {meas tran qkept max v(q)}}

test latch-deck-data {the D-to-Q deck holds GATE high beside the bench and drives D} -body {
    extracted dlxtp_1
    set text [dict get [::selvo::measure::data_to_q_deck $latch {0.01 0.0005} [::selvo::measure::thresholds]] text]
    list [deckline $text vside_gate] [lindex [deckline $text vin] 1] [deckline $text cload]
} -result {{vside_gate gate 0 1.8000000000} d {cload q 0 {cl*1e-15}}}

# writer

proc table {family values} {
    set second [expr {$family eq "delay" ? {0.0005 0.162058} : {0.01 1.5}}]
    dict create family $family index_1 {0.01 1.5} index_2 $second values $values
}

# made-up tables whose four corners all differ, within a table and between tables
set tables [dict create \
    cell_rise [table delay {{0.30 0.95} {0.42 1.07}}] cell_fall [table delay {{0.28 0.81} {0.40 0.93}}] \
    rise_transition [table delay {{0.03 0.62} {0.05 0.66}}] fall_transition [table delay {{0.02 0.41} {0.04 0.45}}] \
    data_cell_rise [table delay {{0.31 0.97} {0.52 1.18}}] data_cell_fall [table delay {{0.21 0.74} {0.39 0.90}}] \
    data_rise_transition [table delay {{0.035 0.64} {0.085 0.70}}] \
    data_fall_transition [table delay {{0.025 0.43} {0.065 0.49}}] \
    setup_rise [table constraint {{0.20 0.26} {0.31 0.43}}] setup_fall [table constraint {{0.03 0.09} {0.14 0.22}}] \
    hold_rise [table constraint {{-0.19 -0.12} {-0.27 -0.16}}] hold_fall [table constraint {{-0.02 0.04} {-0.11 -0.05}}]]
set capacitance {
    D {capacitance 0.0017 rise_capacitance 0.00172 fall_capacitance 0.00168}
    GATE {capacitance 0.0018 rise_capacitance 0.00182 fall_capacitance 0.00178}
}

# each timing group as related pin, type, sense and the names of the tables written in it
proc groups {cell pin} {
    set out {}
    foreach timing [dict get $cell pins $pin timing] {
        set sources {}
        dict for {name written} [dict get $timing tables] {
            dict for {source table} $::tables {
                if {$table eq $written} {
                    lappend sources $name $source
                }
            }
        }
        lappend out [list [dict get $timing related_pin] [dict get $timing timing_type] \
            [expr {[dict exists $timing timing_sense] ? [dict get $timing timing_sense] : "-"}] $sources]
    }
    return $out
}

test latch-celldict {GATE to Q takes the plain tables, D to Q the data_ ones, and D is checked at GATE's fall} -body {
    set cell [::selvo::predict::celldict $latch $tables $capacitance "made-up tables for the latch test"]
    list [dict get $cell storage] [groups $cell Q] [groups $cell D] [dict get $cell pins GATE clock] \
        [dict exists $cell pins GATE timing]
} -result {{kind latch names {IQ IQ_N} enable GATE data_in D} {{GATE rising_edge non_unate {cell_rise cell_rise rise_transition rise_transition cell_fall cell_fall fall_transition fall_transition}} {D combinational positive_unate {cell_rise data_cell_rise rise_transition data_rise_transition cell_fall data_cell_fall fall_transition data_fall_transition}}} {{GATE setup_falling - {rise_constraint setup_rise fall_constraint setup_fall}} {GATE hold_falling - {rise_constraint hold_rise fall_constraint hold_fall}}} true 0}

test latch-celldict-missing {a missing D-to-Q or GATE-to-Q table fails} -body {
    list [failure {::selvo::predict::celldict $latch [dict remove $tables data_cell_rise] $capacitance ""}] \
        [failure {::selvo::predict::celldict $latch [dict remove $tables fall_transition] $capacitance ""}]
} -result {{sky130_fd_sc_hd__dlxtp_1: no data_cell_rise table} {sky130_fd_sc_hd__dlxtp_1: no fall_transition table}}

set libraryfile [file join $scratch dlxtp_1.lib]
::selvo::writefile $libraryfile [::selvo::liberty::library [::selvo::liberty::libraryname dlxtp_1] [::selvo::liberty::header] \
    [list [::selvo::predict::celldict $latch $tables $capacitance "made-up tables for the latch test"]]]

test latch-library {the written file holds the latch group and reads back with each table in its group} -body {
    set text [::selvo::readfile $libraryfile]
    set read [::selvo::liberty::tables $libraryfile dlxtp_1]
    set same {}
    foreach timing [dict get $read Q] prefix {{} data_} {
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set values [dict get $timing tables $name values]
            set wanted [dict get $tables $prefix$name values]
            lappend same [expr {[lmap row $values {lmap value $row {expr {double($value)}}}]
                eq [lmap row $wanted {lmap value $row {expr {double($value)}}}]}]
        }
    }
    list [regexp {latch \("IQ", "IQ_N"\) \{\s+enable : "GATE";\s+data_in : "D";\s+\}} $text] \
        [lmap timing [dict get $read Q] {dict get $timing related_pin}] [lsort -unique $same] \
        [lmap timing [dict get $read D] {list [dict get $timing related_pin] [dict get $timing timing_type]}]
} -result {1 {GATE D} 1 {{GATE setup_falling} {GATE hold_falling}}}

proc opensta {script} {
    if {[auto_execok sta] eq ""} {
        error "sta (OpenSTA) is not on PATH"
    }
    set path [file join $::scratch sta-[incr ::runs].tcl]
    ::selvo::writefile $path $script
    exec sta -no_init -exit $path 2>@1
}

test latch-opensta {OpenSTA reads the written latch with no warning} -body {
    set log [opensta "read_liberty $libraryfile\nputs \"cells \[llength \[get_lib_cells */*\]\]\""]
    list [regexp -nocase {warning|error} $log] [regexp {cells 1} $log]
} -result {0 1}

# OpenSTA looks the arcs up at 0.9 ns and 0.12 pF. With a gate slew of 1.2 ns and a D
# slew of 1.0 ns it prints the setup time in its time borrowing report and checks the
# hold at GATE's fall.
test latch-opensta-arcs {OpenSTA looks up D to Q in the data_ tables, GATE to Q in the plain ones, and setup and hold at GATE's fall} -body {
    set verilog [file join $scratch top.v]
    ::selvo::writefile $verilog "module top (gate, d, q);\n  input gate, d;\n  output q;\n  sky130_fd_sc_hd__dlxtp_1 u1 (.GATE(gate), .D(d), .Q(q));\nendmodule\n"
    set script "read_liberty $libraryfile\nread_verilog $verilog\nlink_design top\n"
    append script "set_input_transition 0.9 \[get_ports {gate d}\]\nset_load 0.12 \[get_ports q\]\n"
    append script "report_dcalc -from u1/D -to u1/Q -digits 8\nreport_dcalc -from u1/GATE -to u1/Q -digits 8\n"
    append script "create_clock -period 20 -name clk \[get_ports gate\]\nset_clock_transition 1.2 \[get_clocks clk\]\n"
    append script "set_input_transition 1.0 \[get_ports d\]\nset_input_delay 1 -clock clk \[get_ports d\]\n"
    foreach {delay edge} {max -rise_to max -fall_to min -rise_to min -fall_to} {
        append script "report_checks $edge u1/D -path_delay $delay -format full -digits 6\n"
    }
    set log [opensta $script]
    set results {}
    set reported [regexp -all -inline {Table value = ([-0-9.]+)} $log]
    foreach name {data_cell_rise data_rise_transition data_cell_fall data_fall_transition
                  cell_rise rise_transition cell_fall fall_transition} {
        set reported [lassign $reported -> value]
        # OpenSTA holds tables and coordinates in single precision
        lappend results [near $value [::selvo::liberty::lookup [dict get $tables $name] 0.9 0.12] 1e-6]
    }
    set setups [regexp -all -inline {library setup time\s+(-?[0-9.]+)} $log]
    set holds [regexp -all -inline {(-?[0-9.]+)\s+-?[0-9.]+\s+library hold time} $log]
    foreach {- value} $setups name {setup_rise setup_fall} {
        # the required time moves by minus the setup
        lappend results [near [expr {-$value}] [::selvo::liberty::lookup [dict get $tables $name] 1.2 1.0] 1e-5]
    }
    foreach {- value} $holds name {hold_rise hold_fall} {
        lappend results [near $value [::selvo::liberty::lookup [dict get $tables $name] 1.2 1.0] 1e-5]
    }
    list [llength $results] [lsort -unique $results] [regexp -all {\d+\.\d+ v u1/GATE} $log] $reported
} -result {12 1 2 {}}

# hold level in ngspice, on a stand-in latch

# The stand-in keeps its level when GATE falls, and once D has moved back, Q sits 0.17 V
# (inside) or 0.19 V (outside) from the captured rail, 10% of the swing being 0.18 V. It
# holds no kit device, so its benches leave the models out. The hold probes have no
# reference before them, so they run in the estimated window with no limit on the delay.
proc Excursions {benches point window} {
    lmap bench $benches {
        lmap x {300 -500} {
            set rise [expr {[dict get $bench edge] eq "rise"}]
            lindex [::selvo::constraint::probe $bench $point hold $x $window 1e9 hold_[expr {$rise ? "fall" : "rise"}] \
                "[dict get $bench cell] capturing $rise"] 0
        }
    }
}

proc excursions {} {
    global latch pushout root
    set facts [::selvo::measure::thresholds]
    set timing [::selvo::constraint::timing 0.01 0.01 $facts 1]
    set point [dict create related 0.01 constrained 0.01 timing $timing]
    set benches {}
    foreach name {excursion_inside excursion_outside} {
        ::selvo::writefile [::selvo::build extracted $name.spice] \
            [::selvo::readfile [file join $root tests cases latch_excursion.spice]]
        set description [dict replace $latch name $name]
        foreach edge {rise fall} {
            set bench [::selvo::constraint::bench $description $edge $facts $pushout]
            if {![regsub -line {^\.lib .*$} [dict get $bench circuit] {} circuit]} {
                error "the constraint bench has no .lib line to leave out"
            }
            lappend benches [dict replace $bench circuit $circuit]
        }
    }
    try {
        set results [::selvo::probe::run latch [dict create excursions \
            [list Excursions $benches $point [dict get $timing window]]]]
    } finally {
        ::selvo::probe::finish latch
    }
    dict get $results excursions
}

test latch-hold-level {Q held 0.17 V from its level passes and 0.19 V fails, capturing a 1 and a 0; D back while open fails} -body {
    excursions
} -result {{1 -1} {1 -1} {-1 -1} {-1 -1}}

# searches and probes on the extracted latch, 10 ps slews

set searched {}
proc searched {} {
    global searched latch pushout
    if {$searched eq ""} {
        extracted dlxtp_1
        try {
            set found [::selvo::sample::Measure $latch [::selvo::sample::Jobs row {0.01} {0.01} chain] {} \
                [::selvo::measure::thresholds] $pushout [::selvo::cross::width]]
        } finally {
            ::selvo::probe::finish dlxtp_1
        }
        set searched [dict get $found [::selvo::cross::key 0.01 0.01]]
    }
    return $searched
}

# The listed probes run in tests/cases/latch_probes.sp, a bench written for this test
# with a stimulus of its own, one ngspice -b run for each edge of Q. Each table's probes
# move D well inside the transparent phase, in the opaque phase, and 0.25 ps either side
# of selvo's own search. A setup probe moves D 1 ns before the gate's fall or 50 ps after
# it; a hold probe moves D back 300 ps after the fall or 500 ps before it. Each run starts
# with its own reference, D moved the large offset of selvo's reference before the fall.
set margin 0.25
set listed {
    rise {setup_rise {0 1000 -50} hold_fall {1 300 -500}}
    fall {setup_fall {0 1000 -50} hold_rise {1 300 -500}}
}

# Each line "probe k kind offset start final low high delay": offsets in ns, Q's level
# where D starts to move, 2 ns after the gate's fall and its extremes from the fall on in
# V, the delay from D's first edge in ps. The log must hold COUNT probes in order, each a
# number, and no error from ngspice.
proc listedprobes {log count} {
    if {[regexp -line -nocase {^.*(error|warning).*$} $log line]} {
        error "the listed probes' log reports: [string trim $line]"
    }
    set out {}
    set k 0
    foreach line [split $log \n] {
        if {![string match "probe*" $line]} {
            continue
        }
        set fields [lassign [string trim $line] word index]
        if {[llength $fields] != 7 || $index != $k || [lsearch -not -regexp $fields {^[-+0-9.eE]+$}] >= 0
                || [lsearch -exact [lmap field $fields {string is double -strict $field}] 0] >= 0} {
            error "garbled or misplaced probe line in the listed probes' log: $line"
        }
        lappend out $fields
        incr k
    }
    if {$k != $count} {
        error "the listed probes' log holds $k probes, not $count"
    }
    return $out
}

# The outcome of one probe as selvo judges it: Q not at its old level when D moved (-2),
# not at the new level (-1), from the fall on for a hold probe, a delay past LIMIT (0),
# or passed (1)
proc outcome {probe before after limit} {
    lassign $probe kind offset start final low high delay
    if {abs($start - $before) > 0.18} {
        return -2
    }
    set level $final
    if {$kind == 1} {
        set level [expr {$after > $before ? $low : $high}]
    }
    if {abs($level - $after) >= 0.18} {
        return -1
    }
    expr {$delay > $limit ? 0 : 1}
}

set probed {}
proc probed {table} {
    global probed listed margin root scratch
    if {$probed eq ""} {
        set facts [::selvo::measure::thresholds]
        set big [dict get [::selvo::constraint::timing 0.01 0.01 $facts 1] big]
        set template [string map [list MODELS [::selvo::kit::file models] NETLIST [extracted dlxtp_1]] \
            [::selvo::readfile [file join $root tests cases latch_probes.sp]]]
        set channels {}
        set runs {}
        dict for {edge tables} $listed {
            set kinds {0}
            set offsets [list $big]
            dict for {name entry} $tables {
                lassign $entry kind inside outside
                set value [expr {1000.0 * [dict get [searched] $name]}]
                foreach offset [list $inside $outside [expr {$value + $margin}] [expr {$value - $margin}]] {
                    lappend kinds $kind
                    lappend offsets $offset
                }
            }
            lassign [expr {$edge eq "rise" ? {0 1.8} : {1.8 0}}] before after
            set text [string map [list BEFORE $before AFTER $after COUNT [llength $kinds] \
                KINDS [join [lmap kind $kinds {format (%d) $kind}]] \
                OFFSETS [join [lmap offset $offsets {format (%.7g) [expr {$offset / 1000.0}]}]]] $template]
            set path [file join $scratch latch_probes_$edge.sp]
            ::selvo::writefile $path $text
            lappend channels [open |[list ngspice -b $path 2>@1] r]
            lappend runs [list $edge $before $after [llength $kinds]]
        }
        foreach channel $channels run $runs {
            lassign $run edge before after count
            set log [read $channel]
            close $channel
            set probes [lassign [listedprobes $log $count] reference]
            set reference [lindex $reference 6]
            if {$reference <= 0} {
                error "the reference probe capturing a [expr {$after > 0}] did not switch Q"
            }
            set limit [expr {1.1 * $reference}]
            foreach name [dict keys [dict get $listed $edge]] {
                set mine [lrange $probes 0 3]
                set probes [lrange $probes 4 end]
                dict set probed $name [dict create reference $reference \
                    outcomes [lmap probe $mine {outcome $probe $before $after $limit}] \
                    delays [lmap probe $mine {lindex $probe 6}]]
            }
        }
    }
    dict get $probed $table
}

# the transparent probe's delay against the reference, then the passing and the pushed
# out probe's delays against the limit, within 1% of it
proc limits {table} {
    set probes [probed $table]
    lassign [dict get $probes delays] transparent - passed late
    set limit [expr {1.1 * [dict get $probes reference]}]
    list [dict get $probes outcomes] [expr {abs($transparent - [dict get $probes reference]) < 0.01}] \
        [expr {$passed <= $limit && $passed > 0.99 * $limit}] [expr {$late > $limit && $late <= 1.01 * $limit}]
}

test latch-setup-rise {capturing a 1: D in the transparent phase passes flat, in the opaque phase is not captured, and either side of the setup passes and is pushed out} -body {
    limits setup_rise
} -result {{1 -1 1 0} 1 1 1}

test latch-setup-fall {capturing a 0: D in the transparent phase passes flat, in the opaque phase is not captured, and either side of the setup passes and is pushed out} -body {
    limits setup_fall
} -result {{1 -1 1 0} 1 1 1}

test latch-hold-fall {capturing a 1: D back in the opaque phase holds, in the transparent phase does not, and either side of the hold holds and does not} -body {
    dict get [probed hold_fall] outcomes
} -result {1 -1 1 -1}

test latch-hold-rise {capturing a 0: D back in the opaque phase holds, in the transparent phase does not, and either side of the hold holds and does not} -body {
    dict get [probed hold_rise] outcomes
} -result {1 -1 1 -1}

# The listed probes' bench takes its own reference, at a finer time step than selvo's
# probes; the two should agree within the 0.5 ps to which tests/sweep.test holds the
# flip-flop's reference.
test latch-probes-reference {the listed probes' reference lies within 0.5 ps of selvo's, on each edge} -body {
    lmap {table edge} {setup_rise rise setup_fall fall} {
        expr {abs([dict get [probed $table] reference] - 1000.0 * [dict get [searched] reference_$edge]) <= 0.5}
    }
} -result {1 1}

# A setup and hold of one D edge summing below zero would have some D edge both
# captured by the setup probe and kept out by the hold probe.
test latch-window {the setup and hold of each D edge leave a window of positive width} -body {
    set point [searched]
    list [expr {[dict get $point setup_rise] + [dict get $point hold_rise] > 0}] \
        [expr {[dict get $point setup_fall] + [dict get $point hold_fall] > 0}]
} -result {1 1}

# The reference of the constraint probes is the delay from D with the gate open. It
# should be the D-to-Q delay of the latch's own tables at the same slew and load, within
# the 0.5 ps to which tests/sweep.test holds the flip-flop's reference.
# The fall misses: the D-to-Q bench's falling D follows a rise one window earlier, and
# tpdq of a falling D depends on how long D was high. signoff/pending lists it as
# own:latch_data_history, and the rise must still agree.
test latch-reference {at 10 ps and 0.5 fF the rise reference agrees with data_to_q within 0.5 ps, and the fall is the listed miss} -body {
    extracted dlxtp_1
    set facts [::selvo::measure::thresholds]
    set deck [::selvo::measure::data_to_q_deck $latch {0.01 0.0005} $facts]
    set results [lindex [::selvo::deck::run latch [list [dict create label "dlxtp_1 D to Q" text [dict get $deck text] \
        expected [dict get $deck expected] optional [dict get $deck optional]]]] 0]
    set measured [::selvo::measure::data_to_q $results {0.01 0.0005} $facts "dlxtp_1 D to Q"]
    set point [searched]
    lmap edge {rise fall} {
        set tpdq [expr {1000.0 * [dict get $measured tpdq_$edge]}]
        set reference [expr {1000.0 * [dict get $point reference_$edge]}]
        expr {abs($tpdq - $reference) <= 0.5 ? "$edge agrees" : [format "%s: tpdq %.3f ps, reference %.3f ps" $edge $tpdq $reference]}
    }
} -match glob -result {{rise agrees} {fall: tpdq 211.* ps, reference 212.* ps}}


# No sample of the committed model trained at this node. With cubic_slew the written
# data_rise_transition was 23.50 ps here against 25.70 ps from the bench, 1.10 of the bound.
test latch-data-untrained {at slew 0.0531 ns and 0.5 fF the committed D-to-Q tables are within the bound of the bench} -body {
    extracted dlxtp_1
    set facts [::selvo::measure::thresholds]
    set point {0.0531329 0.0005}
    set deck [::selvo::measure::data_to_q_deck $latch $point $facts]
    set results [lindex [::selvo::deck::run latch [list [dict create label "dlxtp_1 D to Q" text [dict get $deck text] \
        expected [dict get $deck expected] optional [dict get $deck optional]]]] 0]
    set measured [::selvo::measure::data_to_q $results $point $facts "dlxtp_1 D to Q"]
    foreach timing [dict get [::selvo::liberty::tables [file join $root models sky130_fd_sc_hd__dlxtp_1.lib] dlxtp_1] Q] {
        if {[dict get $timing related_pin] eq "D"} {
            set written [dict get $timing tables]
        }
    }
    lmap {table result} $::selvo::sample::datatables {
        set name [string range $table 5 end]
        set value [::selvo::liberty::lookup [dict get $written $name] {*}$point]
        set bench [dict get $measured $result]
        set share [expr {abs($value - $bench) / [::selvo::fit::bound delay $bench]}]
        expr {$share <= 1.0 ? "$name within" : [format "%s: written %.2f ps, bench %.2f ps, %.2f of the bound" \
            $name [expr {1000 * $value}] [expr {1000 * $bench}] $share]}
    }
} -result {{cell_rise within} {cell_fall within} {rise_transition within} {fall_transition within}}

file delete -force $scratch
cleanupTests

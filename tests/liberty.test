package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set cases [file join $root tests cases liberty]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-liberty-test-[pid]]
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

proc near {a b {relative 1e-9}} {
    expr {abs($a - $b) <= $relative * max(abs($a), abs($b), 1e-12)}
}

proc write {name text} {
    set path [file join $::scratch $name]
    ::selvo::writefile $path $text
    return $path
}

# made-up tables, smooth and with no two corners of a grid cell equal
proc surface {index1 index2 a b c} {
    set rows {}
    foreach x $index1 {
        set row {}
        foreach y $index2 {
            lappend row [expr {$a + $b * sqrt($x) + $c * $y + 3.0 * $x * $y}]
        }
        lappend rows $row
    }
    return $rows
}

proc delaytables {index1 index2} {
    set tables {}
    foreach {name a b c} {cell_rise 0.25 0.1 4.0 rise_transition 0.02 0.05 8.0
                          cell_fall 0.26 0.12 3.5 fall_transition 0.02 0.04 6.0} {
        dict set tables $name [dict create family delay index_1 $index1 index_2 $index2 \
            values [surface $index1 $index2 $a $b $c]]
    }
    return $tables
}

proc constrainttables {a} {
    set slews {0.01 0.0707107 0.5 0.866025 1.5}
    dict create \
        rise_constraint [dict create family constraint index_1 $slews index_2 $slews values [surface $slews $slews $a 0.1 0.2]] \
        fall_constraint [dict create family constraint index_1 $slews index_2 $slews values [surface $slews $slews [expr {$a + 0.01}] 0.1 0.2]]
}

set pgpins {
    VGND {pg_type primary_ground related_bias_pin VNB voltage_name VGND}
    VNB {pg_type pwell physical_connection device_layer voltage_name VNB}
    VPB {pg_type nwell physical_connection device_layer voltage_name VPB}
    VPWR {pg_type primary_power related_bias_pin VPB voltage_name VPWR}
}

proc flop {} {
    set delay [dict get [::selvo::liberty::indices dfxtp_1] delay]
    set supplies {related_power_pin VPWR related_ground_pin VGND}
    set pulse [dict create family constraint index_1 {0.01 0.5 1.5} values {0.2 0.8 2.5}]
    dict create name sky130_fd_sc_hd__dfxtp_1 comment "made-up tables for the writer test\nsecond line" \
        area [::selvo::liberty::area dfxtp_1] footprint sky130_fd_sc_hd__dfxtp \
        storage {kind ff names {IQ IQ_N} clocked_on CLK next_state D} \
        pg_pins $::pgpins \
        pins [dict create \
            CLK [dict create direction input clock true capacitance 0.0018 rise_capacitance 0.00185 \
                fall_capacitance 0.00175 max_transition 1.5 {*}$supplies \
                timing [list [dict create related_pin CLK timing_type min_pulse_width \
                    tables [dict create rise_constraint $pulse]]]] \
            D [dict create direction input capacitance 0.0017 rise_capacitance 0.0017 \
                fall_capacitance 0.0017 max_transition 1.5 {*}$supplies \
                timing [list \
                    [dict create related_pin CLK timing_type setup_rising tables [constrainttables 0.05]] \
                    [dict create related_pin CLK timing_type hold_rising tables [constrainttables -0.03]]]] \
            Q [dict create direction output function IQ max_transition 1.5 max_capacitance 0.162 {*}$supplies \
                timing [list [dict create related_pin CLK timing_type rising_edge timing_sense non_unate when {} \
                    tables [delaytables [dict get $delay index_1] [dict get $delay index_2]]]]]]
}

proc inverter {} {
    set delay [dict get [::selvo::liberty::indices inv_2] delay]
    dict create name sky130_fd_sc_hd__inv_2 area [::selvo::liberty::area inv_2] pg_pins $::pgpins \
        pins [dict create \
            A {direction input capacitance 0.0045 max_transition 1.5 related_power_pin VPWR related_ground_pin VGND} \
            Y [dict create direction output function !A related_power_pin VPWR related_ground_pin VGND \
                timing [list [dict create related_pin A timing_type combinational timing_sense negative_unate \
                    tables [delaytables [dict get $delay index_1] [dict get $delay index_2]]]]]]
}

proc opensta {script} {
    set path [write sta-[incr ::runs].tcl $script]
    exec sta -no_init -exit $path 2>@1
}

set flopfile [write dfxtp_1.lib [::selvo::liberty::library [::selvo::liberty::libraryname dfxtp_1] \
    [::selvo::liberty::header] [list [flop]]]]
set inverterfile [write inv_2.lib [::selvo::liberty::library [::selvo::liberty::libraryname inv_2] \
    [::selvo::liberty::header] [list [inverter]]]]

# parser

test parse-structure {groups, simple and complex attributes, continuation, comments} -body {
    set items [::selvo::liberty::parse [::selvo::readfile [file join $cases small.lib]]]
    set library [lindex [::selvo::liberty::groups $items library] 0]
    set body [dict get $library body]
    set cell [lindex [::selvo::liberty::groups $body cell small_inv] 0]
    set pin [lindex [::selvo::liberty::groups [dict get $cell body] pin Y] 0]
    set timing [lindex [::selvo::liberty::groups [dict get $pin body] timing] 0]
    set table [lindex [::selvo::liberty::groups [dict get $timing body] cell_rise] 0]
    list [llength $items] [dict get [lindex $items 0] kind] \
        [dict get [::selvo::liberty::attributes $body] time_unit] \
        [::selvo::liberty::complex $body capacitive_load_unit] \
        [llength [::selvo::liberty::groups $body cell]] \
        [dict get [::selvo::liberty::attributes [dict get $pin body]] function] \
        [::selvo::liberty::complex [dict get $table body] values] \
        [dict get $table line] [dict get $table args]
} -result {2 comment 1ns {{1.0 pf}} 2 !A {{{0.02, 0.05, 0.3} {0.04, 0.07, 0.33}}} 45 delay_2x3}

test parse-render {rendering a parsed text and parsing it again gives the same structure} -body {
    set items [::selvo::liberty::parse [::selvo::readfile [file join $cases small.lib]]]
    set again [::selvo::liberty::parse [::selvo::liberty::render $items]]
    expr {[::selvo::liberty::render $again] eq [::selvo::liberty::render $items]}
} -result 1

test parse-unbalanced-open {a group left open fails naming its line} -body {
    failure {::selvo::liberty::parse "library (x) \{\n  cell (a) \{\n    area : 1;\n\}\n" case}
} -result {case line 1: unbalanced braces: group library is not closed}

test parse-unbalanced-close {a closing brace too many fails naming its line} -body {
    failure {::selvo::liberty::parse "library (x) \{\n  area : 1;\n\}\n\}\n" case}
} -result "case line 4: unbalanced braces: '\}' closes no group"

test parse-unterminated-string {} -body {
    failure {::selvo::liberty::parse "library (x) \{\n  time_unit : \"1ns;\n\}\n" case}
} -result {case line 2: unterminated string}

test parse-unterminated-comment {} -body {
    failure {::selvo::liberty::parse "library (x) \{\n\n  /* open\n  area : 1;\n\}\n" case}
} -result {case line 3: unterminated comment}

test parse-unreadable-line {a line that is neither attribute nor group fails naming its line} -body {
    failure {::selvo::liberty::parse "library (x) \{\n  area : 1;\n  area 2;\n\}\n" case}
} -result {case line 3: cannot read statement area: found '2'}

test parse-unterminated-arguments {} -body {
    failure {::selvo::liberty::parse "library (x) \{\n  index_1 (\"1, 2\"\n" case}
} -result {case line 2: unterminated argument list of index_1}

test parse-stray-backslash {a backslash that does not end a line fails} -body {
    failure {::selvo::liberty::parse "values (\"1\", \\ \"2\");\n" case}
} -result {case line 1: stray backslash}

# header

test header-shipped {facts of the shipped tt header} -body {
    set header [::selvo::liberty::header]
    set facts {}
    foreach key {time_unit voltage_unit time_scale_ns capacitance_scale_pf operating_conditions} {
        lappend facts [dict get $header $key]
    }
    lassign [dict get $header capacitive_load_unit] value unit
    lappend facts [expr {double($value)}] $unit
    foreach key {nom_voltage voltage temperature slew_derate_from_library
                 input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                 slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        lappend facts [expr {double([dict get $header $key])}]
    }
    set facts
} -result {1ns 1V 1.0 1.0 tt_025C_1v80 1.0 pf 1.8 1.8 25.0 1.0 50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0}

test header-text {the written header keeps units, conditions and maps and drops templates, wire loads and the driver waveform} -body {
    set text [dict get [::selvo::liberty::header] text]
    set kept {}
    foreach pattern {{time_unit : "1ns";} {capacitive_load_unit (1.0000000000, "pf");} {operating_conditions ("tt_025C_1v80")}
                     {voltage_map ("VPWR", 1.8000000000);} {define (def_sim_opt, library, string);} {technology ("cmos");}
                     {delay_model : "table_lookup";} {default_max_transition : 1.5000000000;} {slew_derate_from_library : 1.0000000000;}} {
        lappend kept [expr {[string first $pattern $text] >= 0}]
    }
    set dropped {}
    foreach word {wire_load lu_table_template power_lut_template normalized_driver_waveform driver_model
                  driver_waveform ramp {library (} {cell (} /*} {
        lappend dropped [expr {[string first $word $text] >= 0}]
    }
    list $kept $dropped
} -result {{1 1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0}}

test header-case {a small header: the default operating condition is the one read} -body {
    set header [::selvo::liberty::header [file join $cases small.lib]]
    list [dict get $header voltage] [dict get $header temperature] [dict get $header templates]
} -result {1.8 25.0 {delay_2x3 {input_net_transition total_output_net_capacitance}}}

test header-unbalanced {a header with a group left open fails naming it} -body {
    failure {::selvo::liberty::header [file join $cases unbalanced.lib]}
} -match glob -result {*unbalanced.lib line 13: unbalanced braces: group operating_conditions is not closed}

test header-no-time-unit {a header without time_unit fails naming it} -body {
    failure {::selvo::liberty::header [file join $cases no_time_unit.lib]}
} -match glob -result {*no_time_unit.lib: header lacks time_unit}

test header-no-operating-condition {a default operating condition that is not declared fails} -body {
    set text [string map {{default_operating_conditions : "typical"} {default_operating_conditions : "fast"}} \
        [::selvo::readfile [file join $cases small.lib]]]
    failure {::selvo::liberty::header [write fast.lib $text]}
} -match glob -result {*fast.lib: header lacks operating_conditions (found 0 for the default)}

test header-limits {thresholds and derate just inside and just past their limits} -body {
    set small [::selvo::readfile [file join $cases small.lib]]
    set results {}
    foreach {from to} {
        {slew_derate_from_library : 1.0} {slew_derate_from_library : 1.0001}
        {slew_derate_from_library : 1.0} {slew_derate_from_library : 0.0}
        {slew_derate_from_library : 1.0} {slew_derate_from_library : 0.5}
        {input_threshold_pct_rise : 50.0} {input_threshold_pct_rise : 100.0}
        {input_threshold_pct_rise : 50.0} {input_threshold_pct_rise : 99.9}
        {slew_lower_threshold_pct_fall : 20.0} {slew_lower_threshold_pct_fall : 80.0}
        {slew_lower_threshold_pct_fall : 20.0} {slew_lower_threshold_pct_fall : 79.9}
        {nom_voltage : 1.8} {nom_voltage : high}
        {time_unit : "1ns"} {time_unit : "1 fortnight"}
        {(1.0, "pf")} {(1.0, "pounds")}
    } {
        set path [write limits.lib [string map [list $from $to] $small]]
        lappend results [expr {[catch {::selvo::liberty::header $path}] ? "fail" : "pass"}]
    }
    set results
} -result {fail fail pass fail pass fail pass fail fail fail}

test header-after-close {a statement after the library group has closed fails} -body {
    set text [string map [list "    voltage_map (\"VPWR\", 1.8);" "\}\n    voltage_map (\"VPWR\", 1.8);"] \
        [::selvo::readfile [file join $cases small.lib]]]
    failure {::selvo::liberty::header [write closed.lib $text]}
} -match glob -result {*closed.lib line 27: statement after the library group has closed (unbalanced braces)}

test header-missing-file {} -body {
    failure {::selvo::liberty::header [file join $scratch nothing.lib]}
} -match glob -result {cannot read Liberty file *nothing.lib}

# index vectors and area

test indices-flop {dfxtp_1: 7 x 7 delay indices and 3 x 3 constraint indices} -body {
    set indices [::selvo::liberty::indices dfxtp_1]
    set delay [dict get $indices delay]
    set constraint [dict get $indices constraint]
    list [llength [dict get $delay index_1]] [llength [dict get $delay index_2]] \
        [lindex [dict get $delay index_1] 0] [lindex [dict get $delay index_2] 0] \
        [lindex [dict get $delay index_1] end] [dict get $delay pin] [dict get $delay related_pin] \
        [dict get $constraint index_1] [dict get $constraint index_2] [dict get $constraint pin]
} -result {7 7 0.01 0.0005 1.5 Q CLK {0.01 0.5 1.5} {0.01 0.5 1.5} D}

test indices-related {the delay indices come from the clock arc even where another arc comes first} -body {
    set related {}
    foreach cell {dfrtp_4 dlxtp_1 inv_2} {
        set indices [::selvo::liberty::indices $cell]
        lappend related [dict get $indices delay related_pin] [dict exists $indices constraint]
    }
    lappend related [dict get [::selvo::liberty::indices dlxtp_1] constraint related_pin]
} -result {CLK 1 GATE 1 A 0 GATE}

test indices-unknown-cell {} -body {
    failure {::selvo::liberty::indices nand9_1}
} -match glob -result {unknown cell nand9_1; selvo knows dfxtp_1, *}

test kit-missing {a kit that is not installed fails the shipped header, the indices and the area} -setup {
    set saved [expr {[info exists env(SELVO_KIT)] ? $env(SELVO_KIT) : ""}]
    set env(SELVO_KIT) nokit
} -body {
    list [failure {::selvo::liberty::header}] [failure {::selvo::liberty::indices dfxtp_1}] \
        [failure {::selvo::liberty::area dfxtp_1}]
} -cleanup {
    if {$saved eq ""} {unset env(SELVO_KIT)} else {set env(SELVO_KIT) $saved}
} -match glob -result {{kit nokit not found*} {kit nokit not found*} {kit nokit not found*}}

test area-flop {} -body {
    list [::selvo::liberty::area dfxtp_1] [::selvo::liberty::area sky130_fd_sc_hd__inv_2]
} -result {20.0192 3.7536}

test area-unknown-cell {} -body {
    failure {::selvo::liberty::area nand9_1}
} -match glob -result {unknown cell nand9_1;*}

# writer

test write-opensta {OpenSTA reads a written one-cell library with no warning} -body {
    opensta "read_liberty $flopfile\nread_liberty $inverterfile\nputs \"cells \[llength \[get_lib_cells */*\]\]\""
} -match regexp -result {^(?:[^\n]*\n)*cells 2$}

test write-opensta-quiet {the OpenSTA log of the read has no warning or error} -body {
    set log [opensta "read_liberty $flopfile\nread_liberty $inverterfile"]
    regexp -nocase {warning|error} $log
} -result 0

test write-yosys {Yosys reads a written one-cell library with no error or warning} -body {
    exec yosys -q -p "read_liberty -lib $flopfile" 2>@1
} -result {}

test write-content {library name, templates and attributes the dictionary has, and none it lacks} -body {
    set text [::selvo::readfile $flopfile]
    set found {}
    foreach pattern {{library ("selvo_sky130_fd_sc_hd__dfxtp_1")} {lu_table_template ("selvo_delay_7x7")}
                     {lu_table_template ("selvo_constraint_5x5")} {lu_table_template ("selvo_constraint_3")}
                     {index_1 ("1, 2, 3, 4, 5, 6, 7");} {variable_2 : "constrained_pin_transition";}
                     {area : 20.0192;} {cell_footprint : "sky130_fd_sc_hd__dfxtp";} {ff ("IQ", "IQ_N")}
                     {/* made-up tables for the writer test}
                     {when :} {leakage_power (} {internal_power (} {test_cell (}} {
        lappend found [expr {[string first $pattern $text] >= 0}]
    }
    set inverter [::selvo::readfile $inverterfile]
    lappend found [string first cell_footprint $inverter] [string first "ff (" $inverter]
} -result {1 1 1 1 1 1 1 1 1 1 0 0 0 0 -1 -1}

test write-test-cell {a test_cell group is written with its storage and pins} -body {
    set cell [dict create name scan pins {Q {direction output function IQ}} test_cell {
        storage {kind ff names {IQ IQ_N} clocked_on CLK next_state D}
        pins {D {direction input} Q {direction output function IQ signal_type test_scan_out}}}]
    set items [::selvo::liberty::parse [::selvo::liberty::cellgroup $cell]]
    set test [lindex [::selvo::liberty::groups [dict get [lindex $items 0] body] test_cell] 0]
    set q [lindex [::selvo::liberty::groups [dict get $test body] pin Q] 0]
    list [llength [::selvo::liberty::groups [dict get $test body] ff]] \
        [dict get [::selvo::liberty::attributes [dict get $q body]] signal_type]
} -result {1 test_scan_out}

test write-latch {a latch group carries enable and data_in} -body {
    set cell [dict create name latch storage {kind latch names {IQ IQ_N} enable GATE data_in D}]
    string trim [::selvo::liberty::cellgroup $cell]
} -result {cell ("latch") {
        latch ("IQ", "IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
    }}

proc tablecell {table} {
    dict create name bad pins [dict create Y [dict create direction output \
        timing [list [dict create related_pin A timing_type combinational tables [dict create cell_rise $table]]]]]
}

test write-bad-rows {values whose rows do not follow index_1 fail} -body {
    failure {::selvo::liberty::cellgroup [tablecell {family delay index_1 {0.01 0.1} index_2 {0.001 0.01} values {{1 2}}}]}
} -result {bad pin Y timing cell_rise: 1 rows of values for 2 index_1 points}

test write-bad-columns {} -body {
    failure {::selvo::liberty::cellgroup [tablecell {family delay index_1 {0.01 0.1} index_2 {0.001 0.01} values {{1 2} {3}}}]}
} -result {bad pin Y timing cell_rise: a row of 1 values for 2 points}

test write-index-equal {an index with two equal values fails} -body {
    failure {::selvo::liberty::cellgroup [tablecell {family delay index_1 {0.01 0.01} index_2 {0.001 0.01} values {{1 2} {3 4}}}]}
} -result {bad pin Y timing cell_rise index_1: index not increasing at 0.01}

test write-index-decreasing {} -body {
    failure {::selvo::liberty::cellgroup [tablecell {family delay index_1 {0.01 0.1} index_2 {0.01 0.001} values {{1 2} {3 4}}}]}
} -result {bad pin Y timing cell_rise index_2: index not increasing at 0.001}

test write-not-number {} -body {
    failure {::selvo::liberty::cellgroup [tablecell {family delay index_1 {0.01 0.1} index_2 {0.001 0.01} values {{1 2} {3 x}}}]}
} -result {bad pin Y timing cell_rise values: 'x' is not a number}

test write-unknown-family {} -body {
    failure {::selvo::liberty::cellgroup [tablecell {family power index_1 {0.01 0.1} values {1 2}}]}
} -result {bad pin Y timing cell_rise: family must be one of delay, constraint}

test write-unknown-attribute {a misspelt pin attribute fails rather than going unwritten} -body {
    failure {::selvo::liberty::cellgroup {name bad pins {A {direction input capacitence 0.001}}}}
} -result {bad pin A: unknown attribute capacitence}

test write-comment-end {a comment holding the comment end fails} -body {
    failure {::selvo::liberty::cellgroup {name bad comment {a */ b}}}
} -result {bad: comment contains '*/'}

# read back

test tables-round-trip {tables read back from a written file equal those written} -body {
    set written [flop]
    set read [::selvo::liberty::tables $flopfile dfxtp_1]
    set mismatches 0
    set checked 0
    dict for {pin attributes} [dict get $written pins] {
        foreach timing [dict get $attributes timing] readback [dict get $read $pin] {
            foreach key {related_pin timing_type} {
                if {[dict get $timing $key] ne [dict get $readback $key]} {incr mismatches}
            }
            dict for {name table} [dict get $timing tables] {
                set back [dict get $readback tables $name]
                if {[dict get $back family] ne [dict get $table family]} {incr mismatches}
                foreach key {index_1 index_2} {
                    if {[dict exists $table $key]} {
                        foreach a [dict get $table $key] b [dict get $back $key] {
                            if {![near $a $b]} {incr mismatches}
                        }
                    }
                }
                foreach a [concat {*}[dict get $table values]] b [concat {*}[dict get $back values]] {
                    incr checked
                    if {![near $a $b]} {incr mismatches}
                }
            }
        }
    }
    list [dict keys $read] [llength [dict get $read D]] $checked $mismatches
} -result {{CLK D Q} 2 299 0}

test tables-unknown-cell {} -body {
    failure {::selvo::liberty::tables $flopfile inv_2}
} -result "sky130_fd_sc_hd__inv_2: 0 cell groups in $flopfile, not one"

# lookup, on a table whose four corners differ in every grid cell

set table {index_1 {0.1 0.2 0.4} index_2 {0.01 0.02 0.05} values {{1.0 1.5 2.5} {1.2 2.0 3.1} {1.7 2.4 4.0}}}

test lookup-grid {grid points give their values} -body {
    list [::selvo::liberty::lookup $table 0.1 0.01] [::selvo::liberty::lookup $table 0.2 0.02] \
        [::selvo::liberty::lookup $table 0.4 0.05] [::selvo::liberty::lookup $table 0.4 0.01]
} -result {1.0 2.0 4.0 1.7}

test lookup-inside {bilinear inside the first grid cell} -body {
    near [::selvo::liberty::lookup $table 0.15 0.015] 1.425
} -result 1

test lookup-last-interval {off the grid in both axes, inside the last interval of each} -body {
    # dx = 0.5, dy = 1/3: (2.0 + 2.4) / 3 + (4.0 + 3.1) / 6
    near [::selvo::liberty::lookup $table 0.3 0.03] 2.65
} -result 1

test lookup-above {beyond both axes: linear from the last interval} -body {
    # dx = dy = 2: 2.0 - 2 * 2.4 + 4 * 4.0 - 2 * 3.1
    near [::selvo::liberty::lookup $table 0.6 0.08] 7.0
} -result 1

test lookup-below {below both axes: linear from the first interval} -body {
    # dx = dy = -0.5: 2.25 * 1.0 - 0.75 * 1.2 + 0.25 * 2.0 - 0.75 * 1.5
    near [::selvo::liberty::lookup $table 0.05 0.005] 0.725
} -result 1

test lookup-mixed {below the first axis and above the second} -body {
    # dx = -0.5, dy = 2 on the cell of rows 0 and 1, columns 1 and 2
    near [::selvo::liberty::lookup $table 0.05 0.08] 3.15
} -result 1

test lookup-one-dimension {} -body {
    set line {index_1 {0.01 0.5 1.5} values {0.2 0.8 2.5}}
    list [near [::selvo::liberty::lookup $line 1.0] 1.65] [near [::selvo::liberty::lookup $line 2.0] 3.35] \
        [near [::selvo::liberty::lookup $line 0.0] [expr {0.2 - 0.6 * 0.01 / 0.49}]]
} -result {1 1 1}

test lookup-single-column {an axis of one point is constant along it} -body {
    near [::selvo::liberty::lookup {index_1 {0.1 0.2} index_2 {0.01} values {{1.0} {3.0}}} 0.25 0.5] 4.0
} -result 1

test lookup-garbled {a missing coordinate, a bad number and a ragged table fail} -body {
    list [failure {::selvo::liberty::lookup $table 0.1}] [failure {::selvo::liberty::lookup $table 0.1 x}] \
        [failure {::selvo::liberty::lookup {index_1 {0.1 0.2} index_2 {1 2} values {{1 2} {3}}} 0.1 1}]
} -result {{lookup: a two-dimensional table needs two coordinates} {lookup: 'x' is not a number} {lookup: a row of 1 values for 2 index_2 points}}

test lookup-opensta {OpenSTA's report_dcalc looks up the same values, inside and outside the grid} -body {
    set verilog [write top.v "module top (clk, d, q);\n  input clk, d;\n  output q;\n  sky130_fd_sc_hd__dfxtp_1 u1 (.CLK(clk), .D(d), .Q(q));\nendmodule\n"]
    set points {0.9 0.12 2.0 0.3}
    set script "read_liberty $flopfile\nread_verilog $verilog\nlink_design top\n"
    foreach {slew load} $points {
        append script "set_input_transition $slew \[get_ports clk\]\nset_load $load \[get_ports q\]\n"
        append script "report_dcalc -from u1/CLK -to u1/Q -digits 8\n"
    }
    set reported [regexp -all -inline {Table value = ([-0-9.]+)} [opensta $script]]
    set q [lindex [dict get [::selvo::liberty::tables $flopfile dfxtp_1] Q] 0]
    set results {}
    foreach {slew load} $points {
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            set reported [lassign $reported -> value]
            # OpenSTA holds tables and coordinates in single precision
            lappend results [near $value [::selvo::liberty::lookup [dict get $q tables $name] $slew $load] 1e-6]
        }
    }
    list [llength $results] [lsort -unique $results] $reported
} -result {8 1 {}}

# lookup on the written setup table, whose values run from about 0.05 to 7 ns and
# whose four corners differ in every grid cell

test lookup-constraint-last-interval {a constraint table off the grid in both axes, in the last interval} -body {
    set setup [dict get [lindex [dict get [::selvo::liberty::tables $flopfile dfxtp_1] D] 0] tables rise_constraint]
    # related 1.2 ns and constrained 1.0 ns lie in the last interval, 0.866025 to 1.5, of each axis
    set u [expr {(1.2 - 0.866025) / (1.5 - 0.866025)}]
    set w [expr {(1.0 - 0.866025) / (1.5 - 0.866025)}]
    set corner {{x y} {expr {0.05 + 0.1 * sqrt($x) + 0.2 * $y + 3.0 * $x * $y}}}
    set expected [expr {(1 - $u) * (1 - $w) * [apply $corner 0.866025 0.866025] + $u * (1 - $w) * [apply $corner 1.5 0.866025]
        + (1 - $u) * $w * [apply $corner 0.866025 1.5] + $u * $w * [apply $corner 1.5 1.5]}]
    near [::selvo::liberty::lookup $setup 1.2 1.0] $expected 1e-6
} -result 1

test lookup-constraint-opensta {OpenSTA's library setup and hold times are the written tables looked up, for both data edges} -body {
    set verilog [write top.v "module top (clk, d, q);\n  input clk, d;\n  output q;\n  sky130_fd_sc_hd__dfxtp_1 u1 (.CLK(clk), .D(d), .Q(q));\nendmodule\n"]
    set script "read_liberty $flopfile\nread_verilog $verilog\nlink_design top\n"
    append script "create_clock -period 20 -name clk \[get_ports clk\]\nset_clock_transition 1.2 \[get_clocks clk\]\n"
    append script "set_input_transition 1.0 \[get_ports d\]\nset_input_delay 1 -clock clk \[get_ports d\]\n"
    foreach {delay edge} {max -rise_to max -fall_to min -rise_to min -fall_to} {
        append script "report_checks $edge u1/D -path_delay $delay -format full -digits 6\n"
    }
    set reported [regexp -all -inline {(-?[0-9.]+)\s+-?[0-9.]+\s+library (setup|hold) time} [opensta $script]]
    set d [dict get [::selvo::liberty::tables $flopfile dfxtp_1] D]
    set results {}
    foreach {kind index} {setup 0 setup 0 hold 1 hold 1} table {rise_constraint fall_constraint rise_constraint fall_constraint} {
        set reported [lassign $reported -> value which]
        # the required time moves by minus the setup and by the hold
        set value [expr {$which eq "setup" ? -$value : $value}]
        lappend results $which [near $value [::selvo::liberty::lookup [dict get [lindex $d $index] tables $table] 1.2 1.0] 1e-5]
    }
    set results
} -result {setup 1 setup 1 hold 1 hold 1}

# load limit, on transition tables whose corners all differ, with max_transition 1.5 ns

proc transition {rows} {
    dict create family delay index_1 {0.1 0.5 1.5} index_2 {0.01 0.04 0.09 0.16} values $rows
}

# every row crosses 1.5 ns in the last load interval, the 1.5 ns row first
set rising [transition {{0.11 0.42 0.97 1.62} {0.13 0.47 1.06 1.71} {0.16 0.53 1.18 1.94}}]
# the middle row crosses in the middle interval, though the last row ends higher
set middle [transition {{0.11 0.42 0.97 1.62} {0.14 0.61 1.58 1.84} {0.16 0.53 1.18 1.94}}]
# no row reaches 1.5 ns
set below [transition {{0.11 0.42 0.97 1.32} {0.13 0.47 1.06 1.41} {0.16 0.53 1.18 1.44}}]

test load-limit-crossing {the limit is the load where the worst row crosses max_transition, rounded down} -body {
    set limit [::selvo::liberty::loadlimit [dict create rise $rising] 1.5 worst]
    # the 1.5 ns row: 0.09 + 0.07 * (1.5 - 1.18) / (1.94 - 1.18) = 0.1194737 pF, which
    # rounds to nearest as 0.119474
    set crossing [expr {0.09 + 0.07 * 0.32 / 0.76}]
    list $limit [dict get $worst table] [dict get $worst slew] [near [dict get $worst load] $crossing]
} -result {0.119473 rise 1.5 1}

test load-limit-between-rows {at the limit no slew between rows or past the crossing row lies above max_transition} -body {
    set limit [::selvo::liberty::loadlimit [dict create rise $rising] 1.5]
    set crossing [expr {0.09 + 0.07 * 0.32 / 0.76}]
    set found {}
    # off the grid in both axes, in the first and last slew interval and at the rows
    foreach slew {0.1 0.3 0.5 0.9 1.2 1.5} {
        lappend found [expr {[::selvo::liberty::lookup $rising $slew $limit] <= 1.5}]
    }
    lappend found [near [::selvo::liberty::lookup $rising 1.5 $crossing] 1.5] \
        [expr {[::selvo::liberty::lookup $rising 1.5 [expr {$limit + 1e-6}]] > 1.5}]
} -result {1 1 1 1 1 1 1 1}

test load-limit-middle-row {a row between the first and last sets the limit in an inner interval} -body {
    set limit [::selvo::liberty::loadlimit [dict create fall $middle] 1.5 worst]
    # the 0.5 ns row: 0.04 + 0.05 * (1.5 - 0.61) / (1.58 - 0.61) = 0.0858763 pF
    list $limit [dict get $worst slew] [near [dict get $worst load] [expr {0.04 + 0.05 * 0.89 / 0.97}]]
} -result {0.0858762 0.5 1}

test load-limit-never {a table that stays below max_transition gives its last load} -body {
    set limit [::selvo::liberty::loadlimit [dict create rise $below] 1.5 worst]
    list $limit [dict get $worst slew]
} -result {0.16 0.1}

test load-limit-last-load {just short of, at and just past max_transition at the last load} -body {
    set results {}
    foreach last {1.4999 1.5 1.5001} {
        set table [transition [list {0.11 0.42 0.97 1.32} [list 0.16 0.53 1.18 $last]]]
        dict set table index_1 {0.1 1.5}
        lappend results [::selvo::liberty::loadlimit [dict create rise $table] 1.5]
    }
    # 0.09 + 0.07 * 0.32 / 0.3201 = 0.15997813 pF
    set results
} -result {0.16 0.16 0.159978}

test load-limit-first-load {just short of max_transition at the first load crosses just past it} -body {
    set table [transition {{1.4999 1.52 1.61 1.72} {0.13 0.47 1.06 1.41} {0.16 0.53 1.18 1.44}}]
    # 0.01 + 0.03 * 0.0001 / 0.0201 = 0.010149254 pF
    ::selvo::liberty::loadlimit [dict create rise $table] 1.5
} -result 0.0101492

test load-limit-least {of two tables with unequal crossings the smaller wins in either order} -body {
    set results {}
    foreach order [list [list rise $rising fall $middle] [list fall $middle rise $rising]] {
        lappend results [::selvo::liberty::loadlimit $order 1.5 worst] [dict get $worst table]
    }
    foreach order [list [list rise $rising fall $below] [list fall $below rise $rising]] {
        lappend results [::selvo::liberty::loadlimit $order 1.5 worst] [dict get $worst table]
    }
    set results
} -result {0.0858762 fall 0.0858762 fall 0.119473 rise 0.119473 rise}

test load-limit-rounding {the limit is rounded down to six figures, also across a decade} -body {
    lmap value {0.1194737 0.11947300 0.0999999999 1.0 0.100000001 0} {::selvo::liberty::Down $value}
} -result {0.119473 0.119473 0.0999999 1 0.1 0}

test load-limit-over-at-first-load {a transition at or above max_transition at the first load fails} -body {
    list [failure {::selvo::liberty::loadlimit [dict create {Q rise_transition} \
            [transition {{0.11 0.42 0.97 1.62} {1.5 1.6 1.7 1.8} {0.16 0.53 1.18 1.94}}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create {Q fall_transition} \
            [transition {{0.11 0.42 0.97 1.62} {0.13 0.47 1.06 1.71} {1.52 1.6 1.7 1.8}}]] 1.5}]
} -result {{Q rise_transition: transition 1.5 ns at slew 0.5 ns reaches max_transition 1.5 ns at the first load 0.01 pF} {Q fall_transition: transition 1.52 ns at slew 1.5 ns reaches max_transition 1.5 ns at the first load 0.01 pF}}

test load-limit-missing {no tables, or a table without index_2 or values, fails} -body {
    list [failure {::selvo::liberty::loadlimit {} 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise $rising fall [dict remove $middle index_2]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create fall [dict remove $middle values]] 1.5}]
} -result {{load limit: no transition tables} {fall: no index_2} {fall: no values}}

test load-limit-garbled {a value or index that is not a number fails naming the table} -body {
    list [failure {::selvo::liberty::loadlimit [dict create rise \
            [transition {{0.11 0.42 0.97 1.62} {0.13 0.47 1.0x6 1.71} {0.16 0.53 1.18 1.94}}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise [dict replace $rising index_2 {0.01 0.04 nan 0.16}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise $rising] high}]
} -result {{rise values: '1.0x6' is not a number} {rise index_2: 'nan' is not a number} {load limit: max_transition 'high' is not a positive number}}

test load-limit-short-row {a row shorter than index_2, or rows short of index_1, fail} -body {
    list [failure {::selvo::liberty::loadlimit [dict create rise \
            [transition {{0.11 0.42 0.97 1.62} {0.13 0.47 1.06} {0.16 0.53 1.18 1.94}}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise \
            [transition {{0.11 0.42 0.97 1.62} {0.13 0.47 1.06 1.71}}]] 1.5}]
} -result {{rise: a row of 3 values for 4 index_2 points} {rise: 2 rows for 3 index_1 points}}

test load-limit-axis {an axis that does not increase, an empty one and a negative load fail} -body {
    list [failure {::selvo::liberty::loadlimit [dict create rise [dict replace $rising index_2 {0.01 0.09 0.04 0.16}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise [dict replace $rising index_1 {0.1 0.5 0.5}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise [dict replace $rising index_2 {}]] 1.5}] \
        [failure {::selvo::liberty::loadlimit [dict create rise [dict replace $rising index_2 {-0.01 0.04 0.09 0.16}]] 1.5}]
} -result {{rise index_2: index not increasing at 0.04} {rise index_1: index not increasing at 0.5} {rise index_2: empty index} {rise index_2: negative load -0.01}}

test load-limit-celldict {the written max_capacitance of the latch is the least over both arcs, whichever is smaller} -body {
    set latch [::selvo::cell::load dlxtp_1]
    set capacitance {D {capacitance 0.0017 rise_capacitance 0.00172 fall_capacitance 0.00168}
                     GATE {capacitance 0.0018 rise_capacitance 0.00182 fall_capacitance 0.00178}}
    set results {}
    foreach {gate data} [list $rising $middle $middle $rising $below $below] {
        set tables [dict create cell_rise $below cell_fall $below rise_transition $gate fall_transition $below \
            data_cell_rise $below data_cell_fall $below data_rise_transition $below data_fall_transition $data]
        lappend results [dict get [::selvo::predict::celldict $latch $tables $capacitance ""] pins Q max_capacitance]
    }
    set results
} -result {0.0858762 0.0858762 0.16}

# merge

test merge-two {two per-cell files become one library with one header and the union of templates} -body {
    # the second file declares two templates the first lacks
    set output [file join $scratch merged.lib]
    set names [::selvo::liberty::merge $output [list $inverterfile $flopfile]]
    set text [::selvo::readfile $output]
    set items [::selvo::liberty::parse $text $output]
    set body [dict get [lindex [::selvo::liberty::groups $items library] 0] body]
    set templates {}
    foreach group [::selvo::liberty::groups $body lu_table_template] {
        lappend templates [lindex [dict get $group args] 0]
    }
    set same [expr {[::selvo::liberty::tables $output inv_2] eq [::selvo::liberty::tables $inverterfile inv_2]}]
    list $names [dict get [lindex $items 0] args] $templates \
        [llength [::selvo::liberty::groups $body operating_conditions]] \
        [regexp -all {time_unit :} $text] [regexp -all {made-up tables} $text] $same
} -result {{sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__dfxtp_1} selvo_sky130_fd_sc_hd__tt_025C_1v80 {selvo_constraint_3 selvo_constraint_5x5 selvo_delay_7x7} 1 1 1 1}

test merge-opensta {OpenSTA reads the merged library with no warning} -body {
    set log [opensta "read_liberty [file join $scratch merged.lib]\nputs \"cells \[llength \[get_lib_cells */*\]\]\""]
    list [regexp -nocase {warning|error} $log] [regexp {cells 2} $log]
} -result {0 1}

proc changedheader {from to} {
    set header [::selvo::liberty::header]
    dict set header text [string map [list $from $to] [dict get $header text]]
    write changed.lib [::selvo::liberty::library [::selvo::liberty::libraryname inv_2] $header [list [inverter]]]
}

test merge-time-unit {a file whose time unit differs fails naming it} -body {
    failure {::selvo::liberty::merge [file join $scratch bad.lib] [list $flopfile [changedheader {"1ns"} {"1ps"}]]}
} -match glob -result {*changed.lib: header differs from *dfxtp_1.lib in time_unit (1ps against 1ns), time_scale_ns (0.001 against 1.0)}

test merge-threshold {a file whose threshold differs fails naming it} -body {
    failure {::selvo::liberty::merge [file join $scratch bad.lib] [list $flopfile \
        [changedheader {input_threshold_pct_rise : 50.000000000} {input_threshold_pct_rise : 40.0}]]}
} -match glob -result {*changed.lib: header differs from *dfxtp_1.lib in input_threshold_pct_rise (40.0 against 50.000000000)}

test merge-other-header {a file whose header differs elsewhere fails naming the statement} -body {
    failure {::selvo::liberty::merge [file join $scratch bad.lib] [list $flopfile \
        [changedheader {voltage_map ("VPB", 1.8000000000);} {voltage_map ("VPB", 1.6);}]]}
} -match glob -result {*changed.lib: header differs from *dfxtp_1.lib at 'voltage_map ("VPB", 1.6);'}

test merge-duplicate {a cell in two files fails} -body {
    failure {::selvo::liberty::merge [file join $scratch bad.lib] [list $flopfile $inverterfile $flopfile]}
} -match glob -result {*dfxtp_1.lib: cell sky130_fd_sc_hd__dfxtp_1 is also in an earlier file}

test merge-garbled {a garbled per-cell file fails and nothing is written} -body {
    set garbled [write garbled.lib [string range [::selvo::readfile $inverterfile] 0 end-3]]
    list [failure {::selvo::liberty::merge [file join $scratch none.lib] [list $flopfile $garbled]}] \
        [file exists [file join $scratch none.lib]]
} -match glob -result {{*garbled.lib line *: unbalanced braces: group * is not closed} 0}

test merge-nothing {} -body {
    failure {::selvo::liberty::merge [file join $scratch bad.lib] {}}
} -result {merge: no per-cell files}

file delete -force $scratch
cleanupTests

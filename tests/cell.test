package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

# signal pins and directions of a cell's first module in the kit's Verilog models
proc verilog {cell} {
    set text [::selvo::readfile [::selvo::kit::file verilog]]
    set start [string first "module [::selvo::kit::fullname $cell] (" $text]
    if {$start < 0} {
        error "no module for $cell"
    }
    set end [string first endmodule $text $start]
    set pins {}
    foreach line [split [string range $text $start $end] \n] {
        if {[regexp {^\s*(input|output)\s+(\w+)\s*;} $line -> direction pin]
                && $pin ni {VPWR VGND VPB VNB}} {
            lappend pins $pin $direction
        }
    }
    lsort -stride 2 $pins
}

proc described {cell} {
    set pins {}
    dict for {pin attributes} [dict get [::selvo::cell::load $cell] pins] {
        lappend pins $pin [dict get $attributes direction]
    }
    lsort -stride 2 $pins
}

foreach path [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $path]]
    test cell-verilog-$cell "pins of $cell agree with the kit's Verilog model" -body {
        expr {[described $cell] eq [verilog $cell]}
    } -result 1
}

test cell-dfxtp-storage {the flop's storage and arc} -body {
    set description [::selvo::cell::load sky130_fd_sc_hd__dfxtp_1]
    list [dict get $description storage] [dict get $description arcs]
} -result {{kind ff names {IQ IQ_N} clocked_on CLK next_state D} {{from CLK to Q type rising_edge sense non_unate}}}

test cell-unknown {an unknown cell fails and lists the known ones} -body {
    ::selvo::cell::load dfxtp_9
} -returnCodes error -match glob -result {unknown cell dfxtp_9; selvo knows dfxtp_1, *}

test cell-kit {a kit that is not on the machine fails} -setup {
    set ::env(SELVO_KIT) nokit
} -body {
    ::selvo::kit::file liberty
} -cleanup {
    unset ::env(SELVO_KIT)
} -returnCodes error -match glob -result {kit nokit not found*}

set scratch [file join /tmp selvo-cell-test-[pid]]
file mkdir [file join $scratch cells]

proc garbled {text} {
    global root scratch
    set saved $::selvo::root
    set ::selvo::root $scratch
    ::selvo::writefile [file join $scratch cells buf_2.tcl] $text
    try {
        ::selvo::cell::load buf_2
    } finally {
        set ::selvo::root $saved
    }
}

test cell-garbled-direction {a pin with an unknown direction fails} -body {
    garbled "pin A inout\npin X output function A"
} -returnCodes error -match glob -result {buf_2: bad cell description *direction must be input or output}

test cell-garbled-function {an output without a function fails} -body {
    garbled "pin A input\npin X output"
} -returnCodes error -result {buf_2: output pin X has no function}

test cell-garbled-arc {an arc naming an unknown pin fails} -body {
    garbled "pin A input\npin X output function A\narc B X combinational positive_unate"
} -returnCodes error -result {buf_2: arc names unknown pin B}

test cell-garbled-command {a command the description language lacks fails} -body {
    garbled "pin A input\nexec true"
} -returnCodes error -match glob -result {buf_2: bad cell description *}

test cell-missing {a cell without a description fails} -body {
    set saved $::selvo::root
    set ::selvo::root $scratch
    file delete [file join $scratch cells buf_2.tcl]
    try {::selvo::cell::load buf_2} finally {set ::selvo::root $saved}
} -returnCodes error -match glob -result {buf_2: no cell description *}

# selvo check

test cell-check {check accepts a described cell and refuses an unknown cell, an undescribed one and a wrong library} -setup {
    set saved [array get ::env SELVO_LIBRARY]
} -body {
    set results [list [::selvo::cell::check dfxtp_1]]
    foreach name {dfxtp_9 dfrtp_4} {
        lappend results [catch {::selvo::cell::check $name} message] $message
    }
    foreach library {nokit sky130_fd_io} {
        set ::env(SELVO_LIBRARY) $library
        lappend results [catch {::selvo::cell::check dfxtp_1} message] $message
    }
    set results
} -cleanup {
    unset -nocomplain ::env(SELVO_LIBRARY)
    array set ::env $saved
} -match glob -result {{sky130_fd_sc_hd__dfxtp_1: kit */sky130A, description */cells/dfxtp_1.tcl} 1 {unknown cell dfxtp_9; selvo knows dfxtp_1, *} 1 {dfrtp_4: no cell description */cells/dfrtp_4.tcl} 1 {kit library nokit not found: no folder */sky130A/libs.ref/nokit} 1 {kit library sky130_fd_io has no cell descriptions; selvo knows sky130_fd_sc_hd}}

file delete -force $scratch
cleanupTests

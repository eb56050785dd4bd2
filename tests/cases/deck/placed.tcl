# Run in a tclsh of its own by tests/deck.test, with the selvo of the project copy
# given first, so that the copy's own root and build folder place every path.
lassign $argv project mode
lappend auto_path [file join $project tcl]
package require selvo

proc netlist {cell ports} {
    ::selvo::writefile [::selvo::build extracted $cell.spice] ".subckt $cell $ports\n.ends\n"
}

# the stand-in load, written unless the test has already placed one
proc placed {} {
    set load [::selvo::build extracted load.spice]
    if {![file exists $load]} {
        ::selvo::writefile $load ".subckt load out\nc1 out 0 1p\n.ends\n"
    }
    set driver [file join $::selvo::root tests cases deck driver.spice]
    set text [string map [list @DRIVER@ $driver @LOAD@ $load] \
        [::selvo::readfile [file join $::selvo::root tests cases deck placed.sp]]]
    dict create label placed text $text expected delay
}

# one deck of each bench, and the text a constraint probe is keyed by, on stand-in
# netlists with the ports of the kit's schematic
proc benches {} {
    netlist sky130_fd_sc_hd__dfxtp_1 {CLK D VGND VNB VPB VPWR Q}
    netlist sky130_fd_sc_hd__inv_2 {A VGND VNB VPB VPWR Y}
    set flop [::selvo::cell::load dfxtp_1]
    set inverter [::selvo::cell::load inv_2]
    set facts [::selvo::measure::thresholds]
    set rule [::selvo::constraint::criterion pushout 0.1]
    set bench [::selvo::constraint::bench $flop rise $facts $rule]
    set point [dict create related 0.01 constrained 0.01 timing [::selvo::constraint::timing 0.01 0.01 $facts]]
    dict create \
        clock_to_q [::selvo::measure::clock_to_q_deck $flop 0.01 0.0005 $facts] \
        capacitance [::selvo::measure::capacitance_deck $flop D {} $facts] \
        constraint [dict create text [::selvo::probe::text [::selvo::constraint::request $bench $point setup 100 2000 \
            setup_rise "dfxtp_1 setup"]]] \
        combinational [::selvo::plain::deck $inverter {{0.01 0.0005}} $facts] \
        ring [::selvo::ring::deck [lrepeat 3 sky130_fd_sc_hd__inv_2] 0.1 $facts] \
        placed [placed]
}

switch -- $mode {
    keys {
        set models [::selvo::kit::file models]
        dict for {name deck} [benches] {
            set text [dict get $deck text]
            puts [list $name [::selvo::deck::key $text] [::sha2::sha256 -hex $text] \
                [expr {[string first $models [::selvo::deck::Placed $text]] >= 0}]]
        }
    }
    run {
        set results [::selvo::deck::run placed [list [placed]]]
        puts [list [dict get $::selvo::deck::tally ran] [dict get $::selvo::deck::tally cached] [lindex $results 0]]
    }
}

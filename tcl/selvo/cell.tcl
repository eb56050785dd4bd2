namespace eval ::selvo::cell {
    variable description
}

# a cell description is a Tcl script of a few commands, read in a namespace of its own
proc ::selvo::cell::load {name} {
    variable description
    set short [::selvo::kit::cell $name]
    set path [file join $::selvo::root cells $short.tcl]
    if {![file readable $path]} {
        ::selvo::fail "$short: no cell description $path"
    }
    set description [dict create short $short name [::selvo::kit::fullname $short] \
        pins {} arcs {} constraints {} storage {} footprint {} source $path]
    set interpreter [interp create -safe]
    foreach command {storage footprint pin arc constraint} {
        $interpreter alias $command ::selvo::cell::$command
    }
    try {
        $interpreter eval [::selvo::readfile $path]
    } on error message {
        ::selvo::fail "$short: bad cell description $path: $message"
    } finally {
        interp delete $interpreter
    }
    foreach {pin attributes} [dict get $description pins] {
        if {[dict get $attributes direction] eq "output" && ![dict exists $attributes function]} {
            ::selvo::fail "$short: output pin $pin has no function"
        }
    }
    foreach arc [concat [dict get $description arcs] [dict get $description constraints]] {
        foreach end {from to} {
            if {![dict exists $description pins [dict get $arc $end]]} {
                ::selvo::fail "$short: arc names unknown pin [dict get $arc $end]"
            }
        }
    }
    return $description
}

proc ::selvo::cell::storage {kind names args} {
    variable description
    if {$kind ni {ff latch}} {
        error "storage kind must be ff or latch, not $kind"
    }
    if {[llength $names] != 2 || [llength $args] % 2} {
        error "storage wants two state names and attribute pairs"
    }
    dict set description storage [dict create kind $kind names $names {*}$args]
}

proc ::selvo::cell::footprint {name} {
    variable description
    dict set description footprint $name
}

proc ::selvo::cell::pin {name direction args} {
    variable description
    if {$direction ni {input output}} {
        error "pin $name: direction must be input or output"
    }
    set attributes [dict create direction $direction]
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            clock    {dict set attributes clock true}
            function {set args [lassign $args value]; dict set attributes function $value}
            default  {error "pin $name: unknown attribute $word"}
        }
    }
    dict set description pins $name $attributes
}

proc ::selvo::cell::arc {from to type sense} {
    variable description
    dict lappend description arcs [dict create from $from to $to type $type sense $sense]
}

# setup and hold of pin to against the given edge of pin from
proc ::selvo::cell::constraint {to from edge} {
    variable description
    if {$edge ni {rising falling}} {
        error "constraint on $to: edge must be rising or falling"
    }
    dict lappend description constraints [dict create from $from to $to edge $edge]
}

# pins of one direction, in the order the description gives them
proc ::selvo::cell::pins {description direction} {
    set names {}
    dict for {pin attributes} [dict get $description pins] {
        if {[dict get $attributes direction] eq $direction} {
            lappend names $pin
        }
    }
    return $names
}

# What make asks before any step: the kit, its library and files, and the cell's description.
proc ::selvo::cell::check {name} {
    set description [load $name]
    foreach kind {gds spice lef liberty models magicrc} {
        ::selvo::kit::file $kind
    }
    return "[dict get $description name]: kit [::selvo::kit::root], description [dict get $description source]"
}

# the pin that clocks the storage and the pin it stores: clocked_on and next_state of a
# flip-flop, enable and data_in of a latch
proc ::selvo::cell::clock {description} {
    Storage $description clocked_on enable
}

proc ::selvo::cell::data {description} {
    Storage $description next_state data_in
}

proc ::selvo::cell::Storage {description flipflop latch} {
    set storage [dict get $description storage]
    if {$storage eq ""} {
        ::selvo::fail "[dict get $description short]: no storage group"
    }
    set key [expr {[dict get $storage kind] eq "latch" ? $latch : $flipflop}]
    if {![dict exists $storage $key]} {
        ::selvo::fail "[dict get $description short]: storage names no $key"
    }
    dict get $storage $key
}

proc ::selvo::cell::is_latch {description} {
    set storage [dict get $description storage]
    expr {$storage ne "" && [dict get $storage kind] eq "latch"}
}

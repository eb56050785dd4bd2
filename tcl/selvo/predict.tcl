namespace eval ::selvo::predict {
    variable most 13
    # where interpolation is judged inside each grid cell, as fractions of its sides
    variable probes {0.25 0.5 0.75}
    variable pgpins {
        VGND {pg_type primary_ground related_bias_pin VNB voltage_name VGND}
        VNB {pg_type pwell physical_connection device_layer voltage_name VNB}
        VPB {pg_type nwell physical_connection device_layer voltage_name VPB}
        VPWR {pg_type primary_power related_bias_pin VPB voltage_name VPWR}
    }
}

proc ::selvo::predict::load {name} {
    set cell [::selvo::kit::fullname $name]
    set path [::selvo::build fit $cell.json]
    if {![file exists $path]} {
        ::selvo::fail "$cell: no fit $path; run selvo fit first"
    }
    set record [::selvo::readjson $path]
    foreach key {cell source budget runs seed delay capacitance refused} {
        if {![dict exists $record $key]} {
            ::selvo::fail "$cell: fit $path lacks $key"
        }
    }
    if {[llength [dict get $record refused]]} {
        ::selvo::fail "$cell: refused fit, nothing is predicted: [join [dict get $record refused] {; }]"
    }
    return $record
}

proc ::selvo::predict::fits {record} {
    set fits {}
    dict for {table entry} [dict get $record delay tables] {
        dict set fits $table [::selvo::fit::Decode $entry]
    }
    return $fits
}

proc ::selvo::predict::between {low high fraction} {
    expr {$low + $fraction * ($high - $low)}
}

# Worst interpolation error of one grid cell as a share of the bound, found at the
# probes along each slew edge, each load edge and inside. OpenSTA interpolates linearly
# in the index values, so the probes are spaced linearly too.
proc ::selvo::predict::cellerror {fits s0 s1 c0 c1} {
    variable probes
    set edges [concat 0.0 $probes 1.0]
    set corners {}
    dict for {table fit} $fits {
        dict set corners $table [list \
            [::selvo::fit::eval $fit $s0 $c0] [::selvo::fit::eval $fit $s0 $c1] \
            [::selvo::fit::eval $fit $s1 $c0] [::selvo::fit::eval $fit $s1 $c1]]
    }
    set alongslew 0.0
    set alongload 0.0
    set inside 0.0
    foreach u $edges {
        foreach v $edges {
            set onslew [expr {($v == 0.0 || $v == 1.0) && $u != 0.0 && $u != 1.0}]
            set onload [expr {($u == 0.0 || $u == 1.0) && $v != 0.0 && $v != 1.0}]
            set interior [expr {$u ni {0.0 1.0} && $v ni {0.0 1.0}}]
            if {!$onslew && !$onload && !$interior} {
                continue
            }
            set slew [between $s0 $s1 $u]
            set load [between $c0 $c1 $v]
            dict for {table fit} $fits {
                lassign [dict get $corners $table] y00 y01 y10 y11
                set linear [expr {(1 - $u) * (1 - $v) * $y00 + (1 - $u) * $v * $y01
                    + $u * (1 - $v) * $y10 + $u * $v * $y11}]
                set exact [::selvo::fit::eval $fit $slew $load]
                set share [expr {abs($linear - $exact) / [::selvo::fit::bound delay $exact]}]
                if {$onslew} {
                    set alongslew [expr {max($alongslew, $share)}]
                } elseif {$onload} {
                    set alongload [expr {max($alongload, $share)}]
                } else {
                    set inside [expr {max($inside, $share)}]
                }
            }
        }
    }
    list $alongslew $alongload $inside
}

# Grid points are inserted midway in log coordinates wherever linear interpolation
# misses the surrogate by more than its share of the bound, up to 13 points an axis.
proc ::selvo::predict::refine {fits slews loads} {
    variable most
    set share [::selvo::fit::share interpolation]
    while 1 {
        set growslew {}
        set growload {}
        set worst 0.0
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                lassign [cellerror $fits [lindex $slews $i] [lindex $slews $i+1] \
                    [lindex $loads $j] [lindex $loads $j+1]] alongslew alongload inside
                set worst [expr {max($worst, $alongslew, $alongload, $inside)}]
                if {$alongslew > $share || ($inside > $share && $alongslew >= $alongload)} {
                    dict set growslew $i [expr {max($alongslew, $inside)}]
                }
                if {$alongload > $share || ($inside > $share && $alongload > $alongslew)} {
                    dict set growload $j [expr {max($alongload, $inside)}]
                }
            }
        }
        if {![dict size $growslew] && ![dict size $growload]} {
            return [dict create index_1 $slews index_2 $loads worst $worst]
        }
        set before [expr {[llength $slews] + [llength $loads]}]
        set slews [insert $slews $growslew $most]
        set loads [insert $loads $growload $most]
        if {[llength $slews] + [llength $loads] == $before} {
            return [dict create index_1 $slews index_2 $loads worst $worst]
        }
    }
}

# the worst intervals first, while the axis has room
proc ::selvo::predict::insert {axis grow most} {
    set order [lsort -real -decreasing -stride 2 -index 1 $grow]
    set added {}
    foreach {interval error} $order {
        if {[llength $axis] + [llength $added] >= $most} {
            break
        }
        set low [lindex $axis $interval]
        set high [lindex $axis $interval+1]
        lappend added [format %.6g [expr {sqrt($low * $high)}]]
    }
    lsort -real [concat $axis $added]
}

proc ::selvo::predict::table {fit slews loads} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [format %.6g [::selvo::fit::eval $fit $slew $load]]
        }
        lappend rows $row
    }
    dict create family delay index_1 $slews index_2 $loads values $rows
}

proc ::selvo::predict::describe {record grid} {
    set lines [list "Written by selvo predict (make lib) from [dict get $record runs] clock-to-Q runs of ngspice" \
        "(budget [dict get $record budget], seed [dict get $record seed]) and one pin-capacitance run per input" \
        "pin and side state, on the netlist selvo extract made from the kit layout, C only." \
        "Source hash [dict get $record source]." \
        [format "Linear interpolation between written points is within %.0f%% of the bound." \
            [expr {100 * [::selvo::fit::share interpolation]}]]]
    join $lines \n
}

proc ::selvo::predict::celldict {description record} {
    variable pgpins
    set cell [dict get $description name]
    set fits [fits $record]
    set slews [dict get $record delay index_1]
    set loads [dict get $record delay index_2]
    set grid [refine $fits $slews $loads]
    if {[dict get $grid worst] > [::selvo::fit::share interpolation]} {
        ::selvo::fail [format "%s: interpolation misses the surrogate by %.0f%% of the bound with %d by %d points" \
            $cell [expr {100 * [dict get $grid worst]}] [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
    }
    set slews [dict get $grid index_1]
    set loads [dict get $grid index_2]
    set pins {}
    dict for {pin attributes} [dict get $description pins] {
        set entry [dict create direction [dict get $attributes direction]]
        if {[dict get $attributes direction] eq "input"} {
            if {[dict exists $attributes clock]} {
                dict set entry clock true
            }
            if {![dict exists $record capacitance $pin]} {
                ::selvo::fail "$cell: no capacitance measured at pin $pin"
            }
            foreach key {capacitance rise_capacitance fall_capacitance} {
                dict set entry $key [format %.6g [dict get $record capacitance $pin $key]]
            }
            dict set entry max_transition [lindex $slews end]
        } else {
            dict set entry function [dict get $attributes function]
            dict set entry max_capacitance [lindex $loads end]
            dict set entry max_transition [lindex $slews end]
            set timing {}
            foreach arc [dict get $description arcs] {
                if {[dict get $arc to] ne $pin} {
                    continue
                }
                set tables {}
                foreach table {cell_rise rise_transition cell_fall fall_transition} {
                    dict set tables $table [table [dict get $fits $table] $slews $loads]
                }
                lappend timing [dict create related_pin [dict get $arc from] \
                    timing_type [dict get $arc type] timing_sense [dict get $arc sense] tables $tables]
            }
            dict set entry timing $timing
        }
        dict set entry related_power_pin VPWR
        dict set entry related_ground_pin VGND
        dict set pins $pin $entry
    }
    set out [dict create name $cell comment [describe $record $grid] \
        area [::selvo::liberty::area $cell]]
    if {[dict get $description footprint] ne ""} {
        dict set out footprint [dict get $description footprint]
    }
    dict set out storage [dict get $description storage]
    dict set out pg_pins $pgpins
    dict set out pins $pins
    return $out
}

proc ::selvo::predict::run {name folder} {
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    set record [load $cell]
    if {[dict get $record source] ne [::selvo::source_hash $cell]} {
        ::selvo::fail "$cell: the fit was made from other sources; run selvo sample and fit again"
    }
    set text [::selvo::liberty::library [::selvo::liberty::libraryname $cell] \
        [::selvo::liberty::header] [list [celldict $description $record]]]
    set path [file join $folder $cell.lib]
    ::selvo::writefile $path $text
    return $path
}

# Only cells with a per-cell file and an accepted fit are merged; the others are
# named, and signoff then fails their present item unless signoff/pending lists them.
proc ::selvo::predict::merge {output folder cells} {
    set files {}
    set left {}
    foreach name $cells {
        set cell [::selvo::kit::fullname $name]
        set path [file join $folder $cell.lib]
        set fit [::selvo::build fit $cell.json]
        if {![file exists $path]} {
            lappend left "$cell (no $path)"
        } elseif {![file exists $fit] || [llength [dict get [::selvo::readjson $fit] refused]]} {
            lappend left "$cell (fit refused or missing)"
        } elseif {![regexp {Source hash ([0-9a-f]{64})} [::selvo::readfile $path] -> hash]
                  || [catch {::selvo::source_hash $cell} current] || $hash ne $current} {
            lappend left "$cell ($path was made from other sources)"
        } else {
            lappend files $path
        }
    }
    if {[llength $left]} {
        puts stderr "selvo merge: left out [join $left {, }]"
    }
    if {![llength $files]} {
        ::selvo::fail "merge: no cell to write"
    }
    ::selvo::liberty::merge $output $files
    return $output
}

# the basis study on a direct characterisation of the whole template grid
proc ::selvo::predict::study {name output} {
    set direct [::selvo::sample::load $name .direct]
    set measured [dict get $direct delay points]
    set tables {}
    foreach {table result} $::selvo::sample::delaytables {
        dict set tables $table [::selvo::sample::training $measured $table]
    }
    set indices [dict create index_1 [dict get $direct delay index_1] index_2 [dict get $direct delay index_2]]
    set bases [dict keys [dict get $::selvo::fit::bases delay]]
    set result [::selvo::fit::study $tables $bases {8 12 16} \
        [list ::selvo::predict::choose $indices]]
    set text "# Basis study of the delay and slew family\n\n"
    append text "This file is generated by `selvo study [dict get $direct cell]` from the direct run\
        `selvo sample [dict get $direct cell] -direct`, which simulated all\
        [llength $measured] points of the template grid (source hash [dict get $direct source]).\
        For each budget the sampler's own rule chose the points, with the direct results standing in for ngspice.\n\n"
    append text [::selvo::fit::studyreport $result] \n
    if {$output ne ""} {
        ::selvo::writefile $output $text
    }
    return $text
}

# the sampler's own rule, with the direct grid standing in for ngspice
proc ::selvo::predict::choose {indices basis budget callbacks} {
    variable ::selvo::sample::seed
    set all [::selvo::sample::candidates $indices]
    set terms [llength [::selvo::fit::terms $basis]]
    set chosen [::selvo::sample::spread $indices [::selvo::sample::initial $budget $terms] $seed]
    while {[llength $chosen] < $budget} {
        set left [lmap point $all {if {$point in $chosen} continue; set point}]
        set spreadlists [lmap {table callback} $callbacks {{*}$callback $chosen $left}]
        set pick [::selvo::sample::largest $left $spreadlists]
        lappend chosen $pick
    }
    return $chosen
}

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
    foreach key {cell source budget runs seed delay constraint capacitance refused left_out} {
        if {![dict exists $record $key]} {
            ::selvo::fail "$cell: fit $path lacks $key"
        }
    }
    if {[llength [dict get $record refused]]} {
        ::selvo::fail "$cell: refused fit, nothing is predicted: [join [dict get $record refused] {; }]"
    }
    return $record
}

# the accepted fits of one family
proc ::selvo::predict::fits {record {family delay}} {
    set fits {}
    dict for {table entry} [dict get $record $family tables] {
        set fit [::selvo::fit::Decode $entry]
        if {[dict get $fit refused] eq ""} {
            dict set fits $table $fit
        }
    }
    return $fits
}

# The worst training residual and leave-one-out error of each refused constraint table,
# in ps, as the comment of a cell whose arc is left out names them.
proc ::selvo::predict::misses {record} {
    set out {}
    dict for {table entry} [dict get $record constraint tables] {
        if {[dict get $entry refused] ne ""} {
            lappend out "$table refused, [dict get $entry refused]"
        }
    }
    return $out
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
                set share [expr {abs($linear - $exact) / [::selvo::fit::bound [dict get $fit family] $exact]}]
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
    dict create family [dict get $fit family] index_1 $slews index_2 $loads values $rows
}

proc ::selvo::predict::describe {record} {
    set rule [::selvo::constraint::criterion [dict get $record constraint criterion] [dict get $record constraint fraction]]
    lassign [dict get $record constraint probes] searches mean most
    set constraint [dict get $record constraint]
    set runs "[dict get $record runs] clock-to-Q runs of ngspice"
    if {[dict exists $record delay tables data_cell_rise]} {
        set runs "[dict get $record runs] GATE-to-Q and [dict get $record runs] D-to-Q runs of ngspice"
    }
    set lines [list "Written by selvo predict (make lib) from $runs" \
        "(budget [dict get $record budget], seed [dict get $record seed]), [dict get $constraint runs] points of setup and hold" \
        "searches under the [::selvo::constraint::describe $rule] criterion in [dict get $constraint rounds] rounds" \
        [format "(%d searches, %.1f probes a search on average, stop width %.4f ps, time step %g ps)," \
            $searches $mean [dict get $constraint width] [dict get $constraint step]] \
        "and one pin-capacitance run per input pin and side state, on the netlist selvo extract made" \
        "from the kit layout, C only." \
        "Source hash [dict get $record source]." \
        [format "Linear interpolation between written delay and slew points is within %.0f%% of the bound." \
            [expr {100 * [::selvo::fit::share interpolation]}]] \
        [format "Setup and hold are a cross approximation on %d by %d values, skeleton rows at related slews %s ns\
            and columns at constrained slews %s ns, with %d check nodes. The axes come from %s. Their study found\
            linear interpolation within %.2f ps along the related slew and %.2f ps along the constrained slew\
            on every written line." \
            [llength [dict get $constraint index_1]] [llength [dict get $constraint index_2]] \
            [join [dict get $constraint rows] ", "] [join [dict get $constraint columns] ", "] \
            [llength [dict get $constraint checks]] [dict get $constraint axes] \
            {*}[dict get $constraint misses]]]
    dict for {table entry} [dict get $constraint tables] {
        if {[dict get $entry refused] eq ""} {
            lappend lines [format "%s: rank %d, worst check error %.2f ps, skeleton residual %.2f ps, spreading factor %.2f." \
                $table [dict get $entry rank] [dict get $entry worst] [dict get $entry residual] [dict get $entry spreading]]
        }
    }
    set misses [misses $record]
    if {[llength $misses]} {
        lappend lines "Left out, since no rank of the cross approximation holds the bound:" {*}[lmap miss $misses {string cat $miss .}]
    }
    join $lines \n
}

# the direct tables of a plain cell's record, as the writer takes them
proc ::selvo::predict::plain_tables {record} {
    set out {}
    dict for {table entry} [dict get $record delay tables] {
        dict set out $table [dict create family delay index_1 [dict get $record delay index_1] \
            index_2 [dict get $record delay index_2] values [dict get $entry values]]
    }
    return $out
}

proc ::selvo::predict::plain_comment {record} {
    join [list "Written by selvo predict (make lib) from [dict get $record runs] direct ngspice runs of the\
        [dict get $record arc from] to [dict get $record arc to] arc," \
        "in [dict get $record delay rounds] rounds of [dict get $record delay decks] decks in all, with no fit," \
        "and one pin-capacitance run, on the netlist selvo extract made from the kit layout, C only." \
        [format "The grid is %d by %d. Linear interpolation between written points misses the bench at" \
            [llength [dict get $record delay index_1]] [llength [dict get $record delay index_2]]] \
        [format "the mid-point of every interval by at most %.0f%% of the bound." \
            [expr {100 * [dict get $record delay interpolation share]}]] \
        "Source hash [dict get $record source]."] \n
}

# the grid of one family, refined until interpolation holds its share
proc ::selvo::predict::grid {cell fits first second} {
    set grid [refine $fits $first $second]
    if {[dict get $grid worst] > [::selvo::fit::share interpolation]} {
        ::selvo::fail [format "%s: interpolation misses the %s surrogate by %.0f%% of the bound with %d by %d points" \
            $cell [dict get [lindex [dict values $fits] 0] family] [expr {100 * [dict get $grid worst]}] \
            [llength [dict get $grid index_1]] [llength [dict get $grid index_2]]]
    }
    return $grid
}

# the tables of each family from its surrogates, on its refined grid
proc ::selvo::predict::surrogate_tables {cell record} {
    set out {}
    set fits [fits $record delay]
    set grid [grid $cell $fits [dict get $record delay index_1] [dict get $record delay index_2]]
    dict for {table fit} $fits {
        dict set out $table [table $fit [dict get $grid index_1] [dict get $grid index_2]]
    }
    dict for {table entry} [dict get $record constraint tables] {
        if {[dict get $entry refused] eq ""} {
            dict set out $table [dict create family constraint index_1 [dict get $record constraint index_1] \
                index_2 [dict get $record constraint index_2] values [dict get $entry values]]
        }
    }
    return $out
}

# TABLES maps cell_rise and the others, and setup_rise and the others, to written tables;
# a setup or hold arc is written where both its tables are there
proc ::selvo::predict::celldict {description tables capacitance comment} {
    variable pgpins
    set cell [dict get $description name]
    foreach arc [dict get $description arcs] {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $tables [Prefix $description $arc]$table]} {
                ::selvo::fail "$cell: no [Prefix $description $arc]$table table"
            }
        }
    }
    set slews [dict get $tables cell_rise index_1]
    set pins {}
    dict for {pin attributes} [dict get $description pins] {
        set entry [dict create direction [dict get $attributes direction]]
        if {[dict get $attributes direction] eq "input"} {
            if {[dict exists $attributes clock]} {
                dict set entry clock true
            }
            if {![dict exists $capacitance $pin]} {
                ::selvo::fail "$cell: no capacitance measured at pin $pin"
            }
            foreach key {capacitance rise_capacitance fall_capacitance} {
                dict set entry $key [format %.6g [dict get $capacitance $pin $key]]
            }
            dict set entry max_transition [lindex $slews end]
            set timing {}
            foreach constraint [dict get $description constraints] {
                if {[dict get $constraint to] ne $pin} {
                    continue
                }
                foreach kind {setup hold} {
                    if {![dict exists $tables ${kind}_rise] || ![dict exists $tables ${kind}_fall]} {
                        continue
                    }
                    set written {}
                    foreach edge {rise fall} {
                        dict set written ${edge}_constraint [dict get $tables ${kind}_$edge]
                    }
                    lappend timing [dict create related_pin [dict get $constraint from] \
                        timing_type ${kind}_[dict get $constraint edge] tables $written]
                }
            }
            if {[llength $timing]} {
                dict set entry timing $timing
            }
        } else {
            dict set entry function [dict get $attributes function]
            dict set entry max_transition [lindex $slews end]
            set timing {}
            set transitions {}
            foreach arc [dict get $description arcs] {
                if {[dict get $arc to] ne $pin} {
                    continue
                }
                set written {}
                foreach table {cell_rise rise_transition cell_fall fall_transition} {
                    dict set written $table [dict get $tables [Prefix $description $arc]$table]
                }
                foreach table {rise_transition fall_transition} {
                    dict set transitions "$cell pin $pin $table from [dict get $arc from]" [dict get $written $table]
                }
                lappend timing [dict create related_pin [dict get $arc from] \
                    timing_type [dict get $arc type] timing_sense [dict get $arc sense] tables $written]
            }
            dict set entry max_capacitance [::selvo::liberty::loadlimit $transitions [lindex $slews end]]
            dict set entry timing $timing
        }
        dict set entry related_power_pin VPWR
        dict set entry related_ground_pin VGND
        dict set pins $pin $entry
    }
    set out [dict create name $cell comment $comment area [::selvo::liberty::area $cell]]
    if {[dict get $description footprint] ne ""} {
        dict set out footprint [dict get $description footprint]
    }
    if {[dict get $description storage] ne ""} {
        dict set out storage [dict get $description storage]
    }
    dict set out pg_pins $pgpins
    dict set out pins $pins
    return $out
}

# A storage cell's tables of the arc from its clock have the plain names, and those of
# its data arc (D to Q of a latch) are prefixed.
proc ::selvo::predict::Prefix {description arc} {
    if {[dict get $description storage] eq "" || [dict get $arc from] eq [::selvo::cell::clock $description]} {
        return ""
    }
    return data_
}

proc ::selvo::predict::run {name folder {rule {}}} {
    if {$rule eq ""} {
        set rule [::selvo::constraint::criterion pushout 0.1]
    }
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    set record [load $cell]
    if {[dict get $record source] ne [::selvo::source_hash $cell]} {
        ::selvo::fail "$cell: the fit was made from other sources; run selvo sample and fit again"
    }
    if {[dict exists $record kind] && [dict get $record kind] eq "plain"} {
        set cellgroup [celldict $description [plain_tables $record] \
            [dict get $record capacitance] [plain_comment $record]]
    } else {
        ::selvo::constraint::same $rule [dict get $record constraint] "$cell: fit [::selvo::build fit $cell.json]"
        set cellgroup [celldict $description [surrogate_tables $cell $record] \
            [dict get $record capacitance] [describe $record]]
    }
    set text [::selvo::liberty::library [::selvo::liberty::libraryname $cell] [::selvo::liberty::header] [list $cellgroup]]
    set path [file join $folder $cell.lib]
    ::selvo::writefile $path $text
    return $path
}

# A per-cell file whose tables are the direct runs themselves, every grid point
# simulated and none fitted, for comparing the searches with signoff. make lib never
# merges it.
proc ::selvo::predict::direct {name folder rule} {
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    set samples [::selvo::sample::load $cell $rule]
    ::selvo::constraint::same $rule [dict get $samples constraint] "$cell: direct samples"
    set tables {}
    foreach {family names axes} [list \
        delay [::selvo::sample::tables $description] {slew load} \
        constraint {setup_rise setup_rise setup_fall setup_fall hold_rise hold_rise hold_fall hold_fall} {related constrained}] {
        set first [dict get $samples $family index_1]
        set second [dict get $samples $family index_2]
        set values {}
        foreach point [dict get $samples $family points] {
            dict set values [list [dict get $point [lindex $axes 0]] [dict get $point [lindex $axes 1]]] $point
        }
        foreach {table result} $names {
            set rows {}
            foreach a $first {
                set row {}
                foreach b $second {
                    if {![dict exists $values [list $a $b]]} {
                        ::selvo::fail "$cell: the direct samples lack the point $a, $b of $table"
                    }
                    lappend row [format %.6g [dict get $values [list $a $b] $result]]
                }
                lappend rows $row
            }
            dict set tables $table [dict create family $family index_1 $first index_2 $second values $rows]
        }
    }
    set comment [join [list "Written by selvo predict -direct from the direct runs of every grid point," \
        "setup and hold under the [::selvo::constraint::describe $rule] criterion, with no fit." \
        "Source hash [dict get $samples source]."] \n]
    set text [::selvo::liberty::library [::selvo::liberty::libraryname $cell] [::selvo::liberty::header] \
        [list [celldict $description $tables [dict get $samples capacitance] $comment]]]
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
proc ::selvo::predict::study {name output {family delay} {rule {}}} {
    if {$family eq "constraint"} {
        return [constraint_study $name $output]
    }
    if {$family eq "cross"} {
        return [cross_study $name $output $rule]
    }
    if {$family eq "axes"} {
        return [::selvo::axes::run $name $output $rule]
    }
    if {$family ne "delay"} {
        ::selvo::fail "study: family must be delay, constraint, cross or axes, not $family"
    }
    set direct [::selvo::sample::load $name [::selvo::constraint::criterion pushout 0.1]]
    set measured [dict get $direct delay points]
    set indices [dict create index_1 [dict get $direct delay index_1] index_2 [dict get $direct delay index_2]]
    set bases [dict keys [dict get $::selvo::fit::bases delay]]
    set latch [::selvo::cell::is_latch [::selvo::cell::load $name]]
    set groups [list {} $::selvo::sample::delaytables]
    set text "# Basis study of the delay and slew family\n\n"
    if {$latch} {
        set groups [list "GATE to Q" $::selvo::sample::delaytables "D to Q" $::selvo::sample::datatables]
        set text "# Basis study of the latch's delay and slew tables\n\n"
    }
    append text "This file is generated by `selvo study [dict get $direct cell]` from the direct run\
        `selvo sample [dict get $direct cell] -direct`, which simulated all\
        [llength $measured] points of the template grid (source hash [dict get $direct source]).\
        For each budget the sampler's own rule chose the points, with the direct results standing in for ngspice.\n\n"
    if {$latch} {
        append text "Each arc is studied alone, and the pick for the D-to-Q tables is the basis that selvo fits them with.\n\n"
    }
    foreach {title group} $groups {
        set tables {}
        foreach {table result} $group {
            dict set tables $table [::selvo::sample::training $measured $table]
        }
        set result [::selvo::fit::study $tables $bases {8 12 16} \
            [list ::selvo::predict::choose $indices delay]]
        if {$title ne ""} {
            append text "## $title\n\n"
        }
        append text [::selvo::fit::studyreport $result] \n
        if {$title ne ""} {
            append text \n
        }
    }
    set text "[string trimright $text \n]\n"
    if {$output ne ""} {
        ::selvo::writefile $output $text
    }
    return $text
}

# The constraint study runs on the direct searches under both criteria, each with the
# sampler's own rule over its four tables, and picks the basis whose worst leave-one-out
# error at the pick budget is least over both.
proc ::selvo::predict::constraint_study {name output} {
    set rules [list [::selvo::constraint::criterion pushout 0.1] [::selvo::constraint::criterion passfail 0.1]]
    set bases [dict keys [dict get $::selvo::fit::bases constraint]]
    set text "# Basis study of the constraint family\n\n"
    set worst {}
    set loose {}
    set sources {}
    foreach rule $rules {
        set direct [::selvo::sample::load $name $rule]
        ::selvo::constraint::same $rule [dict get $direct constraint] "$name: direct samples"
        set measured [dict get $direct constraint points]
        set tables {}
        foreach {table search} $::selvo::sample::constrainttables {
            dict set tables $table [::selvo::sample::constraint_training $measured $table]
        }
        set grid [dict create index_1 [dict get $direct constraint index_1] index_2 [dict get $direct constraint index_2]]
        set result [::selvo::fit::study $tables $bases {8 12 16} [list ::selvo::predict::choose $grid constraint]]
        lappend sources [list $rule $direct $measured $result]
        dict for {basis entries} [dict get $result results] {
            foreach entry [dict values [dict get $entries [dict get $result pickbudget]]] {
                set loo [expr {[dict get $entry loo] eq "" ? Inf : [dict get $entry loo]}]
                set accepted [expr {[dict get $entry refused] eq "" ? $loo : Inf}]
                foreach {tally value} [list worst $accepted loose $loo] {
                    dict set $tally $basis [expr {[dict exists [set $tally] $basis] ? max([dict get [set $tally] $basis], $value) : $value}]
                }
            }
        }
    }
    set cell [dict get [lindex $sources 0 1] cell]
    append text "This file is generated by `selvo study $cell -family constraint` from the direct runs\
        `selvo sample $cell -direct -criterion pushout` and `selvo sample $cell -direct -criterion passfail`,\
        which searched setup and hold, rise and fall, at all 25 points of the 5 by 5 candidate grid\
        (source hash [dict get [lindex $sources 0 1] source]). For each budget the sampler's own rule chose\
        the points, with the direct results standing in for ngspice. Values are in ps.\
        No basis held the bound, and the constraint tables of the written library are no longer\
        fitted by a polynomial. They are built as a cross approximation on a refined grid\
        (doc/selvo.md, Constraint tables), and this study stays as the record of why.\n"
    foreach source $sources {
        lassign $source rule direct measured result
        append text "\n## [string totitle [::selvo::constraint::describe $rule]]\n\n"
        append text [::selvo::fit::studyreport $result] \n
        lassign [::selvo::sample::probes $measured] searches mean most
        append text [format "\nThe %d direct searches took %.1f probes on average and %d at most.\n" $searches $mean $most]
        append text "\n| related slew (ns) | constrained slew (ns) | setup_rise | setup_fall | hold_rise | hold_fall |\n"
        append text "|---|---|---|---|---|---|\n"
        foreach point $measured {
            append text [format "| %g | %g | %.1f | %.1f | %.1f | %.1f |\n" [dict get $point related] \
                [dict get $point constrained] {*}[lmap table {setup_rise setup_fall hold_rise hold_fall} {
                    expr {1000.0 * [dict get $point $table]}}]]
        }
    }
    append text "\n## Pick\n\n"
    set pick [Least $worst]
    if {$pick ne ""} {
        append text [format "The pick is %s, whose worst leave-one-out error at budget %d over both criteria is %.1f%% of the bound.\n" \
            $pick $::selvo::fit::pickbudget [expr {100 * [dict get $worst $pick]}]]
    } else {
        # the sampler still needs a basis to place its adaptive points by
        set pick [Least $loose]
        append text "No basis was accepted for every table under both criteria at budget $::selvo::fit::pickbudget."
        if {$pick ne ""} {
            append text [format " The sampler takes %s, whose worst leave-one-out error there is the least, %.1f%% of the bound,\
                and the fits it makes are refused, so the constraint arcs are left out of the written cell.\n" \
                $pick [expr {100 * [dict get $loose $pick]}]]
        }
    }
    if {$output ne ""} {
        ::selvo::writefile $output $text
    }
    return $text
}

# the basis of least worst error, then of fewer terms, then first by name
proc ::selvo::predict::Least {worst} {
    set pick {}
    foreach basis [lsort [dict keys $worst]] {
        set value [dict get $worst $basis]
        set size [llength [::selvo::fit::terms $basis constraint]]
        if {$value == Inf} {
            continue
        }
        if {$pick eq "" || $value < $best - $::selvo::fit::tie
                || (abs($value - $best) <= $::selvo::fit::tie && $size < $pickterms)} {
            set pick $basis
            set best $value
            set pickterms $size
        }
    }
    return $pick
}

# the sampler's own rule, with the direct grid standing in for ngspice
proc ::selvo::predict::choose {indices family basis budget callbacks} {
    variable ::selvo::sample::seed
    set all [::selvo::sample::candidates $indices]
    set terms [llength [::selvo::fit::terms $basis $family]]
    set chosen [::selvo::sample::spread $indices [::selvo::sample::initial $budget $terms] $seed]
    while {[llength $chosen] < $budget} {
        set left [lmap point $all {if {$point in $chosen} continue; set point}]
        set spreadlists [lmap {table callback} $callbacks {{*}$callback $chosen $left}]
        set pick [::selvo::sample::largest $left $spreadlists]
        lappend chosen $pick
    }
    return $chosen
}

# The cross approximation of setup_rise against direct searches at every node of its
# written grid, with the same stop width and time step, under the rule of the build.
proc ::selvo::predict::cross_study {name output rule} {
    if {$rule eq ""} {
        set rule [::selvo::constraint::criterion pushout 0.1]
    }
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    if {[::selvo::plain::is $description]} {
        ::selvo::fail "$cell is a plain cell and has no constraint tables"
    }
    set record [load $cell]
    if {[dict get $record source] ne [::selvo::source_hash $cell]} {
        ::selvo::fail "$cell: the fit was made from other sources; run selvo sample and fit again"
    }
    set constraint [dict get $record constraint]
    ::selvo::constraint::same $rule $constraint "$cell: fit [::selvo::build fit $cell.json]"
    set table setup_rise
    set entry [dict get $constraint tables $table]
    if {[dict get $entry refused] ne ""} {
        ::selvo::fail "$cell: $table was refused ([dict get $entry refused]); there is no written table to compare"
    }
    set index1 [dict get $constraint index_1]
    set index2 [dict get $constraint index_2]
    set samples [::selvo::sample::load $cell]
    set searched [dict create]
    foreach point [dict get $samples constraint points] {
        dict set searched [::selvo::cross::key [dict get $point related] [dict get $point constrained]] 1
    }
    lassign [::selvo::sample::direct_grid $description $index1 $index2 [::selvo::measure::thresholds] \
        $rule [dict get $constraint width] [list $table]] found seconds
    set errors {all {} searched {} approximated {}}
    set worst {}
    set probes {}
    foreach r $index1 row [dict get $entry values] {
        foreach t $index2 value $row {
            set key [::selvo::cross::key $r $t]
            set direct [dict get $found $key $table]
            lappend probes [dict get $found $key probes_$table]
            set error [expr {1000.0 * ($value - $direct)}]
            dict lappend errors all $error
            dict lappend errors [expr {[dict exists $searched $key] ? "searched" : "approximated"}] $error
            if {![llength $worst] || abs($error) > abs([lindex $worst 2])} {
                set worst [list $r $t $error]
            }
        }
    }
    set count [llength [dict get $errors all]]
    set text "# Cross approximation against direct searches\n\n"
    append text "This file is generated by `selvo study $cell -family cross -criterion [dict get $rule criterion]`.\
        It compares the written $table table of $cell under the [::selvo::constraint::describe $rule] criterion, a cross\
        approximation of rank [dict get $entry rank] on [llength $index1] by [llength $index2] values (source hash\
        [dict get $record source]), with a direct search at each of its $count nodes, made by the same bench\
        with the same stop width ([format %.4f [dict get $constraint width]] ps) and time step\
        ([dict get $constraint step] ps). Errors are the written value less the direct one, in ps.\n\n"
    append text "| nodes | count | worst error (ps) | median of the absolute errors (ps) |\n|---|---|---|---|\n"
    foreach {part words} {all {every node} searched {searched by the cross approximation} approximated {from the core}} {
        set values [dict get $errors $part]
        if {![llength $values]} {
            continue
        }
        set magnitudes [lsort -real [lmap e $values {expr {abs($e)}}]]
        set middle [expr {[llength $magnitudes] / 2}]
        set median [expr {[llength $magnitudes] % 2 ? [lindex $magnitudes $middle]
            : ([lindex $magnitudes $middle-1] + [lindex $magnitudes $middle]) / 2.0}]
        set largest [lindex $values [::selvo::cross::worst $values]]
        append text [format "| %s | %d | %+.2f | %.2f |\n" $words [llength $values] $largest $median]
    }
    append text [format "\nThe worst error lies at related slew %s ns, constrained slew %s ns.\n" {*}[lrange $worst 0 1]]
    lassign [list [llength $probes] [expr {double([::tcl::mathop::+ {*}$probes]) / [llength $probes]}] \
        [::tcl::mathfunc::max {*}$probes]] searches mean most
    set cross [dict get $samples constraint]
    lassign [::selvo::sample::probes [dict get $cross points]] crosssearches crossmean crossmost
    append text "\n| run | tables | searches | probes a search, mean | largest | ngspice CPU (s) |\n|---|---|---|---|---|---|\n"
    append text [format "| cross approximation (selvo sample) | 4 | %d | %.1f | %d | %s |\n" \
        $crosssearches $crossmean $crossmost [dict get $cross cpu]]
    append text [format "| direct searches of %s (this study) | 1 | %d | %.1f | %d | %s |\n" \
        $table $searches $mean $most $seconds]
    if {$output ne ""} {
        ::selvo::writefile $output $text
    }
    return $text
}

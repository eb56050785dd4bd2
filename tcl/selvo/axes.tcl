namespace eval ::selvo::axes {
    variable folder [file join $::selvo::root cells]
    variable required {cell criterion fraction width step template_1 template_2 index_1 index_2 rows columns misses}
}

# the constraint tables, in the order of the samples
proc ::selvo::axes::Tables {} {
    dict keys $::selvo::sample::constrainttables
}

# the command that refines the axes of a cell under a rule
proc ::selvo::axes::command {cell rule} {
    set text "selvo study $cell -family axes"
    if {[::selvo::constraint::tag $rule] ne ""} {
        append text " -criterion [dict get $rule criterion] -pushout [dict get $rule fraction]"
    }
    return $text
}

# The committed axes file of a cell, or with a rule other than the default the one
# searched under that rule
proc ::selvo::axes::path {cell {rule {}}} {
    variable folder
    set tag [expr {$rule eq "" ? "" : [::selvo::constraint::tag $rule]}]
    file join $folder [::selvo::kit::cell $cell]$tag.axes
}

# the axes file that a study or a first sample writes for committing
proc ::selvo::axes::written {cell rule} {
    ::selvo::build axes [::selvo::kit::cell $cell][::selvo::constraint::tag $rule].axes
}

# The committed axes of a cell for a rule: the file searched under that rule, else the
# cell's default one, or an empty dict where it has neither
proc ::selvo::axes::load {cell rule} {
    foreach path [list [path $cell $rule] [path $cell]] {
        if {[file exists $path]} {
            return [dict merge [parse [::selvo::readfile $path] [::selvo::kit::fullname $cell] $path] \
                [dict create path $path]]
        }
    }
    return {}
}

proc ::selvo::axes::Numbers {values what} {
    if {![llength $values]} {
        ::selvo::fail "$what has no values"
    }
    foreach value $values {
        if {![::selvo::deck::finite $value] || ![string is double -strict $value] || abs($value) >= 1e6} {
            ::selvo::fail "$what holds $value, not a number"
        }
    }
    return $values
}

proc ::selvo::axes::Increasing {values what} {
    set last 0.0
    foreach value $values {
        if {$value <= $last} {
            ::selvo::fail "$what is not a list of rising positive slews: [join $values {, }]"
        }
        set last $value
    }
    return $values
}

# Reads an axes file: its axes, skeleton, the rule and stop width it was searched under,
# and the value of every table at every skeleton node, in ps. Any line it cannot read,
# a missing key, or a skeleton node without its four values stops the command.
proc ::selvo::axes::parse {text cell path} {
    variable required
    set tables [Tables]
    set record [dict create]
    set nodes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            ::selvo::fail "$path line $number cannot be read: $line"
        }
        set words [lassign $line key]
        set what "$path line $number ($key)"
        if {[dict exists $record $key]} {
            ::selvo::fail "$what repeats a key"
        }
        switch -- $key {
            cell - criterion {
                if {[llength $words] != 1} {
                    ::selvo::fail "$what takes one word"
                }
                dict set record $key [lindex $words 0]
            }
            fraction - width - step {
                if {[llength $words] != 1} {
                    ::selvo::fail "$what takes one number"
                }
                set value [lindex [Numbers $words $what] 0]
                if {$value <= 0} {
                    ::selvo::fail "$what must be positive, not $value"
                }
                dict set record $key $value
            }
            template_1 - template_2 - index_1 - index_2 - rows - columns {
                dict set record $key [Increasing [Numbers $words $what] $what]
            }
            misses {
                if {[llength $words] != 2} {
                    ::selvo::fail "$what takes two numbers"
                }
                foreach value [Numbers $words $what] {
                    if {$value < 0} {
                        ::selvo::fail "$what holds a negative miss, $value"
                    }
                }
                dict set record $key $words
            }
            node {
                if {[llength $words] != 2 + 2 * [llength $tables]} {
                    ::selvo::fail "$what does not hold two slews and [join $tables {, }]"
                }
                set values [lassign $words related constrained]
                Numbers [list $related $constrained] $what
                set entry [dict create]
                foreach {name value} $values table $tables {
                    if {$name ne $table} {
                        ::selvo::fail "$what holds $name where $table belongs"
                    }
                    dict set entry $table [lindex [Numbers [list $value] $what] 0]
                }
                set key [::selvo::cross::key $related $constrained]
                if {[dict exists $nodes $key]} {
                    ::selvo::fail "$what repeats the node at related slew $related, constrained slew $constrained"
                }
                dict set nodes $key $entry
            }
            default {
                ::selvo::fail "$what: unknown key"
            }
        }
    }
    foreach key $required {
        if {![dict exists $record $key]} {
            ::selvo::fail "$path has no $key line"
        }
    }
    dict set record nodes $nodes
    if {[dict get $record cell] ne $cell} {
        ::selvo::fail "$path holds the axes of [dict get $record cell], not $cell"
    }
    ::selvo::constraint::criterion [dict get $record criterion] [dict get $record fraction]
    foreach {axis lines} {index_1 rows index_2 columns} {
        foreach value [dict get $record $lines] {
            if {[lsearch -real [dict get $record $axis] $value] < 0} {
                ::selvo::fail "$path: skeleton value $value of $lines is not a value of $axis"
            }
        }
    }
    if {[llength [dict get $record index_1]] > $::selvo::cross::mostvalues
            || [llength [dict get $record index_2]] > $::selvo::cross::mostvalues} {
        ::selvo::fail "$path: an axis holds more than $::selvo::cross::mostvalues values"
    }
    set skeleton [nodes [dict get $record index_1] [dict get $record index_2] \
        [dict get $record rows] [dict get $record columns]]
    dict for {key entry} [dict get $record nodes] {
        if {[lsearch -exact [lmap node $skeleton {::selvo::cross::key {*}$node}] $key] < 0} {
            ::selvo::fail "$path holds a node at $key (related, constrained slew), which is no skeleton node of its axes"
        }
    }
    foreach node $skeleton {
        if {![dict exists $record nodes [::selvo::cross::key {*}$node]]} {
            ::selvo::fail "$path has no values at skeleton node related slew [lindex $node 0], constrained slew [lindex $node 1]"
        }
    }
    return $record
}

# the nodes of the skeleton rows and columns at the written values, each once
proc ::selvo::axes::nodes {index1 index2 rows columns} {
    set out {}
    foreach r $rows {
        foreach t $index2 {
            lappend out [list $r $t]
        }
    }
    foreach t $columns {
        foreach r $index1 {
            if {[lsearch -real $rows $r] < 0} {
                lappend out [list $r $t]
            }
        }
    }
    return $out
}

# the text of an axes file
proc ::selvo::axes::Text {study cell rule command} {
    set found [dict get $study found]
    set text "# This file is generated by `$command` at method hash [::selvo::source_hash $cell 1]\n"
    append text "# (the source hash less the axes files).\n"
    append text "# It holds the written constraint axes of $cell, refined in [dict get $study rounds] rounds of\n"
    append text "# [dict get $study searches] searches, and each table's searched value at the skeleton nodes in ps.\n"
    append text "cell $cell\ncriterion [dict get $rule criterion]\nfraction [dict get $rule fraction]\n"
    append text "width [dict get $study width]\nstep [dict get $study step]\n"
    foreach key {template_1 template_2 index_1 index_2 rows columns misses} {
        append text "$key [dict get $study $key]\n"
    }
    foreach node [nodes [dict get $study index_1] [dict get $study index_2] [dict get $study rows] [dict get $study columns]] {
        set point [dict get $found [::selvo::cross::key {*}$node]]
        append text "node $node"
        foreach table [Tables] {
            append text [::format " %s %.3f" $table [expr {1000.0 * [dict get $point $table]}]]
        }
        append text \n
    }
    return $text
}

# The searched values of one table, in ps, by node
proc ::selvo::axes::Searched {found table} {
    set out [dict create]
    dict for {key point} $found {
        dict set out $key [expr {1000.0 * [dict get $point $table]}]
    }
    return $out
}

# Judges the intervals of both axes on every written line through the cross
# approximation of each table, at the least rank that holds the searched nodes off the
# skeleton. Returns the worst miss of each interval over the four tables, for each axis,
# and each table's rank.
proc ::selvo::axes::Judge {index1 index2 rows columns found width} {
    set offline {}
    dict for {key point} $found {
        set r [dict get $point related]
        set t [dict get $point constrained]
        if {[lsearch -real $rows $r] < 0 && [lsearch -real $columns $t] < 0
                && [lsearch -real $index1 $r] >= 0 && [lsearch -real $index2 $t] >= 0} {
            lappend offline [list $r $t]
        }
    }
    set worst [list [dict create] [dict create]]
    set ranks {}
    foreach table [Tables] {
        set searched [Searched $found $table]
        set result [::selvo::cross::table $index1 $index2 $rows $columns $searched $offline $width $table]
        if {[dict get $result refused] ne ""} {
            ::selvo::fail "$table: no rank of the cross approximation holds the searches off the skeleton\
                ([dict get $result refused]); the axes cannot be judged"
        }
        lappend ranks $table [dict get $result rank]
        set misses [::selvo::cross::misses $index1 $index2 $rows $columns $searched [dict get $result core] $table]
        foreach axis {0 1} {
            dict for {index miss} [lindex $misses $axis] {
                set before [expr {[dict exists [lindex $worst $axis] $index] ? [dict get [lindex $worst $axis] $index] : 0.0}]
                lset worst $axis [dict replace [lindex $worst $axis] $index [expr {max($before, $miss)}]]
            }
        }
    }
    list {*}$worst $ranks
}

# The axes study of one cell. Both axes start from the candidate values. The candidate
# lines are searched at the candidate values and at the log mid-point of every interval,
# each interval is judged on every written line through the cross approximation, and
# every interval that misses past its part of the interpolation share is split, in
# rounds, until none does. An axis that reaches its most values with a miss left fails.
proc ::selvo::axes::refine {description template facts rule} {
    set share [expr {$::selvo::cross::splitpart * $::selvo::cross::interpolation}]
    set most $::selvo::cross::mostvalues
    set width [::selvo::cross::width]
    set cell [dict get $description name]
    set lines1 [::selvo::cross::candidates [dict get $template index_1]]
    set lines2 [::selvo::cross::candidates [dict get $template index_2]]
    set rows [::selvo::cross::skeleton [dict get $template index_1]]
    set columns [::selvo::cross::skeleton [dict get $template index_2]]
    set axis1 $lines1
    set axis2 $lines2
    set found [::selvo::sample::Measure $description [::selvo::sample::Jobs row $lines1 $lines2 chain] \
        [dict create] $facts $rule $width]
    set rounds 1
    set jobs [concat [::selvo::sample::Jobs column $lines2 [::selvo::sample::Midpoints $axis1] guess] \
        [::selvo::sample::Jobs row $lines1 [::selvo::sample::Midpoints $axis2] guess]]
    while {[llength $jobs]} {
        set found [::selvo::sample::Measure $description $jobs $found $facts $rule $width]
        incr rounds
        # the judgement of the last round, which splits nothing, is that of the final axes
        lassign [Judge $axis1 $axis2 $rows $columns $found $width] misses1 misses2 ranks
        set jobs {}
        foreach kind {column row} misses [list $misses1 $misses2] name {related constrained} lines [list $lines2 $lines1] {
            set axis [expr {$kind eq "column" ? $axis1 : $axis2}]
            lassign [::selvo::cross::split $axis $misses $share $most] added left
            if {$left > 0} {
                ::selvo::fail [::format "%s: the %s axis holds %d values and an interval still misses linear\
                    interpolation by %.2f ps, past %.2f ps" $cell $name [expr {[llength $axis] + [llength $added]}] $left $share]
            }
            set axis [::selvo::sample::Sorted [concat $axis $added]]
            set values {}
            foreach value $added {
                set index [lsearch -real $axis $value]
                lappend values [::selvo::cross::midpoint [lindex $axis $index-1] $value] \
                    [::selvo::cross::midpoint $value [lindex $axis $index+1]]
            }
            if {[llength $values]} {
                lappend jobs {*}[::selvo::sample::Jobs $kind $lines [::selvo::sample::Sorted $values] guess]
            }
            if {$kind eq "column"} {
                set axis1 $axis
            } else {
                set axis2 $axis
            }
        }
    }
    set searches 0
    dict for {key point} $found {
        foreach table [Tables] {
            if {[dict exists $point $table]} {
                incr searches
            }
        }
    }
    dict create template_1 [dict get $template index_1] template_2 [dict get $template index_2] \
        index_1 $axis1 index_2 $axis2 rows $rows columns $columns found $found rounds $rounds \
        searches $searches ranks $ranks width $width step $::selvo::constraint::step \
        misses [list [::format %.3f [::selvo::sample::Largest $misses1]] [::format %.3f [::selvo::sample::Largest $misses2]]]
}

# selvo study CELL -family axes: the study alone, its file written for committing
proc ::selvo::axes::run {name output rule} {
    set description [::selvo::cell::load $name]
    set cell [dict get $description name]
    if {[::selvo::plain::is $description]} {
        ::selvo::fail "$cell is a plain cell and has no constraint tables"
    }
    set source [::selvo::source_hash $cell]
    set indices [::selvo::liberty::indices $cell]
    if {![dict exists $indices constraint]} {
        ::selvo::fail "$cell: the shipped Liberty has no setup table to take the constraint template from"
    }
    set ::selvo::sample::familycpu [dict create constraint {seconds 0.0 unknown 0}]
    set study [refine $description [dict get $indices constraint] [::selvo::measure::thresholds] $rule]
    ::selvo::probe::finish [dict get $description short]
    ::selvo::sample::Unchanged $cell $source
    if {$output eq ""} {
        set output [written $cell $rule]
    }
    ::selvo::writefile $output [Text $study $cell $rule [command $cell $rule]]
    puts stderr [::format "selvo study: %s, constraint axes of %d by %d values after %d rounds of %d searches;\
        worst interpolation miss judged %s ps along the related slew and %s ps along the constrained slew;\
        ranks %s; ngspice CPU %s s" $cell [llength [dict get $study index_1]] [llength [dict get $study index_2]] \
        [dict get $study rounds] [dict get $study searches] {*}[dict get $study misses] [dict get $study ranks] \
        [::selvo::sample::Total constraint]]
    return $output
}

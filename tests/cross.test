package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-cross-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(SELVO_BUILD) [file join $scratch build]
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

# an axis with the log mid-point of each interval added, as the sampler's first split
proc refined {axis} {
    set values $axis
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend values [::selvo::cross::midpoint $low $high]
    }
    lsort -real $values
}

# the nodes of the skeleton rows and columns
proc skeleton {index1 index2 rows columns} {
    set nodes {}
    foreach r $rows {
        foreach t $index2 {
            lappend nodes [list $r $t]
        }
    }
    foreach t $columns {
        foreach r $index1 {
            lappend nodes [list $r $t]
        }
    }
    return $nodes
}

# search results of a made-up table at the nodes, each once, with uniform noise
proc searches {nodes formula {noise 0.0}} {
    set searched [dict create]
    foreach node $nodes {
        set key [::selvo::cross::key {*}$node]
        if {![dict exists $searched $key]} {
            dict set searched $key [expr {[apply $formula {*}$node] + $noise * (2 * rand() - 1)}]
        }
    }
    return $searched
}

# the largest miss of written values against the made-up table
proc farthest {index1 index2 values formula} {
    set far 0.0
    foreach r $index1 row $values {
        foreach t $index2 value $row {
            set far [expr {max($far, abs($value - [apply $formula $r $t]))}]
        }
    }
    return $far
}

# the sampler's skeleton and made-up tables whose corners all differ
set candidates {0.01 0.0707107 0.5 0.866025 1.5}
set axis [refined $candidates]
set checks [::selvo::cross::checks $axis $axis $candidates $candidates]
set ranktwo {{r t} {expr {60 + 40 * sqrt($r) - 25 * $t + 15 * sqrt($r) * $t}}}
set rankthree {{r t} {expr {60 + 40 * sqrt($r) - 25 * $t + 15 * sqrt($r) * $t + 40 * $r * $r * $t * $t}}}

proc crossed {formula {offsets {0 0 0 0}}} {
    global axis candidates checks
    set searched [searches [skeleton $axis $axis $candidates $candidates] $formula]
    foreach node $checks offset $offsets {
        dict set searched [::selvo::cross::key {*}$node] [expr {[apply $formula {*}$node] + $offset}]
    }
    ::selvo::cross::table $axis $axis $candidates $candidates $searched $checks [::selvo::cross::width]
}

# cross approximation

test cross-rank-two {a rank-2 table is reproduced at every written node by its rank-2 core} -body {
    set result [crossed $ranktwo]
    list [llength $axis] [dict get $result refused] [dict get $result rank] \
        [expr {[farthest $axis $axis [dict get $result values] $ranktwo] < 1e-9}]
} -result {9 {} 2 1}

test cross-most-rank {a rank-3 table is refused below rank 3 and taken at rank 3} -setup {
    set saved $::selvo::cross::mostrank
} -body {
    set ::selvo::cross::mostrank 2
    set refused [crossed $rankthree]
    set last [lindex [dict get $refused tried] end]
    set worst 0.0
    foreach error [dict get $last errors] {
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    set ::selvo::cross::mostrank 4
    set taken [crossed $rankthree]
    list [dict get $last rank] [expr {abs($worst) > $::selvo::cross::model}] \
        [string match "worst check error [format %.2f $worst] ps *" [dict get $refused refused]] \
        [dict exists $refused values] [dict get $taken rank] \
        [expr {[farthest $axis $axis [dict get $taken values] $rankthree] < 1e-9}]
} -cleanup {
    set ::selvo::cross::mostrank $saved
} -result {2 1 1 0 3 1}

# With seed 1 the rank-2 table kept every written node within 0.223 ps of the
# noiseless table, and the full inverse missed one by 1.56 ps.
test cross-noise {the truncated core holds a noisy rank-2 table that the full inverse does not} -body {
    set rows {0.01 0.0707107 0.5 0.52 1.5}
    set index1 [refined $rows]
    set corners [::selvo::cross::checks $index1 $axis $rows $candidates]
    expr {srand(1)}
    set noisy [searches [concat [skeleton $index1 $axis $rows $candidates] $corners] $ranktwo 0.2]
    set truncated [::selvo::cross::table $index1 $axis $rows $candidates $noisy $corners [::selvo::cross::width]]
    set crossings [lmap r $rows {lmap t $candidates {dict get $noisy [::selvo::cross::key $r $t]}}]
    set core [::selvo::cross::core $crossings 5]
    set full 0.0
    foreach r $index1 {
        foreach t $axis {
            if {[lsearch -real $rows $r] >= 0 || [lsearch -real $candidates $t] >= 0} {
                continue
            }
            set along [lmap column $candidates {dict get $noisy [::selvo::cross::key $r $column]}]
            set across [lmap row $rows {dict get $noisy [::selvo::cross::key $row $t]}]
            lassign [::selvo::cross::estimate $along $core $across] value
            set full [expr {max($full, abs($value - [apply $ranktwo $r $t]))}]
        }
    }
    list [dict get $truncated rank] \
        [expr {[farthest $index1 $axis [dict get $truncated values] $ranktwo] <= 0.5}] [expr {$full > 0.5}]
} -result {2 1 1}

# refinement

test cross-split-share {only the interval past the share is split} -body {
    set share $::selvo::cross::interpolation
    ::selvo::cross::split $candidates [dict create 0 [expr {$share - 1e-3}] 2 [expr {$share + 1e-3}]] \
        $share $::selvo::cross::mostvalues
} -result {0.658037 0.0}

test cross-split-cap {one value short of the cap adds the worse interval only, at the cap none} -body {
    set most $::selvo::cross::mostvalues
    set long {}
    for {set i 0} {$i < $most} {incr i} {
        lappend long [format %.6g [expr {0.01 * 150 ** ($i / ($most - 1.0))}]]
    }
    set misses [dict create 3 1.2 10 1.5]
    set short [lrange $long 0 end-1]
    lassign [::selvo::cross::split $short $misses $::selvo::cross::interpolation $most] added left
    list [llength $short] [expr {$added eq [::selvo::cross::midpoint [lindex $short 10] [lindex $short 11]]}] \
        $left [::selvo::cross::split $long $misses $::selvo::cross::interpolation $most]
} -result {24 1 1.2 {{} 1.5}}

# worst check

test cross-worst {the larger magnitude is found in either order} -body {
    list [::selvo::cross::worst {0.3 -0.7}] [::selvo::cross::worst {-0.7 0.3}]
} -result {1 0}

test cross-worst-table {the reported worst check is the larger error, wherever it lies} -body {
    lmap offsets {{0.5 0 0 -0.3} {0.3 0 0 -0.5}} {
        set result [crossed $ranktwo $offsets]
        set errors [lmap error [dict get $result errors] {format %.3f $error}]
        list [dict get $result rank] [format %.3f [dict get $result worst]] \
            [lsearch [lmap error $errors {expr {abs($error)}}] 0.5]
    }
} -result {{2 -0.500 0} {2 0.500 3}}

# bad searches and arguments

test cross-missing {a skeleton node dropped from the searches is named} -body {
    set searched [searches [concat [skeleton $axis $axis $candidates $candidates] $checks] $ranktwo]
    dict unset searched [::selvo::cross::key 0.5 0.18803]
    failure {::selvo::cross::table $axis $axis $candidates $candidates $searched $checks [::selvo::cross::width]}
} -result {table: no search at related slew 0.5, constrained slew 0.18803}

test cross-garbled {a search that gave no number is named} -body {
    set searched [searches [concat [skeleton $axis $axis $candidates $candidates] $checks] $ranktwo]
    dict set searched [::selvo::cross::key 0.0265915 0.866025] 12.3ps
    failure {::selvo::cross::table $axis $axis $candidates $candidates $searched $checks [::selvo::cross::width]}
} -result {table: the search at related slew 0.0265915, constrained slew 0.866025 gave 12.3ps}

test cross-split-garbled {} -body {
    failure {::selvo::cross::split $candidates {0 0.2 1 high} 0.8 25}
} -result {miss of interval 1 is not a number: high}

test cross-core-rank {a core of rank 0 or 6 of a 5 by 5 crossing fails} -body {
    set crossings [lmap r $candidates {lmap t $candidates {apply $ranktwo $r $t}}]
    list [failure {::selvo::cross::core $crossings 0}] [failure {::selvo::cross::core $crossings 6}]
} -result {{rank 0 of a 5 by 5 core} {rank 6 of a 5 by 5 core}}

# stop width and spreading

test cross-width {the planned spreading uses up the resolution share with the step} -body {
    list [expr {[::selvo::cross::width] == ($::selvo::cross::resolution - $::selvo::cross::steppart) / $::selvo::cross::spreading}] \
        [expr {abs($::selvo::cross::spreading * [::selvo::cross::width] + $::selvo::cross::steppart - $::selvo::cross::resolution) < 1e-12}]
} -result {1 1}

test cross-spreading {a core spreading past the planned factor is refused at its rank} -setup {
    set saved $::selvo::cross::spreading
} -body {
    set factor [dict get [crossed $ranktwo] spreading]
    set ::selvo::cross::spreading [expr {1.1 * $factor}]
    set wide [crossed $ranktwo]
    set ::selvo::cross::spreading [expr {0.9 * $factor}]
    set narrow [crossed $ranktwo]
    set entry [lindex [dict get $narrow tried] 1]
    list [dict get $wide rank] [dict get $entry rank] [expr {abs([dict get $entry worst]) <= $::selvo::cross::model}] \
        [expr {[dict get $entry resolution] > $::selvo::cross::resolution}] \
        [expr {[dict exists $narrow rank] && [dict get $narrow rank] == 2}]
} -cleanup {
    set ::selvo::cross::spreading $saved
} -result {2 2 1 1 0}

# interpolation on a refined table

set refinedtable [dict create \
    index_1 {0.01 0.023 0.061 0.2 0.45 0.9 1.5} \
    index_2 {0.01 0.017 0.04 0.09 0.16 0.3 0.55 1.02 1.5} \
    values [lmap i {0 1 2 3 4 5 6} {lmap j {0 1 2 3 4 5 6 7 8} {expr {20 + 5 * $i * $i - 2 * $j + 0.3 * $i * $j}}}]]

proc bilinear {table i j x y} {
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    set values [dict get $table values]
    set dx [expr {($x - [lindex $index1 $i]) / ([lindex $index1 $i+1] - [lindex $index1 $i])}]
    set dy [expr {($y - [lindex $index2 $j]) / ([lindex $index2 $j+1] - [lindex $index2 $j])}]
    set low [expr {[lindex $values $i $j] + $dy * ([lindex $values $i $j+1] - [lindex $values $i $j])}]
    set high [expr {[lindex $values $i+1 $j] + $dy * ([lindex $values $i+1 $j+1] - [lindex $values $i+1 $j])}]
    expr {$low + $dx * ($high - $low)}
}

test cross-lookup-inside {off the grid in both axes, inside the table} -body {
    expr {abs([::selvo::liberty::lookup $refinedtable 0.13 0.25] - [bilinear $refinedtable 2 4 0.13 0.25]) < 1e-9}
} -result 1

test cross-lookup-last {off the grid in the last interval of both axes} -body {
    expr {abs([::selvo::liberty::lookup $refinedtable 1.2 1.3] - [bilinear $refinedtable 5 7 1.2 1.3]) < 1e-9}
} -result 1

file delete -force $scratch
cleanupTests

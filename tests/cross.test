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

# an axis with the log mid-point of each interval added
proc refined {axis} {
    set values $axis
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        lappend values [::selvo::cross::midpoint $low $high]
    }
    lsort -real $values
}

# the log mid-points of the intervals of an axis
proc middles {axis} {
    lmap low [lrange $axis 0 end-1] high [lrange $axis 1 end] {::selvo::cross::midpoint $low $high}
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

# The four skeleton lines of the template, the nine values of its candidates with their
# mid-points as written axes, the eight checks, and made-up tables whose corners all differ.
set template {0.01 0.5 1.5}
set lines [::selvo::cross::skeleton $template]
set candidates [::selvo::cross::candidates $template]
set axis [refined $candidates]
set checks [::selvo::cross::checks $axis $axis $lines $lines]
set ranktwo {{r t} {expr {60 + 40 * sqrt($r) - 25 * $t + 15 * sqrt($r) * $t}}}
set rankthree {{r t} {expr {60 + 40 * sqrt($r) - 25 * $t + 15 * sqrt($r) * $t + 40 * $r * $r * $t * $t}}}

# the cross approximation of a made-up table on the skeleton, each check moved by its offset
proc crossed {formula {offsets {}}} {
    global axis lines checks
    set searched [searches [skeleton $axis $axis $lines $lines] $formula]
    set index 0
    foreach node $checks {
        set offset [expr {$index < [llength $offsets] ? [lindex $offsets $index] : 0.0}]
        dict set searched [::selvo::cross::key {*}$node] [expr {[apply $formula {*}$node] + $offset}]
        incr index
    }
    ::selvo::cross::table $axis $axis $lines $lines $searched $checks [::selvo::cross::width]
}

# skeleton and candidates

test cross-skeleton {the skeleton drops the last mid-point of the candidates} -body {
    list $lines $candidates [llength $axis] [llength $checks]
} -result {{0.01 0.0707107 0.5 1.5} {0.01 0.0707107 0.5 0.866025 1.5} 9 8}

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
    set ::selvo::cross::mostrank $saved
    set taken [crossed $rankthree]
    list [dict get $last rank] [expr {abs($worst) > $::selvo::cross::model}] \
        [string match "worst check error [format %.2f $worst] ps*" [dict get $refused refused]] \
        [dict exists $refused values] [dict get $taken rank] \
        [expr {[farthest $axis $axis [dict get $taken values] $rankthree] < 1e-9}]
} -cleanup {
    set ::selvo::cross::mostrank $saved
} -result {2 1 1 0 3 1}

test cross-rank-lines {the rank stays below the number of lines, whatever the most rank} -setup {
    set saved $::selvo::cross::mostrank
} -body {
    set ::selvo::cross::mostrank 4
    set three {0.01 0.5 1.5}
    set nodes [::selvo::cross::checks $axis $axis $three $three]
    set searched [searches [concat [skeleton $axis $axis $three $three] $nodes] $rankthree]
    set refused [::selvo::cross::table $axis $axis $three $three $searched $nodes [::selvo::cross::width]]
    set two {0.01 1.5}
    set nodes [::selvo::cross::checks $axis $axis $two $two]
    set searched [searches [concat [skeleton $axis $axis $two $two] $nodes] $ranktwo]
    set single [::selvo::cross::table $axis $axis $two $two $searched $nodes [::selvo::cross::width]]
    set searched [searches [concat [skeleton $axis $axis {0.5} $lines] $checks] $ranktwo]
    list [lmap entry [dict get $refused tried] {dict get $entry rank}] [expr {[dict get $refused refused] ne ""}] \
        [lmap entry [dict get $single tried] {dict get $entry rank}] \
        [failure {::selvo::cross::table $axis $axis {0.5} $lines $searched $checks [::selvo::cross::width]}]
} -cleanup {
    set ::selvo::cross::mostrank $saved
} -result {{1 2} 1 1 {table: a skeleton of 1 rows and 4 columns leaves no rank below the number of lines}}

# The rank-2 table is moved at one searched node of the first row, which no check reads
# and no crossing holds, so the checks stay exact and only the residual of the core at
# the skeleton's own values grows, in proportion to the move.
test cross-residual {a core missing a searched skeleton value just past the model share is refused, just inside taken} -body {
    set moved {0.01 0.866025}
    set among {}
    foreach r $axis {
        foreach t $axis {
            if {$t != [lindex $moved 1]} {
                lappend among [list $r $t]
            }
        }
    }
    set nodes [::selvo::cross::checks $axis $axis $lines $lines {} $among]
    set exact [searches [concat [skeleton $axis $axis $lines $lines] $nodes] $ranktwo]
    set key [::selvo::cross::key {*}$moved]
    set unit [dict replace $exact $key [expr {[dict get $exact $key] + 1.0}]]
    set per [dict get [::selvo::cross::table $axis $axis $lines $lines $unit $nodes [::selvo::cross::width]] residual]
    set share $::selvo::cross::model
    set results {}
    foreach target [list [expr {$share - 0.01}] [expr {$share + 0.01}]] {
        set searched [dict replace $exact $key [expr {[dict get $exact $key] + $target / abs($per)}]]
        set result [::selvo::cross::table $axis $axis $lines $lines $searched $nodes [::selvo::cross::width]]
        set entry [lindex [dict get $result tried] 1]
        lappend results [dict get $result refused] [dict get $entry rank] [format %.3f [expr {abs([dict get $entry residual])}]] \
            [expr {abs([dict get $entry worst]) < 1e-9}]
    }
    list [expr {abs($per) > 0.1}] {*}$results
} -match glob -result {1 {} 2 0.790 1 {worst check error *0.00 ps, skeleton residual *0.81 ps and spreading * at rank 2, and rank 3: singular value 3 of the crossings is zero} 2 0.810 1}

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

# A rank-2 table in the square roots of both slews. On a constrained line t the related
# interval low to high misses (40 + 15 sqrt(t)) times the miss of sqrt(r), the most on
# the highest line, and a constrained interval on a related line r misses
# (30 + 15 sqrt(r)) times the miss of sqrt(t).
test cross-misses-hand {the miss of one interval of each axis is linear interpolation in slew on its worst line} -body {
    set formula {{r t} {expr {60 + 40 * sqrt($r) + 30 * sqrt($t) + 15 * sqrt($r) * sqrt($t)}}}
    set both [lsort -real [concat $axis [middles $axis]]]
    set nodes [concat [skeleton $both $both $lines $lines] $checks]
    set searched [searches $nodes $formula]
    set result [::selvo::cross::table $axis $axis $lines $lines $searched $checks [::selvo::cross::width]]
    lassign [::selvo::cross::misses $axis $axis $lines $lines $searched [dict get $result core]] related constrained
    set low 0.0707107
    set high 0.18803
    set mid [::selvo::cross::midpoint $low $high]
    set bend [expr {sqrt($mid) - (sqrt($low) + (sqrt($high) - sqrt($low)) * ($mid - $low) / ($high - $low))}]
    set index [lsearch -real $axis $low]
    list [dict get $result rank] [dict size $related] [dict size $constrained] \
        [format %.6f [dict get $related $index]] [format %.6f [expr {(40 + 15 * sqrt(1.5)) * $bend}]] \
        [format %.6f [dict get $constrained $index]] [format %.6f [expr {(30 + 15 * sqrt(1.5)) * $bend}]]
} -match regexp -result {^2 8 8 ([0-9.]+) \1 ([0-9.]+) \2$}

# For R25, a made-up table with a bump along the related slew at 0.18803 ns, a written row
# between the skeleton rows 0.0707 and 0.5 ns, times the square root of the constrained
# slew, over a plane. The constrained interval 0.0707 to 0.5 ns misses most on that row,
# and on every skeleton row by less than 0.68 of its miss there. The searches lie on the
# candidate lines at the written values and mid-points, as the axes study places them,
# and the checks are the searched written nodes off the skeleton lines.
proc bump {scale r t} {
    expr {$scale * sqrt($t) / (1 + 0.5 * log($r / 0.18803) ** 2) + 20 + 30 * $t}
}

proc betweenlines {miss} {
    global lines candidates
    set index1 {0.01 0.0265915 0.0707107 0.115307 0.147245 0.18803 0.240112 0.306619 0.5 0.866025 1.5}
    set index2 $candidates
    set low 0.0707107
    set high 0.5
    set mid [::selvo::cross::midpoint $low $high]
    set bend [expr {sqrt($mid) - (sqrt($low) + (sqrt($high) - sqrt($low)) * ($mid - $low) / ($high - $low))}]
    set scale [expr {$miss / $bend}]
    set searched [dict create]
    foreach line $candidates {
        foreach t [concat $index2 [middles $index2]] {
            dict set searched [::selvo::cross::key $line $t] [bump $scale $line $t]
        }
        foreach r [concat $index1 [middles $index1]] {
            dict set searched [::selvo::cross::key $r $line] [bump $scale $r $line]
        }
    }
    set offline {}
    foreach r $index1 {
        foreach t $index2 {
            if {[lsearch -real $lines $r] < 0 && [lsearch -real $lines $t] < 0
                    && [dict exists $searched [::selvo::cross::key $r $t]]} {
                lappend offline [list $r $t]
            }
        }
    }
    set result [::selvo::cross::table $index1 $index2 $lines $lines $searched $offline [::selvo::cross::width]]
    lassign [::selvo::cross::misses $index1 $index2 $lines $lines $searched [dict get $result core]] related constrained
    set skeletal 0.0
    foreach r $lines {
        set skeletal [expr {max($skeletal, [::selvo::cross::miss $low $high $mid [bump $scale $r $low] \
            [bump $scale $r $high] [bump $scale $r $mid]])}]
    }
    set share [expr {$::selvo::cross::splitpart * $::selvo::cross::interpolation}]
    set worst [lsort -real -decreasing [dict values $constrained]]
    list [dict get $result refused] [format %.4f [dict get $constrained 1]] [expr {[lindex $worst 1] < 0.6}] \
        [expr {$skeletal < $share}] [expr {[::selvo::sample::Largest $related] < $share}] \
        [::selvo::cross::split $index2 $constrained $share $::selvo::cross::mostvalues]
}

test cross-split-between-lines {a miss on a written row between skeleton rows is split just past 85% of the share, not just inside} -body {
    list [format %.2f [expr {$::selvo::cross::splitpart * $::selvo::cross::interpolation}]] \
        [betweenlines 0.675] [betweenlines 0.685]
} -result {0.68 {{} 0.6750 1 1 1 {{} 0.0}} {{} 0.6850 1 1 1 {0.18803 0.0}}}

# worst check

test cross-worst {the larger magnitude is found in either order} -body {
    list [::selvo::cross::worst {0.3 -0.7}] [::selvo::cross::worst {-0.7 0.3}]
} -result {1 0}

test cross-worst-table {the reported worst check is the larger error, wherever it lies} -body {
    lmap offsets {{0.5 0 0 0 0 0 0 -0.3} {0.3 0 0 0 0 0 0 -0.5}} {
        set result [crossed $ranktwo $offsets]
        set errors [lmap error [dict get $result errors] {format %.3f $error}]
        list [dict get $result rank] [format %.3f [dict get $result worst]] \
            [lsearch [lmap error $errors {expr {abs($error)}}] 0.5]
    }
} -result {{2 -0.500 0} {2 0.500 7}}

# check nodes

# On a log axis of ratio 2 with skeleton lines at both ends, the centre node lies two
# steps from every line and each other node off them one step from a line and at least
# one from the centre, so after the centre every node ties and they go by related and
# then constrained slew, the last of the nine left out.
test cross-checks-ties {farthest-point checks with ties are the same for the candidates in either order} -body {
    set ratio {0.01 0.02 0.04 0.08 0.16}
    set ends {0.01 0.16}
    set among {}
    foreach r $ratio {
        foreach t $ratio {
            lappend among [list $r $t]
        }
    }
    set forward [::selvo::cross::checks $ratio $ratio $ends $ends {} $among]
    set backward [::selvo::cross::checks $ratio $ratio $ends $ends {} [lreverse $among]]
    list [expr {$forward eq $backward}] [expr {$forward eq [::selvo::cross::checks $ratio $ratio $ends $ends]}] $forward
} -result {1 1 {{0.04 0.04} {0.02 0.02} {0.02 0.04} {0.02 0.08} {0.04 0.02} {0.04 0.08} {0.08 0.02} {0.08 0.04}}}

# Off the four lines the related values 0.03, 0.15 and 1.0 ns lie 0.857, 0.752 and 0.405
# (in ln slew) from the nearest line, and the constrained values 0.022, 0.2 and 0.8 ns
# 0.788, 0.916 and 0.470. The farthest node is 0.03, 0.2 and the next 0.03, 0.022, two
# ln 5 and more from the nodes before them; 0.15, 0.022 then ties 0.15, 0.2 at 0.752
# and goes first by its lower constrained slew.
test cross-checks-order {farthest-point checks of unequal distances are the same for the candidates in either order} -body {
    set index1 {0.01 0.03 0.0707107 0.15 0.5 1.0 1.5}
    set index2 {0.01 0.022 0.0707107 0.2 0.5 0.8 1.5}
    set among {}
    foreach r $index1 {
        foreach t $index2 {
            lappend among [list $r $t]
        }
    }
    set forward [::selvo::cross::checks $index1 $index2 $lines $lines {} $among]
    set backward [::selvo::cross::checks $index1 $index2 $lines $lines {} [lreverse $among]]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{0.03 0.2} {0.03 0.022} {0.15 0.022} {0.15 0.2} {0.03 0.8} {0.15 0.8} {1.0 0.022} {1.0 0.2}}}

test cross-checks-few {eight nodes off the skeleton give eight checks, seven fail} -body {
    set index1 {0.01 0.0707107 0.18803 0.5 1.5}
    set eight {0.01 0.0140 0.0190 0.0265915 0.0707107 0.18803 0.3 0.5 0.6 0.866025 1.2 1.5}
    set seven [lreplace $eight 1 1]
    list [llength [::selvo::cross::checks $index1 $eight $lines $lines]] \
        [failure {::selvo::cross::checks $index1 $seven $lines $lines}] \
        [failure {::selvo::cross::checks $axis $axis $lines $lines {} {{0.0265915 0.18803} {0.18803 0.0265915} {0.5 0.18803}}}]
} -result {8 {7 written nodes lie off the skeleton lines, fewer than the 8 checks} {2 written nodes lie off the skeleton lines, fewer than the 8 checks}}

test cross-checks-garbled {a candidate that is not a pair of positive slews fails} -body {
    lmap node {{0.18803 12ps} {0.18803} {0 0.18803} {-0.18803 0.658037}} {
        failure {::selvo::cross::checks $axis $axis $lines $lines {} [concat $checks [list $node]]}
    }
} -result {{check candidate is not a pair of slews: 0.18803 12ps} {check candidate is not a pair of slews: 0.18803} {check candidate is not a pair of slews: 0 0.18803} {check candidate is not a pair of slews: -0.18803 0.658037}}

test cross-checks-count {a count that is no whole number of at least one fails} -body {
    lmap count {abc 0 2.5} {failure {::selvo::cross::checks $axis $axis $lines $lines $count}}
} -result {{the number of checks must be a whole number of at least 1, not abc} {the number of checks must be a whole number of at least 1, not 0} {the number of checks must be a whole number of at least 1, not 2.5}}

# A check is a written node, so a candidate of three slews, or one off the written
# axes, must fail like any other garbled one.
test cross-checks-not-written {a candidate of three slews or off the written axes fails} -body {
    lmap node {{0.18803 0.658037 1.13975} {0.2 0.658037} {0.18803 0.7}} {
        failure {::selvo::cross::checks $axis $axis $lines $lines {} [concat $checks [list $node]]}
    }
} -match glob -result {{check candidate is not a pair of slews: 0.18803 0.658037 1.13975} {check candidate at related slew 0.2, constrained slew 0.658037 is not a written node} {check candidate at related slew 0.18803, constrained slew 0.7 is not a written node}}

# R21 on the searches of commit 905619c

set case905 [source [file join $root tests cases cross_905619c.tcl]]

# The searched values of one table at the skeleton nodes of LINES and at its checks,
# chosen among the searched nodes, as a build of that skeleton would hold them; or at
# every node searched at 905619c with ALL.
proc searched905 {table lines {all 0}} {
    global case905
    set column [expr {2 + [lsearch {setup_rise setup_fall hold_rise hold_fall} $table]}]
    set index1 [dict get $case905 index_1]
    set index2 [dict get $case905 index_2]
    set among [lmap node [dict get $case905 nodes] {lrange $node 0 1}]
    set nodes [::selvo::cross::checks $index1 $index2 $lines $lines {} $among]
    set keep [concat [skeleton $index1 $index2 $lines $lines] $nodes]
    set searched [dict create]
    foreach node [dict get $case905 nodes] {
        if {$all || [lrange $node 0 1] in $keep} {
            dict set searched [::selvo::cross::key {*}[lrange $node 0 1]] [lindex $node $column]
        }
    }
    list $searched $nodes
}

proc table905 {table lines} {
    global case905
    lassign [searched905 $table $lines] searched nodes
    ::selvo::cross::table [dict get $case905 index_1] [dict get $case905 index_2] $lines $lines $searched $nodes \
        [::selvo::cross::width] $table
}

# The cell comment of the model at 905619c gave these ranks, worst check errors and
# spreading factors for its five lines and four checks.
test cross-905619c-case {the extracted searches give the figures of the 905619c cell comment} -body {
    set out {}
    set column 2
    foreach table {setup_rise setup_fall hold_rise hold_fall} rank {2 2 2 3} {
        set searched [dict create]
        foreach node [dict get $case905 nodes] {
            dict set searched [::selvo::cross::key {*}[lrange $node 0 1]] [lindex $node $column]
        }
        incr column
        set result [::selvo::cross::table [dict get $case905 index_1] [dict get $case905 index_2] \
            [dict get $case905 rows] [dict get $case905 columns] $searched [dict get $case905 checks] \
            [::selvo::cross::width] $table]
        set entry [lindex [dict get $result tried] $rank-1]
        lappend out [format "%s %d %.2f %.2f" $table $rank [dict get $entry worst] [dict get $entry spreading]]
    }
    list [llength [dict get $case905 index_1]] [llength [dict get $case905 index_2]] \
        [llength [dict get $case905 nodes]] {*}$out
} -result {15 16 134 {setup_rise 2 -0.36 3.87} {setup_fall 2 0.35 4.18} {hold_rise 2 0.49 3.85} {hold_fall 3 0.26 7.91}}

test cross-r21-three-lines {three lines at 0.01, 0.5 and 1.5 ns refuse hold_fall of 905619c} -body {
    set result [table905 hold_fall {0.01 0.5 1.5}]
    set last [lindex [dict get $result tried] end]
    list [expr {[dict get $result refused] ne ""}] [lmap entry [dict get $result tried] {dict get $entry rank}] \
        [expr {abs([dict get $last worst]) > $::selvo::cross::model}]
} -result {1 {1 2} 1}

test cross-r21-four-lines {four lines at 0.01, 0.0707, 0.5 and 1.5 ns accept hold_fall of 905619c} -body {
    set result [table905 hold_fall $lines]
    list [dict get $result refused] [expr {abs([dict get $result worst]) <= $::selvo::cross::model}] \
        [expr {[dict get $result spreading] <= $::selvo::cross::spreading}]
} -result {{} 1 1}

# Every node searched at 905619c that the four-line build did not use is a holdout.
test cross-r21-holdout {the four-line tables hold the other searches of 905619c within the model share} -body {
    set index1 [dict get $case905 index_1]
    set index2 [dict get $case905 index_2]
    lmap table {setup_rise setup_fall hold_rise hold_fall} {
        set result [table905 $table $lines]
        set used [lindex [searched905 $table $lines] 0]
        set all [lindex [searched905 $table $lines 1] 0]
        set count 0
        set worst 0.0
        foreach r $index1 row [dict get $result values] {
            foreach t $index2 value $row {
                set key [::selvo::cross::key $r $t]
                if {[dict exists $all $key] && ![dict exists $used $key]} {
                    incr count
                    set worst [expr {max($worst, abs($value - [dict get $all $key]))}]
                }
            }
        }
        list [dict get $result refused] $count [expr {$worst <= $::selvo::cross::model}]
    }
} -result {{{} 18 1} {{} 18 1} {{} 18 1} {{} 18 1}}

# bad searches and arguments

test cross-missing {a skeleton node dropped from the searches is named} -body {
    set searched [searches [concat [skeleton $axis $axis $lines $lines] $checks] $ranktwo]
    dict unset searched [::selvo::cross::key 0.5 0.18803]
    failure {::selvo::cross::table $axis $axis $lines $lines $searched $checks [::selvo::cross::width]}
} -result {table: no search at related slew 0.5, constrained slew 0.18803}

test cross-garbled {a search that gave no number is named} -body {
    set searched [searches [concat [skeleton $axis $axis $lines $lines] $checks] $ranktwo]
    dict set searched [::selvo::cross::key 0.0265915 0.0707107] 12.3ps
    failure {::selvo::cross::table $axis $axis $lines $lines $searched $checks [::selvo::cross::width]}
} -result {table: the search at related slew 0.0265915, constrained slew 0.0707107 gave 12.3ps}

test cross-split-garbled {} -body {
    failure {::selvo::cross::split $candidates {0 0.2 1 high} 0.8 25}
} -result {miss of interval 1 is not a number: high}

test cross-core-rank {a core of rank 0 or 5 of a 4 by 4 crossing fails} -body {
    set crossings [lmap r $lines {lmap t $lines {apply $ranktwo $r $t}}]
    list [failure {::selvo::cross::core $crossings 0}] [failure {::selvo::cross::core $crossings 5}]
} -result {{rank 0 of a 4 by 4 core} {rank 5 of a 4 by 4 core}}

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

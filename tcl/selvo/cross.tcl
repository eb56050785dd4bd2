package require math::linearalgebra

namespace eval ::selvo::cross {
    # Shares of the 2 ps bound of a constraint, in ps: the cross approximation, linear
    # interpolation between written values, and search resolution with the time step.
    variable model 0.8
    variable interpolation 0.8
    variable resolution 0.4
    # The time step's part of the resolution share. The time-step test of
    # tests/cross_step.test searches four nodes at the bench's step and at a quarter of
    # it and fails when they differ by more than this.
    variable steppart 0.2
    # The stop width is planned for this spreading factor, and a core that spreads more
    # is accepted only while resolution and step still hold their share.
    variable spreading 10.0
    variable mostrank 3
    variable mostvalues 25
    # an interval is split once its miss passes this part of the interpolation share
    variable splitpart 0.85
    variable checkcount 8
}

# the template's values with the log mid-point of each interval
proc ::selvo::cross::candidates {template} {
    set out {}
    foreach low [lrange $template 0 end-1] high [lrange $template 1 end] {
        lappend out [format %.6g $low] [midpoint $low $high]
    }
    lappend out [format %.6g [lindex $template end]]
}

# The skeleton lines of an axis: the candidates less the mid-point of the last
# interval, where the tables bend least.
proc ::selvo::cross::skeleton {template} {
    lreplace [candidates $template] end-1 end-1
}

# the stop width of every search of the family, in ps
proc ::selvo::cross::width {} {
    variable resolution
    variable steppart
    variable spreading
    expr {($resolution - $steppart) / $spreading}
}

proc ::selvo::cross::key {related constrained} {
    format %.6g,%.6g $related $constrained
}

proc ::selvo::cross::midpoint {low high} {
    format %.6g [expr {sqrt($low * $high)}]
}

# linear interpolation in slew, as OpenSTA reads a table, against the value searched
# at the log mid-point
proc ::selvo::cross::miss {low high middle atlow athigh atmiddle} {
    set line [expr {$atlow + ($athigh - $atlow) * ($middle - $low) / ($high - $low)}]
    expr {abs($atmiddle - $line)}
}

# the index of the largest magnitude, the first of equal ones
proc ::selvo::cross::worst {values} {
    if {![llength $values]} {
        ::selvo::fail "no values to take the worst of"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            ::selvo::fail "not a number: $value"
        }
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

# Splits of one axis. MISSES holds each interval's worst miss, by the index of its lower
# value, for the intervals whose mid-points are searched. Every interval that misses
# more than the share is split at its log mid-point, the worst first, while the axis
# has room. Returns the values to add and the worst miss left unsplit.
proc ::selvo::cross::split {axis misses share most} {
    set failing {}
    dict for {index miss} $misses {
        if {![string is integer -strict $index] || $index < 0 || $index >= [llength $axis] - 1} {
            ::selvo::fail "no interval $index on an axis of [llength $axis] values"
        }
        if {![string is double -strict $miss] || $miss < 0} {
            ::selvo::fail "miss of interval $index is not a number: $miss"
        }
        if {$miss > $share} {
            lappend failing [list $index $miss]
        }
    }
    set added {}
    set left 0.0
    foreach entry [lsort -real -decreasing -index 1 $failing] {
        lassign $entry index miss
        if {[llength $axis] + [llength $added] < $most} {
            lappend added [midpoint [lindex $axis $index] [lindex $axis $index+1]]
        } else {
            set left [expr {max($left, $miss)}]
        }
    }
    list [lsort -real $added] $left
}

# the rank-truncated inverse of the crossings, columns by rows
proc ::selvo::cross::core {crossings rank} {
    set rows [llength $crossings]
    set columns [llength [lindex $crossings 0]]
    foreach row $crossings {
        if {[llength $row] != $columns} {
            ::selvo::fail "crossings are not a matrix"
        }
    }
    if {![string is integer -strict $rank] || $rank < 1 || $rank > min($rows, $columns)} {
        ::selvo::fail "rank $rank of a $rows by $columns core"
    }
    # determineSVD wants at least as many rows as columns
    set transposed [expr {$rows < $columns}]
    set matrix [expr {$transposed ? [::math::linearalgebra::transpose $crossings] : $crossings}]
    lassign [::math::linearalgebra::determineSVD $matrix] u s v
    set order [lsort -real -decreasing -indices $s]
    set largest [lindex $s [lindex $order 0]]
    set inverse [lrepeat [llength [lindex $v 0]] [lrepeat [llength $u] 0.0]]
    foreach l [lrange $order 0 $rank-1] {
        set sigma [lindex $s $l]
        if {$sigma <= 1e-12 * $largest} {
            ::selvo::fail "rank $rank: singular value [expr {$l + 1}] of the crossings is zero"
        }
        for {set j 0} {$j < [llength $v]} {incr j} {
            for {set i 0} {$i < [llength $u]} {incr i} {
                lset inverse $j $i [expr {[lindex $inverse $j $i] \
                    + [lindex $v $j $l] * [lindex $u $i $l] / $sigma}]
            }
        }
    }
    expr {$transposed ? [::math::linearalgebra::transpose $inverse] : $inverse}
}

# C(r) W R(t), with the weights that carry a skeleton value's error into it: alpha on
# the column values, beta on the row values and their products on the crossings
proc ::selvo::cross::estimate {along core across} {
    set alpha [::math::linearalgebra::matmul $core $across]
    set beta [::math::linearalgebra::matmul $along $core]
    set value [::math::linearalgebra::dotproduct $along $alpha]
    set a [::tcl::mathop::+ 0.0 {*}[lmap x $alpha {expr {abs($x)}}]]
    set b [::tcl::mathop::+ 0.0 {*}[lmap x $beta {expr {abs($x)}}]]
    list $value [expr {$a + $b + $a * $b}]
}

proc ::selvo::cross::Value {searched related constrained what} {
    set key [key $related $constrained]
    if {![dict exists $searched $key]} {
        ::selvo::fail "$what: no search at related slew $related, constrained slew $constrained"
    }
    set value [dict get $searched $key]
    if {![string is double -strict $value] || $value != $value} {
        ::selvo::fail "$what: the search at related slew $related, constrained slew $constrained gave $value"
    }
    return $value
}

# The cross approximation of one table on its written axes. SEARCHED maps key to value
# for every node of the skeleton rows and columns and the checks, in ps. Each rank from
# 1, below the number of lines, is tried until every check is within the model's share,
# the core spreads no more than the stop width was planned for, and the core reproduces
# the skeleton's own values within the model's share, since the written table holds
# them as searched beside nodes estimated by the core. A table that no rank brings
# there is refused.
proc ::selvo::cross::table {index1 index2 rows columns searched checks width {what table}} {
    variable model
    variable resolution
    variable steppart
    variable mostrank
    foreach value $rows {
        if {[lsearch -real $index1 $value] < 0} {
            ::selvo::fail "$what: skeleton row $value is not a written value"
        }
    }
    foreach value $columns {
        if {[lsearch -real $index2 $value] < 0} {
            ::selvo::fail "$what: skeleton column $value is not a written value"
        }
    }
    if {![llength $checks]} {
        ::selvo::fail "$what: no check nodes"
    }
    set crossings [lmap r $rows {lmap t $columns {Value $searched $r $t $what}}]
    set along [dict create]
    foreach r $index1 {
        dict set along $r [lmap t $columns {Value $searched $r $t $what}]
    }
    set across [dict create]
    foreach t $index2 {
        dict set across $t [lmap r $rows {Value $searched $r $t $what}]
    }
    set highest [expr {min($mostrank, [llength $rows] - 1, [llength $columns] - 1)}]
    if {$highest < 1} {
        ::selvo::fail "$what: a skeleton of [llength $rows] rows and [llength $columns] columns leaves no rank below the number of lines"
    }
    set tried {}
    set result {}
    for {set rank 1} {$rank <= $highest} {incr rank} {
        if {[catch {core $crossings $rank} inverse]} {
            set reason $inverse
            if {[llength $tried]} {
                set last [lindex $tried end]
                set reason [format "worst check error %.2f ps, skeleton residual %.2f ps and spreading %.2f at rank %d, and %s" \
                    [dict get $last worst] [dict get $last residual] [dict get $last spreading] [dict get $last rank] $inverse]
            }
            lappend tried [dict create rank $rank errors {} spreading {} reason $reason]
            break
        }
        set errors {}
        foreach node $checks {
            lassign $node r t
            if {![dict exists $along $r] || ![dict exists $across $t]} {
                ::selvo::fail "$what: check node at related slew $r, constrained slew $t is not a written node"
            }
            lassign [estimate [dict get $along $r] $inverse [dict get $across $t]] predicted
            lappend errors [expr {$predicted - [Value $searched $r $t $what]}]
        }
        set spreading 1.0
        set residual 0.0
        set values {}
        foreach r $index1 {
            set row {}
            foreach t $index2 {
                set key [key $r $t]
                if {[dict exists $searched $key]} {
                    lappend row [dict get $searched $key]
                    if {[lsearch -real $rows $r] >= 0 || [lsearch -real $columns $t] >= 0} {
                        lassign [estimate [dict get $along $r] $inverse [dict get $across $t]] value
                        set miss [expr {$value - [dict get $searched $key]}]
                        if {abs($miss) > abs($residual)} {
                            set residual $miss
                        }
                    }
                } else {
                    lassign [estimate [dict get $along $r] $inverse [dict get $across $t]] value factor
                    lappend row $value
                    set spreading [expr {max($spreading, $factor)}]
                }
            }
            lappend values $row
        }
        set worst [lindex $errors [worst $errors]]
        set part [expr {$spreading * $width + $steppart}]
        set entry [dict create rank $rank errors $errors worst $worst residual $residual \
            spreading $spreading resolution $part]
        lappend tried $entry
        if {abs($worst) <= $model && abs($residual) <= $model && $part <= $resolution} {
            set result [dict merge $entry [dict create values $values core $inverse]]
            break
        }
    }
    if {![llength $result]} {
        set last [lindex $tried end]
        set reason [expr {[dict exists $last reason] ? [dict get $last reason]
            : [format "worst check error %.2f ps, skeleton residual %.2f ps and spreading %.2f at rank %d" \
                [dict get $last worst] [dict get $last residual] [dict get $last spreading] [dict get $last rank]]}]
        return [dict create refused $reason tried $tried]
    }
    dict merge $result [dict create refused "" tried $tried]
}

# Every table value that the written table would hold at node R, T, or that the cross
# approximation of CORE estimates there: searched on a skeleton line, estimated elsewhere.
proc ::selvo::cross::written {searched rows columns core r t what} {
    set key [key $r $t]
    if {([lsearch -real $rows $r] >= 0 || [lsearch -real $columns $t] >= 0) && [dict exists $searched $key]} {
        return [Value $searched $r $t $what]
    }
    set along [lmap c $columns {Value $searched $r $c $what}]
    set across [lmap row $rows {Value $searched $row $t $what}]
    lindex [estimate $along $core $across] 0
}

# The miss of linear interpolation in slew over each interval of both axes, judged at
# its log mid-point on every written line of the other axis through the cross
# approximation. An interval is judged once its mid-point is searched on every skeleton
# line across it. Returns the misses of the related axis and of the constrained axis,
# by the index of each interval's lower value.
proc ::selvo::cross::misses {index1 index2 rows columns searched core {what table}} {
    set out {}
    foreach axis [list $index1 $index2] other [list $index2 $index1] lines [list $columns $rows] kind {related constrained} {
        set judged [dict create]
        set index 0
        foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
            set middle [midpoint $low $high]
            set ready 1
            foreach line $lines {
                set key [expr {$kind eq "related" ? [key $middle $line] : [key $line $middle]}]
                if {![dict exists $searched $key]} {
                    set ready 0
                }
            }
            if {$ready} {
                set worst 0.0
                foreach at $other {
                    set values [lmap x [list $low $high $middle] {
                        if {$kind eq "related"} {
                            written $searched $rows $columns $core $x $at $what
                        } else {
                            written $searched $rows $columns $core $at $x $what
                        }
                    }]
                    set worst [expr {max($worst, [miss $low $high $middle {*}$values])}]
                }
                dict set judged $index $worst
            }
            incr index
        }
        lappend out $judged
    }
    return $out
}

# The check nodes: COUNT written nodes off every skeleton line, each the farthest in log
# slew from the skeleton lines and the checks chosen before it. Ties go to the lower
# related and then constrained slew, whatever the order of AMONG, which may limit the
# choice to nodes already searched.
proc ::selvo::cross::checks {index1 index2 rows columns {count {}} {among {}}} {
    variable checkcount
    if {$count eq ""} {
        set count $checkcount
    }
    if {![string is integer -strict $count] || $count < 1} {
        ::selvo::fail "the number of checks must be a whole number of at least 1, not $count"
    }
    if {![llength $among]} {
        foreach r $index1 {
            foreach t $index2 {
                lappend among [list $r $t]
            }
        }
    }
    set nodes {}
    foreach node $among {
        lassign $node r t
        if {[llength $node] != 2 || ![string is double -strict $r] || ![string is double -strict $t] || $r <= 0 || $t <= 0} {
            ::selvo::fail "check candidate is not a pair of slews: $node"
        }
        if {[lsearch -real $index1 $r] < 0 || [lsearch -real $index2 $t] < 0} {
            ::selvo::fail "check candidate at related slew $r, constrained slew $t is not a written node"
        }
        if {[lsearch -real $rows $r] < 0 && [lsearch -real $columns $t] < 0} {
            lappend nodes [list $r $t]
        }
    }
    set nodes [lsort -real -index 0 [lsort -real -index 1 [lsort -unique $nodes]]]
    if {[llength $nodes] < $count} {
        ::selvo::fail "[llength $nodes] written nodes lie off the skeleton lines, fewer than the $count checks"
    }
    set reach [dict create]
    foreach node $nodes {
        lassign $node r t
        set distance Inf
        foreach line $rows {
            set distance [expr {min($distance, abs(log($r / $line)))}]
        }
        foreach line $columns {
            set distance [expr {min($distance, abs(log($t / $line)))}]
        }
        dict set reach $node $distance
    }
    set out {}
    while {[llength $out] < $count} {
        set best {}
        set distance -1.0
        foreach node $nodes {
            if {$node in $out} {
                continue
            }
            if {[dict get $reach $node] > $distance + 1e-9} {
                set distance [dict get $reach $node]
                set best $node
            }
        }
        lappend out $best
        lassign $best related constrained
        foreach node $nodes {
            lassign $node r t
            dict set reach $node [expr {min([dict get $reach $node], hypot(log($r / $related), log($t / $constrained)))}]
        }
    }
    return $out
}

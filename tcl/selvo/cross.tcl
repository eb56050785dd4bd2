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
    variable mostrank 4
    variable mostvalues 25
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
# 1 is tried until every check is within the model's share and the core's spreading
# keeps resolution and step within theirs; a table that no rank brings there is refused.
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
    if {[llength $checks] != 4} {
        ::selvo::fail "$what: [llength $checks] check nodes, not 4"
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
    set tried {}
    set result {}
    for {set rank 1} {$rank <= min($mostrank, [llength $rows], [llength $columns])} {incr rank} {
        if {[catch {core $crossings $rank} inverse]} {
            set reason $inverse
            if {[llength $tried]} {
                set last [lindex $tried end]
                set reason [format "worst check error %.2f ps and resolution %.2f ps at rank %d, and %s" \
                    [dict get $last worst] [dict get $last resolution] [dict get $last rank] $inverse]
            }
            lappend tried [dict create rank $rank errors {} spreading {} reason $reason]
            break
        }
        set errors {}
        foreach node $checks {
            lassign $node r t
            lassign [estimate [dict get $along $r] $inverse [dict get $across $t]] predicted
            lappend errors [expr {$predicted - [Value $searched $r $t $what]}]
        }
        set spreading 1.0
        set values {}
        foreach r $index1 {
            set row {}
            foreach t $index2 {
                set key [key $r $t]
                if {[dict exists $searched $key]} {
                    lappend row [dict get $searched $key]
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
        set entry [dict create rank $rank errors $errors worst $worst spreading $spreading resolution $part]
        lappend tried $entry
        if {abs($worst) <= $model && $part <= $resolution} {
            set result [dict merge $entry [dict create values $values]]
            break
        }
    }
    if {![llength $result]} {
        set last [lindex $tried end]
        set reason [expr {[dict exists $last reason] ? [dict get $last reason]
            : [format "worst check error %.2f ps and resolution %.2f ps at rank %d" \
                [dict get $last worst] [dict get $last resolution] [dict get $last rank]]}]
        return [dict create refused $reason tried $tried]
    }
    dict merge $result [dict create refused "" tried $tried]
}

# The written nodes nearest the log centres of the four quadrants that lie on no
# skeleton line, one a quadrant
proc ::selvo::cross::checks {index1 index2 rows columns} {
    set centres {}
    foreach axis [list $index1 $index2] {
        set low [lindex $axis 0]
        set high [lindex $axis end]
        set middle [expr {sqrt($low * $high)}]
        lappend centres [list [expr {sqrt($low * $middle)}] [expr {sqrt($middle * $high)}]]
    }
    set span1 [expr {log([lindex $index1 end] / [lindex $index1 0])}]
    set span2 [expr {log([lindex $index2 end] / [lindex $index2 0])}]
    set out {}
    foreach c1 [lindex $centres 0] {
        foreach c2 [lindex $centres 1] {
            set best {}
            set distance Inf
            foreach r $index1 {
                if {[lsearch -real $rows $r] >= 0} {
                    continue
                }
                foreach t $index2 {
                    if {[lsearch -real $columns $t] >= 0} {
                        continue
                    }
                    set d [expr {hypot(log($r / $c1) / $span1, log($t / $c2) / $span2)}]
                    if {$d < $distance - 1e-12} {
                        set distance $d
                        set best [list $r $t]
                    }
                }
            }
            if {![llength $best]} {
                ::selvo::fail "no written node off the skeleton near related slew [format %.3g $c1], constrained slew [format %.3g $c2]"
            }
            if {$best in $out} {
                ::selvo::fail "two quadrants share the check node [join $best {, }]"
            }
            lappend out $best
        }
    }
    return $out
}

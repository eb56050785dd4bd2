package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

# dfxtp_1 CLK-to-Q index vectors of the kit's tt header, and the constraint
# template's 3x3 slews with their log mid-points
set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}
set constraintslews {0.01 0.0707107 0.5 0.866025 1.5}

proc point {slew load value} {
    dict create slew $slew load $load value $value
}

proc quadratic {s c} {
    set x [expr {log($s)}]
    expr {0.3 + 0.05*$x + 0.01*$x*$x + 3.0*$c + 0.4*$x*$c + 2.0*$c*$c}
}

proc mixed {s c} {
    set x [expr {log($s)}]
    expr {0.1 + 0.02*$x + 0.15*$s + 2.0*$c + 0.3*$x*$c + 4.0*$s*$c + 1.0*$c*$c}
}

# below 40 ps everywhere, so every point has the same weight and a 2 ps bound
proc plane {s c} {
    expr {0.025 + 0.002*log($s) + 0.05*$c}
}

proc grid {function} {
    set points {}
    foreach s $::slews {
        foreach c $::loads {
            lappend points [point $s $c [$function $s $c]]
        }
    }
    return $points
}

# seven points, one on each row and column of the grid
proc scatter {function} {
    set points {}
    foreach s $::slews column {0 4 1 5 2 6 3} {
        set c [lindex $::loads $column]
        lappend points [point $s $c [$function $s $c]]
    }
    return $points
}

# two points at one place, centred on the surface, residuals -offset and +offset
proc pair {function s c offset} {
    set y [$function $s $c]
    list [point $s $c [expr {$y - $offset}]] [point $s $c [expr {$y + $offset}]]
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test fit-exact-1 {an exact quadratic is recovered to 1e-9} -body {
    set fit [::selvo::fit::table [grid quadratic] quadratic delay]
    set result [dict get $fit refused]
    foreach got [dict get $fit coefficients] want {0.3 0.05 0.01 3.0 0.4 2.0} {
        lappend result [near $got $want 1e-9]
    }
    foreach residual [dict get $fit residuals] {
        if {abs($residual) > 1e-9} {lappend result $residual}
    }
    lappend result [near [::selvo::fit::eval $fit 0.2 0.04] [quadratic 0.2 0.04] 1e-9]
} -result {1 1 1 1 1 1 1}

test fit-condition-1 {the condition number is that of the equilibrated weighted matrix} -body {
    set fit [::selvo::fit::table [grid quadratic] quadratic delay]
    set matrix {}
    foreach p [dict get $fit points] w [dict get $fit weights] {
        set x [expr {log([dict get $p slew])}]
        set c [dict get $p load]
        set row {}
        foreach term [list 1.0 $x [expr {$x*$x}] $c [expr {$x*$c}] [expr {$c*$c}]] {
            lappend row [expr {$w * $term}]
        }
        lappend matrix $row
    }
    set columns {}
    foreach column [::math::linearalgebra::transpose $matrix] {
        lappend columns [::math::linearalgebra::unitLengthVector $column]
    }
    set scaled [::math::linearalgebra::transpose $columns]
    set normal [::math::linearalgebra::matmul [::math::linearalgebra::transpose $scaled] $scaled]
    set eigen [lindex [::math::linearalgebra::eigenvectorsSVD $normal] 1]
    set want [expr {sqrt([tcl::mathfunc::max {*}$eigen] / [tcl::mathfunc::min {*}$eigen])}]
    near [dict get $fit condition] $want [expr {1e-6 * $want}]
} -result 1

test fit-weight-1 {20 ps is weighted as 40 ps, 80 ps as 80 ps} -body {
    # the surface passes through (625*0.020 + 156.25*0.080)/781.25 = 32 ps at
    # the doubled point, the weighted mean of its two values under the floor
    proc surface {s c} {
        expr {0.032 + 0.01*(log($s) - log(0.122474)) + 0.5*($c - 0.00900162)}
    }
    set points [concat [scatter surface] [list [point 0.122474 0.00900162 0.020] [point 0.122474 0.00900162 0.080]]]
    set fit [::selvo::fit::table $points quadratic delay]
    set result {}
    foreach i {7 8} want {-0.012 0.048} weighted {-0.3 0.6} weight {25.0 12.5} {
        set w [lindex [dict get $fit weights] $i]
        set r [lindex [dict get $fit residuals] $i]
        lappend result [near $w $weight 1e-12] [near $r $want 1e-9] [near [expr {$w * $r}] $weighted 1e-9]
    }
    lappend result [string match "*over the fit's share*" [dict get $fit refused]]
} -result {1 1 1 1 1 1 1}

test fit-weight-2 {a delay of exactly zero takes the floor weight} -body {
    set points [scatter plane]
    lappend points [point 0.01 0.0005 0.0]
    lindex [dict get [::selvo::fit::table $points quadratic delay] weights] end
} -result 25.0

test fit-bound-1 {bound just below and just above the 40 ps crossover} -body {
    lmap {family y want} {delay 0.0399 0.002 delay 0.0401 0.002005 delay -0.1 0.005
            constraint 0.5 0.002 constraint 0.0 0.002} {
        near [::selvo::fit::bound $family $y] $want 1e-15
    }
} -result {1 1 1 1 1}

test fit-share-1 {shares of the bound} -body {
    list [::selvo::fit::share fit] [::selvo::fit::share interpolation] [::selvo::fit::share rest]
} -result {0.6 0.3 0.1}

test fit-share-2 {an unknown share fails} -body {
    ::selvo::fit::share search
} -returnCodes error -match glob -result {unknown share search*}

test fit-residual-1 {a residual just over 60% of the bound is refused} -body {
    set fit [::selvo::fit::table [concat [scatter plane] [pair plane 0.122474 0.00900162 0.001201]] quadratic delay]
    list [string match "residual 0.001201 ns at point 8 * of its bound, over the fit's share of 60%" [dict get $fit refused]] \
        [near [dict get $fit worst share] 0.6005 1e-9]
} -result {1 1}

test fit-residual-2 {a residual just under 60% of the bound is accepted} -body {
    set fit [::selvo::fit::table [concat [scatter plane] [pair plane 0.122474 0.00900162 0.001199]] quadratic delay]
    list [dict get $fit refused] [near [dict get $fit worst share] 0.5995 1e-9]
} -result {{} 1}

test fit-count-1 {as many points as terms is refused} -body {
    dict get [::selvo::fit::table [lrange [scatter quadratic] 0 5] quadratic delay] refused
} -result {6 points for 6 terms, at least 7 needed}

test fit-count-2 {terms plus one points are accepted} -body {
    set fit [::selvo::fit::table [scatter quadratic] quadratic delay]
    list [dict get $fit refused] [llength [dict get $fit loo]] [near [dict get $fit worstloo share] 0 1e-6]
} -result {{} 7 1}

# loads spread by a fraction around 23.6 fF, scrambled against the slews so
# that load is not a function of log slew
proc huddle {fraction} {
    set points {}
    foreach s $::slews u {0 3 -2 1 -3 2 -1} {
        set c [expr {0.0235923 * (1 + $fraction * $u)}]
        lappend points [point $s $c [quadratic $s $c]]
    }
    return $points
}

test fit-condition-2 {loads on one value collapse a column and are refused} -body {
    set fit [::selvo::fit::table [huddle 0.0] quadratic delay]
    list [string match "condition number * is over 1e8" [dict get $fit refused]] [dict get $fit coefficients]
} -result {1 {}}

test fit-condition-3 {a condition number just over 1e8 is refused} -body {
    set fit [::selvo::fit::table [huddle 1.52e-4] quadratic delay]
    set condition [dict get $fit condition]
    list [expr {$condition > 1e8 && $condition < 1.02e8}] \
        [string match "condition number * is over 1e8" [dict get $fit refused]]
} -result {1 1}

test fit-condition-4 {just under 1e8 the fit is solved and only a leave-one-out fit is refused} -body {
    set fit [::selvo::fit::table [huddle 1.54e-4] quadratic delay]
    set condition [dict get $fit condition]
    list [expr {$condition < 1e8 && $condition > 0.98e8}] [llength [dict get $fit coefficients]] \
        [string match "the fit without point * has condition number *" [dict get $fit refused]]
} -result {1 6 1}

proc worsttwo {first second} {
    set points [scatter plane]
    lappend points {*}[pair plane 0.0230506 0.00131045 $first] {*}[pair plane 0.650743 0.00343455 $second]
    set fit [::selvo::fit::table $points quadratic delay]
    list [dict get $fit refused] \
        [dict get $fit worst point slew] [format %.3f [dict get $fit worst share]] \
        [dict get $fit worstloo point slew] [expr {[dict get $fit worstloo share] > 0.5}]
}

test fit-worst-1 {worst residual and leave-one-out at the first pair} -body {
    worsttwo 0.0010 0.0004
} -result {{} 0.0230506 0.500 0.0230506 1}

test fit-worst-2 {worst residual and leave-one-out at the second pair} -body {
    worsttwo 0.0004 0.0010
} -result {{} 0.650743 0.500 0.650743 1}

test fit-garbled-1 {a point without value fails} -body {
    ::selvo::fit::table [linsert [scatter quadratic] 3 {slew 0.1 load 0.01}] quadratic delay
} -returnCodes error -match glob -result {fit point 3 has no value*}

test fit-garbled-2 {a non-numeric value fails} -body {
    ::selvo::fit::table [linsert [scatter quadratic] 0 {slew 0.1 load 0.01 value fast}] quadratic delay
} -returnCodes error -result {value of fit point 0 is not a finite number: fast}

test fit-garbled-3 {a slew of zero fails} -body {
    ::selvo::fit::table [linsert [scatter quadratic] 0 {slew 0 load 0.01 value 0.3}] quadratic delay
} -returnCodes error -result {slew of fit point 0 must be positive: 0}

test fit-garbled-4 {a negative slew fails} -body {
    ::selvo::fit::table [linsert [scatter quadratic] 0 {slew -0.01 load 0.01 value 0.3}] quadratic delay
} -returnCodes error -result {slew of fit point 0 must be positive: -0.01}

test fit-garbled-5 {a point that is not a dict, a missing load, a negative load} -body {
    set result {}
    foreach bad {{slew 0.1 load} {slew 0.1 value 0.3} {slew 0.1 load -0.01 value 0.3}} {
        catch {::selvo::fit::table [linsert [scatter quadratic] 0 $bad] quadratic delay} message options
        lappend result [dict get $options -errorcode] $message
    }
    set result
} -result {SELVO {fit point 0 is not a dict: slew 0.1 load} SELVO {fit point 0 has no load: slew 0.1 value 0.3} SELVO {load of fit point 0 must not be negative: -0.01}}

test fit-garbled-6 {an unknown basis or family fails} -body {
    list [catch {::selvo::fit::table [scatter quadratic] spline delay} a] $a \
        [catch {::selvo::fit::table [scatter quadratic] quadratic power} b] $b
} -match glob -result {1 {unknown delay basis spline; known: quadratic*} 1 {unknown fit family power*}}

test fit-constraint-1 {a constraint table crossing zero with an exact zero fits unweighted} -body {
    set x0 [expr {log(0.0707107)}]
    set y0 [expr {log(0.5)}]
    set points {}
    foreach related $constraintslews {
        foreach constrained $constraintslews {
            set x [expr {log($related) - $x0}]
            set y [expr {log($constrained) - $y0}]
            lappend points [dict create related $related constrained $constrained \
                value [expr {0.05*$x - 0.02*$y + 0.004*$x*$x + 0.003*$x*$y - 0.002*$y*$y}]]
        }
    }
    set values [lmap p $points {dict get $p value}]
    set fit [::selvo::fit::table $points quadratic constraint]
    list [expr {[tcl::mathfunc::min {*}$values] < 0 && [tcl::mathfunc::max {*}$values] > 0}] \
        [lsearch -exact $values 0.0] [lsort -unique [dict get $fit weights]] [dict get $fit unit] \
        [dict get $fit refused] [near [::selvo::fit::eval $fit 0.0707107 0.5] 0 1e-12] \
        [near [::selvo::fit::eval $fit 0.2 0.03] [expr {0.05*(log(0.2)-$x0) - 0.02*(log(0.03)-$y0)
            + 0.004*(log(0.2)-$x0)**2 + 0.003*(log(0.2)-$x0)*(log(0.03)-$y0) - 0.002*(log(0.03)-$y0)**2}] 1e-12] \
        [near [dict get $fit worst share] 0 1e-9]
} -result {1 7 1.0 ps {} 1 1 1}

# a plane in log slews, and two points at one place with residuals -offset and +offset
proc constraintplane {related constrained} {
    expr {0.06 + 0.01 * log($related) + 0.03 * log($constrained)}
}

proc constraintpoints {offset} {
    set points {}
    foreach related $::constraintslews constrained {0.5 1.5 0.01 0.866025 0.0707107} {
        lappend points [dict create related $related constrained $constrained value [constraintplane $related $constrained]]
    }
    set y [constraintplane 0.5 0.5]
    lappend points [dict create related 0.5 constrained 0.5 value [expr {$y - $offset}]] \
        [dict create related 0.5 constrained 0.5 value [expr {$y + $offset}]]
}

test fit-constraint-residual {a constraint residual just over 60% of 2 ps is refused, just under accepted} -body {
    set over [::selvo::fit::table [constraintpoints 0.001201] bilinear constraint]
    set under [::selvo::fit::table [constraintpoints 0.001199] bilinear constraint]
    list [string match "residual * ns at point * of its bound, over the fit's share of 60%" [dict get $over refused]] \
        [near [dict get $over worst share] 0.6005 1e-9] [dict get $under refused] [near [dict get $under worst share] 0.5995 1e-9]
} -result {1 1 {} 1}

test fit-constraint-slews {the slews themselves are terms of the constraint family} -body {
    set points {}
    foreach related $constraintslews {
        foreach constrained {0.01 0.5 1.5} {
            lappend points [dict create related $related constrained $constrained \
                value [expr {0.07 - 0.01 * log($related) + 0.002 * log($constrained) - 0.05 * $related + 0.37 * $constrained}]]
        }
    }
    set fit [::selvo::fit::table $points slew_plane constraint]
    list [dict get $fit refused] [near [::selvo::fit::eval $fit 0.3 0.2] \
        [expr {0.07 - 0.01 * log(0.3) + 0.002 * log(0.2) - 0.05 * 0.3 + 0.37 * 0.2}] 1e-12]
} -result {{} 1}

# Made-up constraint tables in ps, each of rank two in the square root of the related
# slew and the constrained slew, so that every corner differs.
set crosstables {
    setup_rise {60.0 40.0 -25.0 15.0}
    setup_fall {85.0 30.0 20.0 -10.0}
    hold_rise {-20.0 -30.0 12.0 6.0}
    hold_fall {-35.0 -25.0 -18.0 9.0}
}

proc crossvalue {table related constrained} {
    lassign [dict get $::crosstables $table] a b c d
    expr {$a + $b * sqrt($related) + $c * $constrained + $d * sqrt($related) * $constrained}
}

# The four skeleton values of each axis, 0.866 ns and a few log mid-points, as the axes
# study refines them.
set crossrows [::selvo::cross::skeleton {0.01 0.5 1.5}]
set crossindex1 [lsort -real [concat $crossrows 0.866025 [::selvo::cross::midpoint 0.01 0.0707107] \
    [::selvo::cross::midpoint 0.0707107 0.5] [::selvo::cross::midpoint 0.866025 1.5]]]
set crossindex2 [lsort -real [concat $crossrows 0.866025 [::selvo::cross::midpoint 0.01 0.0707107] \
    [::selvo::cross::midpoint 0.866025 1.5]]]

# selvo fit on samples written by the sampler's own encoder. The constraint record holds
# searches on the skeleton lines and at COUNT check nodes, and NOISE ps moves hold_rise
# at the first check node; METHOD empty writes the record without the cross fields.
proc samplesfile {noise {method cross} {count {}}} {
    set scratch [file join /tmp selvo-fit-test-[pid]]
    set ::env(SELVO_BUILD) [file join $scratch build]
    set delays {}
    foreach s [lrange $::slews 0 5] c [lrange $::loads 0 5] {
        foreach other [list $c [lindex $::loads 6]] {
            set y [expr {0.3 + 0.05 * log($s) + 3.0 * $other + 0.2 * sqrt($other)}]
            lappend delays [dict create slew $s load $other tpcq_rise $y tccq_rise $y transition_rise [expr {$y / 3}] \
                tpcq_fall $y tccq_fall $y transition_fall [expr {$y / 4}]]
        }
    }
    set checks [::selvo::cross::checks $::crossindex1 $::crossindex2 $::crossrows $::crossrows $count]
    set nodes $checks
    foreach r $::crossrows {
        foreach t $::crossindex2 {
            lappend nodes [list $r $t]
        }
    }
    foreach t $::crossrows {
        foreach r $::crossindex1 {
            lappend nodes [list $r $t]
        }
    }
    set found [dict create]
    foreach node $nodes {
        lassign $node related constrained
        set key [::selvo::cross::key $related $constrained]
        set point [dict create related $related constrained $constrained \
            reference_rise 0.31 confirm_rise 0.31 reference_fall 0.33 confirm_fall 0.33]
        foreach table [dict keys $::crosstables] {
            set y [crossvalue $table $related $constrained]
            if {$table eq "hold_rise" && $node eq [lindex $checks 0]} {
                set y [expr {$y + $noise}]
            }
            dict set point $table [expr {$y / 1000.0}]
            dict set point probes_$table 9
            dict set point widenings_$table 0
        }
        dict set found $key $point
    }
    set extra {}
    if {$method eq "cross"} {
        set extra [::selvo::sample::CrossFields [dict create rows $::crossrows columns $::crossrows \
            checks $checks rounds 3 cpu null width [::selvo::cross::width] step $::selvo::constraint::step \
            misses {0.52 0.61} axes cells/dfxtp_1.axes centred 1]]
    }
    set template {index_1 {0.01 0.5 1.5} index_2 {0.01 0.5 1.5}}
    set grid [dict create index_1 $::crossindex1 index_2 $::crossindex2]
    set capacitance {CLK {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}}
    ::selvo::writefile [::selvo::build samples sky130_fd_sc_hd__dfxtp_1.json] [::selvo::sample::encode \
        sky130_fd_sc_hd__dfxtp_1 12 1 [dict create index_1 $::slews index_2 $::loads] $delays $capacitance \
        [::selvo::constraint::criterion pushout 0.1] $template $grid [dict values $found] $extra]
    return $scratch
}

test fit-run-left-out {a constraint table that no rank holds is left out, and fit still writes its record} -body {
    set scratch [samplesfile 2.0]
    set path [::selvo::fit::run dfxtp_1]
    set record [::selvo::readjson $path]
    set setup [dict get $record constraint tables setup_rise]
    set hold [dict get $record constraint tables hold_rise]
    set far 0.0
    foreach r $crossindex1 row [dict get $setup values] {
        foreach t $crossindex2 value $row {
            set far [expr {max($far, abs(1000.0 * $value - [crossvalue setup_rise $r $t]))}]
        }
    }
    list [dict get $record refused] [llength [dict get $record left_out]] \
        [string match "hold_rise: refused, worst check error -2.00 ps*" [lindex [dict get $record left_out] 0]] \
        [dict get $record constraint criterion] [dict get $record constraint axes] \
        [llength [dict get $record constraint checks]] [dict get $setup method] [dict get $setup refused] \
        [dict get $setup rank] [llength [dict get $setup values]] [llength [lindex [dict get $setup values] 0]] \
        [expr {$far < 0.01}] [dict get $hold method] [dict exists $hold values] \
        [lmap entry [dict get $hold tried] {dict get $entry rank}] \
        [lsort [lmap {table entry} [dict get $record constraint tables] {
            expr {[dict get $entry refused] eq "" ? $table : [continue]}
        }]]
} -cleanup {
    file delete -force $scratch
} -result {{} 1 1 pushout cells/dfxtp_1.axes 8 cross {} 2 8 7 1 cross 0 {1 2 3} {hold_fall setup_fall setup_rise}} \
  -errorOutput {selvo fit: sky130_fd_sc_hd__dfxtp_1: hold_rise: refused, worst check error *; its arc is left out *} -match glob

test fit-run-checks {a record of seven or nine check nodes is not fitted} -body {
    lmap count {7 9} {
        set scratch [samplesfile 0.0 cross $count]
        set caught [list [catch {::selvo::fit::run dfxtp_1} message options] [dict get $options -errorcode] $message]
        file delete -force $scratch
        set caught
    }
} -result {{1 SELVO {sky130_fd_sc_hd__dfxtp_1 setup_rise: 7 check nodes, not 8}} {1 SELVO {sky130_fd_sc_hd__dfxtp_1 setup_rise: 9 check nodes, not 8}}}

test fit-run-criterion {samples of another criterion are not fitted} -body {
    set scratch [samplesfile 0.0]
    catch {::selvo::fit::run dfxtp_1 [::selvo::constraint::criterion passfail 0.1]} message
    set message
} -cleanup {
    file delete -force $scratch
} -match glob -result {*was made under pushout 0.1, not pass-fail; run it again with -criterion passfail -pushout 0.1}

test fit-run-no-cross {samples without the cross approximation ask for selvo sample again} -body {
    set scratch [samplesfile 0.0 ""]
    list [catch {::selvo::fit::run dfxtp_1} message options] [dict get $options -errorcode] $message
} -cleanup {
    file delete -force $scratch
} -match glob -result {1 SELVO {sky130_fd_sc_hd__dfxtp_1: samples */build/samples/sky130_fd_sc_hd__dfxtp_1.json hold no cross approximation; run selvo sample again}}

test fit-check-1 {check names the table of a refused fit} -body {
    ::selvo::fit::check [::selvo::fit::table [lrange [scatter quadratic] 0 5] quadratic delay] cell_rise
} -returnCodes error -result {table cell_rise: quadratic fit refused: 6 points for 6 terms, at least 7 needed}

test fit-check-2 {a refused fit is neither passed nor evaluated} -body {
    set fit [::selvo::fit::table [concat [scatter plane] [pair plane 0.122474 0.00900162 0.002]] quadratic delay]
    list [catch {::selvo::fit::check $fit rise_transition}] [catch {::selvo::fit::eval $fit 0.1 0.01}] \
        [dict get [::selvo::fit::check [::selvo::fit::table [grid quadratic] quadratic delay] cell_fall] refused]
} -result {1 1 {}}

test fit-spread-1 {spread is the largest leave-one-out disagreement over the bound} -body {
    set points [concat [scatter plane] [pair plane 0.122474 0.00900162 0.0008]]
    set candidates {{0.01 0.162058} {1.5 0.0005} {0.0531329 0.0235923}}
    set spreads [::selvo::fit::spread $points quadratic delay $candidates]
    set full [dict get [::selvo::fit::table $points quadratic delay] coefficients]
    set result {}
    foreach candidate $candidates got $spreads {
        lassign $candidate s c
        set x [expr {log($s)}]
        set terms [list 1.0 $x [expr {$x*$x}] $c [expr {$x*$c}] [expr {$c*$c}]]
        set value [::math::linearalgebra::dotproduct $full $terms]
        set largest 0.0
        for {set i 0} {$i < [llength $points]} {incr i} {
            set other [dict get [::selvo::fit::table [lreplace $points $i $i] quadratic delay] coefficients]
            set largest [expr {max($largest, abs([::math::linearalgebra::dotproduct $other $terms] - $value))}]
        }
        lappend result [expr {$got > 0}] [near $got [expr {$largest / [::selvo::fit::bound delay $value]}] 1e-9]
    }
    lappend result [::selvo::fit::spread [grid quadratic] quadratic delay {{0.2 0.03}}]
    expr {[lrange $result 0 end-1] eq {1 1 1 1 1 1} && [lindex $result end] < 1e-9}
} -result 1

# stand-in for the sampler: two thirds from a fixed order, the rest by spread
proc standin {basis budget callbacks} {
    set order {{0 0} {0 6} {6 0} {6 6} {3 3} {1 5} {5 2} {2 1}}
    set chosen {}
    foreach pair [lrange $order 0 [expr {(2 * $budget + 2) / 3 - 1}]] {
        lappend chosen [list [lindex $::slews [lindex $pair 0]] [lindex $::loads [lindex $pair 1]]]
    }
    while {[llength $chosen] < $budget} {
        set candidates {}
        foreach s $::slews {
            foreach c $::loads {
                if {[list $s $c] ni $chosen} {lappend candidates [list $s $c]}
            }
        }
        set largest [lrepeat [llength $candidates] 0.0]
        dict for {table callback} $callbacks {
            set largest [lmap a $largest b [{*}$callback $chosen $candidates] {expr {max($a, $b)}}]
        }
        lappend chosen [lindex $candidates [lindex [lsort -real -decreasing -indices $largest] 0]]
    }
    return $chosen
}

proc tables {function} {
    foreach table {cell_rise cell_fall rise_transition fall_transition} scale {1.0 0.8 1.4 1.1} {
        proc scaled {s c} "expr {$scale * \[$function \$s \$c\]}"
        dict set result $table [grid scaled]
    }
    return $result
}

test fit-study-1 {quadratic data picks quadratic; too small a budget is refused} -body {
    set result [::selvo::fit::study [tables quadratic] {mixed_slew quadratic} {7 12} standin]
    set entry [dict get $result results quadratic 12 cell_fall]
    list [dict get $result pick] [near [dict get $entry loo] 0 1e-6] [near [dict get $entry unseen] 0 1e-6] \
        [expr {[dict get $result results mixed_slew 12 cell_rise loo] > 1e-3}] \
        [string match "selection failed: *" [dict get $result results quadratic 7 cell_rise refused]]
} -result {quadratic 1 1 1 1}

test fit-study-2 {mixed slew data picks mixed_slew} -body {
    dict get [::selvo::fit::study [tables mixed] {quadratic mixed_slew} 12 standin] pick
} -result mixed_slew

test fit-study-3 {a tie goes to fewer terms in either order, and the report names the pick} -body {
    set a [::selvo::fit::study [tables quadratic] {cubic_slew quadratic} 12 standin]
    set b [::selvo::fit::study [tables quadratic] {quadratic cubic_slew} 12 standin]
    set report [::selvo::fit::studyreport $a]
    list [dict get $a pick] [dict get $b pick] [string match "*| quadratic | 6 | 12 | 0.0% / 0.0% |*" $report] \
        [string match "*The pick is quadratic,*" $report]
} -result {quadratic quadratic 1 1}

test fit-study-4 {a study without the pick budget fails} -body {
    ::selvo::fit::study [tables quadratic] quadratic 10 standin
} -returnCodes error -result {the basis study picks at budget 12, which is not among 10}


# study results of two bases at budget 12, four tables each, as shares of the bound
proc results {a b} {
    set results {}
    foreach basis {quadratic root_load} errors [list $a $b] {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            dict set results $basis 12 $table {loo 0.1 unseen 0.1 refused {}}
        }
        foreach {table key value} $errors {
            dict set results $basis 12 $table $key $value
        }
    }
    return $results
}

test fit-pick-unseen {an unseen error over another basis's leave-one-out error loses, in either order} -body {
    set picks {}
    foreach {a b} {{fall_transition unseen 1.23} {cell_fall loo 0.5} {cell_fall loo 0.5} {fall_transition unseen 1.23}} {
        lappend picks {*}[::selvo::fit::pick [results $a $b] {quadratic root_load} 12 delay]
    }
    set picks
} -result {root_load 0.5 quadratic 0.5}

test fit-pick-loo {a leave-one-out error over another basis's unseen error loses, in either order} -body {
    set picks {}
    foreach {a b} {{cell_rise loo 0.81} {rise_transition unseen 0.8} {rise_transition unseen 0.8} {cell_rise loo 0.81}} {
        lappend picks {*}[::selvo::fit::pick [results $a $b] {root_load quadratic} 12 delay]
    }
    set picks
} -result {root_load 0.8 quadratic 0.8}

test fit-pick-refused {a refused basis is not picked, however small its errors} -body {
    ::selvo::fit::pick [results {cell_rise refused {condition number Inf is over 1e8} cell_rise loo 0.01} {cell_fall unseen 0.9}] \
        {quadratic root_load} 12 delay
} -result {root_load 0.9}

test fit-pick-none {a study whose every basis is refused picks none} -body {
    ::selvo::fit::pick [results {cell_rise refused x} {fall_transition refused y}] {quadratic root_load} 12 delay
} -result {{} {}}

test fit-pick-garbled {a result without its unseen error, or with a word for it, fails} -body {
    set results [results {} {}]
    list [catch {::selvo::fit::pick [dict unset results root_load 12 cell_fall unseen] {quadratic root_load} 12 delay} one] $one \
        [catch {::selvo::fit::pick [results {cell_fall unseen high} {}] {quadratic root_load} 12 delay} two] $two \
        [catch {::selvo::fit::pick [results {} {}] {quadratic root_load} 16 delay} three] $three
} -result {1 {the study result of root_load at budget 12 for cell_fall lacks unseen} 1 {unseen of quadratic at budget 12 for cell_fall is not a finite number: high} 1 {the study has no results of quadratic at budget 16}}

cleanupTests

package require math::linearalgebra

namespace eval ::selvo::fit {
    # The delay weight floor of 40 ps is where 5% of |y| meets 2 ps, so the
    # weighted error follows the bound. Constraints cross zero and are fitted
    # unweighted in ps.
    variable families {
        delay {
            axes {slew load} positive slew nonnegative load
            floor 0.040 scale 1.0 unit ns relative 0.05 absolute 0.002
        }
        constraint {
            axes {related constrained} positive {related constrained} nonnegative {}
            floor {} scale 1000.0 unit ps relative 0.0 absolute 0.002
        }
    }
    variable shares {fit 0.6 interpolation 0.3 rest 0.1}
    variable conditionlimit 1e8
    variable pickbudget 12
    # shares of the bound closer than this are a tie in the basis study
    variable tie 1e-6

    # delay family: x = ln(slew), s = slew, c = load (ns, pF)
    # constraint family: x = ln(related slew), y = ln(constrained slew), r and t the
    # related and constrained slews (ns)
    variable bases {
        delay {
            quadratic {1 x x^2 c x*c c^2}
            cubic_slew {1 x x^2 x^3 c x*c c^2}
            cubic_cross {1 x x^2 x^3 c x*c x^2*c c^2}
            mixed_slew {1 x s c x*c s*c c^2}
            mixed_quadratic {1 x x^2 s c x*c s*c c^2}
            root_load {1 x x^2 c sqrt(c) x*c c^2}
            root_cubic {1 x x^2 x^3 c sqrt(c) x*c c^2}
            root_cross {1 x x^2 c sqrt(c) x*c x*sqrt(c) c^2}
        }
        constraint {
            bilinear {1 x y x*y}
            quadratic {1 x y x^2 x*y y^2}
            cubic {1 x y x^2 x*y y^2 x^3 y^3}
            quadratic_cross {1 x y x^2 x*y y^2 x^2*y x*y^2}
            biquadratic {1 x y x^2 x*y y^2 x^2*y x*y^2 x^2*y^2}
            slew_plane {1 x y r t}
            slew_cross {1 x y r t x*y}
            slew_quadratic {1 x y r t x^2 y^2}
            slew_full {1 x y r t x*y x^2 y^2}
        }
    }
}

proc ::selvo::fit::Family {family} {
    variable families
    if {![dict exists $families $family]} {
        ::selvo::fail "unknown fit family $family; known: [join [dict keys $families] {, }]"
    }
    return [dict get $families $family]
}

proc ::selvo::fit::Number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        ::selvo::fail "$what is not a finite number: $value"
    }
    return $value
}

proc ::selvo::fit::bound {family y} {
    set properties [Family $family]
    Number $y "value for the bound"
    return [expr {max([dict get $properties relative] * abs($y), [dict get $properties absolute])}]
}

proc ::selvo::fit::share {part} {
    variable shares
    if {![dict exists $shares $part]} {
        ::selvo::fail "unknown share $part; known: [join [dict keys $shares] {, }]"
    }
    return [dict get $shares $part]
}

proc ::selvo::fit::Terms {family basis} {
    variable bases
    Family $family
    if {![dict exists $bases $family $basis]} {
        ::selvo::fail "unknown $family basis $basis; known: [join [dict keys [dict get $bases $family]] {, }]"
    }
    return [dict get $bases $family $basis]
}

# a term becomes a list of variable and power pairs
proc ::selvo::fit::Factors {family terms} {
    set names [expr {$family eq "delay" ? {x s c} : {x y r t}}]
    set factors {}
    foreach term $terms {
        set pairs {}
        foreach factor [split $term *] {
            if {$factor eq "1"} {
                continue
            } elseif {[regexp {^([a-z])(?:\^([1-9]))?$} $factor -> name power]} {
                lappend pairs $name [expr {$power eq "" ? 1 : $power}]
            } elseif {[regexp {^sqrt\(([a-z])\)$} $factor -> name]} {
                lappend pairs $name 0.5
            } else {
                ::selvo::fail "unknown factor $factor in basis term $term"
            }
            if {$name ni $names} {
                ::selvo::fail "basis term $term uses $name, not a $family variable ([join $names {, }])"
            }
        }
        lappend factors $pairs
    }
    return $factors
}

proc ::selvo::fit::Row {family factors a b} {
    if {$family eq "delay"} {
        array set value [list x [expr {log($a)}] s $a c $b]
    } else {
        array set value [list x [expr {log($a)}] y [expr {log($b)}] r $a t $b]
    }
    set row {}
    foreach pairs $factors {
        set product 1.0
        foreach {name power} $pairs {
            set product [expr {$product * $value($name) ** $power}]
        }
        lappend row $product
    }
    return $row
}

proc ::selvo::fit::Coordinates {family a b what} {
    set properties [Family $family]
    foreach axis [dict get $properties axes] v [list $a $b] {
        Number $v "$axis of $what"
        if {$axis in [dict get $properties positive] && $v <= 0} {
            ::selvo::fail "$axis of $what must be positive: $v"
        }
        if {$axis in [dict get $properties nonnegative] && $v < 0} {
            ::selvo::fail "$axis of $what must not be negative: $v"
        }
    }
    return [list $a $b]
}

proc ::selvo::fit::Point {family point index} {
    if {[catch {dict size $point}]} {
        ::selvo::fail "fit point $index is not a dict: $point"
    }
    set coordinates {}
    foreach key [dict get [Family $family] axes] {
        if {![dict exists $point $key]} {
            ::selvo::fail "fit point $index has no $key: $point"
        }
        lappend coordinates [dict get $point $key]
    }
    if {![dict exists $point value]} {
        ::selvo::fail "fit point $index has no value: $point"
    }
    Number [dict get $point value] "value of fit point $index"
    return [Coordinates $family {*}$coordinates "fit point $index"]
}

# Columns are scaled to unit norm before the decomposition, since 1, x^2 and
# c^2 differ by orders of magnitude; the condition number is taken after it.
proc ::selvo::fit::Solve {rows weights values scale} {
    variable conditionlimit
    set matrix {}
    set right {}
    foreach row $rows weight $weights y $values {
        set weighted {}
        foreach element $row {
            lappend weighted [expr {$weight * $element}]
        }
        lappend matrix $weighted
        lappend right [expr {$weight * $y * $scale}]
    }
    set norms {}
    foreach column [::math::linearalgebra::transpose $matrix] {
        set norm [::math::linearalgebra::norm_two $column]
        if {$norm == 0} {
            return [list Inf {}]
        }
        lappend norms $norm
    }
    set equilibrated {}
    foreach row $matrix {
        set scaled {}
        foreach element $row norm $norms {
            lappend scaled [expr {$element / $norm}]
        }
        lappend equilibrated $scaled
    }
    lassign [::math::linearalgebra::determineSVD $equilibrated] u singular v
    set largest [tcl::mathfunc::max {*}$singular]
    set smallest [tcl::mathfunc::min {*}$singular]
    set condition [expr {$smallest > 0 ? $largest / $smallest : Inf}]
    if {$condition > $conditionlimit} {
        return [list $condition {}]
    }
    # coefficients = V diag(1/S) U^T b, then undo the column scaling
    set projected {}
    foreach g [::math::linearalgebra::matmul [::math::linearalgebra::transpose $u] $right] s $singular {
        lappend projected [expr {$g / $s}]
    }
    set coefficients {}
    foreach z [::math::linearalgebra::matmul $v $projected] norm $norms {
        lappend coefficients [expr {$z / $norm}]
    }
    return [list $condition $coefficients]
}

proc ::selvo::fit::Value {coefficients row scale} {
    set sum 0.0
    foreach coefficient $coefficients term $row {
        set sum [expr {$sum + $coefficient * $term}]
    }
    return [expr {$sum / $scale}]
}

proc ::selvo::fit::Worst {family points errors} {
    set worst {}
    set largest -1.0
    set index -1
    foreach point $points error $errors {
        incr index
        set ratio [expr {abs($error) / [bound $family [dict get $point value]]}]
        if {$ratio > $largest} {
            set largest $ratio
            set worst [dict create index $index point $point residual $error share $ratio]
        }
    }
    return $worst
}

proc ::selvo::fit::table {points basis family} {
    variable conditionlimit
    set properties [Family $family]
    set terms [Terms $family $basis]
    set factors [Factors $family $terms]
    set scale [dict get $properties scale]
    set floor [dict get $properties floor]
    set rows {}
    set values {}
    set weights {}
    set index 0
    foreach point $points {
        lappend rows [Row $family $factors {*}[Point $family $point $index]]
        set y [dict get $point value]
        lappend values $y
        lappend weights [expr {$floor eq "" ? 1.0 : 1.0 / max(abs($y), $floor)}]
        incr index
    }
    set fit [dict create family $family basis $basis terms $terms \
        unit [dict get $properties unit] \
        weight [expr {$floor eq "" ? "1" : "1/max(|y|, $floor ns)"}] \
        points $points weights $weights coefficients {} residuals {} worst {} \
        loo {} worstloo {} loofits {} condition {} refused {}]

    # refusals
    set count [llength $points]
    set needed [expr {[llength $terms] + 1}]
    if {$count < $needed} {
        dict set fit refused "$count points for [llength $terms] terms, at least $needed needed"
        return $fit
    }
    lassign [Solve $rows $weights $values $scale] condition coefficients
    dict set fit condition $condition
    if {$coefficients eq ""} {
        dict set fit refused "condition number $condition is over $conditionlimit"
        return $fit
    }
    dict set fit coefficients $coefficients
    set residuals {}
    foreach row $rows y $values {
        lappend residuals [expr {$y - [Value $coefficients $row $scale]}]
    }
    dict set fit residuals $residuals
    set worst [Worst $family $points $residuals]
    dict set fit worst $worst
    set reasons {}
    if {[dict get $worst share] > [share fit]} {
        lappend reasons [format "residual %.4g ns at point %d (%s) is %.1f%% of its bound, over the fit's share of %.0f%%" \
            [dict get $worst residual] [dict get $worst index] [dict get $worst point] \
            [expr {100 * [dict get $worst share]}] [expr {100 * [share fit]}]]
    }

    # leave one out
    set errors {}
    set fits {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [Solve [lreplace $rows $i $i] [lreplace $weights $i $i] \
            [lreplace $values $i $i] $scale] condition other
        if {$other eq ""} {
            lappend reasons "the fit without point $i has condition number $condition, over $conditionlimit"
            set errors {}
            set fits {}
            break
        }
        lappend fits $other
        lappend errors [expr {[lindex $values $i] - [Value $other [lindex $rows $i] $scale]}]
    }
    dict set fit loo $errors
    dict set fit loofits $fits
    if {[llength $errors]} {
        dict set fit worstloo [Worst $family $points $errors]
    }
    dict set fit refused [join $reasons "; "]
    return $fit
}

proc ::selvo::fit::check {fit table} {
    if {[dict get $fit refused] ne ""} {
        ::selvo::fail "table $table: [dict get $fit basis] fit refused: [dict get $fit refused]"
    }
    return $fit
}

proc ::selvo::fit::eval {fit a b} {
    if {[dict get $fit refused] ne ""} {
        ::selvo::fail "cannot evaluate a refused fit: [dict get $fit refused]"
    }
    set family [dict get $fit family]
    set factors [Factors $family [dict get $fit terms]]
    set row [Row $family $factors {*}[Coordinates $family $a $b "the evaluated point"]]
    return [Value [dict get $fit coefficients] $row [dict get [Family $family] scale]]
}

proc ::selvo::fit::spread {points basis family candidates} {
    set fit [table $points $basis $family]
    if {[llength [dict get $fit loofits]] != [llength $points]} {
        ::selvo::fail "no spread without every leave-one-out fit: [dict get $fit refused]"
    }
    set factors [Factors $family [dict get $fit terms]]
    set scale [dict get [Family $family] scale]
    set spreads {}
    foreach candidate $candidates {
        if {[llength $candidate] != 2} {
            ::selvo::fail "candidate $candidate is not a coordinate pair"
        }
        set row [Row $family $factors {*}[Coordinates $family {*}$candidate "candidate $candidate"]]
        set full [Value [dict get $fit coefficients] $row $scale]
        set largest 0.0
        foreach other [dict get $fit loofits] {
            set largest [expr {max($largest, abs([Value $other $row $scale] - $full))}]
        }
        lappend spreads [expr {$largest / [bound $family $full]}]
    }
    return $spreads
}

proc ::selvo::fit::Table {table} {
    switch -- $table {
        setup_rise - setup_fall - hold_rise - hold_fall {return constraint}
    }
    if {[dict exists [concat $::selvo::sample::delaytables $::selvo::sample::datatables] $table]} {
        return delay
    }
    ::selvo::fail "unknown table $table for the basis study"
}

proc ::selvo::fit::Lookup {grid family chosen table} {
    set axes [dict get [Family $family] axes]
    set points {}
    foreach position $chosen {
        lassign $position a b
        set found {}
        foreach point $grid {
            if {abs([dict get $point [lindex $axes 0]] - $a) <= 1e-9 * abs($a)
                && abs([dict get $point [lindex $axes 1]] - $b) <= 1e-9 * abs($b)} {
                set found $point
                break
            }
        }
        if {$found eq ""} {
            ::selvo::fail "chosen point $position is not in the grid of $table"
        }
        lappend points $found
    }
    return $points
}

# the fit callback handed to the sampler's rule: CHOSEN CANDIDATES -> spreads
proc ::selvo::fit::StudySpread {grid basis family table chosen candidates} {
    spread [Lookup $grid $family $chosen $table] $basis $family $candidates
}

proc ::selvo::fit::study {pointsbytable bases budgets select} {
    variable pickbudget
    if {$pickbudget ni $budgets} {
        ::selvo::fail "the basis study picks at budget $pickbudget, which is not among $budgets"
    }
    dict for {table grid} $pointsbytable {
        set index 0
        foreach point $grid {
            Point [Table $table] $point "$index of $table"
            incr index
        }
    }
    set results {}
    foreach basis $bases {
        foreach budget $budgets {
            set callbacks {}
            dict for {table grid} $pointsbytable {
                set family [Table $table]
                Terms $family $basis
                dict set callbacks $table [list ::selvo::fit::StudySpread $grid $basis $family $table]
            }
            # a basis the sampler cannot serve at this budget is refused, not skipped
            if {[catch {{*}$select $basis $budget $callbacks} chosen options]} {
                if {[dict get $options -errorcode] ne "SELVO"} {
                    return -options $options $chosen
                }
                dict for {table grid} $pointsbytable {
                    dict set results $basis $budget $table [dict create loo {} unseen {} refused "selection failed: $chosen"]
                }
                continue
            }
            if {[llength [lsort -unique $chosen]] != $budget} {
                ::selvo::fail "selection for budget $budget gave [llength [lsort -unique $chosen]] distinct points"
            }
            dict for {table grid} $pointsbytable {
                set family [Table $table]
                set fit [table [Lookup $grid $family $chosen $table] $basis $family]
                set loo [expr {[dict get $fit worstloo] eq "" ? "" : [dict get $fit worstloo share]}]
                set unseen {}
                set coefficients [dict get $fit coefficients]
                if {$coefficients ne ""} {
                    set unseen 0.0
                    set axes [dict get [Family $family] axes]
                    set scale [dict get [Family $family] scale]
                    set factors [Factors $family [dict get $fit terms]]
                    foreach point $grid {
                        if {$point in [dict get $fit points]} {
                            continue
                        }
                        set y [dict get $point value]
                        set row [Row $family $factors {*}[lmap axis $axes {dict get $point $axis}]]
                        set error [expr {$y - [Value $coefficients $row $scale]}]
                        set unseen [expr {max($unseen, abs($error) / [bound $family $y])}]
                    }
                }
                dict set results $basis $budget $table [dict create loo $loo unseen $unseen refused [dict get $fit refused]]
            }
        }
    }

    lassign [pick $results $bases $pickbudget [Table [lindex [dict keys $pointsbytable] 0]]] pick best
    return [dict create tables [dict keys $pointsbytable] bases $bases budgets $budgets \
        results $results pickbudget $pickbudget pick $pick pickerror $best]
}

# Each basis is judged by the larger of its worst leave-one-out error and its worst
# error at the grid points its fit did not see. Leave-one-out alone picked cubic_slew
# for the latch's D-to-Q tables, which missed an unseen point of rise_transition by 123%
# of the bound (doc/basis-latch.md at commit 666ddef).
proc ::selvo::fit::pick {results bases budget family} {
    variable tie
    set pick {}
    set best {}
    foreach basis [lsort $bases] {
        if {![dict exists $results $basis $budget]} {
            ::selvo::fail "the study has no results of $basis at budget $budget"
        }
        set worst 0.0
        set refused 0
        dict for {table entry} [dict get $results $basis $budget] {
            foreach key {loo unseen refused} {
                if {![dict exists $entry $key]} {
                    ::selvo::fail "the study result of $basis at budget $budget for $table lacks $key"
                }
            }
            if {[dict get $entry refused] ne ""} {
                set refused 1
                continue
            }
            foreach key {loo unseen} {
                set worst [expr {max($worst, [Number [dict get $entry $key] "$key of $basis at budget $budget for $table"])}]
            }
        }
        if {$refused} {
            continue
        }
        set size [llength [Terms $family $basis]]
        if {$pick eq "" || $worst < $best - $tie
            || (abs($worst - $best) <= $tie && $size < $pickterms)} {
            set pick $basis
            set best $worst
            set pickterms $size
        }
    }
    list $pick $best
}

proc ::selvo::fit::studyreport {result} {
    set tables [dict get $result tables]
    set family [Table [lindex $tables 0]]
    set lines {}
    lappend lines "Each entry gives the worst leave-one-out error and the worst error at the grid points the fit did not see, both as a share of the bound."
    lappend lines ""
    lappend lines "| basis | terms | budget | [join $tables { | }] |"
    lappend lines "|---|---|---|[string repeat ---| [llength $tables]]"
    foreach basis [dict get $result bases] {
        foreach budget [dict get $result budgets] {
            set cells {}
            foreach table $tables {
                set entry [dict get $result results $basis $budget $table]
                if {[dict get $entry loo] eq ""} {
                    lappend cells refused
                    continue
                }
                set text [format "%.1f%% / %.1f%%" [expr {100 * [dict get $entry loo]}] [expr {100 * [dict get $entry unseen]}]]
                if {[dict get $entry refused] ne ""} {
                    append text " refused"
                }
                lappend cells $text
            }
            lappend lines "| $basis | [llength [Terms $family $basis]] | $budget | [join $cells { | }] |"
        }
    }
    lappend lines ""
    if {[dict get $result pick] eq ""} {
        lappend lines "No basis was accepted for every table at budget [dict get $result pickbudget]."
    } else {
        lappend lines [format "The pick is %s, whose worst error at budget %d, leave-one-out or at an unseen grid point, is %.1f%% of the bound." \
            [dict get $result pick] [dict get $result pickbudget] [expr {100 * [dict get $result pickerror]}]]
    }
    return [join $lines \n]
}

# The bases the delay family is fitted with, as picked by the basis studies: the
# clock-to-Q tables in doc/basis-delay.md and a latch's D-to-Q tables in
# doc/basis-latch.md. The constraint family is not fitted by a basis.
namespace eval ::selvo::fit {
    variable chosen {delay root_load data_to_q root_cubic}
}

proc ::selvo::fit::chosen {family} {
    variable chosen
    if {![dict exists $chosen $family]} {
        ::selvo::fail "no basis chosen for family $family"
    }
    return [dict get $chosen $family]
}

# the basis of one delay or slew table, where a latch's D-to-Q tables have their own
proc ::selvo::fit::basis {table} {
    chosen [expr {[dict exists $::selvo::sample::datatables $table] ? "data_to_q" : "delay"}]
}

proc ::selvo::fit::terms {basis {family delay}} {
    Terms $family $basis
}

# JSON has no infinity, so an infinite condition number is written as a string
proc ::selvo::fit::Scalar {value} {
    expr {[string is double -strict $value] && ![string match -nocase *inf* $value] ? $value : [::json::write string $value]}
}

proc ::selvo::fit::Numbers {values} {
    ::json::write array {*}[lmap value $values {Scalar $value}]
}

proc ::selvo::fit::Encode {fit} {
    set worst {}
    foreach key {worst worstloo} {
        set entry [dict get $fit $key]
        if {$entry eq ""} {
            lappend worst $key null
        } else {
            lappend worst $key [::json::write object \
                index [dict get $entry index] \
                residual [dict get $entry residual] \
                share [dict get $entry share]]
        }
    }
    lassign [dict get [Family [dict get $fit family]] axes] first second
    set points [lmap point [dict get $fit points] {
        ::json::write object $first [dict get $point $first] $second [dict get $point $second] value [dict get $point value]
    }]
    ::json::write object \
        family [::json::write string [dict get $fit family]] \
        basis [::json::write string [dict get $fit basis]] \
        terms [::json::write array {*}[lmap term [dict get $fit terms] {::json::write string $term}]] \
        coefficients [Numbers [dict get $fit coefficients]] \
        condition [Scalar [dict get $fit condition]] \
        residuals [Numbers [dict get $fit residuals]] \
        loo [Numbers [dict get $fit loo]] \
        {*}$worst \
        points [::json::write array {*}$points] \
        refused [::json::write string [dict get $fit refused]]
}

# Fits every table of a cell and writes build/fit/CELL.json. A refused fit is written
# with its reason, so that predict and the merge can see it. A refused delay or slew fit
# then stops the command, and a refused constraint fit only leaves its arc out.
proc ::selvo::fit::run {name {rule {}}} {
    if {$rule eq ""} {
        set rule [::selvo::constraint::criterion pushout 0.1]
    }
    set samples [::selvo::sample::load $name]
    set cell [dict get $samples cell]
    if {[dict exists $samples kind] && [dict get $samples kind] eq "plain"} {
        return [plain $samples]
    }
    ::selvo::constraint::same $rule [dict get $samples constraint] "$cell: samples [::selvo::build samples $cell.json]"
    set tables {}
    set refusals {}
    set measured [dict get $samples delay points]
    foreach {table result} [::selvo::sample::tables [::selvo::cell::load $cell]] {
        set fit [table [::selvo::sample::training $measured $table] [basis $table] delay]
        lappend tables $table [Encode $fit]
        if {[dict get $fit refused] ne ""} {
            lappend refusals "$table: [dict get $fit refused]"
        }
    }
    set record [dict get $samples constraint]
    if {![dict exists $record method] || [dict get $record method] ne "cross"} {
        ::selvo::fail "$cell: samples [::selvo::build samples $cell.json] hold no cross approximation; run selvo sample again"
    }
    foreach key {index_1 index_2 rows columns checks rounds width step misses axes points} {
        if {![dict exists $record $key]} {
            ::selvo::fail "$cell: the constraint record of samples [::selvo::build samples $cell.json] lacks $key; run selvo sample again"
        }
    }
    set constrained [dict get $record points]
    set constraints {}
    set left {}
    foreach {table search} $::selvo::sample::constrainttables {
        set cross [cross $record $table "$cell $table"]
        lappend constraints $table [EncodeCross $cross]
        if {[dict get $cross refused] ne ""} {
            lappend left [format "%s: refused, %s" $table [dict get $cross refused]]
        }
    }
    set pins [Pins [dict get $samples capacitance]]
    set path [::selvo::build fit $cell.json]
    ::selvo::writefile $path [::json::write object \
        cell [::json::write string $cell] \
        source [::json::write string [::selvo::source_hash $cell]] \
        budget [dict get $samples budget] \
        runs [llength $measured] \
        seed [dict get $samples seed] \
        delay [::json::write object \
            index_1 [Numbers [dict get $samples delay index_1]] \
            index_2 [Numbers [dict get $samples delay index_2]] \
            tables [::json::write object {*}$tables]] \
        constraint [::json::write object \
            criterion [::json::write string [dict get $rule criterion]] \
            fraction [dict get $rule fraction] \
            runs [llength $constrained] \
            probes [Numbers [::selvo::sample::probes $constrained]] \
            index_1 [Numbers [dict get $record index_1]] \
            index_2 [Numbers [dict get $record index_2]] \
            rows [Numbers [dict get $record rows]] \
            columns [Numbers [dict get $record columns]] \
            checks [::json::write array {*}[lmap node [dict get $record checks] {Numbers $node}]] \
            rounds [dict get $record rounds] \
            width [dict get $record width] \
            step [dict get $record step] \
            misses [Numbers [dict get $record misses]] \
            axes [::json::write string [dict get $record axes]] \
            tables [::json::write object {*}$constraints]] \
        capacitance [::json::write object {*}$pins] \
        refused [::json::write array {*}[lmap reason $refusals {::json::write string $reason}]] \
        left_out [::json::write array {*}[lmap reason $left {::json::write string $reason}]]]
    if {[llength $refusals]} {
        ::selvo::fail "$cell: [join $refusals {; }] (recorded in $path)"
    }
    foreach reason $left {
        puts stderr "selvo fit: $cell: $reason; its arc is left out (recorded in $path)"
    }
    return $path
}

# A plain cell's record holds its direct tables, with nothing fitted. The interpolation
# check of the samples is made again here, and a table that still misses it is refused.
proc ::selvo::fit::plain {samples} {
    set cell [dict get $samples cell]
    set slews [dict get $samples delay index_1]
    set loads [dict get $samples delay index_2]
    set points [dict get $samples delay points]
    set tables [::selvo::plain::tables $samples]
    set judged [::selvo::plain::misses $points $slews $loads]
    set worst [dict get $judged worst]
    set refusals {}
    if {[dict get $worst share] > [share interpolation]} {
        lappend refusals [format "%s: linear interpolation misses the bench by %.1f%% of the bound at slew %s ns,\
            load %s pF (%.4g ns against %.4g ns) with %d by %d points" [dict get $worst table] \
            [expr {100 * [dict get $worst share]}] [dict get $worst slew] [dict get $worst load] \
            [dict get $worst linear] [dict get $worst bench] [llength $slews] [llength $loads]]
    }
    set written {}
    dict for {table entry} $tables {
        lappend written $table [::json::write object \
            family [::json::write string delay] \
            values [::json::write array {*}[lmap row [dict get $entry values] {Numbers $row}]]]
    }
    set pins [Pins [dict get $samples capacitance]]
    set arc [dict get $samples arc]
    set path [::selvo::build fit $cell.json]
    ::selvo::writefile $path [::json::write object \
        cell [::json::write string $cell] \
        kind [::json::write string plain] \
        source [::json::write string [::selvo::source_hash $cell]] \
        budget null \
        runs [llength $points] \
        seed [dict get $samples seed] \
        arc [::json::write object {*}[concat {*}[lmap {key value} $arc {list $key [::json::write string $value]}]]] \
        delay [::json::write object \
            index_1 [Numbers $slews] \
            index_2 [Numbers $loads] \
            rounds [dict get $samples delay rounds] \
            decks [dict get $samples delay decks] \
            interpolation [::json::write object share [dict get $worst share] \
                table [::json::write string [dict get $worst table]] \
                slew [Scalar [dict get $worst slew]] load [Scalar [dict get $worst load]]] \
            tables [::json::write object {*}$written]] \
        constraint [::json::write object] \
        capacitance [::json::write object {*}$pins] \
        refused [::json::write array {*}[lmap reason $refusals {::json::write string $reason}]] \
        left_out [::json::write array]]
    if {[llength $refusals]} {
        ::selvo::fail "$cell: [join $refusals {; }] (recorded in $path)"
    }
    return $path
}

# each pin's capacitances as a JSON object's fields
proc ::selvo::fit::Pins {capacitance} {
    set pins {}
    dict for {pin values} $capacitance {
        lappend pins $pin [::json::write object {*}[concat {*}[lmap {key value} $values {list $key $value}]]]
    }
    return $pins
}

# a fit read back from build/fit, in the form eval takes
proc ::selvo::fit::Decode {record} {
    foreach key {family basis terms coefficients refused} {
        if {![dict exists $record $key]} {
            ::selvo::fail "fit record lacks $key"
        }
    }
    dict create family [dict get $record family] basis [dict get $record basis] \
        terms [dict get $record terms] coefficients [dict get $record coefficients] \
        refused [dict get $record refused]
}

# One constraint table of the samples as its cross approximation, in ps inside and in
# ns in the record, as every table of the samples is.
proc ::selvo::fit::cross {record table what} {
    set searched [dict create]
    foreach point [dict get $record points] {
        foreach key {related constrained} {
            if {![dict exists $point $key]} {
                ::selvo::fail "$what: a searched point lacks $key"
            }
        }
        if {![dict exists $point $table]} {
            ::selvo::fail "$what: no $table at related slew [dict get $point related], constrained slew [dict get $point constrained]"
        }
        set value [dict get $point $table]
        if {![string is double -strict $value]} {
            ::selvo::fail "$what: $table at related slew [dict get $point related],\
                constrained slew [dict get $point constrained] is not a number: $value"
        }
        dict set searched [::selvo::cross::key [dict get $point related] [dict get $point constrained]] \
            [expr {1000.0 * $value}]
    }
    if {[llength [dict get $record checks]] != $::selvo::cross::checkcount} {
        ::selvo::fail "$what: [llength [dict get $record checks]] check nodes, not $::selvo::cross::checkcount"
    }
    set result [::selvo::cross::table [dict get $record index_1] [dict get $record index_2] \
        [dict get $record rows] [dict get $record columns] $searched [dict get $record checks] \
        [dict get $record width] $what]
    if {[dict get $result refused] eq ""} {
        dict set result values [lmap row [dict get $result values] {lmap value $row {format %.6g [expr {$value / 1000.0}]}}]
    }
    return $result
}

proc ::selvo::fit::EncodeCross {cross} {
    set tried {}
    foreach entry [dict get $cross tried] {
        set fields [list rank [dict get $entry rank] errors [Numbers [dict get $entry errors]]]
        foreach key {worst residual spreading resolution} {
            if {[dict exists $entry $key]} {
                lappend fields $key [Scalar [dict get $entry $key]]
            }
        }
        if {[dict exists $entry reason]} {
            lappend fields reason [::json::write string [dict get $entry reason]]
        }
        lappend tried [::json::write object {*}$fields]
    }
    set fields [list method [::json::write string cross] refused [::json::write string [dict get $cross refused]] \
        tried [::json::write array {*}$tried]]
    if {[dict get $cross refused] eq ""} {
        foreach key {rank worst residual spreading resolution} {
            lappend fields $key [Scalar [dict get $cross $key]]
        }
        lappend fields errors [Numbers [dict get $cross errors]] \
            values [::json::write array {*}[lmap row [dict get $cross values] {Numbers $row}]]
    }
    ::json::write object {*}$fields
}

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join /tmp selvo-predict-test-[pid]]
set ::env(SELVO_BUILD) [file join $scratch build]
set slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set loads {0.0005 0.00131045 0.00343455 0.00900162 0.0235923 0.0618331 0.162058}

proc surrogate {terms coefficients} {
    dict create family delay basis test terms $terms coefficients $coefficients refused ""
}

# a delay that grows with the square root of the load bends too sharply for the kit's
# load index, and a plane needs no point at all
set bent [dict create cell_rise [surrogate {1 sqrt(c)} {0.05 3.0}]]
set plane [dict create cell_rise [surrogate {1 s c} {0.3 0.2 6.0}]]

test predict-refine-plane {a plane keeps the template grid} -body {
    set grid [::selvo::predict::refine $plane $slews $loads]
    list [expr {[dict get $grid index_1] eq $slews}] [expr {[dict get $grid index_2] eq $loads}] \
        [expr {[dict get $grid worst] < 1e-9}]
} -result {1 1 1}

test predict-refine-bent {points are inserted along the load axis until interpolation meets its share} -body {
    set grid [::selvo::predict::refine $bent $slews $loads]
    set kept [expr {[llength [lmap load $loads {expr {$load in [dict get $grid index_2] ? 1 : [continue]}}]] == 7}]
    list [expr {[dict get $grid index_1] eq $slews}] $kept \
        [expr {[llength [dict get $grid index_2]] > 7 && [llength [dict get $grid index_2]] <= 13}] \
        [expr {[dict get $grid worst] <= [::selvo::fit::share interpolation]}]
} -result {1 1 1 1}

test predict-refine-midway {an inserted point lies midway in log coordinates} -body {
    ::selvo::predict::insert {0.01 0.04 0.16} {1 0.9} 13
} -result {0.01 0.04 0.08 0.16}

test predict-refine-worst-first {with room for one point the worse interval gets it, in both orders} -body {
    list [::selvo::predict::insert {0.01 0.04 0.16} {0 0.5 1 0.9} 4] \
        [::selvo::predict::insert {0.01 0.04 0.16} {0 0.9 1 0.5} 4]
} -result {{0.01 0.04 0.08 0.16} {0.01 0.02 0.04 0.16}}

test predict-refine-cap {at 13 points an axis no more are inserted, and the miss is reported} -setup {
    set saved $::selvo::predict::most
    set ::selvo::predict::most 8
} -body {
    set grid [::selvo::predict::refine $bent $slews $loads]
    list [llength [dict get $grid index_2]] [expr {[dict get $grid worst] > [::selvo::fit::share interpolation]}]
} -cleanup {
    set ::selvo::predict::most $saved
} -result {8 1}

# a setup that grows with the square root of the related slew, in ps
set constraintslews {0.01 0.0707107 0.5 0.866025 1.5}
set rooted [dict create setup_rise [dict create family constraint basis test terms {1 sqrt(r)} \
    coefficients {40.0 30.0} refused ""]]

test predict-refine-constraint {constraint grids gain points along the related slew until interpolation holds 30% of 2 ps} -body {
    set grid [::selvo::predict::refine $rooted $constraintslews $constraintslews]
    list [expr {[llength [dict get $grid index_1]] > 5}] [expr {[dict get $grid index_2] eq $constraintslews}] \
        [expr {[dict get $grid worst] <= [::selvo::fit::share interpolation]}] \
        [::selvo::fit::bound constraint 0.15]
} -result {1 1 1 0.002}

# the error of one grid cell at its probes, against a hand calculation: along the load
# edge of a square-root delay the linear mean at the midpoint misses by 3 (sqrt(c0) +
# sqrt(c1)) / 2 - 3 sqrt((c0 + c1) / 2) ns
test predict-cellerror {the interpolation error of one cell agrees with a hand calculation} -body {
    lassign [::selvo::predict::cellerror $bent 0.01 0.0230506 0.0005 0.00131045] alongslew alongload inside
    set c0 0.0005
    set c1 0.00131045
    set middle [expr {0.05 + 3.0 * sqrt(($c0 + $c1) / 2)}]
    set miss [expr {abs(0.05 + 3.0 * (sqrt($c0) + sqrt($c1)) / 2 - $middle)}]
    list [expr {$alongslew < 1e-12}] [expr {$alongload >= $miss / [::selvo::fit::bound delay $middle] - 1e-9}]
} -result {1 1}

# the refined axes of the constraint tables, the five candidates with log mid-points added
set crossindex1 {0.01 0.0265915 0.0707107 0.18803 0.5 0.866025 1.5}
set crossindex2 {0.01 0.0707107 0.5 0.866025 1.13975 1.5}

# a fit record; DELAY and CONSTRAINT are JSON objects of tables
proc fitfile {cell source refused {delay "{}"} {constraint "{}"} {criterion pushout}} {
    ::selvo::writefile [::selvo::build fit $cell.json] [::json::write object \
        cell [::json::write string $cell] source [::json::write string $source] \
        budget 12 runs 12 seed 1 \
        delay [::json::write object index_1 {[0.01, 1.5]} index_2 {[0.0005, 0.162058]} tables $delay] \
        constraint [::json::write object criterion [::json::write string $criterion] fraction 0.1 runs 61 \
            probes {[244, 7.4, 15]} index_1 [::json::write array {*}$::crossindex1] \
            index_2 [::json::write array {*}$::crossindex2] \
            rows {[0.01, 0.0707107, 0.5, 0.866025, 1.5]} columns {[0.01, 0.0707107, 0.5, 0.866025, 1.5]} \
            checks {[[0.0265915, 1.13975], [0.18803, 1.13975], [0.0265915, 0.866025], [0.18803, 0.866025],
                [0.866025, 1.13975], [0.0265915, 0.0707107], [0.18803, 0.0707107], [0.866025, 0.866025]]} \
            rounds 3 width 0.025 step 2.5 misses {[0.52, 0.61]} axes [::json::write string cells/dfxtp_1.axes] \
            tables $constraint] \
        capacitance {{"CLK": {"capacitance": 0.002, "rise_capacitance": 0.002, "fall_capacitance": 0.002},
            "D": {"capacitance": 0.0018, "rise_capacitance": 0.0018, "fall_capacitance": 0.0018}}} \
        refused [::json::write array {*}[lmap reason $refused {::json::write string $reason}]] \
        left_out {[]}]
}

# a delay fit entry of one table
proc fitentry {family terms coefficients} {
    ::json::write object family [::json::write string $family] basis [::json::write string test] \
        terms [::json::write array {*}[lmap term $terms {::json::write string $term}]] \
        coefficients [::json::write array {*}$coefficients] worst null worstloo null \
        refused [::json::write string ""]
}

# the written values of a made-up constraint table, in ns: a + b sqrt(r) + c t + d sqrt(r) t in ps
proc crossvalues {a b c d} {
    lmap r $::crossindex1 {
        lmap t $::crossindex2 {
            format %.6g [expr {($a + $b * sqrt($r) + $c * $t + $d * sqrt($r) * $t) / 1000.0}]
        }
    }
}

# a cross entry of one table; a refused one carries its reason and no values
proc crossentry {coefficients {refused ""}} {
    set tried [list [::json::write object rank 1 errors {[-4.27, 3.36, -2.12, 1.67]} worst -4.27 \
        spreading 3.44 resolution 0.336]]
    if {$refused ne ""} {
        return [::json::write object method [::json::write string cross] refused [::json::write string $refused] \
            tried [::json::write array {*}$tried]]
    }
    lappend tried [::json::write object rank 2 errors {[0.12, -0.31, 0.05, 0.2]} worst -0.31 residual 0.22 \
        spreading 3.85 resolution 0.346]
    ::json::write object method [::json::write string cross] refused [::json::write string ""] \
        tried [::json::write array {*}$tried] rank 2 worst -0.31 residual 0.22 spreading 3.85 resolution 0.346 \
        errors {[0.12, -0.31, 0.05, 0.2]} \
        values [::json::write array {*}[lmap row [crossvalues {*}$coefficients] {::json::write array {*}$row}]]
}

proc planes {refused} {
    set delay [::json::write object \
        cell_rise [fitentry delay {1 s c} {0.3 0.2 6.0}] cell_fall [fitentry delay {1 s c} {0.28 0.2 5.0}] \
        rise_transition [fitentry delay {1 s c} {0.03 0.1 8.0}] fall_transition [fitentry delay {1 s c} {0.02 0.1 6.0}]]
    set constraint [::json::write object \
        setup_rise [crossentry {60.0 40.0 -25.0 15.0}] \
        setup_fall [crossentry {85.0 30.0 20.0 -10.0}] \
        hold_rise [crossentry {-20.0 -30.0 12.0 6.0} $refused] \
        hold_fall [crossentry {-35.0 -25.0 -18.0 9.0}]]
    list $delay $constraint
}

# OpenSTA's lookup between the written nodes i, i+1 of index_1 and j, j+1 of index_2
proc bilinear {values i j x y} {
    set dx [expr {($x - [lindex $::crossindex1 $i]) / ([lindex $::crossindex1 $i+1] - [lindex $::crossindex1 $i])}]
    set dy [expr {($y - [lindex $::crossindex2 $j]) / ([lindex $::crossindex2 $j+1] - [lindex $::crossindex2 $j])}]
    set low [expr {[lindex $values $i $j] + $dy * ([lindex $values $i $j+1] - [lindex $values $i $j])}]
    set high [expr {[lindex $values $i+1 $j] + $dy * ([lindex $values $i+1 $j+1] - [lindex $values $i+1 $j])}]
    expr {$low + $dx * ($high - $low)}
}

test predict-constraint-written {accepted cross tables are written as setup_rising and hold_rising on D on their refined grid} -body {
    fitfile sky130_fd_sc_hd__dfxtp_1 [::selvo::source_hash dfxtp_1] {} {*}[planes ""]
    set path [::selvo::predict::run dfxtp_1 [file join $scratch lib]]
    set text [::selvo::readfile $path]
    set d [dict get [::selvo::liberty::tables $path dfxtp_1] D]
    set setup [dict get [lindex $d 0] tables rise_constraint]
    # related slew 0.3 ns lies between 0.18803 and 0.5, constrained slew 0.6 ns between 0.5 and 0.866025
    set want [bilinear [crossvalues 60.0 40.0 -25.0 15.0] 3 2 0.3 0.6]
    list [lmap timing $d {dict get $timing timing_type}] [lsort [dict keys [dict get [lindex $d 0] tables]]] \
        [llength [regexp -all -inline {(?:rise|fall)_constraint\s*\("?selvo_constraint_7x6"?\)} $text]] \
        [expr {[dict get $setup index_1] eq $crossindex1 && [dict get $setup index_2] eq $crossindex2}] \
        [expr {abs([::selvo::liberty::lookup $setup 0.3 0.6] - $want) < 1e-12}] \
        [regexp {under the pushout 0.1\s+criterion} $text] \
        [regexp {setup_rise: rank 2, worst check error -0.31 ps, skeleton residual 0.22 ps, spreading factor 3.85\.} $text] \
        [regexp {Left out} $text]
} -result {{setup_rising hold_rising} {fall_constraint rise_constraint} 4 1 1 1 1 0}

test predict-constraint-left-out {a refused hold table leaves the hold arc out and the comment names its reason} -body {
    fitfile sky130_fd_sc_hd__dfxtp_1 [::selvo::source_hash dfxtp_1] {} \
        {*}[planes "worst check error -2.00 ps and resolution 0.35 ps at rank 2, and rank 3: singular value 3 of the crossings is zero"]
    set path [::selvo::predict::run dfxtp_1 [file join $scratch lib]]
    list [lmap timing [dict get [::selvo::liberty::tables $path dfxtp_1] D] {dict get $timing timing_type}] \
        [regexp {Left out, since no rank of the cross approximation holds the bound:\s+hold_rise refused, worst check error -2\.00 ps and resolution 0\.35 ps at rank 2, and rank 3: singular value 3 of the crossings is zero\.} \
            [::selvo::readfile $path]]
} -result {setup_rising 1}

test predict-criterion {a fit made under another criterion is not predicted} -body {
    fitfile sky130_fd_sc_hd__dfxtp_1 [::selvo::source_hash dfxtp_1] {} {*}[planes ""] passfail
    ::selvo::predict::run dfxtp_1 [file join $scratch lib] [::selvo::constraint::criterion pushout 0.1]
} -returnCodes error -match glob -result {*was made under pass-fail, not pushout 0.1*}

test predict-refused {a refused fit is not predicted} -body {
    fitfile sky130_fd_sc_hd__dfxtp_1 [::selvo::source_hash dfxtp_1] {{cell_rise: condition number 2e8}}
    ::selvo::predict::run dfxtp_1 [file join $scratch lib]
} -returnCodes error -match glob -result {*refused fit, nothing is predicted: cell_rise: condition number 2e8}

test predict-stale {a fit made from other sources is not predicted} -body {
    fitfile sky130_fd_sc_hd__dfxtp_1 [string repeat 0 64] {}
    ::selvo::predict::run dfxtp_1 [file join $scratch lib]
} -returnCodes error -match glob -result {*made from other sources*}

test predict-missing {a cell without a fit fails} -body {
    ::selvo::predict::load buf_2
} -returnCodes error -match glob -result {*no fit*run selvo fit first}

test predict-garbled {a garbled fit file fails} -body {
    ::selvo::writefile [::selvo::build fit sky130_fd_sc_hd__inv_2.json] "\{\"cell\": "
    ::selvo::predict::load inv_2
} -returnCodes error -match glob -result {garbled JSON in *}

# a direct characterisation on 2 by 2 grids, whose every value differs
proc directfile {tag rule} {
    set delays {}
    foreach {slew load base} {0.01 0.0005 0.30 0.01 0.16 0.50 1.5 0.0005 0.70 1.5 0.16 0.95} {
        lappend delays [dict create slew $slew load $load tpcq_rise $base tccq_rise $base \
            transition_rise [expr {$base / 3}] tpcq_fall [expr {$base + 0.01}] tccq_fall $base transition_fall [expr {$base / 4}]]
    }
    set constraints {}
    foreach {related constrained base} {0.01 0.01 0.07 0.01 1.5 0.25 1.5 0.01 -0.01 1.5 1.5 0.13} {
        lappend constraints [dict create related $related constrained $constrained setup_rise $base \
            setup_fall [expr {$base + 0.04}] hold_rise [expr {-$base}] hold_fall [expr {-$base - 0.002}]]
    }
    set capacitance {CLK {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}
        D {capacitance 0.0018 rise_capacitance 0.0018 fall_capacitance 0.0018}}
    set grid {index_1 {0.01 1.5} index_2 {0.01 1.5}}
    ::selvo::writefile [::selvo::build samples sky130_fd_sc_hd__dfxtp_1.direct$tag.json] [::selvo::sample::encode \
        sky130_fd_sc_hd__dfxtp_1 12 1 {index_1 {0.01 1.5} index_2 {0.0005 0.16}} $delays $capacitance \
        $rule $grid $grid $constraints]
}

test predict-direct {the direct file's tables are the simulated values themselves} -body {
    set rule [::selvo::constraint::criterion passfail 0.1]
    directfile -passfail $rule
    set path [::selvo::predict::direct dfxtp_1 [file join $scratch direct] $rule]
    set tables [::selvo::liberty::tables $path dfxtp_1]
    set q [dict get [lindex [dict get $tables Q] 0] tables]
    set hold [dict get [lindex [dict get $tables D] 1] tables]
    list [dict get $q cell_fall values] [dict get $hold fall_constraint values] \
        [regexp {under the pass-fail criterion, with no fit} [::selvo::readfile $path]]
} -result {{{0.31 0.51} {0.71 0.96}} {{-0.072 -0.252} {0.008 -0.132}} 1}

# the same grids for the latch, whose D-to-Q values differ from its GATE-to-Q ones
proc latchfile {rule} {
    set delays {}
    foreach {slew load base} {0.01 0.0005 0.30 0.01 0.16 0.50 1.5 0.0005 0.70 1.5 0.16 0.95} {
        set data [expr {$base + 0.05}]
        lappend delays [dict create slew $slew load $load tpcq_rise $base tccq_rise $base \
            transition_rise [expr {$base / 3}] tpcq_fall [expr {$base + 0.01}] tccq_fall $base transition_fall [expr {$base / 4}] \
            tpdq_rise $data tcdq_rise $data data_transition_rise [expr {$data / 3}] \
            tpdq_fall [expr {$data + 0.02}] tcdq_fall $data data_transition_fall [expr {$data / 4}]]
    }
    set constraints {}
    foreach {related constrained base} {0.01 0.01 0.2 0.01 1.5 0.3 1.5 0.01 0.04 1.5 1.5 0.1} {
        lappend constraints [dict create related $related constrained $constrained setup_rise $base \
            setup_fall [expr {$base - 0.17}] hold_rise [expr {-$base}] hold_fall [expr {-$base + 0.17}]]
    }
    set capacitance {D {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}
        GATE {capacitance 0.0019 rise_capacitance 0.0019 fall_capacitance 0.0019}}
    set grid {index_1 {0.01 1.5} index_2 {0.01 1.5}}
    ::selvo::writefile [::selvo::build samples sky130_fd_sc_hd__dlxtp_1.direct.json] [::selvo::sample::encode \
        sky130_fd_sc_hd__dlxtp_1 12 1 {index_1 {0.01 1.5} index_2 {0.0005 0.16}} $delays $capacitance \
        $rule $grid $grid $constraints]
}

test predict-direct-latch {the latch's direct file writes GATE to Q and D to Q from their own results} -body {
    set rule [::selvo::constraint::criterion pushout 0.1]
    latchfile $rule
    set path [::selvo::predict::direct dlxtp_1 [file join $scratch direct] $rule]
    set tables [::selvo::liberty::tables $path dlxtp_1]
    lmap timing [dict get $tables Q] {
        list [dict get $timing related_pin] [dict get $timing tables cell_fall values]
    }
} -result {{GATE {{0.31 0.51} {0.71 0.96}}} {D {{0.37 0.57} {0.77 1.02}}}}

test predict-direct-other-rule {direct samples are looked up under the rule asked for, and a missing file names the command that makes it} -body {
    file delete [::selvo::build samples sky130_fd_sc_hd__dfxtp_1.direct.json]
    directfile "" [::selvo::constraint::criterion pushout 0.1]
    list [catch {::selvo::predict::direct dfxtp_1 [file join $scratch direct] [::selvo::constraint::criterion pushout 0.2]} message] $message
} -match glob -result {1 {*no samples */sky130_fd_sc_hd__dfxtp_1.direct-pushout0.2.json; run selvo sample dfxtp_1 -direct -criterion pushout -pushout 0.2 first}}

# finding R10: the merge takes only cells with a file and an accepted fit
proc onecell {cell {hash ""}} {
    if {$hash eq ""} {
        set hash [::selvo::source_hash $cell]
    }
    set table [dict create family delay index_1 {0.01 1.5} index_2 {0.0005 0.162058} values {{0.3 1.3} {0.5 1.5}}]
    set description [dict create name $cell comment "Source hash $hash." area 1.0 pins [dict create \
        A {direction input capacitance 0.002} \
        Y [dict create direction output function A timing [list [dict create related_pin A \
            timing_type combinational timing_sense positive_unate tables [dict create cell_rise $table]]]]]]
    ::selvo::writefile [file join $::scratch lib $cell.lib] [::selvo::liberty::library \
        [::selvo::liberty::libraryname $cell] [::selvo::liberty::header] [list $description]]
}

test predict-merge {a passing cell is merged and a missing or refused one is left out} -body {
    onecell sky130_fd_sc_hd__dfxtp_1
    fitfile sky130_fd_sc_hd__dfxtp_1 0 {}
    onecell sky130_fd_sc_hd__inv_2 [string repeat 0 64]
    fitfile sky130_fd_sc_hd__inv_2 0 {{cell_rise: refused}}
    set output [file join $scratch merged.lib]
    ::selvo::predict::merge $output [file join $scratch lib] {dfxtp_1 inv_2 dlxtp_1}
    set text [::selvo::readfile $output]
    list [regexp {cell \("sky130_fd_sc_hd__dfxtp_1"\)} $text] [regexp {inv_2|dlxtp_1} $text]
} -result {1 0} -errorOutput {selvo merge: left out sky130_fd_sc_hd__inv_2 (fit refused or missing), sky130_fd_sc_hd__dlxtp_1 (no */sky130_fd_sc_hd__dlxtp_1.lib)
} -match glob

test predict-merge-stale {a per-cell file made from other sources is left out} -body {
    onecell sky130_fd_sc_hd__dfxtp_1 [string repeat 0 64]
    fitfile sky130_fd_sc_hd__dfxtp_1 0 {}
    ::selvo::predict::merge [file join $scratch stale.lib] [file join $scratch lib] {dfxtp_1}
} -returnCodes error -result {merge: no cell to write} -match glob \
  -errorOutput {selvo merge: left out sky130_fd_sc_hd__dfxtp_1 (*/sky130_fd_sc_hd__dfxtp_1.lib was made from other sources)
}

test predict-merge-none {a merge with no cell to write fails} -body {
    ::selvo::predict::merge [file join $scratch none.lib] [file join $scratch lib] {dlxtp_1}
} -returnCodes error -result {merge: no cell to write} -errorOutput * -match glob

file delete -force $scratch
cleanupTests

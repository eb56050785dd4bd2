package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selvo-axes-test-[pid]]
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

set cell sky130_fd_sc_hd__dfxtp_1
set good [::selvo::readfile [file join $root tests cases axes_dfxtp_1.axes]]

# the good file with one line changed by a regular expression, read as test.axes
proc variant {pattern replacement} {
    global good cell
    if {![regsub -line $pattern $good $replacement text]} {
        error "the good file has no line matching $pattern"
    }
    ::selvo::axes::parse $text $cell test.axes
}

# the text of an axes file of dfxtp_1 on the given axes, its values from a plane
proc axestext {index1 index2 rows columns} {
    set text "cell sky130_fd_sc_hd__dfxtp_1\ncriterion pushout\nfraction 0.1\nwidth 0.02\nstep 4.0\n"
    append text "template_1 0.01 0.5 1.5\ntemplate_2 0.01 0.5 1.5\n"
    append text "index_1 $index1\nindex_2 $index2\nrows $rows\ncolumns $columns\nmisses 0.5 0.6\n"
    foreach node [::selvo::axes::nodes $index1 $index2 $rows $columns] {
        lassign $node r t
        append text [format "node %s %s setup_rise %.3f setup_fall %.3f hold_rise %.3f hold_fall %.3f\n" \
            $r $t [expr {50 + 10 * $r}] [expr {70 + 5 * $t}] [expr {-20 - $r}] [expr {-30 - $t}]]
    }
    return $text
}

# an axis of COUNT values, log-spaced from 0.01 to 1.5 ns, that holds the skeleton values
proc spaced {count} {
    set values {0.01 0.0707107 0.5 1.5}
    for {set i 1} {[llength $values] < $count} {incr i} {
        set value [format %.6g [expr {0.01 * 150 ** ($i / ($count + 10.0))}]]
        if {[lsearch -real $values $value] < 0} {
            lappend values $value
        }
    }
    lsort -real $values
}

# parse

test axes-parse-good {the made-up file gives its axes, rule and every skeleton node} -body {
    set record [::selvo::axes::parse $good $cell test.axes]
    list [dict get $record cell] [dict get $record criterion] [dict get $record fraction] [dict get $record width] \
        [dict get $record step] [dict get $record template_1] [dict get $record index_1] [dict get $record index_2] \
        [dict get $record rows] [dict get $record columns] [dict get $record misses] [dict size [dict get $record nodes]] \
        [dict get $record nodes [::selvo::cross::key 0.18803 0.5]]
} -result {sky130_fd_sc_hd__dfxtp_1 pushout 0.1 0.02 4.0 {0.01 0.5 1.5} {0.01 0.0265915 0.0707107 0.18803 0.5 0.866025 1.5} {0.01 0.0707107 0.18803 0.5 1.5} {0.01 0.0707107 0.5 1.5} {0.01 0.0707107 0.5 1.5} {0.512 0.604} 32 {setup_rise 68.097 setup_fall 105.841 hold_rise -25.708 hold_fall -52.889}}

test axes-parse-missing-key {a file without any one of its keys fails naming it} -body {
    lmap key $::selvo::axes::required {
        if {$key eq "cell"} {
            failure {variant {^cell .*\n} ""}
        } else {
            failure [list variant "^$key .*\\n" ""]
        }
    }
} -result {{test.axes has no cell line} {test.axes has no criterion line} {test.axes has no fraction line} {test.axes has no width line} {test.axes has no step line} {test.axes has no template_1 line} {test.axes has no template_2 line} {test.axes has no index_1 line} {test.axes has no index_2 line} {test.axes has no rows line} {test.axes has no columns line} {test.axes has no misses line}}

test axes-parse-garbled {a garbled number fails naming its line} -body {
    list [failure {variant {^width 0.02$} {width 0.02ps}}] \
        [failure {variant {^(node 0.18803 0.5 .* hold_fall) -52.889$} {\1 -52.88x}}] \
        [failure {variant {^misses .*$} {misses 0.512}}] \
        [failure {variant {^criterion .*$} {criterion pushout 0.1}}]
} -result {{test.axes line 7 (width) holds 0.02ps, not a number} {test.axes line 43 (node) holds -52.88x, not a number} {test.axes line 15 (misses) takes two numbers} {test.axes line 5 (criterion) takes one word}}

test axes-parse-unknown {an unknown key fails} -body {
    failure {variant {^(cell .*)$} "\\1\ncolour red"}
} -result {test.axes line 5 (colour): unknown key}

# the rows line with an open brace, written without one in the test's own text
set unbalanced "rows [format %c 123]0.01 0.0707107 0.5 1.5"

test axes-parse-unreadable {a line that Tcl cannot read as a list fails} -body {
    failure {variant {^rows .*$} $unbalanced}
} -result "test.axes line 13 cannot be read: $unbalanced"

test axes-parse-other-cell {the axes of another cell fail} -body {
    failure {variant {^cell .*$} {cell sky130_fd_sc_hd__dlxtp_1}}
} -result {test.axes holds the axes of sky130_fd_sc_hd__dlxtp_1, not sky130_fd_sc_hd__dfxtp_1}

test axes-parse-not-rising {an axis whose values do not rise fails, in either place} -body {
    list [failure {variant {^index_1 .*$} {index_1 0.01 0.0707107 0.0265915 0.18803 0.5 0.866025 1.5}}] \
        [failure {variant {^index_2 .*$} {index_2 0.01 0.0707107 0.18803 0.5 0.5 1.5}}]
} -result {{test.axes line 11 (index_1) is not a list of rising positive slews: 0.01, 0.0707107, 0.0265915, 0.18803, 0.5, 0.866025, 1.5} {test.axes line 12 (index_2) is not a list of rising positive slews: 0.01, 0.0707107, 0.18803, 0.5, 0.5, 1.5}}

test axes-parse-off-axis {a skeleton value that is not a value of its axis fails} -body {
    list [failure {variant {^rows .*$} {rows 0.01 0.0707107 0.4 1.5}}] \
        [failure {variant {^columns .*$} {columns 0.01 0.0265915 0.5 1.5}}]
} -result {{test.axes: skeleton value 0.4 of rows is not a value of index_1} {test.axes: skeleton value 0.0265915 of columns is not a value of index_2}}

test axes-parse-missing-node {a skeleton node without its line fails, on a row and on a column} -body {
    list [failure {variant {^node 0.5 0.18803 .*\n} ""}] [failure {variant {^node 0.18803 1.5 .*\n} ""}]
} -result {{test.axes has no values at skeleton node related slew 0.5, constrained slew 0.18803} {test.axes has no values at skeleton node related slew 0.18803, constrained slew 1.5}}

# A second line of a key, or of a node, would silently replace the first, and a node's
# values centre the brackets of a build, so either must fail.
test axes-parse-repeated {a repeated key or node line fails} -body {
    list [failure {variant {^(rows .*)$} "\\1\n\\1"}] \
        [failure {variant {^(node 0.01 0.01 .*)$} "\\1\nnode 0.01 0.01 setup_rise 1.000 setup_fall 2.000 hold_rise 3.000 hold_fall 4.000"}]
} -match glob -result {{test.axes line 14 *rows*} {test.axes line 17 *node*}}

test axes-parse-off-skeleton {a node line off the skeleton, and a width, step or miss out of range, fails} -body {
    list [failure {variant {^(node 0.01 0.01 .*)$} "\\1\nnode 0.18803 0.18803 setup_rise 1 setup_fall 2 hold_rise 3 hold_fall 4"}] \
        [failure {variant {^width .*$} "width 0"}] [failure {variant {^step .*$} "step -4.0"}] \
        [failure {variant {^misses .*$} "misses 0.5 -0.1"}]
} -result {{test.axes holds a node at 0.18803,0.18803 (related, constrained slew), which is no skeleton node of its axes} {test.axes line 7 (width) must be positive, not 0} {test.axes line 8 (step) must be positive, not -4.0} {test.axes line 15 (misses) holds a negative miss, -0.1}}

test axes-parse-out-of-range {a number too large to be a slew or a value, a negative template and a nodes key fail} -body {
    list [failure {variant {^(node 0.01 0.01 setup_rise) \S+} {\1 1e999}}] [failure {variant {^width .*$} "width 1e6"}] \
        [failure {variant {^template_1 .*$} "template_1 -5"}] [failure {variant {^template_2 .*$} "template_2 0"}] \
        [failure {variant {^(cell .*)$} "\\1\nnodes 1"}]
} -match glob -result {{test.axes line * (node) holds 1e999, not a number} {test.axes line 7 (width) holds 1e6, not a number} {test.axes line 9 (template_1) is not a list of rising positive slews: -5} {test.axes line 10 (template_2) is not a list of rising positive slews: 0} {test.axes line 5 (nodes): unknown key}}

test axes-method-hash {the method hash leaves the axes files out, and equals the source hash of a cell without one} -body {
    list [expr {[::selvo::source_hash dfxtp_1 1] ne [::selvo::source_hash dfxtp_1]}] \
        [expr {[::selvo::source_hash inv_2 1] eq [::selvo::source_hash inv_2]}] \
        [regexp {at method hash [0-9a-f]{64}} [::selvo::readfile [file join $root cells dfxtp_1.axes]]]
} -result {1 1 1}

test axes-parse-empty {an empty file fails} -body {
    list [failure {::selvo::axes::parse "" $cell test.axes}] [failure {::selvo::axes::parse "# comment only\n\n" $cell test.axes}]
} -result {{test.axes has no cell line} {test.axes has no cell line}}

test axes-parse-most-values {an axis of 25 values is read, one of 26 fails} -body {
    set lines {0.01 0.0707107 0.5 1.5}
    set most $::selvo::cross::mostvalues
    set full [::selvo::axes::parse [axestext [spaced $most] $lines $lines $lines] $cell test.axes]
    list [llength [dict get $full index_1]] \
        [failure {::selvo::axes::parse [axestext [spaced [expr {$most + 1}]] $lines $lines $lines] $cell test.axes}] \
        [failure {::selvo::axes::parse [axestext $lines [spaced [expr {$most + 1}]] $lines $lines] $cell test.axes}]
} -result {25 {test.axes: an axis holds more than 25 values} {test.axes: an axis holds more than 25 values}}

# load

set pushout [::selvo::constraint::criterion pushout 0.1]
set passfail [::selvo::constraint::criterion passfail 0.1]

test axes-load-missing {a cell without an axes file has no axes, under either rule} -setup {
    set saved $::selvo::axes::folder
    set ::selvo::axes::folder [file join $scratch none]
    file mkdir $::selvo::axes::folder
} -body {
    list [::selvo::axes::path dfxtp_1] [::selvo::axes::load dfxtp_1 $pushout] [::selvo::axes::load dfxtp_1 $passfail]
} -cleanup {
    set ::selvo::axes::folder $saved
} -result [list [file join $scratch none dfxtp_1.axes] {} {}]

# The pass-fail load takes the cell's own pass-fail file once there is one, and the
# default file before.
test axes-load-file {a cell's axes file is read, and a garbled one fails naming it} -setup {
    set saved $::selvo::axes::folder
    set ::selvo::axes::folder [file join $scratch cells]
    file mkdir $::selvo::axes::folder
} -body {
    set path [file join $::selvo::axes::folder dfxtp_1.axes]
    ::selvo::writefile $path $good
    set record [::selvo::axes::load sky130_fd_sc_hd__dfxtp_1 $pushout]
    set fallback [dict get [::selvo::axes::load dfxtp_1 $passfail] path]
    set own [file join $::selvo::axes::folder dfxtp_1-passfail.axes]
    ::selvo::writefile $own [string map {"criterion pushout" "criterion passfail"} $good]
    set passrecord [::selvo::axes::load dfxtp_1 $passfail]
    ::selvo::writefile $path [string map {"width 0.02" "width 0.02ps"} $good]
    list [dict get $record cell] [dict size [dict get $record nodes]] [expr {$fallback eq $path}] \
        [dict get $passrecord criterion] [expr {[dict get $passrecord path] eq $own}] \
        [failure {::selvo::axes::load dfxtp_1 $pushout}]
} -cleanup {
    set ::selvo::axes::folder $saved
} -result [list sky130_fd_sc_hd__dfxtp_1 32 1 passfail 1 "[file join $scratch cells dfxtp_1.axes] line 7 (width) holds 0.02ps, not a number"]

# text

# A made-up study of two rounds under pass-fail on other axes than the case file, each
# value in ps with three decimals, as the file writes them.
test axes-round-trip {the text of a study reads back as the same axes and node values} -body {
    set index1 {0.01 0.0265915 0.0707107 0.115307 0.18803 0.5 0.866025 1.13975 1.5}
    set index2 {0.01 0.0707107 0.18803 0.306619 0.5 0.866025 1.5}
    set lines {0.01 0.0707107 0.5 1.5}
    set found [dict create]
    set expected [dict create]
    foreach node [::selvo::axes::nodes $index1 $index2 $lines $lines] {
        lassign $node r t
        set point [dict create related $r constrained $t]
        set values {}
        foreach table {setup_rise setup_fall hold_rise hold_fall} a {60 85 -20 -35} b {40 30 -30 -25} c {-25 20 12 -18} {
            set value [format %.3f [expr {$a + $b * sqrt($r) + $c * $t + 7 * sqrt($r * $t)}]]
            dict set point $table [expr {$value / 1000.0}]
            lappend values $table $value
        }
        dict set found [::selvo::cross::key $r $t] $point
        dict set expected [::selvo::cross::key $r $t] $values
    }
    set study [dict create template_1 {0.01 0.5 1.5} template_2 {0.01 0.5 1.5} index_1 $index1 index_2 $index2 \
        rows $lines columns $lines found $found rounds 2 searches [expr {4 * [dict size $found]}] width 0.02 step 4.0 \
        misses {0.651 0.577}]
    set rule [::selvo::constraint::criterion passfail 0.1]
    set text [::selvo::axes::Text $study $cell $rule "selvo study $cell -family axes -criterion passfail -pushout 0.1"]
    set record [::selvo::axes::parse $text $cell test.axes]
    set same {}
    foreach key {template_1 template_2 index_1 index_2 rows columns misses width step} {
        lappend same [expr {[dict get $record $key] eq [dict get $study $key]}]
    }
    set differ 0
    dict for {key values} $expected {
        dict for {table value} $values {
            if {[dict get $record nodes $key $table] != $value} {
                incr differ
            }
        }
    }
    list [dict get $record cell] [dict get $record criterion] [dict get $record fraction] $same \
        [dict size [dict get $record nodes]] [dict size $expected] $differ \
        [string match "# This file is generated by `selvo study $cell -family axes -criterion passfail -pushout 0.1` *" $text]
} -result {sky130_fd_sc_hd__dfxtp_1 passfail 0.1 {1 1 1 1 1 1 1 1 1} 48 48 0 1}

file delete -force $scratch
cleanupTests

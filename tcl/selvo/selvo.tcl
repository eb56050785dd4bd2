package require Tcl 8.6
package require json
package require json::write
package require sha256

namespace eval ::selvo {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $dir]]
    variable version 0.1
}

# errors name the cell, the point and the cause; the command line prints them
proc ::selvo::fail {args} {
    return -code error -errorcode SELVO [join $args " "]
}

# A count given by a user is decimal digits alone. Tcl would read 0x10 as 16 and 012
# as 10, so neither reaches expr; leading zeros go, and a long number stays exact.
proc ::selvo::whole {what value} {
    if {![regexp {^[0-9]+$} $value]} {
        fail "$what must be a decimal whole number, not $value"
    }
    regsub {^0+(?=[0-9])} $value {} number
    return $number
}

proc ::selvo::build {args} {
    variable root
    # decks run inside worker folders, so the build folder is always absolute
    set base [file normalize [expr {[info exists ::env(SELVO_BUILD)] ? $::env(SELVO_BUILD) : [file join $root build]}]]
    return [file join $base {*}$args]
}

proc ::selvo::readfile {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    return $text
}

# written to a temporary name and renamed, so a reader never sees half a file
proc ::selvo::writefile {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set f [open $temporary w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f $text
    close $f
    file rename -force $temporary $path
}

# a template of the repository, a bench or an OpenSTA script, named in errors as WHAT
proc ::selvo::template {folder file what} {
    variable root
    set path [file join $root $folder $file]
    if {![file readable $path]} {
        fail "no $what template $path"
    }
    return [readfile $path]
}

# every @NAME@ of the text filled from the values, with none left over
proc ::selvo::fill {text values what} {
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Za-z0-9_]+@} $text left]} {
        fail "$what: placeholder $left has no value"
    }
    return $text
}

proc ::selvo::readjson {path} {
    set text [readfile $path]
    if {[catch {::json::json2dict $text} data]} {
        fail "garbled JSON in $path"
    }
    return $data
}

# The sources that make a cell's tables: entry, package, benches, its description and
# its axes files. The method hash leaves the axes files out, so that an axes file can
# name the sources that made it.
proc ::selvo::source_hash {cell {method 0}} {
    variable root
    set short [::selvo::kit::cell $cell]
    set axes {}
    if {!$method} {
        set axes [glob -nocomplain [file join $root cells $short.axes] [file join $root cells $short-*.axes]]
    }
    set files [lsort [concat [list [file join $root bin selvo]] \
        [glob -nocomplain -directory [file join $root tcl selvo] *.tcl] \
        [glob -nocomplain -directory [file join $root benches] *.sp] \
        [list [file join $root cells $short.tcl]] $axes]]
    set material {}
    foreach path $files {
        lappend material [string range $path [string length $root/] end] [readfile $path]
    }
    return [::sha2::sha256 -hex [encoding convertto utf-8 [join $material \n]]]
}

foreach part {kit cell extract deck measure probe constraint cross axes sample fit liberty predict plain ring sta} {
    set file [file join $::selvo::dir $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset part file
package provide selvo $::selvo::version

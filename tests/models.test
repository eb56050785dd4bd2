package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require selvo

proc recorded {path} {
    if {![regexp {Source hash ([0-9a-f]{64})} [::selvo::readfile $path] -> hash]} {
        error "$path records no source hash"
    }
    return $hash
}

# A committed model made from other sources than these is stale: run make lib and
# commit the per-cell files again.
foreach path [lsort [glob -directory [file join $root models] *.lib]] {
    set cell [file rootname [file tail $path]]
    test models-hash-$cell "models/[file tail $path] was made from the current sources" -body {
        expr {[recorded $path] eq [::selvo::source_hash $cell] ? "current" : "stale"}
    } -result current
}

test models-hash-missing {a model without a recorded hash fails} -setup {
    set file [file join /tmp selvo-models-test-[pid].lib]
    ::selvo::writefile $file "library (x) {\n}\n"
} -body {
    recorded $file
} -cleanup {
    file delete $file
} -returnCodes error -match glob -result {*records no source hash}

test models-hash-changes {the hash follows a change of the cell description} -setup {
    set saved $::selvo::root
    set copy [file join /tmp selvo-models-test-[pid]]
    file mkdir $copy
    foreach folder {bin tcl benches cells} {
        file copy [file join $root $folder] $copy
    }
    set ::selvo::root $copy
    set before [::selvo::source_hash dfxtp_1]
    set channel [open [file join $copy cells dfxtp_1.tcl] a]
    puts $channel "footprint other"
    close $channel
} -body {
    expr {[::selvo::source_hash dfxtp_1] ne $before}
} -cleanup {
    set ::selvo::root $saved
    file delete -force $copy
} -result 1

cleanupTests

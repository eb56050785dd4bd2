namespace eval ::selvo::kit {
    # the libraries that selvo has cell descriptions for
    variable libraries {sky130_fd_sc_hd}
    variable cells {dfxtp_1 dfrtp_4 dfsbp_1 sdfxtp_1 edfxtp_1 dlxtp_1 inv_2 buf_2}
    variable corner tt_025C_1v80
}

proc ::selvo::kit::name {} {
    expr {[info exists ::env(SELVO_KIT)] ? $::env(SELVO_KIT) : "sky130A"}
}

proc ::selvo::kit::root {} {
    set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set root [::file join $pdkroot [name]]
    if {![::file isdirectory $root]} {
        ::selvo::fail "kit [name] not found: no folder $root"
    }
    return $root
}

# the standard-cell library, sky130_fd_sc_hd unless SELVO_LIBRARY names another
proc ::selvo::kit::library {} {
    variable libraries
    set name [expr {[info exists ::env(SELVO_LIBRARY)] ? $::env(SELVO_LIBRARY) : "sky130_fd_sc_hd"}]
    set folder [::file join [root] libs.ref $name]
    if {$name eq "" || ![::file isdirectory $folder]} {
        ::selvo::fail "kit library $name not found: no folder $folder"
    }
    if {$name ni $libraries} {
        ::selvo::fail "kit library $name has no cell descriptions; selvo knows [join $libraries {, }]"
    }
    return $name
}

proc ::selvo::kit::file {what} {
    variable corner
    set library [library]
    set ref [::file join [root] libs.ref $library]
    switch -- $what {
        gds      {set path [::file join $ref gds $library.gds]}
        spice    {set path [::file join $ref spice $library.spice]}
        lef      {set path [::file join $ref lef $library.lef]}
        liberty  {set path [::file join $ref lib ${library}__$corner.lib]}
        verilog  {set path [::file join $ref verilog $library.v]}
        models   {set path [::file join [root] libs.tech combined sky130.lib.spice]}
        magicrc  {set path [::file join [root] libs.tech magic [name].magicrc]}
        default  {::selvo::fail "unknown kit file kind $what"}
    }
    if {![::file readable $path]} {
        ::selvo::fail "kit file $what missing or unreadable: $path"
    }
    return $path
}

# short (dfxtp_1) and full (sky130_fd_sc_hd__dfxtp_1) names are both accepted
proc ::selvo::kit::cell {name} {
    variable cells
    set library [library]
    set short [regsub "^${library}__" $name ""]
    if {$short ni $cells} {
        ::selvo::fail "unknown cell $name; selvo knows [join $cells {, }]"
    }
    return $short
}

proc ::selvo::kit::fullname {name} {
    set short [cell $name]
    return [library]__$short
}

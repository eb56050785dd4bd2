namespace eval ::selvo::liberty {
    # comment, string, line continuation, blank, punctuation, word, and any single
    # character the others refuse, which the tokenizer then reports
    variable pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\r?\n|[ \t\r\n]+|[(){}:;,]|(?:[^ \t\r\n(){}:;,"/\\]|/(?!\*))+|.}

    # tokens of the text being parsed
    variable kinds {}
    variable texts {}
    variable lines {}
    variable position 0
    variable source text

    variable shipped {}

    variable facts {
        time_unit voltage_unit nom_voltage
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }

    variable families {
        delay      {input_net_transition total_output_net_capacitance}
        constraint {related_pin_transition constrained_pin_transition}
    }

    variable cellKeys {name comment area footprint storage pg_pins pins test_cell}
    variable storageKeys {
        ff    {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2}
        latch {enable data_in clear preset clear_preset_var1 clear_preset_var2}
    }
    variable pgKeys {pg_type voltage_name related_bias_pin physical_connection}
    variable pinKeys {
        direction string clock string
        capacitance number rise_capacitance number fall_capacitance number
        max_transition number max_capacitance number
        function string signal_type string power_down_function string
        related_power_pin string related_ground_pin string
    }
    variable timingKeys {related_pin timing_type timing_sense when related_output_pin}
}

# parser

proc ::selvo::liberty::parse {text {name text} {firstline 1}} {
    Tokenize $text $name $firstline
    set items [Statements 0 0]
    return $items
}

proc ::selvo::liberty::Fail {line args} {
    variable source
    ::selvo::fail "$source line $line:" {*}$args
}

proc ::selvo::liberty::Tokenize {text name firstline} {
    variable pattern
    variable kinds {}
    variable texts {}
    variable lines {}
    variable position 0
    variable source $name
    set line $firstline
    foreach range [regexp -all -inline -indices -- $pattern $text] {
        lassign $range start end
        set piece [string range $text $start $end]
        set first [string index $piece 0]
        set breaks [expr {[string length $piece] - [string length [string map {\n {}} $piece]]}]
        if {[string first $first " \t\r\n"] >= 0} {
            incr line $breaks
            continue
        }
        switch -- $first {
            / {
                if {[string match {/\**} $piece] && [string length $piece] >= 4} {
                    lappend kinds comment
                    lappend texts $piece
                    lappend lines $line
                    incr line $breaks
                    continue
                }
                if {$piece eq "/" && [string index $text $end+1] eq "*"} {
                    Fail $line "unterminated comment"
                }
            }
            \" {
                if {[string length $piece] == 1} {
                    Fail $line "unterminated string"
                }
                lappend kinds string
                lappend texts [string range $piece 1 end-1]
                lappend lines $line
                incr line $breaks
                continue
            }
            \\ {
                if {[regexp {^\\[ \t]*\r?\n$} $piece]} {
                    incr line $breaks
                    continue
                }
                Fail $line "stray backslash"
            }
        }
        if {[string length $piece] == 1 && [string first $piece "(){}:;,"] >= 0} {
            lappend kinds $piece
        } else {
            lappend kinds word
        }
        lappend texts $piece
        lappend lines $line
    }
    lappend kinds end
    lappend texts ""
    lappend lines $line
}

# the next token that is not a comment, or end
proc ::selvo::liberty::Next {} {
    variable kinds
    variable position
    while {[lindex $kinds $position] eq "comment"} {
        incr position
    }
    return [lindex $kinds $position]
}

proc ::selvo::liberty::Token {} {
    variable texts
    variable position
    return [lindex $texts $position]
}

proc ::selvo::liberty::Line {} {
    variable lines
    variable position
    return [lindex $lines $position]
}

proc ::selvo::liberty::Describe {kind} {
    variable texts
    variable position
    switch -- $kind {
        end     {return "end of text"}
        string  {return "string \"[lindex $texts $position]\""}
        word    {return "'[lindex $texts $position]'"}
        default {return "'$kind'"}
    }
}

# statements up to the closing brace of the enclosing group, or to the end;
# open allows the outermost group to end with the text, as a header cut before
# the first cell does
proc ::selvo::liberty::Statements {depth open} {
    variable kinds
    variable texts
    variable position
    set items {}
    while 1 {
        set kind [lindex $kinds $position]
        if {$kind eq "comment"} {
            lappend items [dict create kind comment name "" text [Token] line [Line]]
            incr position
            continue
        }
        if {$kind eq "end" || $kind eq "\}"} {
            if {$kind eq "\}" && $depth == 0} {
                Fail [Line] "unbalanced braces: '\}' closes no group"
            }
            return $items
        }
        if {$kind ni {word string}} {
            Fail [Line] "cannot read a statement starting with [Describe $kind]"
        }
        set name [Token]
        set line [Line]
        incr position
        switch -- [Next] {
            : {
                incr position
                set kind [Next]
                if {$kind ni {word string}} {
                    Fail [Line] "attribute $name has no value, found [Describe $kind]"
                }
                set value [Token]
                set quoted [expr {$kind eq "string"}]
                incr position
                if {[Next] eq ";"} {
                    incr position
                } elseif {[Next] ni {word string \} end}} {
                    Fail [Line] "attribute $name: cannot read [Describe [Next]] after its value"
                }
                lappend items [dict create kind simple name $name value $value quoted $quoted line $line]
            }
            ( {
                incr position
                lassign [Arguments $name $line] arguments quoting
                if {[Next] eq "\{"} {
                    incr position
                    set body [Statements [expr {$depth + 1}] $open]
                    if {[lindex $kinds $position] eq "end"} {
                        if {!($open && $depth == 0)} {
                            Fail $line "unbalanced braces: group $name is not closed"
                        }
                    } else {
                        incr position
                    }
                    lappend items [dict create kind group name $name args $arguments quoted $quoting \
                        body $body line $line]
                } else {
                    if {[Next] eq ";"} {
                        incr position
                    }
                    lappend items [dict create kind complex name $name args $arguments quoted $quoting line $line]
                }
            }
            default {
                Fail [Line] "cannot read statement $name: found [Describe [Next]]"
            }
        }
    }
}

proc ::selvo::liberty::Arguments {name line} {
    variable position
    set arguments {}
    set quoting {}
    if {[Next] eq ")"} {
        incr position
        return [list {} {}]
    }
    while 1 {
        set kind [Next]
        if {$kind ni {word string}} {
            if {$kind eq "end"} {
                Fail $line "unterminated argument list of $name"
            }
            Fail [Line] "cannot read argument of $name: found [Describe $kind]"
        }
        lappend arguments [Token]
        lappend quoting [expr {$kind eq "string"}]
        incr position
        switch -- [Next] {
            , {incr position}
            ) {incr position; return [list $arguments $quoting]}
            end {Fail $line "unterminated argument list of $name"}
            default {Fail [Line] "cannot read argument list of $name: found [Describe [Next]]"}
        }
    }
}

# walking a parsed structure

proc ::selvo::liberty::groups {items name {argument ""}} {
    set found {}
    foreach item $items {
        if {[dict get $item kind] eq "group" && [dict get $item name] eq $name
                && ($argument eq "" || [lindex [dict get $item args] 0] eq $argument)} {
            lappend found $item
        }
    }
    return $found
}

proc ::selvo::liberty::attributes {items} {
    set found {}
    foreach item $items {
        if {[dict get $item kind] eq "simple"} {
            dict set found [dict get $item name] [dict get $item value]
        }
    }
    return $found
}

proc ::selvo::liberty::complex {items name} {
    set found {}
    foreach item $items {
        if {[dict get $item kind] eq "complex" && [dict get $item name] eq $name} {
            lappend found [dict get $item args]
        }
    }
    return $found
}

# rendering a parsed or built structure as Liberty text

proc ::selvo::liberty::render {items {indent ""}} {
    set text ""
    foreach item $items {
        set name [dict get $item name]
        switch -- [dict get $item kind] {
            comment {
                append text $indent [dict get $item text] \n
            }
            simple {
                append text $indent "$name : [Quote [dict get $item value] [dict get $item quoted]];\n"
            }
            complex {
                set arguments [ArgumentTexts $item]
                if {[llength $arguments] > 1 && $name eq "values"} {
                    set inner "$indent    "
                    append text $indent "$name ([join $arguments ", \\\n$inner"]);\n"
                } else {
                    append text $indent "$name ([join $arguments {, }]);\n"
                }
            }
            group {
                append text $indent "$name ([join [ArgumentTexts $item] {, }]) \{\n"
                append text [render [dict get $item body] "$indent    "]
                append text $indent "\}\n"
            }
        }
    }
    return $text
}

proc ::selvo::liberty::ArgumentTexts {item} {
    set texts {}
    foreach argument [dict get $item args] quoted [dict get $item quoted] {
        lappend texts [Quote $argument $quoted]
    }
    return $texts
}

proc ::selvo::liberty::Quote {value quoted} {
    if {$quoted} {
        return "\"$value\""
    }
    return $value
}

proc ::selvo::liberty::SimpleItem {name value {quoted 1}} {
    dict create kind simple name $name value $value quoted $quoted line 0
}

proc ::selvo::liberty::ComplexItem {name arguments {quoted 1}} {
    dict create kind complex name $name args $arguments \
        quoted [lrepeat [llength $arguments] $quoted] line 0
}

proc ::selvo::liberty::GroupItem {name arguments body} {
    dict create kind group name $name args $arguments \
        quoted [lrepeat [llength $arguments] 1] body $body line 0
}

# header

# header facts of a library body, checked for presence and sense
proc ::selvo::liberty::Facts {body where} {
    variable facts
    set simple [attributes $body]
    set result {}
    set missing {}
    foreach name $facts {
        if {[dict exists $simple $name]} {
            dict set result $name [dict get $simple $name]
        } else {
            lappend missing $name
        }
    }
    set load [complex $body capacitive_load_unit]
    if {[llength $load] == 1 && [llength [lindex $load 0]] == 2} {
        dict set result capacitive_load_unit [lindex $load 0]
    } elseif {[llength $load] == 0} {
        lappend missing capacitive_load_unit
    } else {
        ::selvo::fail "$where: garbled capacitive_load_unit [join $load {; }]"
    }
    set conditions [groups $body operating_conditions]
    if {[dict exists $simple default_operating_conditions]} {
        set conditions [groups $body operating_conditions [dict get $simple default_operating_conditions]]
    }
    if {[llength $conditions] != 1} {
        lappend missing "operating_conditions (found [llength $conditions] for the default)"
    } else {
        set condition [lindex $conditions 0]
        dict set result operating_conditions [lindex [dict get $condition args] 0]
        set values [attributes [dict get $condition body]]
        foreach name {voltage temperature} {
            if {[dict exists $values $name]} {
                dict set result $name [dict get $values $name]
            } else {
                lappend missing "$name of operating_conditions"
            }
        }
    }
    if {[llength $missing]} {
        ::selvo::fail "$where: header lacks [join $missing {, }]"
    }
    foreach name [concat [lrange $facts 2 end] voltage temperature] {
        if {![IsNumber [dict get $result $name]]} {
            ::selvo::fail "$where: header gives $name as '[dict get $result $name]', not a number"
        }
    }
    foreach name [lrange $facts 3 end-1] {
        set value [dict get $result $name]
        if {$value <= 0 || $value >= 100} {
            ::selvo::fail "$where: header gives $name as $value, outside 0 to 100"
        }
    }
    foreach edge {rise fall} {
        if {[dict get $result slew_lower_threshold_pct_$edge] >= [dict get $result slew_upper_threshold_pct_$edge]} {
            ::selvo::fail "$where: slew thresholds of $edge are not ordered"
        }
    }
    set derate [dict get $result slew_derate_from_library]
    if {$derate <= 0 || $derate > 1} {
        ::selvo::fail "$where: header gives slew_derate_from_library as $derate, outside (0, 1\]"
    }
    set scales {fs 1e-6 ps 1e-3 ns 1.0 us 1e3 ms 1e6}
    if {![regexp {^([0-9.]+)(fs|ps|ns|us|ms)$} [dict get $result time_unit] -> count unit]
            || ![IsNumber $count]} {
        ::selvo::fail "$where: garbled time_unit '[dict get $result time_unit]'"
    }
    dict set result time_scale_ns [expr {$count * [dict get $scales $unit]}]
    lassign [dict get $result capacitive_load_unit] count unit
    set scales {ff 1e-3 pf 1.0 nf 1e3}
    if {![IsNumber $count] || ![dict exists $scales [string tolower $unit]]} {
        ::selvo::fail "$where: garbled capacitive_load_unit '[dict get $result capacitive_load_unit]'"
    }
    dict set result capacitance_scale_pf [expr {$count * [dict get $scales [string tolower $unit]]}]
    if {![regexp {^[0-9.]+m?V$} [dict get $result voltage_unit]]} {
        ::selvo::fail "$where: garbled voltage_unit '[dict get $result voltage_unit]'"
    }
    return $result
}

proc ::selvo::liberty::IsNumber {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# The written header leaves out what selvo declares itself (templates) and what
# its benches do not model: wire loads, and the driver waveform together with
# every attribute naming it and the define() of such an attribute.
proc ::selvo::liberty::HeaderItems {body} {
    set waveforms {}
    foreach group [groups $body normalized_driver_waveform] {
        set waveforms [concat $waveforms [dict values [dict filter [attributes [dict get $group body]] key driver_waveform_name]]]
    }
    set dropped {}
    foreach item $body {
        if {[dict get $item kind] eq "simple"
                && ([string match driver_waveform* [dict get $item name]]
                    || [dict get $item value] in $waveforms)} {
            lappend dropped [dict get $item name]
        }
    }
    set kept {}
    foreach item $body {
        set name [dict get $item name]
        switch -- [dict get $item kind] {
            comment {continue}
            group {
                if {$name in {wire_load wire_load_selection lu_table_template power_lut_template
                        normalized_driver_waveform cell}} {
                    continue
                }
            }
            simple {
                if {[string match default_wire_load* $name] || $name in $dropped} {
                    continue
                }
            }
            complex {
                if {$name eq "define" && [lindex [dict get $item args] 0] in $dropped} {
                    continue
                }
            }
        }
        lappend kept $item
    }
    return $kept
}

proc ::selvo::liberty::Templates {body} {
    set templates {}
    foreach group [concat [groups $body lu_table_template] [groups $body power_lut_template]] {
        set simple [attributes [dict get $group body]]
        set variables {}
        foreach name {variable_1 variable_2 variable_3} {
            if {[dict exists $simple $name]} {
                lappend variables [dict get $simple $name]
            }
        }
        dict set templates [lindex [dict get $group args] 0] $variables
    }
    return $templates
}

proc ::selvo::liberty::header {{path ""}} {
    if {$path eq ""} {
        set path [::selvo::kit::file liberty]
    }
    if {![file readable $path]} {
        ::selvo::fail "cannot read Liberty file $path"
    }
    # read only up to the first cell group
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text ""
    set cut -1
    while {![eof $channel]} {
        append text [read $channel 262144]
        if {[regexp -indices {\n[ \t]*cell[ \t]*\(} $text match]} {
            set cut [lindex $match 0]
            break
        }
    }
    close $channel
    if {$cut >= 0} {
        set text [string range $text 0 $cut]
    }
    set items [ParseOpen $text $path]
    set statements {}
    foreach item $items {
        if {[dict get $item kind] ne "comment"} {
            lappend statements $item
        }
    }
    if {[llength $statements] == 0 || [dict get [lindex $statements 0] name] ne "library"
            || [dict get [lindex $statements 0] kind] ne "group"} {
        ::selvo::fail "$path: no library group at the start"
    }
    if {[llength $statements] > 1} {
        ::selvo::fail "$path line [dict get [lindex $statements 1] line]:" \
            "statement after the library group has closed (unbalanced braces)"
    }
    set body [dict get [lindex $statements 0] body]
    set result [Facts $body $path]
    dict set result templates [Templates $body]
    dict set result text [render [HeaderItems $body] "    "]
    return $result
}

proc ::selvo::liberty::ParseOpen {text name} {
    Tokenize $text $name 1
    return [Statements 0 1]
}

proc ::selvo::liberty::libraryname {{cell ""}} {
    if {$cell eq ""} {
        return selvo_[::selvo::kit::library]__$::selvo::kit::corner
    }
    return selvo_[::selvo::kit::fullname $cell]
}

# one cell group of the shipped file, found by string search and parsed alone
proc ::selvo::liberty::ShippedCellGroup {path full} {
    variable shipped
    set stamp [list [file mtime $path] [file size $path]]
    set key [list $path $full]
    if {[dict exists $shipped $key] && [dict get $shipped $key stamp] eq $stamp} {
        return [dict get $shipped $key group]
    }
    set text [::selvo::readfile $path]
    if {![regexp -indices "\[ \t\n\]cell\\s*\\(\\s*\"?$full\"?\\s*\\)\\s*\\\{" $text match]} {
        ::selvo::fail "$full: no cell group in $path"
    }
    set start [expr {[lindex $match 0] + 1}]
    set bound [string length $text]
    if {[regexp -indices -start [lindex $match 1] {\n[ \t]*cell[ \t]*\(} $text next]} {
        set bound [lindex $next 0]
    }
    set slice [string range $text $start $bound-1]
    set line [expr {1 + [regexp -all {\n} [string range $text 0 $start]]}]
    set depth 0
    set close -1
    foreach brace [regexp -all -inline -indices {[{}]} $slice] {
        set at [lindex $brace 0]
        if {[string index $slice $at] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            set close $at
            break
        }
    }
    if {$close < 0} {
        ::selvo::fail "$path line $line: group of cell $full is not closed before the next cell"
    }
    set items [parse [string range $slice 0 $close] $path $line]
    set group [lindex [groups $items cell $full] 0]
    dict set shipped $key [dict create stamp $stamp group $group]
    return $group
}

proc ::selvo::liberty::Vector {text scale where} {
    set values {}
    foreach field [split $text ,] {
        set field [string trim $field]
        if {![IsNumber $field]} {
            ::selvo::fail "$where: '$field' is not a number"
        }
        lappend values [expr {$field * $scale}]
    }
    return $values
}

# index vectors of the first table of a timing group, ordered as the family's
# variables are, whatever order the shipped template gives them
proc ::selvo::liberty::TableIndices {timing family header where} {
    variable families
    set wanted [dict get $families $family]
    foreach table [dict get $timing body] {
        if {[dict get $table kind] ne "group"} {
            continue
        }
        set first [complex [dict get $table body] index_1]
        set second [complex [dict get $table body] index_2]
        if {[llength $first] != 1 || [llength $second] != 1} {
            continue
        }
        set template [lindex [dict get $table args] 0]
        if {![dict exists $header templates $template]} {
            ::selvo::fail "$where: table [dict get $table name] names unknown template $template"
        }
        set variables [dict get $header templates $template]
        set time [dict get $header time_scale_ns]
        set load [dict get $header capacitance_scale_pf]
        set scale1 [expr {[string match *capacitance [lindex $variables 0]] ? $load : $time}]
        set scale2 [expr {[string match *capacitance [lindex $variables 1]] ? $load : $time}]
        set index1 [Vector [lindex $first 0 0] $scale1 "$where index_1"]
        set index2 [Vector [lindex $second 0 0] $scale2 "$where index_2"]
        if {$variables eq $wanted} {
            return [list $index1 $index2]
        } elseif {$variables eq [lreverse $wanted]} {
            return [list $index2 $index1]
        }
        ::selvo::fail "$where: template $template has variables $variables, not those of a $family table"
    }
    ::selvo::fail "$where: no two-dimensional table"
}

proc ::selvo::liberty::indices {cell} {
    set full [::selvo::kit::fullname $cell]
    set path [::selvo::kit::file liberty]
    set header [header $path]
    set group [ShippedCellGroup $path $full]
    set pins [groups [dict get $group body] pin]
    set clocks {}
    set inputs {}
    set outputs {}
    foreach pin $pins {
        set name [lindex [dict get $pin args] 0]
        set simple [attributes [dict get $pin body]]
        if {[dict exists $simple clock] && [dict get $simple clock] eq "true"} {
            lappend clocks $name
        }
        if {[dict exists $simple direction]} {
            switch -- [dict get $simple direction] {
                input  {lappend inputs $name}
                output {lappend outputs $name}
            }
        }
    }
    set related [expr {[llength $clocks] ? $clocks : $inputs}]
    set result {}
    foreach pin $pins {
        set name [lindex [dict get $pin args] 0]
        if {$name ni $outputs} {
            continue
        }
        foreach timing [groups [dict get $pin body] timing] {
            set simple [attributes [dict get $timing body]]
            if {[dict exists $simple related_pin] && [dict get $simple related_pin] in $related} {
                lassign [TableIndices $timing delay $header "$full pin $name"] index1 index2
                dict set result delay [dict create index_1 $index1 index_2 $index2 \
                    pin $name related_pin [dict get $simple related_pin]]
                break
            }
        }
        if {[dict exists $result delay]} {
            break
        }
    }
    if {![dict exists $result delay]} {
        ::selvo::fail "$full: no timing table from [join $related {, }] to an output pin in $path"
    }
    foreach pin $pins {
        set name [lindex [dict get $pin args] 0]
        foreach timing [groups [dict get $pin body] timing] {
            set simple [attributes [dict get $timing body]]
            if {[dict exists $simple timing_type] && [dict get $simple timing_type] in {setup_rising setup_falling}} {
                lassign [TableIndices $timing constraint $header "$full pin $name"] index1 index2
                dict set result constraint [dict create index_1 $index1 index_2 $index2 \
                    pin $name related_pin [dict get $simple related_pin]]
                return $result
            }
        }
    }
    return $result
}

proc ::selvo::liberty::area {cell} {
    set full [::selvo::kit::fullname $cell]
    set path [::selvo::kit::file lef]
    set text [::selvo::readfile $path]
    if {![regexp -indices "\nMACRO\[ \t\]+$full\[ \t\]*\r?\n" $text start]} {
        ::selvo::fail "$full: no MACRO in $path"
    }
    set stop [string first "\nEND $full" $text [lindex $start 1]]
    if {$stop < 0} {
        ::selvo::fail "$full: MACRO in $path has no END"
    }
    set macro [string range $text [lindex $start 1] $stop]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $macro -> width height]
            || ![IsNumber $width] || ![IsNumber $height]} {
        ::selvo::fail "$full: no readable SIZE in its MACRO in $path"
    }
    # LEF sizes sit on a 5 nm grid, so a micron of area needs six decimals at most
    return [expr {round($width * $height * 1e6) / 1e6}]
}

# writer

proc ::selvo::liberty::Number {value where} {
    if {![IsNumber $value]} {
        ::selvo::fail "$where: '$value' is not a number"
    }
    set text [format %.10g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc ::selvo::liberty::Text {value where} {
    if {[string first \" $value] >= 0 || [string first \n $value] >= 0} {
        ::selvo::fail "$where: '$value' cannot be written as a Liberty string"
    }
    return $value
}

proc ::selvo::liberty::CheckKeys {dictionary known where} {
    foreach key [dict keys $dictionary] {
        if {$key ni $known} {
            ::selvo::fail "$where: unknown attribute $key"
        }
    }
}

proc ::selvo::liberty::TemplateName {table where} {
    variable families
    if {![dict exists $table family] || ![dict exists $families [dict get $table family]]} {
        ::selvo::fail "$where: family must be one of [join [dict keys $families] {, }]"
    }
    set name selvo_[dict get $table family]_[llength [dict get $table index_1]]
    if {[Dimensions $table] == 2} {
        append name x[llength [dict get $table index_2]]
    }
    return $name
}

proc ::selvo::liberty::Dimensions {table} {
    expr {[dict exists $table index_2] && [llength [dict get $table index_2]] ? 2 : 1}
}

proc ::selvo::liberty::Axis {values where} {
    if {[llength $values] == 0} {
        ::selvo::fail "$where: empty index"
    }
    set texts {}
    set previous ""
    foreach value $values {
        set text [Number $value $where]
        if {$previous ne "" && $value <= $previous} {
            ::selvo::fail "$where: index not increasing at $value"
        }
        set previous $value
        lappend texts $text
    }
    return [join $texts ", "]
}

proc ::selvo::liberty::TableItems {name table where} {
    CheckKeys $table {family index_1 index_2 values} $where
    foreach key {index_1 values} {
        if {![dict exists $table $key]} {
            ::selvo::fail "$where: no $key"
        }
    }
    set template [TemplateName $table $where]
    set body [list [ComplexItem index_1 [list [Axis [dict get $table index_1] "$where index_1"]]]]
    set rows [dict get $table values]
    set count [llength [dict get $table index_1]]
    if {[Dimensions $table] == 2} {
        lappend body [ComplexItem index_2 [list [Axis [dict get $table index_2] "$where index_2"]]]
        set columns [llength [dict get $table index_2]]
        if {[llength $rows] != $count} {
            ::selvo::fail "$where: [llength $rows] rows of values for $count index_1 points"
        }
    } else {
        set columns $count
        set rows [list $rows]
    }
    set texts {}
    foreach row $rows {
        if {[llength $row] != $columns} {
            ::selvo::fail "$where: a row of [llength $row] values for $columns points"
        }
        set numbers {}
        foreach value $row {
            lappend numbers [Number $value "$where values"]
        }
        lappend texts [join $numbers ", "]
    }
    lappend body [ComplexItem values $texts]
    return [GroupItem $name [list $template] $body]
}

proc ::selvo::liberty::TimingItems {timing where} {
    variable timingKeys
    CheckKeys $timing [concat $timingKeys tables] $where
    set body {}
    foreach key $timingKeys {
        if {[dict exists $timing $key] && [dict get $timing $key] ne ""} {
            lappend body [SimpleItem $key [Text [dict get $timing $key] "$where $key"]]
        }
    }
    if {[dict exists $timing tables]} {
        dict for {name table} [dict get $timing tables] {
            lappend body [TableItems $name $table "$where $name"]
        }
    }
    return [GroupItem timing {} $body]
}

proc ::selvo::liberty::PinItems {name pin where} {
    variable pinKeys
    CheckKeys $pin [concat [dict keys $pinKeys] timing] $where
    set body {}
    foreach {key type} $pinKeys {
        if {![dict exists $pin $key]} {
            continue
        }
        if {$type eq "number"} {
            lappend body [SimpleItem $key [Number [dict get $pin $key] "$where $key"] 0]
        } else {
            lappend body [SimpleItem $key [Text [dict get $pin $key] "$where $key"]]
        }
    }
    if {[dict exists $pin timing]} {
        foreach timing [dict get $pin timing] {
            lappend body [TimingItems $timing "$where timing"]
        }
    }
    return [GroupItem pin [list $name] $body]
}

proc ::selvo::liberty::StorageItems {storage where} {
    variable storageKeys
    if {![dict exists $storage kind] || ![dict exists $storageKeys [dict get $storage kind]]} {
        ::selvo::fail "$where: storage kind must be ff or latch"
    }
    set kind [dict get $storage kind]
    set keys [dict get $storageKeys $kind]
    CheckKeys $storage [concat kind names $keys] $where
    if {![dict exists $storage names] || [llength [dict get $storage names]] != 2} {
        ::selvo::fail "$where: storage needs two state names"
    }
    set body {}
    foreach key $keys {
        if {[dict exists $storage $key]} {
            lappend body [SimpleItem $key [Text [dict get $storage $key] "$where $key"]]
        }
    }
    return [GroupItem $kind [dict get $storage names] $body]
}

proc ::selvo::liberty::CellItems {cell} {
    variable cellKeys
    variable pgKeys
    if {![dict exists $cell name]} {
        ::selvo::fail "cell description without a name"
    }
    set where [dict get $cell name]
    CheckKeys $cell $cellKeys $where
    set body {}
    if {[dict exists $cell area]} {
        lappend body [SimpleItem area [Number [dict get $cell area] "$where area"] 0]
    }
    if {[dict exists $cell footprint]} {
        lappend body [SimpleItem cell_footprint [Text [dict get $cell footprint] "$where footprint"]]
    }
    if {[dict exists $cell storage]} {
        lappend body [StorageItems [dict get $cell storage] "$where storage"]
    }
    if {[dict exists $cell pg_pins]} {
        dict for {name pg} [dict get $cell pg_pins] {
            CheckKeys $pg $pgKeys "$where pg_pin $name"
            set attributes {}
            foreach key $pgKeys {
                if {[dict exists $pg $key]} {
                    lappend attributes [SimpleItem $key [Text [dict get $pg $key] "$where pg_pin $name $key"]]
                }
            }
            lappend body [GroupItem pg_pin [list $name] $attributes]
        }
    }
    if {[dict exists $cell pins]} {
        dict for {name pin} [dict get $cell pins] {
            lappend body [PinItems $name $pin "$where pin $name"]
        }
    }
    if {[dict exists $cell test_cell]} {
        set test [dict get $cell test_cell]
        CheckKeys $test {storage pins} "$where test_cell"
        set inner {}
        if {[dict exists $test storage]} {
            lappend inner [StorageItems [dict get $test storage] "$where test_cell storage"]
        }
        dict for {name pin} [dict get $test pins] {
            lappend inner [PinItems $name $pin "$where test_cell pin $name"]
        }
        lappend body [GroupItem test_cell {} $inner]
    }
    set items {}
    if {[dict exists $cell comment] && [dict get $cell comment] ne ""} {
        set comment [string trimright [dict get $cell comment]]
        if {[string first "*/" $comment] >= 0} {
            ::selvo::fail "$where: comment contains '*/'"
        }
        lappend items [dict create kind comment name "" line 0 \
            text "/* [join [split $comment \n] "\n       "] */"]
    }
    lappend items [GroupItem cell [list $where] $body]
    return $items
}

proc ::selvo::liberty::cellgroup {cell} {
    render [CellItems $cell] "    "
}

proc ::selvo::liberty::TemplateItems {name} {
    variable families
    if {![regexp {^selvo_([a-z]+)_([0-9]+)(?:x([0-9]+))?$} $name -> family first second]} {
        ::selvo::fail "template name $name is not selvo's"
    }
    set variables [dict get $families $family]
    set body [list [SimpleItem variable_1 [lindex $variables 0]]]
    if {$second ne ""} {
        lappend body [SimpleItem variable_2 [lindex $variables 1]]
    }
    set placeholder {}
    for {set i 1} {$i <= $first} {incr i} {lappend placeholder $i}
    lappend body [ComplexItem index_1 [list [join $placeholder ", "]]]
    if {$second ne ""} {
        set placeholder {}
        for {set i 1} {$i <= $second} {incr i} {lappend placeholder $i}
        lappend body [ComplexItem index_2 [list [join $placeholder ", "]]]
    }
    return [GroupItem lu_table_template [list $name] $body]
}

proc ::selvo::liberty::CellTemplates {cell} {
    set pins [expr {[dict exists $cell pins] ? [dict get $cell pins] : {}}]
    if {[dict exists $cell test_cell pins]} {
        set pins [concat $pins [dict get $cell test_cell pins]]
    }
    set names {}
    foreach {pin attributes} $pins {
        if {![dict exists $attributes timing]} {
            continue
        }
        foreach timing [dict get $attributes timing] {
            if {![dict exists $timing tables]} {
                continue
            }
            dict for {table data} [dict get $timing tables] {
                lappend names [TemplateName $data "[dict get $cell name] pin $pin $table"]
            }
        }
    }
    return $names
}

# HEADER is the dictionary that header returns; only its text is written
proc ::selvo::liberty::library {name header cells} {
    set templates {}
    foreach cell $cells {
        set templates [concat $templates [CellTemplates $cell]]
    }
    set text "library (\"[Text $name library]\") \{\n"
    append text [dict get $header text]
    foreach template [lsort -unique $templates] {
        append text [render [list [TemplateItems $template]] "    "]
    }
    foreach cell $cells {
        append text [cellgroup $cell]
    }
    append text "\}\n"
    return $text
}

# reading back a written library

proc ::selvo::liberty::LibraryGroup {path} {
    set items [parse [::selvo::readfile $path] $path]
    set libraries [groups $items library]
    if {[llength $libraries] != 1} {
        ::selvo::fail "$path: [llength $libraries] library groups, not one"
    }
    foreach item $items {
        if {[dict get $item kind] ne "comment" && [dict get $item name] ne "library"} {
            ::selvo::fail "$path line [dict get $item line]: statement outside the library group"
        }
    }
    return [lindex $libraries 0]
}

proc ::selvo::liberty::ReadTable {group templates where} {
    variable families
    set template [lindex [dict get $group args] 0]
    if {![dict exists $templates $template]} {
        ::selvo::fail "$where: unknown template $template"
    }
    set variables [dict get $templates $template]
    set family ""
    dict for {name known} $families {
        if {$variables eq [lrange $known 0 [llength $variables]-1]} {
            set family $name
        }
    }
    if {$family eq ""} {
        ::selvo::fail "$where: template $template has variables $variables of no selvo family"
    }
    set body [dict get $group body]
    set table [dict create family $family]
    foreach key {index_1 index_2} {
        set found [complex $body $key]
        if {[llength $found] == 1} {
            dict set table $key [Vector [lindex $found 0 0] 1 "$where $key"]
        }
    }
    set values [complex $body values]
    if {[llength $values] != 1 || ![dict exists $table index_1]} {
        ::selvo::fail "$where: table needs its own index_1 and one values attribute"
    }
    set rows {}
    foreach row [lindex $values 0] {
        lappend rows [Vector $row 1 "$where values"]
    }
    if {[dict exists $table index_2]} {
        if {[llength $rows] != [llength [dict get $table index_1]]} {
            ::selvo::fail "$where: [llength $rows] rows for [llength [dict get $table index_1]] index_1 points"
        }
        foreach row $rows {
            if {[llength $row] != [llength [dict get $table index_2]]} {
                ::selvo::fail "$where: a row of [llength $row] values for [llength [dict get $table index_2]] index_2 points"
            }
        }
        dict set table values $rows
    } else {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength [dict get $table index_1]]} {
            ::selvo::fail "$where: values do not match index_1"
        }
        dict set table values [lindex $rows 0]
    }
    return $table
}

# the one group of a cell in a library's body; a full name is taken as it is
proc ::selvo::liberty::CellGroup {library path cell} {
    if {![string match [::selvo::kit::library]__* $cell]} {
        set cell [::selvo::kit::fullname $cell]
    }
    set found [groups $library cell $cell]
    if {[llength $found] != 1} {
        ::selvo::fail "$cell: [llength $found] cell groups in $path, not one"
    }
    lindex $found 0
}

# pin -> list of its timing groups, each {related_pin timing_type ... tables}
proc ::selvo::liberty::tables {path cell} {
    set library [dict get [LibraryGroup $path] body]
    set templates [Templates $library]
    set group [CellGroup $library $path $cell]
    set cell [lindex [dict get $group args] 0]
    set result {}
    foreach pin [groups [dict get $group body] pin] {
        set name [lindex [dict get $pin args] 0]
        foreach timing [groups [dict get $pin body] timing] {
            set entry [attributes [dict get $timing body]]
            set tables {}
            foreach table [dict get $timing body] {
                if {[dict get $table kind] eq "group"} {
                    dict set tables [dict get $table name] \
                        [ReadTable $table $templates "$path cell $cell pin $name [dict get $table name]"]
                }
            }
            dict set entry tables $tables
            dict lappend result $name $entry
        }
    }
    return $result
}

# pin -> its simple attributes (direction, capacitance and the like)
proc ::selvo::liberty::pins {path cell} {
    set group [CellGroup [dict get [LibraryGroup $path] body] $path $cell]
    set result {}
    foreach pin [groups [dict get $group body] pin] {
        dict set result [lindex [dict get $pin args] 0] [attributes [dict get $pin body]]
    }
    return $result
}

# merge of per-cell libraries

proc ::selvo::liberty::merge {output files} {
    if {[llength $files] == 0} {
        ::selvo::fail "merge: no per-cell files"
    }
    set first ""
    set templates {}
    set cells {}
    set names {}
    foreach path $files {
        set body [dict get [LibraryGroup $path] body]
        set header {}
        set pending {}
        foreach item $body {
            set kind [dict get $item kind]
            set name [dict get $item name]
            if {$kind eq "comment"} {
                lappend pending $item
                continue
            }
            if {$kind eq "group" && $name eq "cell"} {
                set cell [lindex [dict get $item args] 0]
                if {$cell in $names} {
                    ::selvo::fail "$path: cell $cell is also in an earlier file"
                }
                lappend names $cell
                lappend cells {*}$pending $item
            } elseif {$kind eq "group" && $name eq "lu_table_template"} {
                set template [lindex [dict get $item args] 0]
                if {[dict exists $templates $template]
                        && [render [list [dict get $templates $template]]] ne [render [list $item]]} {
                    ::selvo::fail "$path: template $template differs from an earlier file's"
                }
                dict set templates $template $item
            } else {
                lappend header $item
            }
            # a comment is kept only with the cell group it precedes
            set pending {}
        }
        set facts [Facts $header $path]
        set text [render $header "    "]
        if {$first eq ""} {
            set first $path
            set firstFacts $facts
            set firstText $text
            continue
        }
        set differences {}
        dict for {key value} $firstFacts {
            set other [dict get $facts $key]
            if {([IsNumber $value] && [IsNumber $other]) ? ($value != $other) : ($value ne $other)} {
                lappend differences "$key ($other against $value)"
            }
        }
        if {[llength $differences]} {
            ::selvo::fail "$path: header differs from $first in [join $differences {, }]"
        }
        if {$text ne $firstText} {
            set lines [split $text \n]
            set firstLines [split $firstText \n]
            for {set i 0} {[lindex $lines $i] eq [lindex $firstLines $i]} {incr i} {}
            ::selvo::fail "$path: header differs from $first at '[string trim [lindex $lines $i]]'"
        }
    }
    set text "library (\"[libraryname]\") \{\n"
    append text $firstText
    foreach template [lsort [dict keys $templates]] {
        append text [render [list [dict get $templates $template]] "    "]
    }
    append text [render $cells "    "]
    append text "\}\n"
    ::selvo::writefile $output $text
    return $names
}

# table lookup as OpenSTA does it: bilinear inside the grid, and outside it
# linear in the last interval of each axis; an axis of one point is constant
proc ::selvo::liberty::lookup {table x {y ""}} {
    foreach key {index_1 values} {
        if {![dict exists $table $key]} {
            ::selvo::fail "lookup: table has no $key"
        }
    }
    set index1 [dict get $table index_1]
    set values [dict get $table values]
    lassign [Interval $index1 $x] i dx
    if {[Dimensions $table] == 1} {
        if {[llength $values] != [llength $index1]} {
            ::selvo::fail "lookup: [llength $values] values for [llength $index1] index_1 points"
        }
        if {[llength $index1] == 1} {
            return [expr {double([lindex $values 0])}]
        }
        return [expr {(1 - $dx) * [lindex $values $i] + $dx * [lindex $values $i+1]}]
    }
    if {$y eq ""} {
        ::selvo::fail "lookup: a two-dimensional table needs two coordinates"
    }
    set index2 [dict get $table index_2]
    if {[llength $values] != [llength $index1]} {
        ::selvo::fail "lookup: [llength $values] rows for [llength $index1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            ::selvo::fail "lookup: a row of [llength $row] values for [llength $index2] index_2 points"
        }
    }
    lassign [Interval $index2 $y] j dy
    set i1 [expr {[llength $index1] > 1 ? $i + 1 : $i}]
    set j1 [expr {[llength $index2] > 1 ? $j + 1 : $j}]
    set y00 [lindex $values $i $j]
    set y10 [lindex $values $i1 $j]
    set y11 [lindex $values $i1 $j1]
    set y01 [lindex $values $i $j1]
    expr {(1 - $dx) * (1 - $dy) * $y00 + $dx * (1 - $dy) * $y10 + $dx * $dy * $y11 + (1 - $dx) * $dy * $y01}
}

# interval of an axis holding value (the first or last one outside the axis)
# and the fraction of the way along it
proc ::selvo::liberty::Interval {axis value} {
    if {![IsNumber $value]} {
        ::selvo::fail "lookup: '$value' is not a number"
    }
    set size [llength $axis]
    if {$size == 0} {
        ::selvo::fail "lookup: empty index"
    }
    if {$size == 1} {
        return [list 0 0.0]
    }
    set i 0
    while {$i < $size - 2 && $value >= [lindex $axis $i+1]} {
        incr i
    }
    set low [lindex $axis $i]
    set high [lindex $axis $i+1]
    return [list $i [expr {($value - $low) / double($high - $low)}]]
}

# The largest load an output may drive, from the transition tables of its arcs. Between
# rows the lookup is linear in slew, so the slowest transition at a load lies on a row.
proc ::selvo::liberty::loadlimit {tables maxtransition {worst ""}} {
    if {$worst ne ""} {
        upvar 1 $worst setter
    }
    if {![IsNumber $maxtransition] || $maxtransition <= 0} {
        ::selvo::fail "load limit: max_transition '$maxtransition' is not a positive number"
    }
    if {[catch {dict size $tables} size] || $size == 0} {
        ::selvo::fail "load limit: no transition tables"
    }
    set least ""
    dict for {name table} $tables {
        if {[catch {dict size $table}]} {
            ::selvo::fail "$name: not a table"
        }
        foreach key {index_1 index_2 values} {
            if {![dict exists $table $key]} {
                ::selvo::fail "$name: no $key"
            }
        }
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
        set rows [dict get $table values]
        Axis $slews "$name index_1"
        Axis $loads "$name index_2"
        if {[lindex $loads 0] < 0} {
            ::selvo::fail "$name index_2: negative load [lindex $loads 0]"
        }
        if {[llength $rows] != [llength $slews]} {
            ::selvo::fail "$name: [llength $rows] rows for [llength $slews] index_1 points"
        }
        foreach slew $slews row $rows {
            if {[llength $row] != [llength $loads]} {
                ::selvo::fail "$name: a row of [llength $row] values for [llength $loads] index_2 points"
            }
            foreach value $row {
                Number $value "$name values"
            }
            if {[lindex $row 0] >= $maxtransition} {
                ::selvo::fail "$name: transition [lindex $row 0] ns at slew $slew ns reaches max_transition\
                    $maxtransition ns at the first load [lindex $loads 0] pF"
            }
            set crossing [lindex $loads end]
            for {set j 1} {$j < [llength $loads]} {incr j} {
                set high [lindex $row $j]
                if {$high == $maxtransition} {
                    set crossing [lindex $loads $j]
                    break
                } elseif {$high > $maxtransition} {
                    set low [lindex $row $j-1]
                    set from [lindex $loads $j-1]
                    set crossing [expr {$from + ($maxtransition - $low) / double($high - $low)
                        * ([lindex $loads $j] - $from)}]
                    break
                }
            }
            if {$least eq "" || $crossing < $least} {
                set least $crossing
                set setter [dict create table $name slew $slew load $crossing]
            }
        }
    }
    return [Down $least]
}

# rounded down to six significant figures, so that a load at the limit stays within it
proc ::selvo::liberty::Down {value} {
    set text [format %.6g $value]
    if {$text > $value} {
        set text [format %.6g [expr {$text - 10.0 ** (floor(log10($value)) - 5)}]]
    }
    return $text
}

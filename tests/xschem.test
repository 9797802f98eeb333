source [file join [file dirname [info script]] common.tcl]

set sizes [default_sizes]
set cells [::lengthsizer::sizes::cells $sizes]
set subcells [dict map {name cell} $cells {lindex $cell 0}]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]

# A cell with its symbol into FOLDER; kinds that are cells draw as symbols
proc draw {folder name ports instances part} {
    write_file [file join $folder $name.sym] [::lengthsizer::xschem::symbol test $name $ports]
    write_file [file join $folder $name.sch] \
        [::lengthsizer::xschem::cell test $ports $instances $part $::subcells]
}

proc draw_cell {folder name} {
    lassign [dict get $::cells $name] ports instances
    draw $folder $name $ports $instances [list ::lengthsizer::sizes::part $::sizes $name]
}

# xschem's netlist of FOLDER/NAME.sch, netlisted as the Makefile does.
# xschem exits with 10 when its checks find an undriven or open net; the
# netlist is written all the same, so a wrong drawing can still be read.
proc xschem_netlist {folder name {status ""}} {
    if {$status ne ""} {
        upvar 1 $status exit_status
    }
    file mkdir [file join $::env(HOME) .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set exit_status [catch {
        exec env PDK=ihp-sg13g2 sh -c "cd '$folder' && xschem -n -s -q -x -r --rcfile '$rc' --tcl 'set top_is_subckt 1; set undo_type memory' -o . --netlist_filename $name.spice $name.sch" >& [file join $folder $name.out]
    }]
    if {$status eq "" && $exit_status} {
        error "xschem failed on $name.sch, see [file join $folder $name.out]"
    }
    read_file [file join $folder $name.spice]
}

# Each .subckt of a netlist as NAME {ports cards}, the cards sorted with
# their spacing evened out
proc subcircuits {text} {
    set result [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set result $name [list [lrange $words 2 end] {}]
            }
            .ends {
                set name ""
            }
            x* {
                if {$name ne ""} {
                    lassign [dict get $result $name] ports cards
                    dict set result $name [list $ports [lsort [concat $cards [list [join $words]]]]]
                }
            }
        }
    }
    return $result
}

# Cells whose instances are all kit devices
proc leaf_cells {} {
    lmap {name cell} $::cells {
        set kinds [lmap {- kind - -} [lindex $cell 1] {set kind}]
        expr {[llength [lmap kind $kinds {expr {[dict exists $::cells $kind] ? $kind : [continue]}}]] ? [continue] : $name}
    }
}

proc tool_netlist {name} {
    lassign [dict get $::cells $name] ports instances
    ::lengthsizer::xschem::netlist $name $ports $instances [list ::lengthsizer::sizes::part $::sizes $name]
}

# KIT SYMBOLS
# Pin centres and order as the kit's .sym files give them
test xschem-1.0 {the pin table matches the kit's symbols} -body {
    set wrong {}
    dict for {kind entry} $::lengthsizer::xschem::symbols {
        lassign $entry symbol pins
        set text [read_file [file join $kit $symbol]]
        set theirs [lmap {- x1 y1 x2 y2} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) } $text] {
            list [expr {round(($x1 + $x2)/2.0)}] [expr {round(($y1 + $y2)/2.0)}]
        }]
        if {[lmap pin $pins {lrange $pin 1 2}] ne $theirs} {
            lappend wrong $kind
        }
    }
    set wrong
} -result {}

# CELLS AGAINST THE TOOL'S NETLISTS
test xschem-2.0 {xschem's netlist of every drawn cell holds the tool's cards and ports} -body {
    set folder [scratch xschem_cells]
    set wrong {}
    foreach name [leaf_cells] {
        draw_cell $folder $name
        set theirs [dict get [subcircuits [xschem_netlist $folder $name]] $name]
        set ours [dict get [subcircuits [tool_netlist $name]] $name]
        if {$theirs ne $ours} {
            lappend wrong $name
        }
    }
    list [expr {[llength [leaf_cells]] >= 8}] $wrong
} -result {1 {}}

# One wire of the divider's mid net moved 20 down: xschem must see another circuit
test xschem-2.1 {a drawing with one wire moved gives other cards} -body {
    set folder [scratch xschem_moved]
    draw_cell $folder divider
    set text [read_file [file join $folder divider.sch]]
    regexp -line {^N (\S+) (\S+) (\S+) (\S+) \{lab=mid\}$} $text line x1 y1 x2 y2
    set moved "N $x1 [expr {$y1 + 20}] $x2 [expr {$y2 + 20}] \{lab=mid\}"
    write_file [file join $folder divider.sch] [string map [list $line $moved] $text]
    set theirs [dict get [subcircuits [xschem_netlist $folder divider status]] divider]
    set ours [dict get [subcircuits [tool_netlist divider]] divider]
    list [expr {$line ne $moved}] [expr {$theirs eq $ours}] $status
} -result {1 0 1}

test xschem-2.2 {the drawing names the tool's inner nets} -body {
    set folder [scratch xschem_names]
    draw_cell $folder carrier
    lsort [lmap card [lindex [dict get [subcircuits [xschem_netlist $folder carrier]] carrier] 1] {
        expr {[regexp {\mnet\d+\M} $card] ? $card : [continue]}
    }]
} -result {}

# SIGNAL PATH
test xschem-3.0 {the signal path of the RF cells, left to right} -body {
    set result {}
    foreach name {divider carrier peaking trap} {
        lassign [dict get $cells $name] ports instances
        lappend result [::lengthsizer::xschem::path $ports $instances]
    }
    set result
} -result {{rfin mid out_c out_p} {in x bias mid1 mid2 mid3 out} {in x bias mid1 mid2 mid3 mid4 mid5 mid6 out} {in out}}

test xschem-3.1 {a line's path runs through its sections in order} -body {
    lmap name {tl1 tl2 tl3 carrier_inverter} {
        lassign [dict get $cells $name] ports instances
        set chain [list in]
        foreach {- kind nodes -} $instances {
            if {$kind eq "inductor2"} {
                lappend chain [lindex $nodes 1]
            }
        }
        expr {[::lengthsizer::xschem::path $ports $instances] eq $chain}
    }
} -result {1 1 1 1}

# The point of the drawing: the path is wired, labels are for supplies only
test xschem-3.2 {no cell schematic puts a lab_pin label on a net of its signal path} -body {
    set wrong {}
    dict for {name cell} $cells {
        lassign $cell ports instances
        set path [::lengthsizer::xschem::path $ports $instances $subcells]
        set text [::lengthsizer::xschem::cell test $ports $instances \
            [list ::lengthsizer::sizes::part $sizes $name] $subcells]
        foreach {- net} [regexp -all -inline -line {^C \{lab_pin\.sym\} .* lab=(\S+)\}$} $text] {
            if {$net in $path} {
                lappend wrong $name:$net
            }
        }
    }
    lsort -unique $wrong
} -result {}

test xschem-3.3 {series elements are wired: the carrier's signal nets appear on wires} -body {
    set text [::lengthsizer::xschem::cell test {*}[dict get $cells carrier] \
        [list ::lengthsizer::sizes::part $sizes carrier]]
    lmap net {in x bias mid1 mid2 mid3 out} {
        regexp -line "^N \\S+ \\S+ \\S+ \\S+ \\{lab=$net\\}$" $text
    }
} -result {1 1 1 1 1 1 1}

test xschem-3.4 {a cell instance needs an X name, because SPICE calls subcircuits from X cards} -body {
    list [catch {::lengthsizer::xschem::cell test {in out gnd} {Ytl tl1 {in out gnd} {}} {} $subcells} message] \
        [string match "*must be named X*" $message] \
        [catch {::lengthsizer::xschem::cell test {in out gnd} {Q1 nokit {in out gnd} q} {} {}} message] \
        [string match "*no xschem symbol*" $message]
} -result {1 1 1 1}

# CELL SYMBOLS
test xschem-4.0 {the stage symbol: pins in port order, in left, out right, supplies on top, gnd below} -body {
    set text [::lengthsizer::xschem::symbol test carrier $::lengthsizer::stage::ports]
    set pins [lmap {- x1 y1 x2 y2 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $text] {
        set x [expr {($x1 + $x2)/2.0}]
        set y [expr {($y1 + $y2)/2.0}]
        list $name [expr {$x < -80 ? "left" : $x > 80 ? "right" : $y < 0 ? "top" : "bottom"}]
    }]
    list $pins [regexp {type=subcircuit\nformat="@name @pinlist @symname"} $text]
} -result {{{in left} {out right} {vcc top} {bias top} {cb top} {gnd bottom}} 1}

# HIERARCHY
# A made-up top cell of three real cells and a cap_cmim joining two branches
test xschem-5.0 {xschem's hierarchical netlist holds the used cells and the instance lines} -body {
    set folder [scratch xschem_top]
    foreach name {divider carrier tl1} {
        draw_cell $folder $name
    }
    set ports {rfin rfout vcc bias cb gnd}
    set instances {
        Xdiv divider {rfin a b gnd} {}
        Xca carrier {a d vcc bias cb gnd} {}
        Xtl tl1 {b rfout gnd} {}
        C9 cap_cmim {d rfout} c_in
    }
    draw $folder top $ports $instances [list ::lengthsizer::sizes::part $sizes divider]
    set netlist [subcircuits [xschem_netlist $folder top]]
    set expected [lsort [list "Xdiv rfin a b gnd divider" "Xca a d vcc bias cb gnd carrier" "Xtl b rfout gnd tl1" \
        [::lengthsizer::xschem::card C9 cap_cmim {d rfout} [::lengthsizer::sizes::part $sizes divider c_in]]]]
    list [expr {[dict get $netlist top] eq [list $ports $expected]}] \
        [lmap name {divider carrier tl1} {
            expr {[dict get $netlist $name] eq [dict get [subcircuits [tool_netlist $name]] $name]}
        }] \
        [::lengthsizer::xschem::path $ports $instances $subcells]
} -result {1 {1 1 1} {rfin a b d rfout}}

# The whole PA drawn from its cells: xschem's hierarchical netlist must hold
# the tool's own netlist of dpa, every cell included
test xschem-5.1 {xschem's netlist of the whole PA equals the tool's, every subcircuit} -body {
    set folder [scratch xschem_dpa]
    foreach name [dict keys $cells] {
        draw_cell $folder $name
    }
    set theirs [subcircuits [xschem_netlist $folder dpa]]
    set ours [subcircuits [::lengthsizer::dpa::netlist $sizes]]
    list [lsort [dict keys $theirs]] [lmap name [lsort [dict keys $ours]] {
        expr {[dict get $theirs $name] eq [dict get $ours $name]}
    }]
} -result {{bias_dac carrier carrier_inverter divider dpa peaking tl1 tl2 tl3 trap} {1 1 1 1 1 1 1 1 1 1}}

# The PA's symbol as a user places it: a test schematic with one dpa
test xschem-5.2 {a test schematic that places the PA's symbol netlists it with its ports in order} -body {
    set folder [file join $::root build tests xschem_dpa]
    set ports {a b vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd}
    draw $folder user $ports [list Xpa dpa $ports {}] [list ::lengthsizer::sizes::part $sizes dpa]
    set netlist [subcircuits [xschem_netlist $folder user]]
    list [dict get $netlist user] [dict exists $netlist dpa]
} -result {{{a b vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd} {{Xpa a b vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd dpa}}} 1}

# COMMITTED RENDERS
# A render shows every wire of its schematic as one segment
test xschem-6.0 {the committed render of the PA draws every wire of its schematic} -body {
    set drawn [::lengthsizer::xschem::schematic_wires [file join $root xschem dpa.sch]]
    set rendered [::lengthsizer::xschem::rendered_wires [file join $root doc schematics dpa.svg]]
    list [expr {$drawn > 0}] [expr {$rendered - $drawn}]
} -result {1 0}

# Two wires, one of them a bus, a junction dot on the wire layer and a symbol line
test xschem-6.1 {a render's wire segments are its straight paths of the wire layer} -body {
    set lines [list \
        {<svg xmlns="http://www.w3.org/2000/svg" width="400" height="200" version="1.1">} \
        {<style type="text/css">} \
        ".l1\{" \
        {  stroke: #0055ee;} \
        "\}" \
        {</style>} \
        {<path class="l4" d="M10 10L10 50"/>} \
        {<path class="l1" d="M10 50L200 50"/>} \
        {<path class="l1" style="stroke-width:2.5;" d="M200 50L200 150"/>} \
        {<circle class="l1" cx="200" cy="50" r="3.85"/>} \
        {</svg>}]
    set path [write_file [file join [scratch xschem_render] small.svg] "[join $lines \n]\n"]
    ::lengthsizer::xschem::rendered_wires $path
} -result 2

test xschem-6.2 {a missing render fails} -body {
    ::lengthsizer::xschem::rendered_wires [file join $root build none.svg]
} -returnCodes error -match glob -result {*not found*}

test xschem-6.3 {a render cut short fails} -body {
    set text [read_file [file join $root doc schematics dpa.svg]]
    set path [write_file [file join [scratch xschem_render] cut.svg] [string range $text 0 [expr {[string length $text]/2}]]]
    ::lengthsizer::xschem::rendered_wires $path
} -returnCodes error -match glob -result {*not a whole SVG document}

test xschem-6.4 {a garbled wire segment in a render fails} -body {
    set text [read_file [file join $root doc schematics dpa.svg]]
    regexp -line {^<path class="l1" d="[^"]*"/>$} $text segment
    set path [write_file [file join [scratch xschem_render] garbled.svg] \
        [string map [list $segment {<path class="l1" d="M12 L7 9"/>}] $text]]
    ::lengthsizer::xschem::rendered_wires $path
} -returnCodes error -match glob -result {*not a wire segment*}

test xschem-6.5 {a render with no wire layer fails} -body {
    set path [write_file [file join [scratch xschem_render] text.svg] "<svg width=\"1\" height=\"1\">\n</svg>\n"]
    ::lengthsizer::xschem::rendered_wires $path
} -returnCodes error -match glob -result {*no style for xschem's wire layer*}

test xschem-6.6 {a missing or foreign schematic fails} -body {
    set path [write_file [file join [scratch xschem_render] foreign.sch] "N 0 0 10 0 {lab=a}\n"]
    list [catch {::lengthsizer::xschem::schematic_wires [file join $root build none.sch]} message] \
        [string match "*not found*" $message] \
        [catch {::lengthsizer::xschem::schematic_wires $path} message] \
        [string match "*not an xschem schematic*" $message]
} -result {1 1 1 1}

cleanupTests

namespace eval ::lengthsizer::dpa {
    variable ports {rfin rfout vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 gnd}

    # The collectors are at Vcc through L2C and L2P and the lines and the
    # traps pass DC, so the output needs its own block
    variable output_block 2e-12

    # The DC blocks leave the divider's branch ports and the isolation
    # resistor with no path to ground, so each gets a bleed that the 25 ohm
    # branch does not notice
    variable bleed 5e3
}

# The DC blocks of the branches are the stage benches' own, which L1 takes up
proc ::lengthsizer::dpa::size {sizes} {
    variable output_block
    variable bleed
    foreach key {block_c block_p block_out bleed} size [list \
            [::lengthsizer::sizes::part $sizes carrier c_block] \
            [::lengthsizer::sizes::part $sizes peaking c_block] \
            [::lengthsizer::devices::cmim_size $output_block] \
            [::lengthsizer::devices::rppd_size $bleed]] {
        set sizes [::lengthsizer::stage::put $sizes dpa.$key $size]
    }
    return $sizes
}

# INSTANCES
# name kind nodes size-key; a kind that is a cell has no size key
proc ::lengthsizer::dpa::instances {} {
    list \
        Xdivider divider {rfin div_c br_p gnd} {} \
        Rbleed_c rppd {div_c gnd} bleed \
        Rbleed_p rppd {br_p gnd} bleed \
        Xtl1 tl1 {div_c br_c gnd} {} \
        Cblock_c cap_cmim {br_c in_c} block_c \
        Xcarrier carrier {in_c col_c vcc bias_c cb gnd} {} \
        Xtrap_c trap {col_c trap_c gnd} {} \
        Xinverter carrier_inverter {trap_c cn gnd} {} \
        Cblock_p cap_cmim {br_p in_p} block_p \
        Xpeaking peaking {in_p col_p vcc bias_p cb gnd} {} \
        Xtrap_p trap {col_p trap_p gnd} {} \
        Xtl2 tl2 {trap_p cn gnd} {} \
        Xtl3 tl3 {cn out gnd} {} \
        Cblock_out cap_cmim {out rfout} block_out \
        Xbias bias_dac {vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 bias_c bias_p cb gnd} {}
}

proc ::lengthsizer::dpa::part {sizes key} {
    ::lengthsizer::sizes::part $sizes dpa $key
}

# The tool's own netlist: dpa and every cell it uses
proc ::lengthsizer::dpa::netlist {sizes} {
    variable ports
    set cells [::lengthsizer::sizes::cells $sizes]
    set lines [list ".subckt dpa [join $ports]"]
    foreach {name kind nodes key} [instances] {
        if {[dict exists $cells $kind]} {
            set count [llength [lindex [dict get $cells $kind] 0]]
            if {[llength $nodes] != $count} {
                error "dpa: $name has [llength $nodes] nodes for the $count ports of $kind"
            }
            lappend lines "$name [join $nodes] $kind"
        } else {
            lappend lines [::lengthsizer::xschem::card $name $kind $nodes [part $sizes $key]]
        }
    }
    lappend lines ".ends dpa"
    set text "[join $lines \n]\n"
    foreach name [lsort -unique [lmap {name kind nodes key} [instances] {
            expr {[dict exists $cells $kind] ? $kind : [continue]}}]] {
        lassign [dict get $cells $name] cell_ports cell_instances
        append text \n [::lengthsizer::xschem::netlist $name $cell_ports $cell_instances \
            [list ::lengthsizer::sizes::part $sizes $name]]
    }
    return $text
}

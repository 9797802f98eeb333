namespace eval ::lengthsizer::xschem {
    variable xschem_version "3.4.7"

    # symbol, pins as {name dx dy}, attribute template
    variable symbols {
        cap_cmim  {sg13g2_pr/cap_cmim.sym {{c0 0 -30} {c1 0 30}}
                   {model=cap_cmim w=@w l=@l m=1 spiceprefix=X}}
        rppd      {sg13g2_pr/rppd.sym {{P 0 -30} {M 0 30}}
                   {model=rppd w=@w l=@l b=@b m=1 body=@body spiceprefix=X}}
        inductor2 {sg13g2_pr/inductor.sym {{p 0 -30} {m 0 30} {sub 30 30}}
                   {device=inductor2 w=@w s=@s d=@d nr_r=@nr_r m=1 spiceprefix=X}}
        npn13G2   {sg13g2_pr/npn13G2.sym {{C 20 -30} {B -20 0} {E 20 30} {S 20 0}}
                   {model=npn13G2 spiceprefix=X Nx=@Nx}}
    }
}

proc ::lengthsizer::xschem::number {value} {
    format %.6g $value
}

proc ::lengthsizer::xschem::attributes {template size extra} {
    set values [dict merge $size $extra]
    set map {}
    # longest names first, so @b does not eat into @body
    foreach key [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $values]] {
        set value [dict get $values $key]
        lappend map @$key [expr {[string is double -strict $value] ? [number $value] : $value}]
    }
    set text [string map $map $template]
    if {[regexp {@[A-Za-z_]+} $text unknown]} {
        error "no value for $unknown in '$template'"
    }
    return $text
}

# Each device pin gets a net label, so the drawing needs no wires and the
# netlist follows the instance list exactly. INSTANCES is a list of
# {name kind nodes size extra}, PORTS the port nets in order.
proc ::lengthsizer::xschem::schematic {generator ports instances} {
    variable xschem_version
    variable symbols
    set lines [list "v \{xschem version=$xschem_version file_version=1.2 generator=\"$generator, do not edit\"\}" \
        "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]

    set y -200
    foreach port $ports {
        lappend lines "C \{iopin.sym\} -200 $y 0 0 \{name=p_$port lab=$port\}"
        incr y 40
    }

    set x 0
    foreach instance $instances {
        lassign $instance name kind nodes size extra
        if {![dict exists $symbols $kind]} {
            error "no xschem symbol for device kind '$kind'"
        }
        lassign [dict get $symbols $kind] symbol pins template
        if {[llength $pins] != [llength $nodes]} {
            error "$name: $kind has [llength $pins] pins, got nodes '$nodes'"
        }
        lappend lines "C \{$symbol\} $x 0 0 0 \{name=$name [attributes $template $size $extra]\}"
        foreach pin $pins node $nodes {
            lassign $pin pin_name dx dy
            set flip [expr {$dx > 0 ? 0 : 1}]
            lappend lines "C \{lab_pin.sym\} [expr {$x + $dx}] $dy 0 $flip \{name=l_${name}_$pin_name sig_type=std_logic lab=$node\}"
        }
        incr x 160
    }
    return "[join $lines \n]\n"
}

# A cell from its instance list {name kind nodes size-key ...}, with PART a
# command prefix that gives the size of a key; rppd bodies go to gnd
proc ::lengthsizer::xschem::cell {generator ports instances part} {
    set placed {}
    foreach {name kind nodes key} $instances {
        set size [{*}$part $key]
        foreach derived {value drawn coil lead outer q} {
            dict unset size $derived
        }
        set extra [expr {$kind eq "rppd" ? {body gnd} : {}}]
        lappend placed [list $name $kind $nodes $size $extra]
    }
    schematic $generator $ports $placed
}

# SPICE CARDS
# The kit device cards as xschem writes them, so that the tool's own runs
# and the schematics' netlists hold the same lines
proc ::lengthsizer::xschem::card {name kind nodes size} {
    switch -- $kind {
        cap_cmim { set fields {w l}; set tail {m=1} }
        inductor2 { set fields {w s d nr_r}; set tail {m=1} }
        rppd { set fields {w l}; set tail [list m=1 b=[dict get $size b]]; lappend nodes gnd }
        npn13G2 { set fields {Nx}; set tail {} }
        default { error "no card for device kind '$kind'" }
    }
    set card [list X$name {*}$nodes $kind]
    foreach field $fields {
        if {![dict exists $size $field]} {
            error "$name: size has no $field"
        }
        lappend card $field=[expr {[format %.6g [dict get $size $field]]}]
    }
    join [concat $card $tail]
}

proc ::lengthsizer::xschem::netlist {name ports instances part} {
    set lines [list ".subckt $name [join $ports]"]
    foreach {instance kind nodes key} $instances {
        lappend lines [card $instance $kind $nodes [{*}$part $key]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

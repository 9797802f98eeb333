namespace eval ::lengthsizer::wires {
    variable mu0 1.25663706212e-6

    # oxide under each layer's underside down to the substrate, and sheet
    # resistance (SG13G2 process specification, sections 2.13 and 2.16)
    variable layers {
        metal5 {4.69e-6  0.088}
        metal6 {6.03e-6  0.018}
        metal7 {10.83e-6 0.011}
    }
}

# Strip over a return plane at height h: Wheeler's narrow-strip form up to
# w = h, Hammerstad's wide-strip form above it (quasi-TEM, no dielectric)
proc ::lengthsizer::wires::per_length {width height} {
    variable mu0
    if {!($width > 0) || !($height > 0)} {
        error "wire width and height must be positive, got $width and $height"
    }
    set ratio [expr {double($width)/$height}]
    if {$ratio <= 1.0} {
        return [expr {$mu0/(2.0*acos(-1))*log(8.0/$ratio + $ratio/4.0)}]
    }
    expr {$mu0/($ratio + 1.393 + 0.667*log($ratio + 1.444))}
}

proc ::lengthsizer::wires::read {path} {
    variable layers
    set text [::lengthsizer::slurp $path "wire list"]
    set wires {}
    foreach {number line} [::lengthsizer::content $text] {
        if {[llength $line] != 5} {
            error "$path:$number: want 'net toward length width layer', got '$line'"
        }
        lassign $line net toward length width layer
        foreach value [list $length $width] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path:$number: '$value' is not a positive length"
            }
        }
        if {![dict exists $layers $layer]} {
            error "$path:$number: no height known for layer '$layer'"
        }
        lappend wires [list $net $toward [expr {$length*1e-6}] [expr {$width*1e-6}] $layer]
    }
    if {[llength $wires] == 0} {
        error "wire list '$path' holds no wire"
    }
    return $wires
}

# Series L and R of one wire
proc ::lengthsizer::wires::values {wire} {
    variable layers
    lassign $wire net toward length width layer
    lassign [dict get $layers $layer] height sheet
    list [expr {[per_length $width $height]*$length}] [expr {$sheet*$length/$width}]
}

# Nodes of a subcircuit call: the words between its name and its model,
# which is the last word before the first parameter
proc ::lengthsizer::wires::nodes {words} {
    set first [lsearch -regexp $words =]
    set before [expr {$first < 0 ? [llength $words] : $first}]
    lrange $words 1 [expr {$before - 2}]
}

# Magic extracts no inductance, so the own corner run puts each drawn RF
# wire back as a series L and R, between its net and the one device that
# joins NET and TOWARD; a wire that matches no device or two is an error
proc ::lengthsizer::wires::insert {netlist wires} {
    set lines [split $netlist \n]
    set added {}
    set count 0
    foreach wire $wires {
        lassign $wire net toward
        lassign [values $wire] inductance resistance
        set found {}
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            if {![regexp -nocase {^x} [lindex $words 0]]} {
                continue
            }
            if {$net in [nodes $words] && $toward in [nodes $words]} {
                lappend found $index
            }
        }
        if {[llength $found] != 1} {
            error "wire $net toward $toward matches [llength $found] devices, want one"
        }
        incr count
        set index [lindex $found 0]
        set inner ${net}_wire$count
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        set at [lsearch -exact $words $net]
        lset lines $index [join [lreplace $words $at $at $inner] " "]
        lappend added [format "Lwire%d %s %s_r %.6g" $count $net $inner $inductance]
        lappend added [format "Rwire%d %s_r %s %.6g" $count $inner $inner $resistance]
    }
    set ends [lsearch -regexp -all $lines {^\s*\.ends}]
    if {[llength $ends] != 1} {
        error "netlist must hold exactly one .ends, found [llength $ends]"
    }
    set at [lindex $ends 0]
    join [concat [lrange $lines 0 [expr {$at - 1}]] $added [lrange $lines $at end]] \n
}

# SPICE number with an optional scale suffix, as Magic writes capacitances
proc ::lengthsizer::wires::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnumk]?)[a-z]*$} $text -> mantissa suffix]} {
        error "cannot read the number '$text'"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    expr {$mantissa*$scale}
}

# Capacitance from each node to GROUND in an extracted netlist
proc ::lengthsizer::wires::node_capacitance {netlist ground} {
    set totals [dict create]
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $words 0]]} {
            continue
        }
        if {[llength $words] < 4} {
            error "garbled capacitor line '$line'"
        }
        lassign $words name a b value
        if {$a ne $ground && $b ne $ground} {
            continue
        }
        set node [expr {$a eq $ground ? $b : $a}]
        set sum [expr {[dict exists $totals $node] ? [dict get $totals $node] : 0.0}]
        dict set totals $node [expr {$sum + [spice_number $value]}]
    }
    return $totals
}

# The layout against the estimates in the sizes: each drawn wire within
# 25 % of the length assumed, each node capacitance within 30 % or 1 fF
proc ::lengthsizer::wires::compare {sizes wires netlist prefix} {
    set rows {}
    set drawn [dict create]
    foreach wire $wires {
        dict set drawn [lindex $wire 1] [lindex $wire 2]
    }
    dict for {key value} $sizes {
        if {[regexp "^[string map {. \\.} $prefix]\\.wire\\.(\\w+)\\.length\$" $key -> toward]} {
            if {![dict exists $drawn $toward]} {
                lappend rows [list wire:$toward $value "" 0]
                continue
            }
            set length [dict get $drawn $toward]
            lappend rows [list wire:$toward $value $length [expr {abs($length - $value) <= 0.25*$value}]]
        }
    }
    set extracted [node_capacitance $netlist gnd]
    dict for {key value} $sizes {
        if {[regexp "^[string map {. \\.} $prefix]\\.parasitic\\.(\\w+)\$" $key -> node]} {
            set found [expr {[dict exists $extracted $node] ? [dict get $extracted $node] : 0.0}]
            set allowed [expr {max(0.3*$value, 1e-15)}]
            lappend rows [list parasitic:$node $value $found [expr {abs($found - $value) <= $allowed}]]
        }
    }
    if {[llength $rows] == 0} {
        error "sizes hold no $prefix wire or parasitic estimate"
    }
    return $rows
}

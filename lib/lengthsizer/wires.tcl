namespace eval ::lengthsizer::wires {
    variable mu0 1.25663706212e-6

    # oxide under each layer's underside down to the substrate, and sheet
    # resistance (SG13G2 process specification, sections 2.13 and 2.16)
    variable layers {
        metal1 {0.64e-6  0.110}
        metal2 {1.60e-6  0.088}
        metal3 {2.63e-6  0.088}
        metal4 {3.66e-6  0.088}
        metal5 {4.69e-6  0.088}
        metal6 {6.03e-6  0.018}
        metal7 {10.83e-6 0.011}
    }

    # Substrate pins of the kit's devices by their place among the nodes,
    # model names in lower case. They reach gnd through the substrate ring,
    # never through a drawn lead, so a wire neither matches a device by them
    # nor moves them.
    variable substrate {npn13g2 3 inductor2 2 rppd 2}
}

# Height and sheet resistance of LAYER, or of a stack of metals such as
# metal1-4. A stack takes the underside of its highest layer: the lower
# layers only add paths nearer the return, which can lower the inductance
# but never raise it, so the stack is never given less than it has. Its
# sheet resistance is its layers' in parallel, vias left out.
proc ::lengthsizer::wires::layer {name} {
    variable layers
    if {[dict exists $layers $name]} {
        return [dict get $layers $name]
    }
    if {![regexp {^metal(\d)-(\d)$} $name -> low high] || $low >= $high
            || ![dict exists $layers metal$low] || ![dict exists $layers metal$high]} {
        error "no height known for layer '$name'"
    }
    set conductance 0.0
    for {set index $low} {$index <= $high} {incr index} {
        set conductance [expr {$conductance + 1.0/[lindex [dict get $layers metal$index] 1]}]
    }
    list [lindex [dict get $layers metal$high] 0] [expr {1.0/$conductance}]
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
    set text [::lengthsizer::slurp $path "wire list"]
    set wires {}
    foreach {number line} [::lengthsizer::content $text] {
        if {[llength $line] ni {5 6}} {
            error "$path:$number: want 'net toward length width layer' and an optional all, got '$line'"
        }
        lassign $line net toward length width layer every
        if {[llength $line] == 6 && $every ne "all"} {
            error "$path:$number: the sixth word must be 'all', got '$every'"
        }
        foreach value [list $length $width] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path:$number: '$value' is not a positive length"
            }
        }
        if {[catch {layer $layer} message]} {
            error "$path:$number: $message"
        }
        lappend wires [list $net $toward [expr {$length*1e-6}] [expr {$width*1e-6}] $layer {*}[lrange $line 5 5]]
    }
    if {[llength $wires] == 0} {
        error "wire list '$path' holds no wire"
    }
    return $wires
}

# Series L and R of one wire
proc ::lengthsizer::wires::values {wire} {
    lassign $wire net toward length width name
    lassign [layer $name] height sheet
    list [expr {[per_length $width $height]*$length}] [expr {$sheet*$length/$width}]
}

# Nodes of a subcircuit call: the words between its name and its model,
# which is the last word before the first parameter
proc ::lengthsizer::wires::nodes {words} {
    set first [lsearch -regexp $words =]
    set before [expr {$first < 0 ? [llength $words] : $first}]
    lrange $words 1 [expr {$before - 2}]
}

# Places in the words of a card of the nodes a wire can join, in node
# order: every node but the kit device's substrate pin
proc ::lengthsizer::wires::terminals {words} {
    variable substrate
    set count [llength [nodes $words]]
    set model [string tolower [lindex $words [expr {$count + 1}]]]
    set skip [expr {[dict exists $substrate $model] ? [dict get $substrate $model] : -1}]
    set places {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index != $skip} {
            lappend places [expr {$index + 1}]
        }
    }
    return $places
}

# Magic extracts no inductance, so the own corner run puts each drawn RF
# wire back as a series L and R between its net and the one device that
# joins NET and TOWARD, or with the word all every such device (at least
# one) behind the same L and R. A card that holds NET twice moves only the
# first of them in node order: a CE device with gnd on both emitter and
# substrate moves its emitter. Lines with the same net, toward and scope are
# the segments of one lead, in series.
proc ::lengthsizer::wires::insert {netlist wires} {
    set lines [split $netlist \n]
    set added {}
    set count 0
    set leads [dict create]
    foreach wire $wires {
        lassign $wire net toward length width layer every
        lassign [values $wire] inductance resistance
        set key [list $net $toward $every]
        if {[dict exists $leads $key]} {
            lassign [dict get $leads $key] before_l before_r
            set inductance [expr {$inductance + $before_l}]
            set resistance [expr {$resistance + $before_r}]
        }
        dict set leads $key [list $inductance $resistance]
    }
    dict for {key value} $leads {
        lassign $key net toward every
        lassign $value inductance resistance
        set found {}
        for {set index 0} {$index < [llength $lines]} {incr index} {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            if {![regexp -nocase {^x} [lindex $words 0]]} {
                continue
            }
            set joined [lmap place [terminals $words] {lindex $words $place}]
            if {$net in $joined && $toward in $joined} {
                lappend found $index
            }
        }
        if {$every eq "all"} {
            if {[llength $found] == 0} {
                error "wire $net toward $toward matches 0 devices, want one or more"
            }
        } elseif {[llength $found] != 1} {
            error "wire $net toward $toward matches [llength $found] devices, want one"
        }
        incr count
        set inner ${net}_wire$count
        foreach index $found {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            foreach place [terminals $words] {
                if {[lindex $words $place] eq $net} {
                    lset words $place $inner
                    break
                }
            }
            lset lines $index [join $words " "]
        }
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

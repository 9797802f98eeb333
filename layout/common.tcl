# Routines shared by the cell scripts, which set ::script to their own name
# and source this file first

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set sizes_file [setting SIZES build/ka_dpa/sizes.tcl]
set pcell_dir [setting PCELLS build/pcells]
set out_dir [setting OUT build/layout]

proc fail {message} {
    puts stderr "$::script: $message"
    exit 1
}

if {[catch {source $sizes_file} message]} {
    fail "cannot read $sizes_file: $message"
}

proc um_of {key} {
    if {![dict exists $::sizes $key]} {
        fail "$::sizes_file has no $key"
    }
    return [expr {[dict get $::sizes $key] * 1e6}]
}

# Coordinates are rounded to the 5 nm grid that the kit's GDS uses
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Magic's cut arrays keep too little metal at the corners (V*.c1, TV1.d),
# so the cuts are drawn inset from the metal.
proc via {level x1 y1 x2 y2} {
    set inset [expr {$level >= 5 ? 0.5 : 0.1}]
    rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Via stack from metal `low` up to metal `high` (1 to 7) over one box
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
}

proc place {cell orientation x y} {
    box 0um 0um 0um 0um
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    select area label
    port make
    select clear
}

# A net name for the extracted netlist that is no port
proc name {net layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $net c $layer
}

proc read_cells {cells} {
    gds readonly true
    gds rescale false
    foreach cell $cells {
        set path [file join $::pcell_dir $cell.gds]
        if {![file readable $path]} {
            fail "missing $path (run layout/pcells.py first)"
        }
        gds read $path
    }
}

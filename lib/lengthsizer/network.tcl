namespace eval ::lengthsizer::network {
    namespace import ::lengthsizer::cx::*
    variable ground {0 gnd}
}

# Nodal analysis of lumped networks. An element is {KIND NAME NODE1 NODE2 VALUE}:
# R, C and L take a number, Z takes a command prefix that returns the complex
# impedance at the frequency appended to it. Nodes 0 and gnd are ground.
proc ::lengthsizer::network::admittance {element f} {
    lassign $element kind name a b value
    set omega [expr {2.0*acos(-1)*$f}]
    switch -- $kind {
        R {
            if {$value <= 0} { error "element $name: resistance must be positive, got $value" }
            return [list [expr {1.0/$value}] 0.0]
        }
        C {
            if {$value <= 0} { error "element $name: capacitance must be positive, got $value" }
            return [list 0.0 [expr {$omega*$value}]]
        }
        L {
            if {$value <= 0} { error "element $name: inductance must be positive, got $value" }
            return [list 0.0 [expr {-1.0/($omega*$value)}]]
        }
        Z {
            return [inv [{*}$value $f]]
        }
        default {
            error "element $name: unknown kind '$kind'"
        }
    }
}

proc ::lengthsizer::network::node_index {nodes} {
    variable ground
    set index [dict create]
    foreach node $nodes {
        if {$node in $ground || [dict exists $index $node]} {
            continue
        }
        dict set index $node [dict size $index]
    }
    return $index
}

# Complex Gaussian elimination with partial pivoting, for a list of right-hand
# sides at once; returns one solution vector for each. The arithmetic is
# written out on real and imaginary parts, because the sizing calls it some
# thousand times.
proc ::lengthsizer::network::solve {matrix sides} {
    set n [llength $matrix]
    set ar {}
    set ai {}
    foreach row $matrix {
        set rr {}
        set ri {}
        foreach z $row {
            lappend rr [lindex $z 0]
            lappend ri [lindex $z 1]
        }
        lappend ar $rr
        lappend ai $ri
    }
    # right-hand sides as columns, so a row swap or update moves them all
    set br {}
    set bi {}
    for {set row 0} {$row < $n} {incr row} {
        lappend br [lmap side $sides {lindex $side $row 0}]
        lappend bi [lmap side $sides {lindex $side $row 1}]
    }
    set count [llength $sides]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        set best -1.0
        for {set row $col} {$row < $n} {incr row} {
            set mag [expr {hypot([lindex $ar $row $col], [lindex $ai $row $col])}]
            if {$mag > $best} {
                set best $mag
                set pivot $row
            }
        }
        if {$best < 1e-30} {
            error "singular network: node [expr {$col + 1}] floats"
        }
        if {$pivot != $col} {
            foreach name {ar ai br bi} {
                set saved [lindex [set $name] $col]
                lset $name $col [lindex [set $name] $pivot]
                lset $name $pivot $saved
            }
        }
        set dr [lindex $ar $col $col]
        set di [lindex $ai $col $col]
        set dd [expr {$dr*$dr + $di*$di}]
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set xr [lindex $ar $row $col]
            set xi [lindex $ai $row $col]
            if {$xr == 0.0 && $xi == 0.0} {
                continue
            }
            set fr [expr {($xr*$dr + $xi*$di)/$dd}]
            set fi [expr {($xi*$dr - $xr*$di)/$dd}]
            for {set k $col} {$k < $n} {incr k} {
                set pr [lindex $ar $col $k]
                set pi [lindex $ai $col $k]
                lset ar $row $k [expr {[lindex $ar $row $k] - ($fr*$pr - $fi*$pi)}]
                lset ai $row $k [expr {[lindex $ai $row $k] - ($fr*$pi + $fi*$pr)}]
            }
            for {set k 0} {$k < $count} {incr k} {
                set pr [lindex $br $col $k]
                set pi [lindex $bi $col $k]
                lset br $row $k [expr {[lindex $br $row $k] - ($fr*$pr - $fi*$pi)}]
                lset bi $row $k [expr {[lindex $bi $row $k] - ($fr*$pi + $fi*$pr)}]
            }
        }
    }
    set solutions {}
    for {set k 0} {$k < $count} {incr k} {
        set xr [lrepeat $n 0.0]
        set xi [lrepeat $n 0.0]
        for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
            set sr [lindex $br $row $k]
            set si [lindex $bi $row $k]
            for {set j [expr {$row + 1}]} {$j < $n} {incr j} {
                set mr [lindex $ar $row $j]
                set mi [lindex $ai $row $j]
                set sr [expr {$sr - ($mr*[lindex $xr $j] - $mi*[lindex $xi $j])}]
                set si [expr {$si - ($mr*[lindex $xi $j] + $mi*[lindex $xr $j])}]
            }
            set dr [lindex $ar $row $row]
            set di [lindex $ai $row $row]
            set dd [expr {$dr*$dr + $di*$di}]
            lset xr $row [expr {($sr*$dr + $si*$di)/$dd}]
            lset xi $row [expr {($si*$dr - $sr*$di)/$dd}]
        }
        lappend solutions [lmap r $xr i $xi {list $r $i}]
    }
    return $solutions
}

# Admittance matrix of the elements plus a conductance 1/z0 at each port
proc ::lengthsizer::network::matrix {elements ports index f} {
    set n [dict size $index]
    set matrix [lrepeat $n [lrepeat $n {0.0 0.0}]]
    set stamps $elements
    foreach port $ports {
        lassign $port node z0
        lappend stamps [list R port_$node $node 0 $z0]
    }
    foreach element $stamps {
        lassign $element kind name a b
        set y [admittance $element $f]
        set ia [expr {[dict exists $index $a] ? [dict get $index $a] : -1}]
        set ib [expr {[dict exists $index $b] ? [dict get $index $b] : -1}]
        if {$ia >= 0} {
            lset matrix $ia $ia [add [lindex $matrix $ia $ia] $y]
        }
        if {$ib >= 0} {
            lset matrix $ib $ib [add [lindex $matrix $ib $ib] $y]
        }
        if {$ia >= 0 && $ib >= 0} {
            lset matrix $ia $ib [sub [lindex $matrix $ia $ib] $y]
            lset matrix $ib $ia [sub [lindex $matrix $ib $ia] $y]
        }
    }
    return $matrix
}

# S-parameters with each port in its own real reference impedance.
# Returns a dict s11 s21 ... of complex values.
proc ::lengthsizer::network::sparams {elements ports f} {
    if {$f <= 0} {
        error "frequency must be positive, got $f"
    }
    set nodes {}
    foreach element $elements {
        if {[llength $element] != 5} {
            error "garbled element '$element': want KIND NAME NODE1 NODE2 VALUE"
        }
        lappend nodes [lindex $element 2] [lindex $element 3]
    }
    foreach port $ports {
        lassign $port node z0
        if {![string is double -strict $z0] || $z0 <= 0} {
            error "port $node: reference impedance must be positive, got '$z0'"
        }
        if {$node ni $nodes} {
            error "port $node is on no element"
        }
    }
    set index [node_index $nodes]
    set matrix [matrix $elements $ports $index $f]
    set count [llength $ports]
    set sides {}
    foreach port $ports {
        lassign $port node z0
        set side [lrepeat [dict size $index] {0.0 0.0}]
        lset side [dict get $index $node] [list [expr {1.0/$z0}] 0.0]
        lappend sides $side
    }
    set solutions [solve $matrix $sides]
    set result [dict create]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $ports $k] node_k z0_k
        set voltages [lindex $solutions $k]
        for {set j 0} {$j < $count} {incr j} {
            lassign [lindex $ports $j] node_j z0_j
            set v [lindex $voltages [dict get $index $node_j]]
            set s [scale [expr {2.0*sqrt(double($z0_k)/$z0_j)}] $v]
            if {$j == $k} {
                set s [sub $s {1.0 0.0}]
            }
            dict set result s[expr {$j + 1}][expr {$k + 1}] $s
        }
    }
    return $result
}

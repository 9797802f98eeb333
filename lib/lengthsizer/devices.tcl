namespace eval ::lengthsizer::devices {
    # From the kit's ngspice models: cmim_core (CJ, CJSW) behind a 55 mOhm
    # series resistor, and rppd with 35e-6/w ohm at each head
    variable grid     5e-9      ;# manufacturing grid
    variable cmim_ca  1.5e-3    ;# F/m^2
    variable cmim_cp  40e-12    ;# F/m
    variable cmim_rs  0.055
    variable cmim_min 1.14e-6
    variable cmim_max 75e-6
    variable rppd_rsh 260.0
    variable rppd_rz  35e-6     ;# ohm m, each head
    variable rppd_dw  6e-9
    variable rppd_min 0.5e-6
}

proc ::lengthsizer::devices::snap {x {up 0}} {
    variable grid
    set steps [expr {$x/$grid}]
    set steps [expr {$up ? ceil($steps - 1e-9) : round($steps)}]
    expr {$steps*$grid}
}

# AREA scales the area term as the kit's cap_wcs and cap_bcs sections do
proc ::lengthsizer::devices::cmim_value {w l {area 1.0}} {
    variable cmim_ca
    variable cmim_cp
    expr {$area*$cmim_ca*$w*$l + $cmim_cp*2.0*($w + $l)}
}

# Square MIM for a wanted capacitance
proc ::lengthsizer::devices::cmim_size {c} {
    variable cmim_ca
    variable cmim_cp
    variable cmim_min
    variable cmim_max
    if {![string is double -strict $c] || $c <= 0} {
        error "cap_cmim: capacitance must be positive, got $c"
    }
    set side [expr {(-4.0*$cmim_cp + sqrt(16.0*$cmim_cp**2 + 4.0*$cmim_ca*$c))/(2.0*$cmim_ca)}]
    set side [snap $side]
    if {$side < $cmim_min || $side > $cmim_max} {
        error "cap_cmim: [format %.3g $c] F needs a side of [format %.3g $side] m, outside $cmim_min to $cmim_max"
    }
    dict create w $side l $side value [cmim_value $side $side]
}

proc ::lengthsizer::devices::rppd_value {w l} {
    variable rppd_rsh
    variable rppd_rz
    variable rppd_dw
    expr {2.0*$rppd_rz/$w + $rppd_rsh*$l/($w + $rppd_dw)}
}

# Narrowest rppd on a 0.5 um width step whose length is at least the minimum
proc ::lengthsizer::devices::rppd_size {r} {
    variable rppd_rsh
    variable rppd_rz
    variable rppd_dw
    variable rppd_min
    if {$r <= 0} {
        error "rppd: resistance must be positive, got $r"
    }
    for {set step 1} {$step <= 200} {incr step} {
        set w [expr {$step*0.5e-6}]
        set l [snap [expr {($r - 2.0*$rppd_rz/$w)*($w + $rppd_dw)/$rppd_rsh}]]
        if {$l >= $rppd_min} {
            return [dict create w $w l $l b 0 value [rppd_value $w $l]]
        }
    }
    error "rppd: no width up to 100 um gives [format %.3g $r] ohm"
}

# Network elements standing in for one kit device
proc ::lengthsizer::devices::elements {kind name nodes size {cap_area 1.0}} {
    variable cmim_rs
    switch -- $kind {
        cap_cmim {
            lassign $nodes plus minus
            set inner ${name}_plate
            return [list \
                [list R ${name}_rs $plus $inner $cmim_rs] \
                [list C $name $inner $minus [cmim_value [dict get $size w] [dict get $size l] $cap_area]]]
        }
        rppd {
            lassign $nodes a b
            return [list [list R $name $a $b [rppd_value [dict get $size w] [dict get $size l]]]]
        }
        inductor2 {
            lassign $nodes p m sub
            set geometry [list [dict get $size w] [dict get $size s] [dict get $size d] [dict get $size nr_r]]
            set csub [::lengthsizer::spiral::csub {*}$geometry]
            return [list \
                [list Z $name $p $m [list ::lengthsizer::spiral::series_z {*}$geometry]] \
                [list C ${name}_subp $p $sub [expr {$csub/2.0}]] \
                [list C ${name}_subm $m $sub [expr {$csub/2.0}]]]
        }
        default {
            error "no elements for device kind '$kind'"
        }
    }
}


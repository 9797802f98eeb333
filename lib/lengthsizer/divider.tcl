namespace eval ::lengthsizer::divider {
    namespace import ::lengthsizer::cx::*
    variable ports {rfin out_c out_p gnd}
    # The shunt spiral's loss sets most of the split's excess loss, so it is
    # drawn as wide as a single turn allows, up to 10 um; wider gains under
    # 0.03 dB at 25 ohm and grows the keep-out.
    variable spiral_widths {10e-6 9e-6 8e-6 7e-6 6e-6 5e-6 4e-6}
    variable spiral_space 2.1e-6
    variable spiral_turns 1

    # name kind nodes size-key
    variable instances {
        C1 cap_cmim  {rfin mid}      c_in
        C2 cap_cmim  {mid out_c}     c_carrier
        C3 cap_cmim  {mid out_p}     c_peaking
        L1 inductor2 {mid gnd gnd}   l_shunt
        R1 rppd      {out_c out_p}   r_iso
    }

    # LAYOUT ESTIMATES
    # Mid-node wires of layout/divider.tcl toward the device each one feeds:
    # centre-line length and width in um, and layer
    variable wiring {
        rfin  {12.6 6.0 metal6}
        out_c {20.8 3.5 metal6}
        out_p {20.8 3.5 metal6}
    }
    # Extracted capacitance to gnd at each node
    variable parasitics {
        mid   8.3e-15
        rfin  2.0e-15
        out_c 5.0e-15
        out_p 5.3e-15
    }

    # CENTRING
    # The MIM area term moves 10 % at the cap corners, and the match follows
    # it, so every capacitor is scaled by one factor chosen for the best
    # worst-case margin over the three. The split hardly moves with C and is
    # left out, so that it does not flatten the choice.
    variable cap_corners {0.9 1.0 1.1}
    variable scales {0.70 1.10 0.02 0.005}
    variable margins {s11_db {max -15} s11_band_db {max -10} s23_db {max -12}}
}

# z_iso is the paper's isolation resistor. In odd mode the middle node is a
# virtual ground, so each branch port sees z_iso/2 in parallel with its
# series C (reactance z_ch); z_iso_odd is the resistor that brings that
# closest to z_peaking, and it is the one drawn.
proc ::lengthsizer::divider::equations {f0 z_rfin z_peaking} {
    set omega [expr {2.0*acos(-1)*$f0}]
    set z_ch [expr {sqrt(2.0*$z_peaking*$z_rfin)}]
    dict create \
        z_ch $z_ch \
        z_iso [expr {$z_ch**2/(2.0*$z_rfin)}] \
        z_iso_odd [expr {2.0*$z_peaking/sqrt(1.0 + (double($z_peaking)/$z_ch)**2)}] \
        c [expr {1.0/($omega*$z_ch)}] \
        l [expr {$z_ch/$omega}]
}

proc ::lengthsizer::divider::size {spec} {
    variable spiral_widths
    variable spiral_space
    variable spiral_turns
    variable wiring
    variable parasitics
    set f0 [dict get $spec f0]
    set z_rfin [dict get $spec z_rfin]
    set z_peaking [dict get $spec z_peaking]
    set ideal [equations $f0 $z_rfin $z_peaking]

    set sizes [dict create]
    dict for {key value} [dict merge [dict create z_rfin $z_rfin z_peaking $z_peaking] $ideal] {
        dict set sizes divider.$key $value
    }
    dict for {toward wire} $wiring {
        lassign $wire length width layer
        dict set sizes divider.wire.$toward.length [expr {$length*1e-6}]
        dict set sizes divider.wire.$toward.width [expr {$width*1e-6}]
        dict set sizes divider.wire.$toward.layer $layer
    }
    dict for {node value} $parasitics {
        dict set sizes divider.parasitic.$node $value
    }

    # the PCell's leads are part of the device, so the coil makes up the rest
    set l_shunt [expr {[dict get $ideal l]/2.0}]
    set d ""
    foreach spiral_width $spiral_widths {
        if {![catch {::lengthsizer::spiral::diameter_total $l_shunt $spiral_width $spiral_space $spiral_turns} d]} {
            break
        }
        set d ""
    }
    if {$d eq ""} {
        error "divider: no single-turn spiral from [lindex $spiral_widths end] to [lindex $spiral_widths 0] m wide gives [format %.4g $l_shunt] H"
    }
    set geometry [list $spiral_width $spiral_space $d $spiral_turns]
    dict set sizes divider.l_shunt.value $l_shunt
    dict set sizes divider.l_shunt.w $spiral_width
    dict set sizes divider.l_shunt.s $spiral_space
    dict set sizes divider.l_shunt.d $d
    dict set sizes divider.l_shunt.nr_r $spiral_turns
    dict set sizes divider.l_shunt.coil [::lengthsizer::spiral::inductance {*}$geometry]
    dict set sizes divider.l_shunt.lead [::lengthsizer::spiral::lead $spiral_width $spiral_space $spiral_turns]
    dict set sizes divider.l_shunt.drawn [::lengthsizer::spiral::total {*}$geometry]

    # the centring reads the band as the corner runs do, from spec keys
    set band [dict create spec.f0 $f0 spec.f_low [dict get $spec f_low] spec.f_high [dict get $spec f_high]]
    with_scale $sizes [centre [dict merge $sizes $band]]
}

# Sizes with every capacitor at SCALE times its equation value
proc ::lengthsizer::divider::with_scale {sizes scale} {
    set c [expr {$scale*[dict get $sizes divider.c]}]
    dict set sizes divider.c_scale $scale
    dict for {name size} [dict create \
            c_in [::lengthsizer::devices::cmim_size [expr {2.0*$c}]] \
            c_carrier [::lengthsizer::devices::cmim_size $c] \
            c_peaking [::lengthsizer::devices::cmim_size $c] \
            r_iso [::lengthsizer::devices::rppd_size [dict get $sizes divider.z_iso_odd]]] {
        dict for {key value} $size {
            dict set sizes divider.$name.$key $value
        }
    }
    return $sizes
}

# Least margin of the layout estimate over the cap corners
proc ::lengthsizer::divider::worst_margin {sizes} {
    variable cap_corners
    variable margins
    set worst Inf
    foreach area $cap_corners {
        set figures [figures [layout_elements $sizes $area] [ports $sizes] [dict get $sizes spec.f0] \
            [dict get $sizes spec.f_low] [dict get $sizes spec.f_high] 8]
        dict for {name bound} $margins {
            lassign $bound sense limit
            set value [dict get $figures $name]
            set margin [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
            set worst [expr {min($worst, $margin)}]
        }
    }
    return $worst
}

# The scale with the largest worst-case margin, on a coarse grid and then a
# fine one around its best; ties go to the scale nearer 1. A best at the end
# of the range means the range is wrong, and is an error.
proc ::lengthsizer::divider::centre {sizes} {
    variable scales
    lassign $scales low high coarse fine
    set best [best_scale $sizes $low $high $coarse]
    if {[lindex $best 0] <= $low + 1e-9 || [lindex $best 0] >= $high - 1e-9} {
        error "divider: the capacitor scale is best at [lindex $best 0], the end of $low to $high"
    }
    set centre [lindex $best 0]
    lindex [best_scale $sizes [expr {$centre - $coarse}] [expr {$centre + $coarse}] $fine] 0
}

proc ::lengthsizer::divider::best_scale {sizes low high step} {
    set best ""
    set count [expr {int(round(($high - $low)/$step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set scale [expr {round(($low + $k*$step)*1e6)/1e6}]
        set margin [worst_margin [with_scale $sizes $scale]]
        if {$best eq "" || $margin > [lindex $best 1] + 1e-9
                || (abs($margin - [lindex $best 1]) <= 1e-9 && abs($scale - 1.0) < abs([lindex $best 0] - 1.0))} {
            set best [list $scale $margin]
        }
    }
    return $best
}

proc ::lengthsizer::divider::part {sizes key} {
    ::lengthsizer::sizes::part $sizes divider $key
}

# Elements of the sized divider with the kit-model stand-ins
proc ::lengthsizer::divider::elements {sizes {cap_area 1.0}} {
    variable instances
    set elements {}
    foreach {name kind nodes key} $instances {
        lappend elements {*}[::lengthsizer::devices::elements $kind $name $nodes [part $sizes $key] $cap_area]
    }
    return $elements
}

# The same with the estimated mid-node wires and node capacitances
proc ::lengthsizer::divider::layout_elements {sizes {cap_area 1.0}} {
    variable instances
    set elements {}
    foreach {name kind nodes key} $instances {
        set toward [lsearch -inline -not -exact $nodes mid]
        if {"mid" in $nodes && [dict exists $sizes divider.wire.$toward.length]} {
            set inner mid_$toward
            set wire [list mid $toward [dict get $sizes divider.wire.$toward.length] \
                [dict get $sizes divider.wire.$toward.width] [dict get $sizes divider.wire.$toward.layer]]
            lassign [::lengthsizer::wires::values $wire] inductance resistance
            lappend elements [list L w_$toward mid ${inner}_r $inductance] [list R rw_$toward ${inner}_r $inner $resistance]
            set nodes [lmap node $nodes {expr {$node eq "mid" ? $inner : $node}}]
        }
        lappend elements {*}[::lengthsizer::devices::elements $kind $name $nodes [part $sizes $key] $cap_area]
    }
    dict for {key value} $sizes {
        if {[regexp {^divider\.parasitic\.(\w+)$} $key -> node]} {
            lappend elements [list C cp_$node $node 0 $value]
        }
    }
    return $elements
}

# Elements of the ideal divider, straight from the equations
proc ::lengthsizer::divider::ideal_elements {sizes} {
    set c [dict get $sizes divider.c]
    set l [dict get $sizes divider.l]
    list \
        [list C C1 rfin mid [expr {2.0*$c}]] \
        [list C C2 mid out_c $c] \
        [list C C3 mid out_p $c] \
        [list L L1 mid 0 [expr {$l/2.0}]] \
        [list R R1 out_c out_p [dict get $sizes divider.z_iso_odd]]
}

# One ngspice RF port source a port, in port order
proc ::lengthsizer::divider::port_sources {sizes} {
    set lines {}
    set number 0
    foreach port [ports $sizes] {
        lassign $port node z0
        incr number
        lappend lines "V$number $node 0 dc 0 ac 1 portnum $number z0 [format %.6g $z0]"
    }
    return $lines
}

proc ::lengthsizer::divider::ports {sizes} {
    set z_peaking [dict get $sizes divider.z_peaking]
    list [list rfin [dict get $sizes divider.z_rfin]] [list out_c $z_peaking] [list out_p $z_peaking]
}

# Figures named as the divider_sp bench prints them
proc ::lengthsizer::divider::figures {elements ports f0 f_low f_high {points 14}} {
    set s [::lengthsizer::network::sparams $elements $ports $f0]
    set s21 [dict get $s s21]
    set s31 [dict get $s s31]
    set phase [expr {([arg $s21] - [arg $s31])*180.0/acos(-1)}]
    set phase [expr {abs($phase - 360.0*round($phase/360.0))}]
    set band -300.0
    for {set k 0} {$k < $points} {incr k} {
        set f [expr {$f_low + ($f_high - $f_low)*$k/($points - 1.0)}]
        set band [expr {max($band, [db [dict get [::lengthsizer::network::sparams $elements $ports $f] s11]])}]
    }
    dict create \
        s11_db [db [dict get $s s11]] \
        s11_band_db $band \
        s21_db [db $s21] \
        s31_db [db $s31] \
        balance_db [expr {abs([db $s21] - [db $s31])}] \
        phase_deg $phase \
        s23_db [db [dict get $s s23]] \
        s22_db [db [dict get $s s22]] \
        sparams $s
}

proc ::lengthsizer::divider::schematic {sizes generator} {
    variable ports
    variable instances
    ::lengthsizer::xschem::cell $generator $ports $instances [list ::lengthsizer::divider::part $sizes]
}

proc ::lengthsizer::divider::predict {sizes} {
    figures [elements $sizes] [ports $sizes] [dict get $sizes spec.f0] \
        [dict get $sizes spec.f_low] [dict get $sizes spec.f_high]
}

namespace eval ::lengthsizer::loadline {
    # SG13G2 process specification, npn13G2 (AE = 0.07 x 0.9 um2)
    variable bvcbo 3.8          ;# least BVCBO, V
    variable icmax 3.5e-3       ;# ICMAX for each emitter, A

    # Vbe of an Nx = 8 npn13G2 at 2 mA an emitter with self-heating, from an
    # ngspice operating point: hbt_bcs at -40 degC and hbt_wcs at 85 degC
    # (tests/loadline.test runs it again)
    variable vbe_cold 0.945
    variable vbe_hot  0.901
    variable emitter_current 2e-3
}

# Fundamental over peak collector current of a reduced-angle pulse of full
# conduction angle ANGLE (degrees): 1/2 for class A and class B
proc ::lengthsizer::loadline::fundamental {angle} {
    if {!($angle > 0 && $angle <= 360)} {
        error "loadline: conduction angle must lie in (0, 360\], got $angle"
    }
    set theta [expr {$angle*acos(-1)/180.0}]
    if {$angle == 360} {
        return 0.5
    }
    expr {($theta - sin($theta))/(2.0*acos(-1)*(1.0 - cos($theta/2.0)))}
}

# The collector swing of the cascode, set by breakdown. The CB base voltage
# vb puts the CB emitter at vb - Vbe. At the fast corner (highest Vcc) the
# crest Vcc + swing must stay within vcb_max of the CB base, the bound of the
# usable drive; at the slow corner (lowest Vcc, hottest and so lowest Vbe)
# the trough Vcc - swing - (vb - Vbe) must keep vce_sat across the CB device.
# The first rises with vb and the second falls, so the best vb makes them
# equal, unless the CE device then has less than vce_ce. The CE collector is
# the CB emitter, vb - Vbe at rest, and it rises towards vb when the CE
# current falls and the CB device turns off, so vb is the peak CE
# collector-emitter voltage that vce_ce_max bounds.
proc ::lengthsizer::loadline::window {spec} {
    variable bvcbo
    variable vbe_cold
    variable vbe_hot
    set vcc [dict get $spec vcc]
    set tolerance [dict get $spec vcc_tolerance]
    set vcb_max [dict get $spec vcb_max]
    set vce_sat [dict get $spec vce_sat]
    if {$vcb_max > $bvcbo} {
        error "loadline: vcb_max $vcb_max V is above the kit's least BVCBO of $bvcbo V"
    }
    set vcc_fast [expr {$vcc*(1.0 + $tolerance)}]
    set vcc_slow [expr {$vcc*(1.0 - $tolerance)}]

    set vb [expr {($vcc_fast + $vcc_slow - $vcb_max - $vce_sat + $vbe_hot)/2.0}]
    set vb [expr {max($vb, [dict get $spec vce_ce] + $vbe_cold)}]
    set vce_ce_max [dict get $spec vce_ce_max]
    if {$vb > $vce_ce_max} {
        error [format "loadline: the CE device's peak collector-emitter voltage %.3f V (the CB base) is above vce_ce_max %.3f V" \
            $vb $vce_ce_max]
    }
    set crest [expr {$vcb_max - $vcc_fast + $vb}]
    set trough [expr {$vcc_slow - $vce_sat - $vb + $vbe_hot}]
    set swing [expr {min($crest, $trough)}]
    if {$swing <= 0} {
        error [format "loadline: no collector swing is left (crest bound %.3f V at the fast corner, trough bound %.3f V at the slow corner)" $crest $trough]
    }
    dict create vb_cb $vb vcc_fast $vcc_fast vcc_slow $vcc_slow \
        crest $crest trough $trough swing $swing
}

# Unit count from the fundamental current that psat needs. The swing of the
# window holds at the band edge where the carrier sees edge_load times its
# optimum load, so the swing at f0 is that much smaller. At full power the
# two branches deliver equal currents into the common node, so each stage
# gives half of the collector power at the same swing.
proc ::lengthsizer::loadline::size {spec} {
    variable icmax
    set window [window $spec]
    set fingers [dict get $spec fingers]
    set ratio [dict get $spec peaking_ratio]
    set units_max [dict get $spec units_max]

    set swing [expr {[dict get $window swing]/[dict get $spec edge_load]}]
    set power [expr {1e-3*10.0**(([dict get $spec psat_dbm] + [dict get $spec output_loss_db])/10.0)}]
    set current [expr {$power/$swing}]
    set carrier_ratio [fundamental [dict get $spec carrier_angle]]
    set peaking_ratio [fundamental [dict get $spec peaking_angle]]

    set unit [expr {$carrier_ratio*$fingers*$icmax}]
    set units [expr {int(ceil($current/$unit - 1e-9))}]
    if {$units > $units_max} {
        error [format "loadline: psat cannot be reached: %.1f mA of fundamental at %.3f V needs %d carrier units within ICMAX, more than units_max %d" \
            [expr {$current*1e3}] $swing $units $units_max]
    }
    set peaking_units [expr {$ratio*$units}]
    set carrier_peak [expr {$current/($units*$fingers*$carrier_ratio)}]
    set peaking_peak [expr {$current/($peaking_units*$fingers*$peaking_ratio)}]
    if {$peaking_peak > $icmax} {
        error [format "loadline: psat cannot be reached: the peaking stage needs %.2f mA an emitter, above ICMAX" \
            [expr {$peaking_peak*1e3}]]
    }
    set r_opt [expr {$swing/$current}]
    dict merge $window [dict create \
        swing_edge [dict get $window swing] swing $swing power $power current $current \
        carrier_units $units peaking_units $peaking_units \
        carrier_peak $carrier_peak peaking_peak $peaking_peak \
        r_opt $r_opt r_cn [expr {$r_opt/2.0}] \
        z_inverter $r_opt z_output [expr {sqrt($r_opt/2.0*[dict get $spec z_load])}]]
}

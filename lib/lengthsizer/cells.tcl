namespace eval ::lengthsizer::cells {
    variable lines {tl1 tl2 tl3 carrier_inverter}
}

# Own checks of every cell but the divider, which has its proof: each line
# section and whole line in ngspice, the trap's notch, and the stage bench on
# xschem's netlist of each stage. A list of {pass text}.
proc ::lengthsizer::cells::check {sizes xschem folder} {
    variable lines
    set results {}
    foreach name $lines {
        foreach result [::lengthsizer::lines::section_check $sizes $name [file join $folder $name]] {
            lappend results [list [dict get $result pass] [format \
                "%s section %d: s21 %.2f deg against -%.2f within %g, s11 %.1f dB below %g dB" \
                $name [dict get $result section] [dict get $result phase_deg] [dict get $result theta] \
                $::lengthsizer::lines::phase_limit [dict get $result s11_db] $::lengthsizer::lines::s11_limit]]
        }
        set whole [::lengthsizer::lines::line_check $sizes $name [file join $folder $name whole]]
        set theta [dict get $sizes $name.theta]
        set verdict [::lengthsizer::lines::judge $theta $whole]
        lappend results [list [dict get $verdict pass] [format \
            "%s whole: s21 %.2f deg against -%.2f, s11 %.1f dB, s21 %.2f dB" \
            $name [dict get $whole phase_deg] $theta [dict get $whole s11_db] [dict get $whole s21_db]]]
    }

    set trap [::lengthsizer::trap::check $sizes trap [dict get $sizes carrier.c_out] \
        [dict get $sizes stage.r_opt] [file join $folder trap]]
    lappend results [list [dict get $trap pass] [format "trap: notch %.2f GHz against %.2f GHz, %.1f dB at 3 f0" \
        [expr {[dict get $trap f_notch]*1e-9}] [expr {[dict get $trap target]*1e-9}] [dict get $trap attenuation_db]]]

    foreach name {carrier peaking} {
        set stage [::lengthsizer::stage::check $sizes $name [file join $xschem $name.spice] [file join $folder $name]]
        lappend results [list [dict get $stage pass] [format \
            "%s: xschem's netlist gives %.2f%+.2fj ohm at the input, the sizing %.2f%+.2fj ohm" $name \
            [dict get $stage re] [dict get $stage im] [dict get $stage sized_re] [dict get $stage sized_im]]]
    }
    return $results
}

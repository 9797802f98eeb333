source [file join [file dirname [info script]] common.tcl]

# Hand values at 26.5 GHz for Z_peaking 25 ohm and Z_RFin 50 ohm:
# Z_CH = sqrt(2*25*50) = 50, Z_iso = 50^2/100 = 25,
# C = 1/(2 pi 26.5e9 50) = 120.1 fF, L = 50/(2 pi 26.5e9) = 300.3 pH,
# odd-mode resistor 2*25/sqrt(1 + (25/50)^2) = 44.72 ohm
test divider-1.0 {equations against the hand values} -body {
    set e [::lengthsizer::divider::equations 26.5e9 50 25]
    list [format %.2f [dict get $e z_ch]] [format %.2f [dict get $e z_iso]] \
        [format %.1f [expr {[dict get $e c]*1e15}]] [format %.1f [expr {[dict get $e l]*1e12}]] \
        [format %.2f [dict get $e z_iso_odd]]
} -result {50.00 25.00 120.1 300.3 44.72}

test divider-1.1 {the default specification is sized from the same equations} -body {
    set sizes [::lengthsizer::divider::size [default_spec]]
    set c [dict get $sizes divider.c]
    set scale [dict get $sizes divider.c_scale]
    list [format %.1f [expr {$c*1e15}]] [format %.1f [expr {[dict get $sizes divider.l_shunt.value]*1e12}]] \
        [format %.1f [dict get $sizes divider.r_iso.value]] \
        [near [dict get $sizes divider.c_in.value] [expr {2.0*$scale*$c}] 0.2e-15] \
        [near [dict get $sizes divider.c_carrier.value] [expr {$scale*$c}] 0.2e-15] \
        [near [dict get $sizes divider.c_peaking.value] [expr {$scale*$c}] 0.2e-15]
} -result {120.1 150.1 44.7 1 1 1}

# Centring: the chosen scale must beat its neighbours on the worst margin
# over the cap corners, in both directions
test divider-1.3 {the capacitor scale is the best worst-case margin} -body {
    set sizes [default_sizes]
    set scale [dict get $sizes divider.c_scale]
    set at [::lengthsizer::divider::worst_margin [::lengthsizer::divider::with_scale $sizes $scale]]
    set below [::lengthsizer::divider::worst_margin [::lengthsizer::divider::with_scale $sizes [expr {$scale - 0.02}]]]
    set above [::lengthsizer::divider::worst_margin [::lengthsizer::divider::with_scale $sizes [expr {$scale + 0.02}]]]
    list [expr {$at >= $below}] [expr {$at >= $above}] [expr {$scale >= 0.85 && $scale <= 1.05}]
} -result {1 1 1}

test divider-1.2 {the drawn spiral is within 1 % of L/2} -body {
    set sizes [default_sizes]
    near [expr {[dict get $sizes divider.l_shunt.drawn]/[dict get $sizes divider.l_shunt.value]}] 1.0 0.01
} -result 1

# Ideal elements give the plan's figures: exact match at f0, -15 dB at the
# band edges, -3.01 dB split and -14.7 dB isolation with the paper's Z_iso
proc ideal_figures {sizes z_iso} {
    set elements [lmap e [::lengthsizer::divider::ideal_elements $sizes] {
        expr {[lindex $e 1] eq "R1" ? [lreplace $e 4 4 $z_iso] : $e}
    }]
    ::lengthsizer::divider::figures $elements [::lengthsizer::divider::ports $sizes] 26.5e9 24.25e9 27.5e9
}

test divider-1.4 {a centring range whose end is best fails} -body {
    set saved $::lengthsizer::divider::scales
    set ::lengthsizer::divider::scales {0.96 1.04 0.02 0.005}
    set status [catch {::lengthsizer::divider::centre [default_sizes]} message]
    set ::lengthsizer::divider::scales $saved
    list $status [string match "*best at 0.96, the end of*" $message]
} -result {1 1}

# At 16 ohm the shunt spiral is 120 pH, too little for one 10 um or 9 um
# turn above the PCell's least diameter, so it falls to 8 um
test divider-1.5 {the spiral is the widest single turn that fits} -body {
    set sizes [::lengthsizer::divider::size [dict replace [default_spec] z_peaking 16]]
    set w [dict get $sizes divider.l_shunt.w]
    set s [dict get $sizes divider.l_shunt.s]
    set d [dict get $sizes divider.l_shunt.d]
    list [format %.0f [expr {$w*1e6}]] [expr {$d >= [::lengthsizer::spiral::minimum $w $s 1]}] \
        [catch {::lengthsizer::spiral::diameter_total [dict get $sizes divider.l_shunt.value] 9e-6 $s 1}]
} -result {8 1 1}

test divider-1.6 {an inductance no single turn can give fails} -body {
    ::lengthsizer::divider::size [dict replace [default_spec] z_peaking 1.0]
} -returnCodes error -match glob -result {*no single-turn spiral*}

test divider-2.0 {ideal divider figures} -body {
    set sizes [default_sizes]
    set f [ideal_figures $sizes [dict get $sizes divider.z_iso]]
    list [expr {[dict get $f s11_db] < -50}] [format %.1f [dict get $f s11_band_db]] \
        [format %.2f [dict get $f s21_db]] [format %.2f [dict get $f s31_db]] \
        [format %.1f [dict get $f s23_db]] [format %.2f [dict get $f phase_deg]]
} -result {1 -15.0 -3.01 -3.01 -14.7 0.00}

# Odd mode: Y = 2/R + j/Z_CH against 1/25; at R = 44.72 ohm
# |G|^2 = ((1 - 1.118)^2 + 0.25)/((1 + 1.118)^2 + 0.25) = 0.0557,
# |s23| = |G|/2 = 0.118, -18.6 dB. The even mode is unchanged.
test divider-2.0b {the odd-mode resistor isolates better and leaves the even mode alone} -body {
    set sizes [default_sizes]
    set paper [ideal_figures $sizes [dict get $sizes divider.z_iso]]
    set odd [ideal_figures $sizes [dict get $sizes divider.z_iso_odd]]
    list [format %.1f [dict get $odd s23_db]] [format %.1f [dict get $odd s22_db]] \
        [expr {abs([dict get $odd s21_db] - [dict get $paper s21_db]) < 1e-9}] \
        [expr {abs([dict get $odd s11_band_db] - [dict get $paper s11_band_db]) < 1e-9}]
} -result {-18.6 -18.6 1 1}

# Neighbours of the chosen resistor isolate worse
test divider-2.0c {the odd-mode resistor is the isolation optimum} -body {
    set sizes [default_sizes]
    set best [dict get $sizes divider.z_iso_odd]
    set at [dict get [ideal_figures $sizes $best] s23_db]
    list [expr {[dict get [ideal_figures $sizes [expr {$best*0.9}]] s23_db] > $at}] \
        [expr {[dict get [ideal_figures $sizes [expr {$best*1.1}]] s23_db] > $at}]
} -result {1 1}

# The plan's check: one branch C halved gives -10.1 dB, the input C halved -12.3 dB
test divider-2.1 {halved capacitors move s11 past -15 dB} -body {
    set sizes [default_sizes]
    set ports [::lengthsizer::divider::ports $sizes]
    set result {}
    foreach name {C2 C1} {
        set elements [lmap e [::lengthsizer::divider::ideal_elements $sizes] {
            expr {[lindex $e 1] eq $name ? [lreplace $e 4 4 [expr {[lindex $e 4]/2.0}]] : $e}
        }]
        lappend result [format %.1f [dict get [::lengthsizer::divider::figures $elements $ports 26.5e9 24.25e9 27.5e9] s11_db]]
    }
    set result
} -result {-10.1 -12.3}

test divider-3.0 {cap_cmim size against the kit formula} -body {
    set size [::lengthsizer::devices::cmim_size 120e-15]
    set side [expr {[dict get $size w]*1e6}]
    # 1.5 fF/um^2 * a^2 + 0.04 fF/um * 4a
    list [format %.3f $side] [near [expr {1.5*$side**2 + 0.16*$side}] 120.0 0.1]
} -result {8.890 1}

test divider-3.1 {rppd size against the kit formula} -body {
    set size [::lengthsizer::devices::rppd_size 25.0]
    set w [expr {[dict get $size w]*1e6}]
    set l [expr {[dict get $size l]*1e6}]
    # 70e-6/w + 260 l/(w + 0.006), w and l in um
    list $w $l [format %.2f [expr {70.0/$w + 260.0*$l/($w + 0.006)}]]
} -result {8.0 0.5 24.99}

test divider-3.2 {device sizes refuse non-positive values} -body {
    list [catch {::lengthsizer::devices::cmim_size 0}] [catch {::lengthsizer::devices::rppd_size -5}] \
        [catch {::lengthsizer::devices::cmim_size 1e-9}]
} -result {1 1 1}

test divider-4.0 {sizes file round trip} -body {
    set folder [scratch sizes]
    set spec [default_spec]
    set sizes [::lengthsizer::divider::size $spec]
    ::lengthsizer::sizes::write [file join $folder sizes.tcl] $spec spec/ka_dpa.tcl $sizes
    set back [::lengthsizer::sizes::read [file join $folder sizes.tcl]]
    list [dict get $back divider.r_iso.w] [dict get $back spec.z_peaking] \
        [string match "# Generated by bin/lengthsizer*" [lindex [split [read_file [file join $folder sizes.tcl]] \n] 0]]
} -result {4.5e-06 25 1}

test divider-4.1 {a missing or garbled sizes file fails} -body {
    set folder [scratch sizes_bad]
    write_file [file join $folder garbled.tcl] "set sizes \{divider.c 1\n"
    write_file [file join $folder empty.tcl] "set other 1\n"
    list [catch {::lengthsizer::sizes::read [file join $folder none.tcl]}] \
        [catch {::lengthsizer::sizes::read [file join $folder garbled.tcl]}] \
        [catch {::lengthsizer::sizes::read [file join $folder empty.tcl]}]
} -result {1 1 1}

test divider-5.0 {the committed schematic equals a rebuilt one} -body {
    set text [::lengthsizer::divider::schematic [default_sizes] "bin/lengthsizer schematic build/ka_dpa/sizes.tcl"]
    expr {$text eq [read_file [file join $root xschem divider.sch]]}
} -result 1

test divider-5.1 {the committed bench equals a rebuilt one} -body {
    set text [::lengthsizer::bench::divider_sp [default_sizes] "bin/lengthsizer bench build/ka_dpa/sizes.tcl"]
    expr {$text eq [read_file [file join $root benches divider_sp.sp]]}
} -result 1

test divider-5.2 {the schematic names its generator on its first line} -body {
    string match {v {xschem version=* generator="bin/lengthsizer schematic *"}} \
        [lindex [split [read_file [file join $root xschem divider.sch]] \n] 0]
} -result 1

cleanupTests

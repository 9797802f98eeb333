namespace eval ::lengthsizer::stage {
    namespace import ::lengthsizer::cx::*
    variable ports {in out vcc bias cb gnd}

    # Quiescent current of each emitter at the first bias code: deep class AB
    # for the carrier, a few uA for the peaking stage in class C. The stage
    # bench runs at what the bias DAC gives at that code.
    variable quiescent {carrier 0.125e-3 peaking 6e-6}

    # The RC stabiliser is R1 in parallel with C1 in series with the CE bases.
    # With omega R1 C1 = 2 it adds R1/5 of resistance at f0, which brings the
    # bases up to input_low, and nearly all of R1 far below f0, where the
    # cascode's gain would otherwise make it unstable. Every ohm it adds at f0
    # burns input power, so an L-section takes input_low up to Z_peaking
    # rather than the stabiliser alone.
    variable stabiliser_q 2.0
    variable stabiliser_min 2.0         ;# least resistance it adds at f0, ohm
    variable input_low 7.0             ;# ohm at the bases' side of L1
    variable decoupling 2e-12           ;# cap_cmim on vcc, and on cb over all units

    # The whole PA puts a DC block between each divider branch and its stage,
    # because the isolation resistor would join the two CE base biases. The
    # stage bench drives through the same cap_cmim, so that L1 takes up its
    # reactance and the branch sees a real Z_peaking.
    variable dc_block 2e-12

    # The kit draws a 10 % area mismatch for each npn13G2 instance whatever
    # its Nx, and the carrier's bias error against its replica averages over
    # the CE instances, so each unit's CE device is split in four
    variable ce_split 4

    # L2 takes the lines' spiral rule with a smaller coil and widths down to
    # the PCell's 2 um, because four stage spirals of up to 160 um would leave
    # the keep-out budget no room. L1 is the smallest coil: its loss is in
    # series with the stabiliser, which the sizing shortens by as much.
    variable outer_limit 120e-6
    variable widths {10e-6 9e-6 8e-6 7e-6 6e-6 5e-6 4e-6 3e-6 2e-6}

    # First guesses for one unit in deep class AB, from an .sp run of an
    # Nx = 8 cascode at 0.8 mA; the stage bench replaces them
    variable unit_input {17.0 -108.0}
    variable unit_output 17.3e-15

    # Bench-only ideal elements: bias choke and DC blocks
    variable choke 100e-9
    variable block 100e-12

    # The bench loop stops when the input is within these of its target
    variable iterations 6
    variable tolerance_re 0.25          ;# ohm
    variable tolerance_im 0.5           ;# ohm
    variable tolerance_c 0.2e-15        ;# F
}

# INSTANCES
# name kind nodes size-key; npn13G2 units are XQCE1a.., XQCB1..
# Each unit has its own middle node and its own share of the CB base
# decoupling, as the layout draws them beside each CB device
proc ::lengthsizer::stage::ce_parts {} {
    variable ce_split
    lrange {a b c d} 0 [expr {$ce_split - 1}]
}

proc ::lengthsizer::stage::instances {sizes name} {
    set units [dict get $sizes $name.units]
    set list [list \
        Cin cap_cmim {in gnd} c_in \
        L1 inductor2 {in x gnd} l1 \
        R1 rppd {x bias} r1 \
        C1 cap_cmim {x bias} c1]
    for {set k 1} {$k <= $units} {incr k} {
        foreach part [ce_parts] {
            lappend list QCE$k$part npn13G2 [list mid$k bias gnd gnd] ce
        }
    }
    for {set k 1} {$k <= $units} {incr k} {
        lappend list QCB$k npn13G2 [list out cb mid$k gnd] hbt
    }
    for {set k 1} {$k <= $units} {incr k} {
        lappend list CCB$k cap_cmim {cb gnd} c_cb
    }
    lappend list \
        L2 inductor2 {out vcc gnd} l2 \
        C3 cap_cmim {vcc gnd} c_vcc
    return $list
}

proc ::lengthsizer::stage::part {sizes name key} {
    ::lengthsizer::sizes::part $sizes $name $key
}

proc ::lengthsizer::stage::netlist {sizes name} {
    variable ports
    ::lengthsizer::xschem::netlist $name $ports [instances $sizes $name] [list ::lengthsizer::stage::part $sizes $name]
}

# ELEMENT SIZES

proc ::lengthsizer::stage::omega {sizes} {
    expr {2.0*acos(-1)*[dict get $sizes spec.f0]}
}

proc ::lengthsizer::stage::put {sizes prefix size} {
    dict for {key value} $size {
        dict set sizes $prefix.$key $value
    }
    return $sizes
}

# The input network for a device impedance Z_DEV at the CE bases. The
# stabiliser brings the bases up to input_low, and an L-section (shunt Cin at
# the input, series L1) takes that to Z_peaking. The spiral's loss and
# substrate capacitance and the DC block move both, so Cin and L1 are solved
# on the network model of the built devices.
proc ::lengthsizer::stage::input {sizes name z_dev} {
    variable stabiliser_min
    variable input_low
    set omega [omega $sizes]
    set target [dict get $sizes spec.z_peaking]
    if {$input_low >= $target} {
        error [format "%s: input_low %.1f ohm must lie below Z_peaking %.1f ohm" $name $input_low $target]
    }
    set added [expr {max($input_low - [re $z_dev], $stabiliser_min)}]
    set low [expr {[re $z_dev] + $added}]
    set q [expr {sqrt($target/$low - 1.0)}]
    set shunt [expr {$q/($omega*$target)}]
    # L1 first resonates the device and the stabiliser, then adds the
    # section's own reactance; the spiral's geometry is chosen for this value
    lassign [stabiliser $sizes $added] resistor capacitor
    set reactance [expr {[im $z_dev] + [im [stabiliser_z $resistor $capacitor $omega]]}]
    if {$reactance >= 0} {
        error [format "%s: the input is inductive (%.1f ohm) before L1" $name $reactance]
    }
    set inductance [expr {(-$reactance + $q*$low)/$omega}]

    for {set pass 0} {$pass < 12} {incr pass} {
        set sizes [input_parts $sizes $name $added $inductance $shunt]
        set error [sub [predict_input $sizes $name $z_dev] [list $target 0.0]]
        if {[abs $error] < 0.05} {
            return $sizes
        }
        # Newton step on the two values, with the slopes from 1 % steps
        set slopes {}
        foreach step [list [list [expr {$inductance*1.01}] $shunt] [list $inductance [expr {$shunt*1.01}]]] {
            set moved [input_parts $sizes $name $added {*}$step]
            lappend slopes [sub [sub [predict_input $moved $name $z_dev] [list $target 0.0]] $error]
        }
        lassign $slopes by_l by_c
        set det [expr {[re $by_l]*[im $by_c] - [re $by_c]*[im $by_l]}]
        if {$det == 0} {
            error "$name: the input network does not respond to L1 and Cin"
        }
        set dl [expr {(-[re $error]*[im $by_c] + [im $error]*[re $by_c])/$det}]
        set dc [expr {(-[re $by_l]*[im $error] + [im $by_l]*[re $error])/$det}]
        set inductance [expr {$inductance*(1.0 + 0.01*max(min($dl, 30.0), -30.0))}]
        set shunt [expr {$shunt*(1.0 + 0.01*max(min($dc, 30.0), -30.0))}]
    }
    error [format "%s: the input network misses Z_peaking by %.3f ohm" $name [abs $error]]
}

# R1 and C1 of the stabiliser that adds ADDED ohm at f0
proc ::lengthsizer::stage::stabiliser {sizes added} {
    variable stabiliser_q
    set resistor [::lengthsizer::devices::rppd_size [expr {$added*(1.0 + $stabiliser_q**2)}]]
    set capacitor [::lengthsizer::devices::cmim_size \
        [expr {$stabiliser_q/([omega $sizes]*[dict get $resistor value])}]]
    list $resistor $capacitor
}

# Stabiliser for ADDED ohm at f0, Cin and L1
proc ::lengthsizer::stage::input_parts {sizes name added inductance shunt} {
    lassign [stabiliser $sizes $added] resistor capacitor
    set sizes [put $sizes $name.r1 $resistor]
    set sizes [put $sizes $name.c1 $capacitor]
    set sizes [put $sizes $name.c_in [::lengthsizer::devices::cmim_size $shunt]]
    put $sizes $name.l1 [spiral $sizes "$name L1" $name.l1 $inductance]
}

# Input impedance at the branch port, through the DC block and the sized
# input network, loaded by Z_DEV at f0
proc ::lengthsizer::stage::predict_input {sizes name z_dev} {
    loaded [input_elements $sizes $name] port bias $z_dev [dict get $sizes spec.f0]
}

proc ::lengthsizer::stage::input_elements {sizes name} {
    concat [::lengthsizer::devices::elements cap_cmim block {port in} [part $sizes $name c_block]] \
        [element_list $sizes $name {c_in l1 r1 c1}]
}

proc ::lengthsizer::stage::stabiliser_z {resistor capacitor omega} {
    set y [add [list [expr {1.0/[dict get $resistor value]}] 0.0] \
        [inv [list $::lengthsizer::devices::cmim_rs [expr {-1.0/($omega*[dict get $capacitor value])}]]]]
    inv $y
}

# L2 resonates the output capacitance C_OUT: the susceptance of the spiral,
# its loss and its substrate capacitance on the out pin included, cancels
# omega C_OUT. Its cold end is on the decoupled vcc.
proc ::lengthsizer::stage::output {sizes name c_out} {
    set omega [omega $sizes]
    set f0 [dict get $sizes spec.f0]
    set l [expr {1.0/($omega**2*$c_out)}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set sizes [put $sizes $name.l2 [spiral $sizes "$name L2" $name.l2 $l]]
        set susceptance [im [l2_admittance $sizes $name]]
        if {abs($susceptance + $omega*$c_out) < 1e-3*$omega*$c_out} {
            break
        }
        set l [expr {$l*$susceptance/(-$omega*$c_out)}]
    }
    return $sizes
}

# The spiral of the lines' rule for inductance L. Once a width and turn count
# are chosen for KEY they are kept and only d follows L, because the rule
# can flip between two geometries near its outer limit and the bench loop
# would then never settle. A value 25 % away from the one they were chosen
# for chooses them again.
proc ::lengthsizer::stage::spiral {sizes what key l} {
    variable outer_limit
    variable widths
    if {[dict exists $sizes $key.w] && [dict exists $sizes $key.nr_r]
            && abs($l/[dict get $sizes $key.chosen] - 1.0) < 0.25} {
        set w [dict get $sizes $key.w]
        set s [dict get $sizes $key.s]
        set n [dict get $sizes $key.nr_r]
        if {![catch {::lengthsizer::spiral::diameter_total $l $w $s $n} d]
                && [::lengthsizer::spiral::outer $w $s $d $n] <= $outer_limit && [agrees $w $s $d $n]} {
            return [dict create value $l w $w s $s d $d nr_r $n chosen [dict get $sizes $key.chosen] \
                drawn [::lengthsizer::spiral::total $w $s $d $n]]
        }
    }
    if {[string match *.l1 $key]} {
        lassign [compact $what $l] w s d n
    } else {
        lassign [::lengthsizer::lines::spiral $what $l [dict get $sizes spec.f0] 27.0 $outer_limit $widths] w s d n
    }
    dict create value $l w $w s $s d $d nr_r $n chosen $l drawn [::lengthsizer::spiral::total $w $s $d $n]
}

# The layout's spiral check recomputes each drawn spiral by the current-sheet
# expression, within 8 % of the sized value. A one-turn coil of thin metal
# and a large diameter, where the two expressions part, is not chosen.
namespace eval ::lengthsizer::stage {
    variable sheet_margin 0.04
}

proc ::lengthsizer::stage::agrees {w s d n} {
    variable sheet_margin
    set sheet [expr {[::lengthsizer::spiral::current_sheet $w $s $d $n] + [::lengthsizer::spiral::lead $w $s $n]}]
    expr {abs($sheet/[::lengthsizer::spiral::total $w $s $d $n] - 1.0) <= $sheet_margin}
}

proc ::lengthsizer::stage::compact {what l} {
    variable widths
    set space $::lengthsizer::lines::spiral_space
    set best ""
    foreach n $::lengthsizer::lines::spiral_turns {
        foreach w $widths {
            if {[catch {::lengthsizer::spiral::diameter_total $l $w $space $n} d] || ![agrees $w $space $d $n]} {
                continue
            }
            set outer [::lengthsizer::spiral::outer $w $space $d $n]
            if {$best eq "" || $outer < [lindex $best end]} {
                set best [list $w $space $d $n $outer]
            }
        }
    }
    if {$best eq ""} {
        error [format "%s: no inductor2 gives %.4g H" $what $l]
    }
    return $best
}

# L2 seen from the collectors with its cold end grounded
proc ::lengthsizer::stage::l2_admittance {sizes name} {
    set spiral [part $sizes $name l2]
    set geometry [lmap key {w s d nr_r} {dict get $spiral $key}]
    add [inv [::lengthsizer::spiral::series_z {*}$geometry [dict get $sizes spec.f0]]] \
        [list 0.0 [expr {[omega $sizes]*[::lengthsizer::spiral::csub {*}$geometry]/2.0}]]
}

proc ::lengthsizer::stage::first {sizes name units} {
    variable unit_input
    variable unit_output
    variable decoupling
    variable dc_block
    variable ce_split
    dict set sizes $name.units $units
    set fingers [dict get $sizes spec.fingers]
    if {$fingers % $ce_split != 0} {
        error "$name: $fingers fingers do not split into $ce_split CE devices"
    }
    dict set sizes $name.hbt.Nx $fingers
    dict set sizes $name.ce.Nx [expr {$fingers/$ce_split}]
    set sizes [put $sizes $name.c_cb [::lengthsizer::devices::cmim_size [expr {$decoupling/$units}]]]
    set sizes [put $sizes $name.c_vcc [::lengthsizer::devices::cmim_size $decoupling]]
    set sizes [put $sizes $name.c_block [::lengthsizer::devices::cmim_size $dc_block]]
    set sizes [input $sizes $name [scale [expr {1.0/$units}] $unit_input]]
    output $sizes $name [expr {$units*$unit_output}]
}

# STAGE BENCH
# AC and .sp of one stage through its DC block, biased through ideal bench
# sources at the quiescent current of its first code
proc ::lengthsizer::stage::bench {sizes name generator} {
    variable choke
    variable block
    set f0 [dict get $sizes spec.f0]
    set iq [::lengthsizer::bias::predict $sizes $name [dict get $sizes bias.${name}_code]]
    set z_in [dict get $sizes spec.z_peaking]
    set z_out [dict get $sizes stage.r_opt]
    set lines [list \
        "${name}_ac bench, generated by $generator; do not edit" \
        "Xdut in out vcc bias cb 0 $name" \
        "Vcc vcc 0 {vdd}" \
        "Vcb cb 0 [format %.6g [dict get $sizes stage.vb_cb]]" \
        "Vb bias_source 0 0.8" \
        "Lchoke bias_source bias [format %g $choke]" \
        [::lengthsizer::xschem::card Cblock1 cap_cmim {input in} [part $sizes $name c_block]] \
        "V1 input 0 dc 0 ac 1 portnum 1 z0 [format %.4g $z_in]" \
        "Cblock2 out output [format %g $block]" \
        "V2 output 0 dc 0 ac 1 portnum 2 z0 [format %.4g $z_out]" \
        ".control" \
        "set num_threads=1" \
        "" \
        "* QUIESCENT POINT" \
        "dc Vb 0.4 1.0 0.001" \
        "let collector = -i(Vcc)" \
        "meas dc vbias find v(bias_source) when collector=[format %.4g $iq]" \
        "alter Vb dc = \$&vbias" \
        "op" \
        "let iq = -i(Vcc)" \
        "print iq" \
        "" \
        "* CENTRE FREQUENCY" \
        "sp lin 1 $f0 $f0" \
        "let zin = [format %.4g $z_in]*(1 + s_1_1)/(1 - s_1_1)" \
        "let zin_re = real(zin)" \
        "let zin_im = imag(zin)" \
        "let yout = (1 - s_2_2)/(1 + s_2_2)/[format %.4g $z_out]" \
        "let yout_re = real(yout)" \
        "let yout_im = imag(yout)" \
        "let gain_db = db(s_2_1)" \
        "print zin_re zin_im yout_re yout_im gain_db" \
        ".endc" \
        ".end"]
    return "[join $lines \n]\n"
}

# The bench on the tool's own netlist or on NETLIST, at the typical corner
# unless SETTINGS, TEMP and VDD name a run of the characterisation
proc ::lengthsizer::stage::measure {sizes name folder {netlist ""} {settings ""} {temp 27} {vdd ""}} {
    if {$settings eq ""} {
        set settings {cap typ res typ hbt typ process tt}
    }
    if {$vdd eq ""} {
        set vdd [dict get $sizes spec.vcc]
    }
    if {$netlist eq ""} {
        set netlist [::lengthsizer::spill [file join $folder $name.spice] [netlist $sizes $name]]
    } elseif {![file readable $netlist]} {
        error "$name: netlist '$netlist' not found"
    }
    set header [join [list [::lengthsizer::characterise::header $settings $temp] ".param vdd=$vdd"] \n]
    set deck [::lengthsizer::characterise::deck [bench $sizes $name "lengthsizer size"] $header \
        [list [::lengthsizer::spiral_model] $netlist]]
    ::lengthsizer::spill [file join $folder ${name}_ac.sp] "$deck\n"
    set text [::lengthsizer::ngspice::run $folder ${name}_ac.sp]
    ::lengthsizer::ngspice::figures $text {iq zin_re zin_im yout_re yout_im gain_db}
}

# DE-EMBEDDING
# ABCD of the sized network between two nodes, from its S-parameters in 50 ohm
proc ::lengthsizer::stage::abcd {elements from to f} {
    set s [::lengthsizer::network::sparams $elements [list [list $from 50.0] [list $to 50.0]] $f]
    lassign [list [dict get $s s11] [dict get $s s12] [dict get $s s21] [dict get $s s22]] s11 s12 s21 s22
    set one {1.0 0.0}
    set twice [scale 2.0 $s21]
    set cross [mul $s12 $s21]
    list \
        [div [add [mul [add $one $s11] [sub $one $s22]] $cross] $twice] \
        [scale 50.0 [div [sub [mul [add $one $s11] [add $one $s22]] $cross] $twice]] \
        [scale 0.02 [div [sub [mul [sub $one $s11] [sub $one $s22]] $cross] $twice]] \
        [div [add [mul [sub $one $s11] [add $one $s22]] $cross] $twice]
}

proc ::lengthsizer::stage::element_list {sizes name keys} {
    set elements {}
    foreach {instance kind nodes key} [instances $sizes $name] {
        if {$key in $keys} {
            lappend elements {*}[::lengthsizer::devices::elements $kind $instance $nodes [part $sizes $name $key]]
        }
    }
    return $elements
}

# The device impedance at the CE bases behind the measured input impedance
proc ::lengthsizer::stage::device_input {sizes name z_in} {
    lassign [abcd [input_elements $sizes $name] port bias [dict get $sizes spec.f0]] a b c d
    div [sub [mul $d $z_in] $b] [sub $a [mul $c $z_in]]
}

# The device admittance at the collectors behind the measured output
# admittance; the bench's Vcc source grounds the cold end of L2
proc ::lengthsizer::stage::device_output {sizes name y_out} {
    sub $y_out [l2_admittance $sizes $name]
}

# SIZING
# First guesses, then the stage bench and a resize from the de-embedded
# device until the input sits at z_peaking and the output resonates
proc ::lengthsizer::stage::design {sizes name units folder} {
    variable iterations
    variable tolerance_re
    variable tolerance_im
    variable tolerance_c
    set sizes [first $sizes $name $units]
    set omega [omega $sizes]
    set target [dict get $sizes spec.z_peaking]
    for {set pass 1} {$pass <= $iterations} {incr pass} {
        set figures [measure $sizes $name [file join $folder $name]]
        set z_in [list [dict get $figures zin_re] [dict get $figures zin_im]]
        set y_out [list [dict get $figures yout_re] [dict get $figures yout_im]]
        set z_dev [device_input $sizes $name $z_in]
        set y_dev [device_output $sizes $name $y_out]
        set c_out [expr {[im $y_dev]/$omega}]
        set done [expr {abs([re $z_in] - $target) <= $tolerance_re && abs([im $z_in]) <= $tolerance_im
            && abs([im $y_out]/$omega) <= $tolerance_c}]
        if {$done} {
            break
        }
        set sizes [input $sizes $name $z_dev]
        set sizes [output $sizes $name $c_out]
    }
    if {!$done} {
        error [format "%s: the stage bench did not settle in %d passes (input %.2f%+.2fj ohm, output %.2f fF left)" \
            $name $iterations [re $z_in] [im $z_in] [expr {[im $y_out]/$omega*1e15}]]
    }
    dict set sizes $name.passes $pass
    foreach {key value} [list z_in_re [re $z_in] z_in_im [im $z_in] z_dev_re [re $z_dev] z_dev_im [im $z_dev] \
            c_out $c_out g_out [re $y_dev] y_out_re [re $y_out] y_out_im [im $y_out] \
            gain_db [dict get $figures gain_db] iq [dict get $figures iq]] {
        dict set sizes $name.$key $value
    }
    return $sizes
}

# OFF STATE
# Impedance at NODE of ELEMENTS with a load Z at node LOAD to ground
proc ::lengthsizer::stage::loaded {elements node load z f} {
    set omega [expr {2.0*acos(-1)*$f}]
    lappend elements [list R r_load $load ${load}_load [re $z]]
    if {[im $z] < 0} {
        lappend elements [list C c_load ${load}_load 0 [expr {-1.0/($omega*[im $z])}]]
    } elseif {[im $z] > 0} {
        lappend elements [list L l_load ${load}_load 0 [expr {[im $z]/$omega}]]
    } else {
        lappend elements [list R r_short ${load}_load 0 1e-6]
    }
    set s11 [dict get [::lengthsizer::network::sparams $elements [list [list $node 50.0]] $f] s11]
    scale 50.0 [div [add {1.0 0.0} $s11] [sub {1.0 0.0} $s11]]
}

# lambda/x in degrees: TL2 of 90 + lambda/x degrees turns the peaking stage's
# off-state output, seen through its trap, into an open circuit at CN. On a
# line of impedance Z the reflection turns by -2 theta, so theta is half its
# angle, plus 180 degrees to keep lambda/x between 0 and 180.
proc ::lengthsizer::stage::off_state_length {sizes} {
    set f0 [dict get $sizes spec.f0]
    set z_off [inv [list [dict get $sizes peaking.y_out_re] [dict get $sizes peaking.y_out_im]]]
    set z_seen [loaded [::lengthsizer::trap::elements $sizes trap] out in $z_off $f0]
    set z [dict get $sizes stage.r_opt]
    set gamma [div [sub $z_seen [list $z 0.0]] [add $z_seen [list $z 0.0]]]
    set theta [expr {[arg $gamma]*90.0/acos(-1) + 180.0}]
    expr {$theta - 90.0}
}

# The stage bench on a second netlist, such as xschem's of the schematic,
# against the figures the sizing kept
proc ::lengthsizer::stage::check {sizes name netlist folder} {
    variable tolerance_re
    variable tolerance_im
    set figures [measure $sizes $name $folder $netlist]
    set re [dict get $figures zin_re]
    set im [dict get $figures zin_im]
    dict create re $re im $im sized_re [dict get $sizes $name.z_in_re] sized_im [dict get $sizes $name.z_in_im] \
        pass [expr {abs($re - [dict get $sizes $name.z_in_re]) <= $tolerance_re
            && abs($im - [dict get $sizes $name.z_in_im]) <= $tolerance_im}]
}

# STABILITY BENCH
namespace eval ::lengthsizer::stage {
    variable stability_sweep {dec 500 1e9 80e9}     ;# as dpa_sp's wide sweep
}

# Figures that the stability bench prints, and with a probe frequency its
# S-parameters and K there
proc ::lengthsizer::stage::stability_figures {{probe ""}} {
    set names {iq iq_off k_wide delta_wide}
    foreach state {on off} {
        lappend names k_wide_$state delta_wide_$state k_hz_$state delta_hz_$state
    }
    if {$probe ne ""} {
        lappend names probe_k probe_delta
        foreach s {s11 s12 s21 s22} {
            lappend names ${s}_re ${s}_im
        }
    }
    return $names
}

# The stage bench swept from 1 to 80 GHz for Rollett's K and |delta| as
# dpa_sp takes them, at the bench's quiescent point (state on) and with the
# CE bias source at 0 V (state off). With PROBE, state on also runs at that
# one frequency and prints its S-parameters.
proc ::lengthsizer::stage::stability_bench {sizes name generator {probe ""}} {
    variable stability_sweep
    set lines [split [string trimright [bench $sizes $name $generator] \n] \n]
    set at [lsearch -exact $lines "* CENTRE FREQUENCY"]
    if {$at < 0} {
        error "$name: the stage bench has no centre frequency section"
    }
    set title [regsub {^\S+} [lindex $lines 0] ${name}_stability]
    set lines [lreplace [lrange $lines 0 [expr {$at - 1}]] 0 0 $title]

    foreach state {on off} {
        if {$state eq "on"} {
            lappend lines "* STATE ON"
        } else {
            lappend lines "* STATE OFF" "alter Vb dc = 0" "op" "let iq_off = -i(Vcc)" "print iq_off"
        }
        lappend lines \
            "sp $stability_sweep" \
            "set wide_$state = \$curplot" \
            {*}[::lengthsizer::bench::stability_lines wide_] \
            "let k_wide_$state = vecmin(wide_k)" \
            "let delta_wide_$state = vecmax(wide_delta)" \
            "let k_hz_$state = vecmax(real(frequency)*(wide_k le k_wide_$state))" \
            "let delta_hz_$state = vecmax(real(frequency)*(wide_delta ge delta_wide_$state))" \
            "print k_wide_$state delta_wide_$state k_hz_$state delta_hz_$state" \
            ""
        if {$state eq "on" && $probe ne ""} {
            lappend lines "* PROBE" "sp lin 1 $probe $probe" {*}[::lengthsizer::bench::stability_lines probe_]
            foreach s {s11 s12 s21 s22} {
                set vector s_[string index $s 1]_[string index $s 2]
                lappend lines "let ${s}_re = real($vector)" "let ${s}_im = imag($vector)"
            }
            lappend lines "print probe_k probe_delta s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im" ""
        }
    }
    lappend lines "* WORSE STATE"
    foreach figure {k_wide delta_wide} {
        lappend lines [::lengthsizer::bench::worse_line $figure "{\$wide_on}.${figure}_on" "{\$wide_off}.${figure}_off"]
    }
    lappend lines "print k_wide delta_wide" ".endc" ".end"
    return "[join $lines \n]\n"
}

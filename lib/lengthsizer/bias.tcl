namespace eval ::lengthsizer::bias {
    variable ports {vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 bias_c bias_p cb gnd}
    variable bits 4
    variable code_max 15

    # REFERENCE AND DAC
    # iref comes in through a diode of ref_units lv units; every DAC leg and
    # the sink on each DAC node are made of the same unit
    variable iref 10e-6
    variable ref_units 4
    variable sink_units 1
    variable unit   {w 1e-6 l 4e-6 ng 1}
    variable switch {w 2e-6 l 0.13e-6 ng 1}

    # First codes: the carrier's class AB quiescent current at code 10, the
    # peaking stage's class C one at code 6. Read over the usable drive, the
    # trim search found codes 2 to 9 at the locked corners, where the
    # peaking input network sized at code 1 left the stage-input split
    # 0.52 dB out of balance (design review row 57).
    variable codes {carrier 10 peaking 6}

    # The hv cascode gates sit one hv diode above ground, fed from Vcc. The
    # cascodes are wide, so that the lv legs keep 0.2 V of saturation margin
    # at slow_hot and code 15 and the DAC node stays below vdd_lv at code 0.
    variable gate_current 50e-6
    variable gate_diode {w 0.6e-6 l 0.6e-6 ng 1 m 1}
    variable gate_off   {w 20e-6 l 0.45e-6 ng 1 m 1}
    # With en low the replica node would hang between devices that are all
    # off and could hold the follower on, so it is pulled down as well
    variable replica_off {w 1e-6 l 0.45e-6 ng 1 m 1}
    variable cascode    {w 10e-6 l 0.45e-6 ng 1}
    variable cascode_m  {carrier 24 peaking 3}
    variable inverter_n {w 0.5e-6 l 0.13e-6 ng 1 m 1}
    variable inverter_p {w 1e-6 l 0.13e-6 ng 1 m 1}
    variable ref_off    {w 1e-6 l 0.13e-6 ng 1 m 1}

    # PMOS MIRRORS AND REPLICAS
    variable mirror {carrier {w 40e-6 l 1e-6 ng 4} peaking {w 4e-6 l 2e-6 ng 1}}
    # Each npn13G2 instance carries its own area mismatch, whatever its Nx,
    # so the replica is several Nx = 1 devices in parallel
    variable replicas {carrier 6 peaking 2}
    variable ballast 600.0              ;# ohm, into the CE bases
    variable helper_load 10e3           ;# ohm, follower emitter to ground
    variable bypass 1e-12               ;# follower emitter to ground

    # CB FOLLOWER
    # Its pull-down must sink the CB devices' reversed base current at full
    # drive, at least 0.2 mA a device
    variable cb_pull 0.25e-3            ;# A for each CB device
    variable cb_divider 100e-6          ;# A in the base divider
    variable cb_nx 2
    variable vbe_follower 0.88          ;# first guesses, refined by the bench
    variable vbe_diode 0.80
}

# MIRROR RATIOS
# Whole lv units for one LSB and a small PMOS ratio that give the replica
# current of one code exactly; fewest devices first
proc ::lengthsizer::bias::ratio {per_code unit_current} {
    set best ""
    for {set units 1} {$units <= 16} {incr units} {
        for {set m_in 1} {$m_in <= 8} {incr m_in} {
            for {set m_out 1} {$m_out <= 8} {incr m_out} {
                set current [expr {$units*$unit_current*$m_out/double($m_in)}]
                if {abs($current - $per_code) > 1e-6*$per_code} {
                    continue
                }
                set cost [expr {$units + $m_in + $m_out}]
                if {$best eq "" || $cost < [lindex $best 3]} {
                    set best [list $units $m_in $m_out $cost]
                }
            }
        }
    }
    if {$best eq ""} {
        error [format "bias: no whole unit count and PMOS ratio give %.4g A a code from units of %.4g A" \
            $per_code $unit_current]
    }
    lrange $best 0 2
}

# SIZING
# From the stages' unit counts and class currents; the CB follower's base
# divider is refined on the bench in FOLDER when one is given
proc ::lengthsizer::bias::size {sizes} {
    variable iref
    variable ref_units
    variable sink_units
    variable codes
    variable replicas
    variable ballast
    variable bits
    variable code_max
    set unit_current [expr {$iref/$ref_units}]
    set result [dict create bias.iref $iref bias.unit_current $unit_current bias.ref_units $ref_units \
        bias.sink_units $sink_units bias.code_max $code_max bias.bits $bits]
    foreach name {carrier peaking} {
        set emitters [expr {[dict get $sizes stage.${name}_units]*[dict get $sizes spec.fingers]}]
        set replica [dict get $replicas $name]
        if {$emitters % $replica != 0} {
            error "bias: $name has $emitters emitters, no whole multiple of its $replica replica emitters"
        }
        set code [dict get $codes $name]
        set per_emitter [expr {[dict get $::lengthsizer::stage::quiescent $name]/$code}]
        lassign [ratio [expr {$per_emitter*$replica}] $unit_current] units m_in m_out
        dict set result bias.${name}_code $code
        dict set result bias.$name.emitters $emitters
        dict set result bias.$name.replicas $replica
        dict set result bias.$name.n [expr {$emitters/$replica}]
        dict set result bias.$name.lsb_units $units
        dict set result bias.$name.mirror_in $m_in
        dict set result bias.$name.mirror_out $m_out
        dict set result bias.$name.ballast $ballast
    }
    devices [dict merge $sizes $result]
}

# Quiescent current of stage NAME's CE devices at CODE, from the LSB, the
# sink, the PMOS ratio and the replica ratio
proc ::lengthsizer::bias::predict {sizes name code} {
    set code_max [dict get $sizes bias.code_max]
    if {![string is integer -strict $code] || $code < 0 || $code > $code_max} {
        error "bias: code must be a whole number from 0 to $code_max, got '$code'"
    }
    set units [expr {$code*[dict get $sizes bias.$name.lsb_units] + [dict get $sizes bias.sink_units]}]
    expr {$units*[dict get $sizes bias.unit_current]*[dict get $sizes bias.$name.mirror_out]
        /double([dict get $sizes bias.$name.mirror_in])*[dict get $sizes bias.$name.n]}
}

# DEVICE SIZES
proc ::lengthsizer::bias::mos {sizes key geometry m} {
    put $sizes $key [dict merge $geometry [dict create m $m]]
}

proc ::lengthsizer::bias::put {sizes key size} {
    ::lengthsizer::stage::put $sizes bias_dac.$key $size
}

proc ::lengthsizer::bias::devices {sizes} {
    variable unit
    variable switch
    variable bits
    variable ref_units
    variable sink_units
    variable gate_current
    variable gate_diode
    variable gate_off
    variable replica_off
    variable cascode
    variable cascode_m
    variable inverter_n
    variable inverter_p
    variable ref_off
    variable mirror
    variable helper_load
    variable bypass
    variable cb_pull
    variable cb_nx

    set sizes [mos $sizes ref $unit $ref_units]
    set sizes [mos $sizes ref_off $ref_off 1]
    set sizes [mos $sizes inverter_n $inverter_n 1]
    set sizes [mos $sizes inverter_p $inverter_p 1]
    set sizes [put $sizes gate_diode $gate_diode]
    set sizes [put $sizes gate_off $gate_off]
    set sizes [put $sizes replica_off $replica_off]
    set vcc [dict get $sizes spec.vcc]
    set sizes [put $sizes r_gate [::lengthsizer::devices::rppd_size [expr {($vcc - 1.5)/$gate_current}]]]

    foreach name {carrier peaking} letter {c p} {
        set units [dict get $sizes bias.$name.lsb_units]
        for {set bit 0} {$bit < $bits} {incr bit} {
            set sizes [mos $sizes ${letter}_source$bit $unit [expr {$units << $bit}]]
            set sizes [mos $sizes ${letter}_switch$bit $switch [expr {$units << $bit}]]
        }
        set sizes [mos $sizes ${letter}_sink $unit $sink_units]
        set sizes [mos $sizes ${letter}_cascode $cascode [dict get $cascode_m $name]]
        set sizes [mos $sizes ${letter}_mirror_in [dict get $mirror $name] [dict get $sizes bias.$name.mirror_in]]
        set sizes [mos $sizes ${letter}_mirror_out [dict get $mirror $name] [dict get $sizes bias.$name.mirror_out]]
        set sizes [put $sizes ${letter}_device {Nx 1}]
        set ballast [::lengthsizer::devices::rppd_size [dict get $sizes bias.$name.ballast]]
        set sizes [put $sizes ${letter}_ballast $ballast]
        set sizes [put $sizes ${letter}_replica_base \
            [::lengthsizer::devices::rppd_size [expr {[dict get $ballast value]*[dict get $sizes bias.$name.n]}]]]
        set sizes [put $sizes ${letter}_helper_load [::lengthsizer::devices::rppd_size $helper_load]]
        set sizes [put $sizes ${letter}_bypass [::lengthsizer::devices::cmim_size $bypass]]
    }

    set devices [expr {[dict get $sizes stage.carrier_units] + [dict get $sizes stage.peaking_units]}]
    set pull [expr {$cb_pull*$devices}]
    dict set sizes bias.cb_pull $pull
    set sizes [put $sizes cb_pull [::lengthsizer::devices::rppd_size [expr {[dict get $sizes stage.vb_cb]/$pull}]]]
    set sizes [put $sizes cb_follower [dict create Nx $cb_nx]]
    set sizes [put $sizes cb_diode {Nx 1}]
    cb_divider $sizes 0.0
}

# The CB follower's base divider for the target CB base plus SHIFT, the
# error that the bench left on the last pass
proc ::lengthsizer::bias::cb_divider {sizes shift} {
    variable cb_divider
    variable vbe_follower
    variable vbe_diode
    set vcc [dict get $sizes spec.vcc]
    set base [expr {[dict get $sizes stage.vb_cb] + $vbe_follower + $shift}]
    dict set sizes bias.cb_shift $shift
    set sizes [put $sizes cb_top [::lengthsizer::devices::rppd_size [expr {($vcc - $base)/$cb_divider}]]]
    put $sizes cb_bottom [::lengthsizer::devices::rppd_size [expr {($base - $vbe_diode)/$cb_divider}]]
}

# INSTANCES
# name kind nodes size-key, the keys under bias_dac
proc ::lengthsizer::bias::instances {sizes} {
    variable bits
    set list [list \
        Minv_p sg13_lv_pmos {en_b en vdd_lv vdd_lv} inverter_p \
        Minv_n sg13_lv_nmos {en_b en gnd gnd} inverter_n \
        Mref sg13_lv_nmos {iref iref gnd gnd} ref \
        Mref_off sg13_lv_nmos {iref en_b gnd gnd} ref_off \
        Rgate rppd {vcc gate} r_gate \
        Mgate sg13_hv_nmos {gate gate gnd gnd} gate_diode \
        Mgate_off sg13_hv_nmos {gate en_b gnd gnd} gate_off]
    foreach letter {c p} stage {bias_c bias_p} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend list \
                M${letter}_source$bit sg13_lv_nmos [list ${letter}_leg$bit iref gnd gnd] ${letter}_source$bit \
                M${letter}_switch$bit sg13_lv_nmos [list ${letter}_dac $letter$bit ${letter}_leg$bit gnd] ${letter}_switch$bit
        }
        lappend list \
            M${letter}_sink sg13_lv_nmos [list ${letter}_dac iref gnd gnd] ${letter}_sink \
            M${letter}_cascode sg13_hv_nmos [list ${letter}_mirror gate ${letter}_dac gnd] ${letter}_cascode \
            M${letter}_mirror_in sg13_hv_pmos [list ${letter}_mirror ${letter}_mirror vcc vcc] ${letter}_mirror_in \
            M${letter}_mirror_out sg13_hv_pmos [list ${letter}_replica ${letter}_mirror vcc vcc] ${letter}_mirror_out \
            M${letter}_off sg13_hv_nmos [list ${letter}_replica en_b gnd gnd] replica_off \
            Q${letter}_helper npn13G2 [list cb ${letter}_replica ${letter}_drive gnd] ${letter}_device \
            R${letter}_helper rppd [list ${letter}_drive gnd] ${letter}_helper_load \
            C${letter}_bypass cap_cmim [list ${letter}_drive gnd] ${letter}_bypass \
            R${letter}_replica rppd [list ${letter}_drive ${letter}_base] ${letter}_replica_base \
            R${letter}_ballast rppd [list ${letter}_drive $stage] ${letter}_ballast
        set name [expr {$letter eq "c" ? "carrier" : "peaking"}]
        for {set k 1} {$k <= [dict get $sizes bias.$name.replicas]} {incr k} {
            lappend list Q${letter}_replica$k npn13G2 [list ${letter}_replica ${letter}_base gnd gnd] ${letter}_device
        }
    }
    lappend list \
        Rcb_top rppd {vcc cb_base} cb_top \
        Rcb_bottom rppd {cb_base cb_diode} cb_bottom \
        Qcb_diode npn13G2 {cb_diode cb_diode gnd gnd} cb_diode \
        Qcb npn13G2 {vcc cb_base cb gnd} cb_follower \
        Rcb_pull rppd {cb gnd} cb_pull
    return $list
}

proc ::lengthsizer::bias::part {sizes key} {
    ::lengthsizer::sizes::part $sizes bias_dac $key
}

proc ::lengthsizer::bias::netlist {sizes} {
    variable ports
    ::lengthsizer::xschem::netlist bias_dac $ports [instances $sizes] [list ::lengthsizer::bias::part $sizes]
}

# OPERATING POINT
# bias_dac alone at the typical corner and the first codes, with the stage
# bases left open: the CB base that the follower gives
proc ::lengthsizer::bias::operating {sizes folder} {
    set netlist [::lengthsizer::spill [file join $folder bias_dac.spice] [netlist $sizes]]
    set lines [list "bias_dac operating point" \
        [::lengthsizer::characterise::header {cap typ res typ hbt typ process tt} 27] \
        ".include [file normalize $netlist]" \
        "Xdut vcc vdd_lv en iref c0 c1 c2 c3 p0 p1 p2 p3 bias_c bias_p cb 0 bias_dac" \
        "Vcc vcc 0 [dict get $sizes spec.vcc]" \
        "Vlv vdd_lv 0 1.2" \
        "Ven en 0 1.2" \
        "Iref vdd_lv iref [dict get $sizes bias.iref]"]
    foreach letter {c p} name {carrier peaking} {
        set code [dict get $sizes bias.${name}_code]
        for {set bit 0} {$bit < [dict get $sizes bias.bits]} {incr bit} {
            lappend lines "V$letter$bit $letter$bit 0 [expr {($code >> $bit) & 1 ? 1.2 : 0}]"
        }
    }
    lappend lines ".control" "set num_threads=1" "op" "let cb_v = v(cb)" "print cb_v" ".endc" ".end"
    ::lengthsizer::spill [file join $folder bias_op.sp] "[join $lines \n]\n"
    set text [::lengthsizer::ngspice::run $folder bias_op.sp]
    dict get [::lengthsizer::ngspice::figures $text {cb_v}] cb_v
}

# Sizes, then the CB base divider moved by what the operating point misses
proc ::lengthsizer::bias::design {sizes folder} {
    set sizes [size $sizes]
    set target [dict get $sizes stage.vb_cb]
    for {set pass 1} {$pass <= 4} {incr pass} {
        set cb [operating $sizes $folder]
        if {abs($cb - $target) <= 5e-3} {
            dict set sizes bias.cb_v $cb
            return $sizes
        }
        set sizes [cb_divider $sizes [expr {[dict get $sizes bias.cb_shift] + $target - $cb}]]
    }
    error [format "bias: the CB base is at %.3f V against %.3f V after 4 passes" $cb $target]
}

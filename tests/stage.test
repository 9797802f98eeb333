source [file join [file dirname [info script]] common.tcl]

set sizes [default_sizes]
set omega [expr {2.0*acos(-1)*[dict get $sizes spec.f0]}]

# SIZED STAGES
test stage-1.0 {both stages settle at z_peaking with no reactance left} -body {
    lmap name {carrier peaking} {
        list [near [dict get $sizes $name.z_in_re] 25.0 0.25] [near [dict get $sizes $name.z_in_im] 0.0 0.5]
    }
} -result {{1 1} {1 1}}

test stage-1.1 {unit counts follow the load line, Nx from the specification} -body {
    list [dict get $sizes carrier.units] [dict get $sizes peaking.units] [dict get $sizes carrier.hbt.Nx]
} -result {3 6 8}

test stage-1.2 {the divider is sized at the measured Z_peaking, not the provisional one} -body {
    list [expr {[dict get $sizes divider.z_peaking] == [dict get $sizes peaking.z_in_re]}] \
        [expr {[dict get $sizes divider.z_peaking] != [dict get $sizes spec.z_peaking]}]
} -result {1 1}

test stage-1.3 {L2 resonates the output: the measured output susceptance is left under 0.5 fF} -body {
    lmap name {carrier peaking} {
        expr {abs([dict get $sizes $name.y_out_im]/$omega) < 0.5e-15}
    }
} -result {1 1}

# DE-EMBEDDING, SECOND CALCULATION
# A known device impedance behind the sized input network: the network model
# gives Z_in, and device_input must give the device back
test stage-2.0 {the device impedance comes back through the input network} -body {
    set device {5.0 -36.0}
    set z_in [::lengthsizer::stage::predict_input $sizes carrier $device]
    set back [::lengthsizer::stage::device_input $sizes carrier $z_in]
    list [near [lindex $back 0] 5.0 1e-6] [near [lindex $back 1] -36.0 1e-6]
} -result {1 1}

# A 53 fF collector in parallel with L2 shows no susceptance at f0 once L2
# resonates it; the hand value of the susceptance of 53 fF is omega C
test stage-2.1 {the output capacitance is the collectors' susceptance over omega} -body {
    set c_out 53e-15
    set resized [::lengthsizer::stage::output $sizes carrier $c_out]
    set y_l2 [::lengthsizer::stage::l2_admittance $resized carrier]
    set y_out [list 0.0 [expr {$omega*$c_out + [lindex $y_l2 1]}]]
    list [near [expr {[lindex [::lengthsizer::stage::device_output $resized carrier $y_out] 1]/$omega}] $c_out 1e-18] \
        [near [lindex $y_l2 1] [expr {-$omega*$c_out}] [expr {2e-3*$omega*$c_out}]]
} -result {1 1}

# OFF STATE
# A lossless line of 90 + lambda/x degrees at R_opt must turn the peaking
# output, seen through its trap, onto the real axis at its greatest
# magnitude, Z (1 + |G|)/(1 - |G|) for the reflection G at the line's end
test stage-3.0 {TL2 of 90 + lambda/x shows an open circuit at CN} -body {
    set z [dict get $sizes stage.r_opt]
    set theta [expr {(90.0 + [dict get $sizes stage.lambda_x])*acos(-1)/180.0}]
    set z_off [inv [list [dict get $sizes peaking.y_out_re] [dict get $sizes peaking.y_out_im]]]
    set z_seen [::lengthsizer::stage::loaded [::lengthsizer::trap::elements $sizes trap] out in $z_off \
        [dict get $sizes spec.f0]]
    set t [list 0.0 [expr {tan($theta)}]]
    set z_cn [scale $z [div [add $z_seen [scale $z $t]] [add [list $z 0.0] [mul $z_seen $t]]]]
    set gamma [abs [div [sub $z_seen [list $z 0.0]] [add $z_seen [list $z 0.0]]]]
    list [near [abs $z_cn] [expr {$z*(1 + $gamma)/(1 - $gamma)}] [expr {1e-3*[abs $z_cn]}]] \
        [expr {abs([arg $z_cn]) < 0.01}] \
        [expr {[dict get $sizes stage.lambda_x] > 60 && [dict get $sizes stage.lambda_x] < 120}]
} -result {1 1 1}

# NETLISTS
proc device_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set nodes {}
            set values {}
            foreach word $words {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    if {$key ne "m"} {
                        lappend values $key [expr {double($value)}]
                    }
                } else {
                    lappend nodes $word
                }
            }
            lappend lines [list $name $nodes [lsort -stride 2 $values]]
        }
    }
    lsort -index 0 $lines
}

proc xschem_netlist {name} {
    set folder [scratch xschem_$name]
    file copy [file join $::root xschem $name.sch] $folder
    file mkdir [file join $::env(HOME) .xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec sh -c "cd '$folder' && xschem -n -s -q -x -r --rcfile '$rc' --tcl 'set top_is_subckt 1; set undo_type memory' -o . --netlist_filename $name.spice $name.sch" >& [file join $folder xschem.out]
    file join $folder $name.spice
}

test stage-4.0 {xschem's netlist of the committed carrier holds the tool's devices} -body {
    set ours [device_lines [::lengthsizer::stage::netlist $sizes carrier]]
    set theirs [device_lines [read_file [xschem_netlist carrier]]]
    expr {$ours eq $theirs}
} -result 1

test stage-4.1 {the committed schematics equal rebuilt ones} -body {
    lmap name {carrier peaking trap tl1 tl2 tl3 carrier_inverter} {
        expr {[::lengthsizer::sizes::schematic $sizes $name "bin/lengthsizer schematic build/ka_dpa/sizes.tcl"]
            eq [read_file [file join $root xschem $name.sch]]}
    }
} -result {1 1 1 1 1 1 1}

test stage-4.2 {the committed stage benches equal rebuilt ones} -body {
    lmap name {carrier peaking} {
        expr {[::lengthsizer::stage::bench $sizes $name "bin/lengthsizer bench build/ka_dpa/sizes.tcl"]
            eq [read_file [file join $root benches ${name}_ac.sp]]}
    }
} -result {1 1}

# STAGE CHECK
test stage-5.0 {the stage check passes on xschem's netlist} -body {
    dict get [::lengthsizer::stage::check $sizes carrier [xschem_netlist carrier] [scratch check_good]] pass
} -result 1

test stage-5.1 {the stage check fails when L1 is drawn 10 % larger} -body {
    set path [xschem_netlist carrier]
    set text [read_file $path]
    regexp {XL1 \S+ \S+ \S+ inductor2 w=\S+ s=\S+ d=(\S+)} $text -> d
    set wrong [string map [list "d=$d " "d=[expr {$d*1.1}] "] $text]
    set path [write_file [file join [scratch check_bad] carrier.spice] $wrong]
    dict get [::lengthsizer::stage::check $sizes carrier $path [scratch check_bad_run]] pass
} -result 0

test stage-5.2 {a missing netlist fails the check} -body {
    ::lengthsizer::stage::check $sizes carrier [file join [scratch check_none] none.spice] [scratch check_none_run]
} -returnCodes error -match glob -result {*not found*}

test stage-5.3 {a netlist without the stage fails the bench} -body {
    set path [write_file [file join [scratch check_empty] carrier.spice] "* nothing here\n"]
    ::lengthsizer::stage::check $sizes carrier $path [scratch check_empty_run]
} -returnCodes error -match glob -result {*ngspice*}

test stage-5.4 {a bench whose figures are missing is refused} -body {
    ::lengthsizer::ngspice::figures "iq = 1e-3\nzin_re = 25\n" {iq zin_re zin_im yout_re yout_im gain_db}
} -returnCodes error -match glob -result {*zin_im missing*}

# SIZING LOOP
test stage-6.0 {a bench loop that cannot settle is an error, not a size} -body {
    set saved $::lengthsizer::stage::iterations
    set ::lengthsizer::stage::iterations 1
    try {
        ::lengthsizer::stage::design $sizes carrier 3 [scratch no_settle]
    } finally {
        set ::lengthsizer::stage::iterations $saved
    }
} -returnCodes error -match glob -result {*did not settle in 1 passes*}

# SPIRAL GEOMETRY
# A stage spiral keeps its width and turns while L stays within 25 % of the
# value they were chosen for, and chooses them again past that
test stage-6.1 {L 20 % above the chosen value keeps the geometry, 40 % above chooses it again} -body {
    set chosen [dict get $sizes carrier.l1.chosen]
    set near [::lengthsizer::stage::spiral $sizes "carrier L1" carrier.l1 [expr {1.2*$chosen}]]
    set far [::lengthsizer::stage::spiral $sizes "carrier L1" carrier.l1 [expr {1.4*$chosen}]]
    list [expr {[dict get $near chosen] == $chosen}] \
        [expr {[dict get $near w] == [dict get $sizes carrier.l1.w] && [dict get $near nr_r] == [dict get $sizes carrier.l1.nr_r]}] \
        [expr {[dict get $far chosen] == 1.4*$chosen}]
} -result {1 1 1}

test stage-6.2 {L 20 % below keeps the geometry, 40 % below chooses it again} -body {
    set chosen [dict get $sizes carrier.l1.chosen]
    set near [::lengthsizer::stage::spiral $sizes "carrier L1" carrier.l1 [expr {0.8*$chosen}]]
    set far [::lengthsizer::stage::spiral $sizes "carrier L1" carrier.l1 [expr {0.6*$chosen}]]
    list [expr {[dict get $near chosen] == $chosen}] [expr {[dict get $far chosen] == 0.6*$chosen}]
} -result {1 1}

# The current-sheet expression parts from the tool's by 6.14 % on a
# one-turn coil of 2 um metal at d = 40 um and by 17.7 % at 91.44 um, the
# peaking L1 once drawn; on the divider's 10 um coil they agree within 0.4 %
test stage-6.3 {a spiral whose two expressions part by more than the margin is not chosen} -body {
    set margin $::lengthsizer::stage::sheet_margin
    set edge {}
    foreach value {0.0615 0.0613} {
        set ::lengthsizer::stage::sheet_margin $value
        lappend edge [::lengthsizer::stage::agrees 2e-6 2.1e-6 40e-6 1]
    }
    set ::lengthsizer::stage::sheet_margin $margin
    lassign [::lengthsizer::stage::compact peaking.l1 270.78e-12] w s d n
    list {*}$edge [::lengthsizer::stage::agrees 2e-6 2.1e-6 91.44e-6 1] \
        [::lengthsizer::stage::agrees 10e-6 2.1e-6 60.99e-6 1] [::lengthsizer::stage::agrees $w $s $d $n]
} -result {1 0 0 1 1}

# CARRIER LOAD
# At full power the carrier's share of CN is 2 R_CN = R_opt, and the
# inverter at R_opt gives R_opt back; the trap in series adds its reactance
# at f0, which no element of the sizing takes out yet
proc renamed {elements prefix map} {
    lmap element $elements {
        lassign $element kind name a b value
        set nodes [lmap node [list $a $b] {
            expr {[dict exists $map $node] ? [dict get $map $node] : ($node in {0 gnd} ? $node : "$prefix.$node")}
        }]
        list $kind $prefix.$name {*}$nodes $value
    }
}

test stage-7.0 {the carrier sees R_opt through its trap and inverter at full power} -body {
    set r_opt [dict get $sizes stage.r_opt]
    set elements [concat \
        [renamed [::lengthsizer::trap::elements $sizes trap] trap {in collector out middle}] \
        [renamed [::lengthsizer::lines::elements $sizes carrier_inverter] inverter {in middle out cn}] \
        [list [list R share cn 0 $r_opt]]]
    set s11 [dict get [::lengthsizer::network::sparams $elements [list [list collector $r_opt]] \
        [dict get $sizes spec.f0]] s11]
    set load [scale $r_opt [div [add {1.0 0.0} $s11] [sub {1.0 0.0} $s11]]]
    list [near [abs $load] $r_opt [expr {0.05*$r_opt}]] [expr {abs([arg $load]) < 5.0*acos(-1)/180}]
} -result {1 1}

cleanupTests

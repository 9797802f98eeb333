source [file join [file dirname [info script]] common.tcl]

proc wire_file {name text} {
    write_file [file join [scratch wires_$name] wires.txt] $text
}

# Narrow strip: w 3.5 um at h 6.03 um, w/h = 0.5804,
# L' = 2e-7 ln(8/0.5804 + 0.5804/4) = 2e-7 ln(13.93) = 0.5268 pH/um
test wires-1.0 {narrow strip against the hand value} -body {
    format %.4f [expr {[::lengthsizer::wires::per_length 3.5e-6 6.03e-6]*1e6}]
} -result 0.5268

# Wide strip: w/h = 3.317, L' = mu0/(3.317 + 1.393 + 0.667 ln 4.761) = 0.2185 pH/um
test wires-1.1 {wide strip against the hand value} -body {
    format %.4f [expr {[::lengthsizer::wires::per_length 20e-6 6.03e-6]*1e6}]
} -result 0.2185

test wires-1.2 {the two forms meet at w = h within 1 %} -body {
    set narrow [::lengthsizer::wires::per_length 5e-6 5e-6]
    set wide [::lengthsizer::wires::per_length 5.0001e-6 5e-6]
    near [expr {$wide/$narrow}] 1.0 0.01
} -result 1

test wires-1.3 {a non-positive width fails} -body {
    ::lengthsizer::wires::per_length 0 6e-6
} -returnCodes error -match glob -result {*must be positive*}

test wires-2.0 {a wire list reads in metres} -body {
    set path [wire_file good "# comment\nmid rfin 12.6 6.0 metal6\n"]
    ::lengthsizer::wires::read $path
} -result {{mid rfin 1.26e-5 6e-6 metal6}}

test wires-2.1 {a missing wire list fails} -body {
    ::lengthsizer::wires::read [file join $root build none_wires.txt]
} -returnCodes error -match glob -result {*not found*}

test wires-2.2 {a garbled wire line fails} -body {
    ::lengthsizer::wires::read [wire_file garbled "mid rfin 12.6 metal6\n"]
} -returnCodes error -match glob -result {*want 'net toward length width layer'*}

test wires-2.3 {a zero length fails} -body {
    ::lengthsizer::wires::read [wire_file zero "mid rfin 0 6.0 metal6\n"]
} -returnCodes error -match glob -result {*not a positive length*}

test wires-2.4 {an unknown layer fails} -body {
    ::lengthsizer::wires::read [wire_file layer "mid rfin 12.6 6.0 poly\n"]
} -returnCodes error -match glob -result {*no height known for layer 'poly'*}

test wires-2.5 {an empty wire list fails} -body {
    ::lengthsizer::wires::read [wire_file empty "# nothing\n"]
} -returnCodes error -match glob -result {*holds no wire*}

set netlist ".subckt divider rfin out_c out_p gnd
X0 rfin mid cap_cmim l=12.6u w=12.6u
X1 mid out_c cap_cmim l=8.9u w=8.9u
X2 mid out_p cap_cmim l=8.9u w=8.9u
C0 mid gnd 8.0f
.ends"

test wires-3.0 {a wire goes in series at the device it feeds} -body {
    set text [::lengthsizer::wires::insert $netlist {{mid out_c 2.12e-5 3.5e-6 metal6}}]
    list [regexp -line {^X1 mid_wire1 out_c cap_cmim} $text] [regexp -line {^Lwire1 mid mid_wire1_r 1.11\d*e-11$} $text] \
        [regexp -line {^Rwire1 mid_wire1_r mid_wire1 0.109\d*$} $text] [regexp -line {^X0 rfin mid } $text] \
        [lindex [split $text \n] end]
} -result {1 1 1 1 .ends}

test wires-3.1 {a wire that feeds no device fails} -body {
    ::lengthsizer::wires::insert $netlist {{mid gnd 1e-5 3.5e-6 metal6}}
} -returnCodes error -match glob -result {*matches 0 devices*}

test wires-3.2 {a wire that feeds two devices fails} -body {
    ::lengthsizer::wires::insert "$netlist\nX9 mid out_c cap_cmim l=1u w=1u\n.ends" {{mid out_c 1e-5 3.5e-6 metal6}}
} -returnCodes error -match glob -result {*matches 2 devices*}

test wires-3.3 {a netlist without .ends fails} -body {
    ::lengthsizer::wires::insert "X1 mid out_c cap_cmim l=1u w=1u" {{mid out_c 1e-5 3.5e-6 metal6}}
} -returnCodes error -match glob -result {*exactly one .ends*}

test wires-4.0 {node capacitance sums both orders and suffixes} -body {
    set totals [::lengthsizer::wires::node_capacitance "C1 mid gnd 2f\nC2 gnd mid 3.5f\nC3 mid out_c 1f\nC4 rfin gnd 1e-15\n" gnd]
    list [format %.2f [expr {[dict get $totals mid]*1e15}]] [format %.2f [expr {[dict get $totals rfin]*1e15}]] \
        [dict exists $totals out_c]
} -result {5.50 1.00 0}

test wires-4.1 {a garbled capacitance fails} -body {
    ::lengthsizer::wires::node_capacitance "C1 mid gnd lots\n" gnd
} -returnCodes error -match glob -result {*cannot read the number 'lots'*}

# Estimates: wires within 25 %, node capacitances within 30 % or 1 fF
set sizes [dict create divider.wire.out_c.length 20e-6 divider.parasitic.mid 10e-15 divider.parasitic.rfin 2e-15]

proc verdicts {length mid rfin} {
    set rows [::lengthsizer::wires::compare $::sizes [list [list mid out_c $length 3.5e-6 metal6]] \
        "C1 mid gnd ${mid}f\nC2 gnd rfin ${rfin}f\n" divider]
    lmap row $rows {lindex $row 3}
}

test wires-5.0 {estimates just inside their limits pass} -body {
    list [verdicts 24.9e-6 12.9 2.9] [verdicts 15.1e-6 7.1 1.1]
} -result {{1 1 1} {1 1 1}}

test wires-5.1 {estimates just past their limits fail} -body {
    list [verdicts 25.1e-6 13.1 3.1] [verdicts 14.9e-6 6.9 0.9]
} -result {{0 0 0} {0 0 0}}

test wires-5.2 {an assumed wire that is not drawn fails} -body {
    set rows [::lengthsizer::wires::compare $sizes {{mid out_p 2e-5 3.5e-6 metal6}} "C1 mid gnd 10f\nC2 rfin gnd 2f\n" divider]
    lindex $rows 0
} -result {wire:out_c 20e-6 {} 0}

test wires-5.3 {sizes with no estimate fail} -body {
    ::lengthsizer::wires::compare {divider.c 1e-13} {} "" divider
} -returnCodes error -match glob -result {*no divider wire or parasitic estimate*}

# Second calculation of a wired figure: the tool's layout estimate against
# ngspice on a netlist with the same wires and capacitances put in by insert
test wires-6.0 {layout estimate agrees with ngspice on the wired netlist} -body {
    set sizes [default_sizes]
    set folder [scratch wires_sim]
    set lines [list ".subckt divider rfin out_c out_p gnd"]
    set count 0
    foreach {name kind nodes key} $::lengthsizer::divider::instances {
        set size [::lengthsizer::divider::part $sizes $key]
        set params [lmap k {w l s d nr_r b} {
            if {![dict exists $size $k]} continue
            format "%s=%g" $k [dict get $size $k]
        }]
        if {$kind eq "rppd"} {
            lappend nodes gnd
        }
        lappend lines "X$name [join $nodes { }] $kind [join $params { }]"
    }
    dict for {key value} $sizes {
        if {[regexp {^divider\.parasitic\.(\w+)$} $key -> node]} {
            lappend lines "Cp_$node $node gnd $value"
        }
    }
    lappend lines ".ends"
    set wires {}
    foreach toward {rfin out_c out_p} {
        lappend wires [list mid $toward [dict get $sizes divider.wire.$toward.length] \
            [dict get $sizes divider.wire.$toward.width] [dict get $sizes divider.wire.$toward.layer]]
    }
    set netlist [write_file [file join $folder wired.spice] [::lengthsizer::wires::insert [join $lines \n] $wires]]
    set tables [::lengthsizer::limits::read [file join $root signoff dpa.limits.toml]]
    set tables [dict replace $tables corner [lrange [dict get $tables corner] 0 0]]
    set simulated [dict get [::lengthsizer::characterise::divider $sizes $tables $netlist [file join $folder runs]] tt]
    set predicted [::lengthsizer::divider::figures [::lengthsizer::divider::layout_elements $sizes] \
        [::lengthsizer::divider::ports $sizes] 26.5e9 24.25e9 27.5e9]
    list [near [dict get $simulated s11_db] [dict get $predicted s11_db] 0.5] \
        [near [dict get $simulated s21_db] [dict get $predicted s21_db] 0.02] \
        [near [dict get $simulated s23_db] [dict get $predicted s23_db] 0.1]
} -result {1 1 1}

cleanupTests

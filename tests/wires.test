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

test wires-2.6 {the sixth word all is kept} -body {
    ::lengthsizer::wires::read [wire_file all "gnd mid1 14.0 8.0 metal1-4 all\n"]
} -result {{gnd mid1 1.4e-5 8e-6 metal1-4 all}}

test wires-2.7 {a garbled sixth word fails} -body {
    ::lengthsizer::wires::read [wire_file sixth "gnd mid1 14.0 8.0 metal1 every\n"]
} -returnCodes error -match glob -result {*sixth word must be 'all', got 'every'*}

# Metal1 to metal4 undersides: TILD0 0.64 um, then 0.42 + 0.54 um to metal2
# and 0.49 + 0.54 um a layer above it
test wires-2.8 {metal1 to metal4 from the process specification} -body {
    lmap name {metal1 metal2 metal3 metal4} {
        lassign [::lengthsizer::wires::layer $name] height sheet
        format "%.2f %.3f" [expr {$height*1e6}] $sheet
    }
} -result {{0.64 0.110} {1.60 0.088} {2.63 0.088} {3.66 0.088}}

# metal1-4: metal4's underside, 1/(1/0.110 + 3/0.088) = 0.02316 ohm/sq, and
# the inductance of metal4 alone, above that of metal1 alone
test wires-2.9 {a stack takes its highest underside and its sheets in parallel} -body {
    lassign [::lengthsizer::wires::layer metal1-4] height sheet
    lassign [::lengthsizer::wires::values {gnd mid1 20e-6 4e-6 metal1-4}] stack resistance
    lassign [::lengthsizer::wires::values {gnd mid1 20e-6 4e-6 metal4}] top
    lassign [::lengthsizer::wires::values {gnd mid1 20e-6 4e-6 metal1}] bottom
    list [format %.2f [expr {$height*1e6}]] [format %.5f $sheet] [format %.4f $resistance] \
        [expr {$stack == $top}] [expr {$stack > 1.5*$bottom}]
} -result {3.66 0.02316 0.1158 1 1}

test wires-2.10 {a stack out of order or off the table fails} -body {
    lmap name {metal4-1 metal0-3 metal5-8} {
        catch {::lengthsizer::wires::read [wire_file stack "gnd mid1 14.0 8.0 $name\n"]} message
        string match "*no height known for layer '$name'*" $message
    }
} -result {1 1 1}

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

# Two units of a stage, each with its own middle node and CB decoupling
set stage ".subckt carrier in out vcc bias cb gnd
XQCE1a mid1 bias gnd gnd npn13G2 Nx=2
XQCE1b mid1 bias gnd gnd npn13G2 Nx=2
XQCE1c mid1 bias gnd gnd npn13G2 Nx=2
XQCE1d mid1 bias gnd gnd npn13G2 Nx=2
XQCE2a mid2 bias gnd gnd npn13G2 Nx=2
XQCE2b mid2 bias gnd gnd npn13G2 Nx=2
XQCE2c mid2 bias gnd gnd npn13G2 Nx=2
XQCE2d mid2 bias gnd gnd npn13G2 Nx=2
XQCB1 out cb mid1 gnd npn13G2 Nx=8
XQCB2 out cb mid2 gnd npn13G2 Nx=8
XCCB1 cb gnd cap_cmim w=2.1e-5 l=2.1e-5 m=1
XCCB2 cb gnd cap_cmim w=2.1e-5 l=2.1e-5 m=1
XL2 out vcc gnd inductor2 w=6e-6 s=2.1e-6 d=6.8e-5 nr_r=2 m=1
.ends"

proc changed {before after} {
    set lines {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend lines $new
        }
    }
    return $lines
}

# The CB device joins gnd by its substrate only, so the strap takes the four
# CE devices of unit 1 and leaves it and unit 2 alone. Strap 14 x 8 um on
# metal1-4: w/h = 8/3.66 = 2.186, L' = mu0/(2.186 + 1.393 + 0.667 ln 3.630)
# = 0.2831 pH/um, 3.964 pH; R = 0.02316 x 14/8 = 0.0405 ohm.
test wires-3.4 {all puts the four CE devices of a unit behind one wire} -body {
    set text [::lengthsizer::wires::insert $stage {{gnd mid1 1.4e-5 8e-6 metal1-4 all}}]
    list {*}[changed $stage $text] [llength [regexp -all -line -inline {^[LR]wire} $text]]
} -result {{XQCE1a mid1 bias gnd_wire1 gnd npn13G2 Nx=2} {XQCE1b mid1 bias gnd_wire1 gnd npn13G2 Nx=2}\
    {XQCE1c mid1 bias gnd_wire1 gnd npn13G2 Nx=2} {XQCE1d mid1 bias gnd_wire1 gnd npn13G2 Nx=2}\
    {Lwire1 gnd gnd_wire1_r 3.96355e-12} {Rwire1 gnd_wire1_r gnd_wire1 0.0405263} .ends 2}

test wires-3.5 {all that matches no device fails} -body {
    ::lengthsizer::wires::insert $stage {{gnd mid3 1.4e-5 8e-6 metal1 all}}
} -returnCodes error -match glob -result {*gnd toward mid3 matches 0 devices, want one or more*}

test wires-3.6 {without all a wire feeds exactly one device} -body {
    set text [::lengthsizer::wires::insert $stage {{cb mid2 1e-5 3e-6 metal5} {out mid2 2e-5 4e-6 metal6}}]
    set message ""
    catch {::lengthsizer::wires::insert $stage {{gnd mid1 1.4e-5 8e-6 metal1}}} message
    list {*}[lrange [changed $stage $text] 0 0] $message
} -result {{XQCB2 out_wire2 cb_wire1 mid2 gnd npn13G2 Nx=8} {wire gnd toward mid1 matches 4 devices, want one}}

# Of NET twice in a card only the first in node order moves: the emitter of
# a CE device rather than its substrate, the collector of a diode
test wires-3.7 {a card with the net twice moves its first terminal} -body {
    set diode ".subckt diode a gnd\nXQ1 mid mid gnd gnd npn13G2 Nx=1\nXC1 a mid cap_cmim w=1e-5 l=1e-5\n.ends"
    list [lindex [split [::lengthsizer::wires::insert $stage {{gnd mid2 1e-5 4e-6 metal1 all}}] \n] 5] \
        [lindex [split [::lengthsizer::wires::insert $diode {{mid gnd 1e-5 4e-6 metal1}}] \n] 1]
} -result {{XQCE2a mid2 bias gnd_wire1 gnd npn13G2 Nx=2} {XQ1 mid_wire1 mid gnd gnd npn13G2 Nx=1}}

# Two segments of one lead, 3.96355 pH and 0.0405263 ohm each as in
# wires-3.4, go in series behind one wire. The line toward the CB device is
# a lead of its own: 3 um of Metal5 at 4.69 um is 0.5078 pH/um by Wheeler's
# narrow-strip form, and 0.088 ohm/sq over 10/3 squares is 0.2933 ohm.
test wires-3.8 {segments of one lead add up in series} -body {
    set text [::lengthsizer::wires::insert $stage {{gnd mid1 1.4e-5 8e-6 metal1-4 all}
        {cb mid1 1e-5 3e-6 metal5} {gnd mid1 1.4e-5 8e-6 metal1-4 all}}]
    list {*}[lrange [changed $stage $text] 0 0] {*}[regexp -all -line -inline {^[LR]wire\d \S+ \S+ \S+} $text]
} -result {{XQCE1a mid1 bias gnd_wire1 gnd npn13G2 Nx=2} {Lwire1 gnd gnd_wire1_r 7.92711e-12}\
    {Rwire1 gnd_wire1_r gnd_wire1 0.0810526} {Lwire2 cb cb_wire2_r 5.07793e-12} {Rwire2 cb_wire2_r cb_wire2 0.293333}}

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

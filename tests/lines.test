source [file join [file dirname [info script]] common.tcl]

set f0 26.5e9
set omega [expr {2.0*acos(-1)*$f0}]

proc csub_of {sizes key} {
    ::lengthsizer::lines::csub [::lengthsizer::lines::part $sizes tl $key]
}

# Sizes with both end capacitors of a one-section line replaced by MIMs for C
proc with_end_caps {sizes c} {
    set cap [::lengthsizer::devices::cmim_size [expr {$c - [csub_of $sizes l1]/2.0}]]
    foreach k {0 1} {
        dict for {key value} $cap {
            dict set sizes tl.c$k.$key $value
        }
    }
    return $sizes
}

# EQUATIONS

# Z = 35 ohm, 26.5 GHz: L = 35/(2 pi 26.5e9) = 210.2 pH, C = 1/(2 pi 26.5e9 35) = 171.6 fF
test lines-1.0 {a quarter-wave section against the hand values} -body {
    set section [::lengthsizer::lines::pi 35 90 $f0]
    list [format %.1f [expr {[dict get $section l]*1e12}]] [format %.1f [expr {[dict get $section c]*1e15}]]
} -result {210.2 171.6}

# 60 degrees at 35 ohm: L = 35 sin 60/omega = 182.0 pH, C = tan 30/(omega 35) = 99.1 fF
test lines-1.1 {a 60 degree section takes tan(theta/2) at each end} -body {
    set section [::lengthsizer::lines::pi 35 60 $f0]
    list [format %.1f [expr {[dict get $section l]*1e12}]] [format %.1f [expr {[dict get $section c]*1e15}]] \
        [near [dict get $section c] [expr {tan(acos(-1)/6.0)/($omega*35)}] 1e-20]
} -result {182.0 99.1 1}

test lines-1.2 {a section refuses a length outside 0 to 90 degrees} -body {
    list [catch {::lengthsizer::lines::pi 35 0 $f0} message] [string match "*over 0 and at most 90*" $message] \
        [catch {::lengthsizer::lines::pi 35 90.001 $f0}] [catch {::lengthsizer::lines::pi 35 -10 $f0}] \
        [catch {::lengthsizer::lines::pi 35 90 $f0}]
} -result {1 1 1 1 0}

test lines-1.3 {a section refuses a non-positive impedance or frequency} -body {
    list [catch {::lengthsizer::lines::pi -35 90 $f0} message] [string match "*impedance*-35*" $message] \
        [catch {::lengthsizer::lines::pi 0 90 $f0}] [catch {::lengthsizer::lines::pi 35 90 0}] \
        [catch {::lengthsizer::lines::pi 35 90 abc}]
} -result {1 1 1 1 1}

test lines-1.4 {a line is cut into equal sections of at most 90 degrees} -body {
    list [::lengthsizer::lines::split 90] [::lengthsizer::lines::split 180] \
        [llength [::lengthsizer::lines::split 90.001]] [format %.2f [lindex [::lengthsizer::lines::split 200] 0]] \
        [llength [::lengthsizer::lines::split 45]]
} -result {90.0 {90.0 90.0} 2 66.67 1}

test lines-1.5 {a line of no length fails} -body {
    list [catch {::lengthsizer::lines::split 0} message] [string match "*length*positive*" $message] \
        [catch {::lengthsizer::lines::split -90}]
} -result {1 1 1}

# SIZING

test lines-2.0 {a sized quarter-wave line: spiral on value, MIMs make up the spiral csub} -body {
    set sizes [::lengthsizer::lines::size tl 35 90 $f0]
    set c [dict get $sizes tl.c]
    set csub [csub_of $sizes l1]
    list [dict get $sizes tl.sections] [dict get $sizes tl.theta] \
        [near [expr {[dict get $sizes tl.l1.drawn]/[dict get $sizes tl.l1.value]}] 1.0 1e-3] \
        [near [expr {[dict get $sizes tl.c0.value] + $csub/2.0}] $c 0.2e-15] \
        [near [expr {[dict get $sizes tl.c1.value] + $csub/2.0}] $c 0.2e-15] \
        [expr {[::lengthsizer::devices::cmim_value [dict get $sizes tl.c0.w] [dict get $sizes tl.c0.l]] == [dict get $sizes tl.c0.value]}]
} -result {1 90 1 1 1 1}

# The 10 um turn for 360.4 pH has an outer diameter of 160.38 um, just past the
# 160 um limit, so the 60 ohm line falls to 9 um
test lines-2.1 {the spiral is the highest Q at f0 within the outer limit} -body {
    set sizes [::lengthsizer::lines::size tl 60 90 $f0]
    set l [dict get $sizes tl.l]
    set s $::lengthsizer::lines::spiral_space
    set best 0.0
    foreach n {1 2 3} {
        foreach w {10e-6 9e-6 8e-6 7e-6 6e-6 5e-6 4e-6} {
            if {[catch {::lengthsizer::spiral::diameter_total $l $w $s $n} d]
                    || [::lengthsizer::spiral::outer $w $s $d $n] > 160e-6} {
                continue
            }
            set best [expr {max($best, [::lengthsizer::lines::quality $w $s $d $n $f0])}]
        }
    }
    set d10 [::lengthsizer::spiral::diameter_total $l 10e-6 $s 1]
    set chosen [::lengthsizer::lines::quality [dict get $sizes tl.l1.w] $s [dict get $sizes tl.l1.d] [dict get $sizes tl.l1.nr_r] $f0]
    list [dict get $sizes tl.l1.w] [dict get $sizes tl.l1.nr_r] [expr {$chosen == $best}] \
        [format %.2f [expr {[::lengthsizer::spiral::outer 10e-6 $s $d10 1]*1e6}]]
} -result {9e-6 1 1 160.38}

test lines-2.2 {a 180 degree line is two sections with one merged middle MIM} -body {
    set sizes [::lengthsizer::lines::size tl 60 180 $f0]
    set c [dict get $sizes tl.c]
    set middle [expr {[dict get $sizes tl.c1.value] + [csub_of $sizes l1]/2.0 + [csub_of $sizes l2]/2.0}]
    list [dict get $sizes tl.sections] [near $middle [expr {2.0*$c}] 0.3e-15] \
        [expr {[dict get $sizes tl.c1.w] > [dict get $sizes tl.c0.w]}] \
        [dict exists $sizes tl.c3.value] [dict exists $sizes tl.l3.value] \
        [::lengthsizer::lines::instances $sizes tl]
} -result {2 1 1 0 0 {C0 cap_cmim {in gnd} c0 L1 inductor2 {in n1 gnd} l1 C1 cap_cmim {n1 gnd} c1 L2 inductor2 {n1 out gnd} l2 C2 cap_cmim {out gnd} c2}}

# At 1 ohm a quarter-wave needs 6 pH, less than the leads of any spiral
test lines-2.3 {a line whose inductance is below the leads fails and names the line} -body {
    ::lengthsizer::lines::size tl_short 1 90 $f0
} -returnCodes error -match glob -result {lines: tl_short needs 6.006e-12 H a section, below the least spiral*leads alone*}

test lines-2.4 {a line of no length or negative impedance fails} -body {
    list [catch {::lengthsizer::lines::size tl 35 0 $f0} zero] [catch {::lengthsizer::lines::size tl -35 90 $f0} negative] \
        [string match "*length must be a positive*" $zero] [string match "*impedance must be a positive*" $negative]
} -result {1 1 1 1}

test lines-2.5 {a line whose every spiral is over the outer limit fails} -body {
    ::lengthsizer::lines::size tl_high 600 90 $f0
} -returnCodes error -match glob -result {lines: tl_high needs *over the 160 um outer limit}

# NETLIST AND NETWORK

test lines-3.0 {the netlist holds the kit cards as xschem writes them} -body {
    ::lengthsizer::lines::netlist [::lengthsizer::lines::size tl 35 90 $f0] tl
} -result {.subckt tl in out gnd
XC0 in gnd cap_cmim w=1.0445e-5 l=1.0445e-5 m=1
XL1 in out gnd inductor2 w=1e-5 s=2.1e-6 d=8.435e-5 nr_r=1 m=1
XC1 out gnd cap_cmim w=1.0445e-5 l=1.0445e-5 m=1
.ends tl
}

test lines-3.1 {a sizes dict without the line fails} -body {
    list [catch {::lengthsizer::lines::netlist [dict create] tl} message] [string match "*no tl.sections*" $message] \
        [catch {::lengthsizer::lines::elements [dict create tl.sections 1] tl}]
} -result {1 1 1}

# SECTION CHECK IN NGSPICE

set quarter [::lengthsizer::lines::size tl 35 90 $f0]

test lines-4.0 {a sized 90 degree section at 35 ohm passes the section check} -body {
    set result [lindex [::lengthsizer::lines::section_check $quarter tl [scratch lines_quarter]] 0]
    list [dict get $result pass] [near [dict get $result phase_deg] -90.0 3.0] [expr {[dict get $result s11_db] < -25}]
} -result {1 1 1}

# The plan's first form put 1/(omega Z) at the ends in two halves, which at
# 35 ohm is a 60 degree section matched to -18 dB
test lines-4.1 {the old form, 1/(omega Z) split in two, fails phase and s11} -body {
    set wrong [with_end_caps $quarter [expr {0.5/($omega*35)}]]
    set result [lindex [::lengthsizer::lines::section_check $wrong tl [scratch lines_wrong]] 0]
    list [dict get $result pass] [dict get $result phase_pass] [dict get $result s11_pass] \
        [format %.0f [dict get $result phase_deg]] [format %.0f [dict get $result s11_db]]
} -result {0 0 0 -60 -18}

test lines-4.2 {each section of a 180 degree line passes, and the line is 180 degrees} -body {
    set sizes [::lengthsizer::lines::size tl 60 180 $f0]
    set folder [scratch lines_half]
    set passes [lmap result [::lengthsizer::lines::section_check $sizes tl $folder] {dict get $result pass}]
    set line [::lengthsizer::lines::line_check $sizes tl [file join $folder line]]
    list $passes [near [dict get $line phase_deg] -180.0 3.0] [expr {[dict get $line s11_db] < -25}]
} -result {{1 1} 1 1}

test lines-4.3 {the network model predicts the ngspice line} -body {
    set sizes [::lengthsizer::lines::size tl 60 180 $f0]
    set line [::lengthsizer::lines::line_check $sizes tl [scratch lines_predict]]
    set predicted [::lengthsizer::lines::predict $sizes tl]
    list [near [dict get $predicted phase_deg] [dict get $line phase_deg] 0.1] \
        [near [dict get $predicted s21_db] [dict get $line s21_db] 0.01] \
        [near [dict get $predicted s11_db] [dict get $line s11_db] 0.5]
} -result {1 1 1}

test lines-4.4 {a section just past either limit fails} -body {
    lmap figures {
        {phase_deg -93.01 s11_db -30.0 s21_db -0.3}
        {phase_deg -92.99 s11_db -30.0 s21_db -0.3}
        {phase_deg -86.99 s11_db -30.0 s21_db -0.3}
        {phase_deg -90.0 s11_db -24.99 s21_db -0.3}
        {phase_deg -90.0 s11_db -25.01 s21_db -0.3}
    } {
        dict get [::lengthsizer::lines::judge 90.0 $figures] pass
    }
} -result {0 1 0 0 1}

test lines-5.0 {a missing spiral model fails the check} -body {
    ::lengthsizer::lines::section_check $quarter tl [scratch lines_missing] [file join $root build none.lib]
} -returnCodes error -match glob -result {*not found*}

test lines-5.1 {a garbled spiral model fails the check in ngspice} -body {
    set folder [scratch lines_garbled]
    set model [write_file [file join $folder garbled.lib] "this is not a model\n"]
    ::lengthsizer::lines::section_check $quarter tl $folder $model
} -returnCodes error -match glob -result {ngspice reported*}

test lines-5.2 {an empty or garbled ngspice output fails} -body {
    list [catch {::lengthsizer::lines::readings ""} empty] [string match "*missing from the ngspice output*" $empty] \
        [catch {::lengthsizer::lines::readings "phase_deg = -9.0e+01\ns11_db = nan\ns21_db = -0.3\n"} nan] \
        [string match "*not a number*" $nan] \
        [catch {::lengthsizer::lines::readings "phase_deg = -9.0e+0x1\ns11_db = -30\ns21_db = -0.3\n"}]
} -result {1 1 1 1 1}

# A 90 degree section reflects about 1/Q, so below about 18 ohm no spiral of
# 4 um or wider reaches s11 of -25 dB, and the sizing does not refuse it
test lines-4.5 {a sized 90 degree section at 15 ohm passes the section check} -body {
    set sizes [::lengthsizer::lines::size low 15.0 90.0 26.5e9]
    dict get [lindex [::lengthsizer::lines::section_check $sizes low [scratch lines_low]] 0] pass
} -result 1

cleanupTests

source [file join [file dirname [info script]] common.tcl]

# Stand-in for the carrier stage until its own bench gives the values
set f0 26.5e9
set c_out 35e-15
set r_load 60.0
set third [expr {3.0*$f0}]

# SEED

# 1/(2 pi sqrt(70e-12 60e-15)) = 77.7 GHz
test trap-1.0 {the paper's seed resonates at 77.7 GHz} -body {
    format %.1f [expr {[::lengthsizer::trap::seed 60e-15 70e-12]/1e9}]
} -result 77.7

test trap-1.1 {a seed of no capacitance or inductance fails} -body {
    list [catch {::lengthsizer::trap::seed 0 70e-12}] [catch {::lengthsizer::trap::seed 60e-15 -70e-12} message] \
        [string match "*inductance must be a positive*" $message]
} -result {1 1 1}

# SIZING

set sizes [::lengthsizer::trap::size $f0 60e-15 $c_out $r_load]

# 1/((2 pi 79.5e9)^2 C) is 66.8 pH at 60 fF; the solved L sits above it, as
# the spiral's inductance falls with frequency on its skin ladder
test trap-2.0 {the trap is the MIM nearest 60 fF with its notch at 3 f0 in the network model} -body {
    set c [dict get $sizes trap.c.value]
    set ideal [expr {1.0/((2.0*acos(-1)*$third)**2*$c)}]
    list [near $c 60e-15 0.2e-15] [expr {[dict get $sizes trap.c.value] == [dict get [::lengthsizer::devices::cmim_size 60e-15] value]}] \
        [near [dict get $sizes trap.f_notch] $third [expr {0.01*$third}]] \
        [format %.1f [expr {[dict get $sizes trap.l.ideal]*1e12}]] [near [dict get $sizes trap.l.ideal] $ideal 1e-16] \
        [expr {[dict get $sizes trap.l.value] > $ideal}] \
        [near [expr {[dict get $sizes trap.l.drawn]/[dict get $sizes trap.l.value]}] 1.0 1e-3]
} -result {1 1 1 66.8 1 1 1}

test trap-2.1 {the spiral is the highest Q at f0 of those that give the inductance} -body {
    set l [dict get $sizes trap.l.value]
    set s [dict get $sizes trap.l.s]
    set best 0.0
    foreach n {1 2 3} {
        foreach w $::lengthsizer::trap::spiral_widths {
            if {[catch {::lengthsizer::spiral::diameter_total $l $w $s $n} d]} {
                continue
            }
            set best [expr {max($best, [::lengthsizer::lines::quality $w $s $d $n $f0])}]
        }
    }
    list [dict get $sizes trap.l.w] [dict get $sizes trap.l.nr_r] \
        [near [::lengthsizer::lines::quality [dict get $sizes trap.l.w] $s [dict get $sizes trap.l.d] [dict get $sizes trap.l.nr_r] $f0] $best 1e-9]
} -result {3e-6 1 1}

# 100 fF leaves about 60 pH, below the least 2 um turn, so the MIM shrinks
test trap-2.2 {a capacitor too large for any spiral gives way to a smaller one} -body {
    set large [::lengthsizer::trap::size $f0 100e-15 $c_out $r_load]
    list [expr {[dict get $large trap.c.value] < 100e-15}] [dict get $large trap.c_target] \
        [near [dict get $large trap.f_notch] $third [expr {0.01*$third}]]
} -result {1 100e-15 1}

test trap-2.3 {a trap no spiral fits fails} -body {
    set saved $::lengthsizer::trap::outer_limit
    set ::lengthsizer::trap::outer_limit 10e-6
    set status [catch {::lengthsizer::trap::size $f0 60e-15 $c_out $r_load} message]
    set ::lengthsizer::trap::outer_limit $saved
    list $status [string match "trap: no spiral fits*" $message]
} -result {1 1}

test trap-2.4 {non-positive inputs fail} -body {
    list [catch {::lengthsizer::trap::size 0 60e-15 $c_out $r_load}] \
        [catch {::lengthsizer::trap::size $f0 60e-15 -35e-15 $r_load} message] \
        [string match "*output capacitance must be a positive*" $message] \
        [catch {::lengthsizer::trap::size $f0 60e-15 $c_out 0}] \
        [catch {::lengthsizer::trap::size $f0 junk $c_out $r_load}]
} -result {1 1 1 1 1}

test trap-2.5 {the netlist holds the kit cards as xschem writes them} -body {
    set lines [split [::lengthsizer::trap::netlist $sizes trap] \n]
    list [lindex $lines 0] [regexp {^XC1 in out cap_cmim w=\S+ l=\S+ m=1$} [lindex $lines 1]] \
        [regexp {^XL1 in out gnd inductor2 w=3e-6 s=2.1e-6 d=\S+ nr_r=1 m=1$} [lindex $lines 2]] [lindex $lines 3]
} -result {{.subckt trap in out gnd} 1 1 {.ends trap}}

# NOTCH IN NGSPICE

test trap-3.0 {the sized trap's ngspice notch is within 2 % of 79.5 GHz} -body {
    set result [::lengthsizer::trap::check $sizes trap $c_out $r_load [scratch trap_sized]]
    list [dict get $result pass] [near [dict get $result f_notch] 79.5e9 [expr {0.02*79.5e9}]] \
        [near [dict get $result f_notch] [dict get $sizes trap.f_notch] 0.1e9] \
        [expr {[dict get $result attenuation_db] < -10}]
} -result {1 1 1 1}

# 20 % more L moves the notch down by about 9 %
test trap-3.1 {a spiral 20 % larger fails the check} -body {
    set l [expr {1.2*[dict get $sizes trap.l.value]}]
    set large [::lengthsizer::trap::with_spiral $sizes trap $l [dict get $sizes trap.l.w] \
        [dict get $sizes trap.l.s] [dict get $sizes trap.l.nr_r]]
    set result [::lengthsizer::trap::check $large trap $c_out $r_load [scratch trap_large]]
    list [dict get $result pass] [expr {[dict get $result f_notch] < 0.98*$third}]
} -result {0 1}

test trap-3.2 {a notch just past 2 % fails} -body {
    lmap ratio {1.0201 1.0199 0.9799 0.9801} {
        dict get [::lengthsizer::trap::judge $f0 [dict create f_notch [expr {$ratio*$third}] attenuation_db -15]] pass
    }
} -result {0 1 0 1}

test trap-3.3 {an empty or garbled ngspice output fails} -body {
    list [catch {::lengthsizer::trap::readings ""} empty] [string match "*missing from the ngspice output*" $empty] \
        [catch {::lengthsizer::trap::readings "f_notch = 7.95e+1O\nattenuation_db = -15\n"} garbled] \
        [string match "*not a number*" $garbled] \
        [catch {::lengthsizer::trap::readings "f_notch = 7.95e+10\n"} missing] [string match "*attenuation_db missing*" $missing]
} -result {1 1 1 1 1 1}

test trap-3.4 {a missing or garbled spiral model fails the check} -body {
    set folder [scratch trap_garbled]
    set model [write_file [file join $folder garbled.lib] "this is not a model\n"]
    list [catch {::lengthsizer::trap::check $sizes trap $c_out $r_load $folder [file join $root build none.lib]} missing] \
        [string match "*not found*" $missing] \
        [catch {::lengthsizer::trap::check $sizes trap $c_out $r_load $folder $model} garbled] \
        [string match "ngspice reported*" $garbled]
} -result {1 1 1 1}

cleanupTests

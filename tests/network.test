source [file join [file dirname [info script]] common.tcl]

proc sdb {s name} { db [dict get $s $name] }

# Matched 6 dB pi attenuator in 50 ohm: 150.48 ohm shunts, 37.35 ohm series
test network-1.0 {resistive attenuator against the hand value} -body {
    set elements {{R a p1 0 150.48} {R b p1 p2 37.35} {R c p2 0 150.48}}
    set s [::lengthsizer::network::sparams $elements {{p1 50} {p2 50}} 1e9]
    list [near [sdb $s s21] -6.0 0.01] [expr {[sdb $s s11] < -40}] \
        [near [re [dict get $s s21]] [re [dict get $s s12]] 1e-12]
} -result {1 1 1}

# Series 50 ohm between a 50 ohm and a 25 ohm port: Zin 75, s11 = 1/5,
# Zout 100, s22 = 3/5, s21 = 2 (25/125) sqrt(50/25)
test network-1.1 {unequal reference impedances in both orders} -body {
    set elements {{R a p1 p2 50}}
    set forward [::lengthsizer::network::sparams $elements {{p1 50} {p2 25}} 1e9]
    set reverse [::lengthsizer::network::sparams $elements {{p1 25} {p2 50}} 1e9]
    list [format %.4f [re [dict get $forward s11]]] [format %.4f [re [dict get $forward s22]]] \
        [format %.4f [re [dict get $reverse s11]]] [format %.4f [re [dict get $forward s21]]] \
        [format %.4f [re [dict get $reverse s21]]]
} -result {0.2000 0.6000 0.6000 0.5657 0.5657}

# Series L at resonance with series C is a through connection
test network-1.2 {series LC at resonance} -body {
    set f 26.5e9
    set l 300e-12
    set c [expr {1.0/((2*acos(-1)*$f)**2*$l)}]
    set s [::lengthsizer::network::sparams [list [list L l p1 x $l] [list C c x p2 $c]] {{p1 50} {p2 50}} $f]
    list [expr {[sdb $s s11] < -100}] [near [sdb $s s21] 0.0 1e-9]
} -result {1 1}

test network-2.0 {a port on no element is refused} -body {
    ::lengthsizer::network::sparams {{R a p1 0 50}} {{p1 50} {p9 50}} 1e9
} -returnCodes error -match glob -result {*port p9 is on no element*}

test network-2.1 {a non-positive reference impedance is refused} -body {
    ::lengthsizer::network::sparams {{R a p1 0 50}} {{p1 0}} 1e9
} -returnCodes error -match glob -result {*must be positive*}

test network-2.2 {a floating node is an error} -body {
    ::lengthsizer::network::sparams {{R a p1 0 50} {C c x y 1e-15}} {{p1 50}} 1e9
} -returnCodes error -match glob -result {*singular network*}

test network-2.3 {a garbled element is refused} -body {
    ::lengthsizer::network::sparams {{R a p1}} {{p1 50}} 1e9
} -returnCodes error -match glob -result {*garbled element*}

test network-2.4 {a non-positive frequency is refused} -body {
    ::lengthsizer::network::sparams {{R a p1 0 50}} {{p1 50}} 0
} -returnCodes error -match glob -result {*frequency must be positive*}

cleanupTests

source [file join [file dirname [info script]] common.tcl]

# Second review of the plan, case 2: the carrier's quarter-wave inverter.
# A pi inverter built around the shunt L2C (shunt L, series C, shunt L) is
# high-pass and gives +90 degrees; the low-pass pi (shunt C, series L,
# shunt C) gives -90 degrees. Only the low-pass one sums in phase with TL2.

proc phase21 {elements z f} {
    set s [::lengthsizer::network::sparams $elements [list [list a $z] [list b $z]] $f]
    expr {round([arg [dict get $s s21]]*180.0/acos(-1))}
}

set f 26.5e9
set z 35.0
set omega [expr {2*acos(-1)*$f}]
set l [expr {$z/$omega}]
set c [expr {1.0/($omega*$z)}]

test review-2.0 {low-pass pi inverter delays by 90 degrees} -body {
    phase21 [list [list C c1 a 0 $c] [list L l a b $l] [list C c2 b 0 $c]] $z $f
} -result -90

test review-2.1 {high-pass pi around a shunt inductor advances by 90 degrees} -body {
    phase21 [list [list L l1 a 0 $l] [list C c a b $c] [list L l2 b 0 $l]] $z $f
} -result 90

# With TL1 near -90 degrees the carrier arrives at CN at 0 degrees through the
# high-pass inverter and at -180 degrees through the low-pass one, the same as
# the peaking branch through TL2 (-90 - 90).
test review-2.2 {only the low-pass inverter sums in phase with TL2} -body {
    set tl1 -90
    set tl2 -180
    set low [phase21 [list [list C c1 a 0 $c] [list L l a b $l] [list C c2 b 0 $c]] $z $f]
    set high [phase21 [list [list L l1 a 0 $l] [list C c a b $c] [list L l2 b 0 $l]] $z $f]
    list [expr {$tl1 + $low - $tl2}] [expr {($tl1 + $high - $tl2) % 360}]
} -result {0 180}

cleanupTests

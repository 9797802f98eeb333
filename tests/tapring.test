source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set env(KLAYOUT_PATH) [file join $kit libs.tech klayout]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set work [file join $root build tests tap_ring]
file delete -force $work
file mkdir $work

proc tap_ring {gds args} {
    run $::python [file join $::root layout tap_ring.py] $gds {*}$args
}

proc case {name} {
    file join $::work $name.gds
}

# CASES
# The kit's npn13G2 PCell draws the HBTs, so the cases are made here and
# never committed
lassign [run klayout -zz -r [file join $root tests cases tap_ring cases.py] -rd out=$work] status output
if {$status != 0} {
    puts stderr "cases.py failed: $output"
}

# RING CHECK

test tapring-1 {a closed ring around two HBTs passes} -body {
    tap_ring [case closed]
} -match regexp -result {^0 \{closed: tap ring ok: 320 ptap contacts, ring 115\.200 um along its centre line, largest gap 0\.200 um \(LU\.d1 limit 12 um\), 2 HBTs enclosed\}$}

# The case draws one contact every pitch along the centre line, the four
# corners shared: 2 (36 + 21.6) = 115.2 um of centre line, and
# 115.2 / 0.36 = 320 contacts.
test tapring-2 {contacts of the closed ring against its drawn length over the pitch} -body {
    set dims [string trim [read [set channel [open [file join $work closed.dims]]]]][close $channel]
    set length [expr {2 * ([dict get $dims width] + [dict get $dims height])}]
    set expected [expr {round($length / [dict get $dims pitch])}]
    lassign [tap_ring [case closed]] status output
    regexp {(\d+) ptap contacts, ring ([0-9.]+) um} $output -> contacts measured
    list $status [expr {$contacts == $expected}] [expr {abs($measured - $length) < 0.001}] $expected
} -result {0 1 1 320}

test tapring-3 {a gap of 12.1 um fails at its place} -body {
    tap_ring [case gap_wide]
} -result {1 {tap_ring: gap_wide: gap of 12.100 um in the ring at (-8.000, 1.810) um, over the LU.d1 limit of 12 um}}

test tapring-4 {a gap of 11.9 um passes} -body {
    tap_ring [case gap_near]
} -match glob -result {0 {gap_near: tap ring ok: 288 ptap contacts, * largest gap 11.900 um *}}

test tapring-5 {an HBT left outside the ring fails} -body {
    tap_ring [case outside]
} -result {1 {tap_ring: outside: HBT at (30.925, 0.225) um is outside the ring}}

test tapring-6 {a ring on another labelled net fails} -body {
    tap_ring [case other_net]
} -match glob -result {1 {tap_ring: other_net: ring not on ground: 320 of 320 ring contacts have Metal1 on a net labelled vcc, not gnd, *}}

test tapring-7 {the same ring passes when its own label is the ground} -body {
    lindex [tap_ring [case other_net] --ground vcc] 0
} -result 0

test tapring-8 {two separate rings fail} -body {
    tap_ring [case two_rings]
} -match glob -result {1 {tap_ring: two_rings: more than one ring: 2 rings of ptap contacts, *}}

test tapring-9 {a missing GDS fails} -body {
    lindex [tap_ring [file join $work nothing.gds]] 0
} -result 2

test tapring-10 {a garbled GDS fails} -body {
    set channel [open [file join $work garbled.gds] w]
    puts $channel "not a stream"
    close $channel
    lindex [tap_ring [file join $work garbled.gds]] 0
} -result 2

test tapring-11 {a GDS with no HBT fails} -body {
    lassign [tap_ring [case no_hbt]] status output
    list $status [string match "*no HBT*" $output]
} -result {2 1}

test tapring-12 {a missing top cell fails} -body {
    lassign [tap_ring [case closed] --cell carrier] status output
    list $status [string match "*no cell carrier*" $output]
} -result {2 1}

# RENDER

test render-1 {a case is drawn to a PNG} -body {
    set png [file join $work closed.png]
    lassign [run $python [file join $root layout render.py] [case closed] $png --width 400] status output
    list $status [expr {[file exists $png] && [file size $png] > 0}]
} -result {0 1}

cleanupTests

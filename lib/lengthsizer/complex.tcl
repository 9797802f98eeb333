namespace eval ::lengthsizer::cx {
    # two-element lists {re im}, as in math::complexnumbers
    namespace import ::math::complexnumbers::complex
    namespace export re im add sub mul div inv abs arg db scale real
}

proc ::lengthsizer::cx::real {x} { return [list [expr {double($x)}] 0.0] }
proc ::lengthsizer::cx::re {z} { return [lindex $z 0] }
proc ::lengthsizer::cx::im {z} { return [lindex $z 1] }
proc ::lengthsizer::cx::add {a b} { ::math::complexnumbers::+ $a $b }
proc ::lengthsizer::cx::sub {a b} { ::math::complexnumbers::- $a $b }
proc ::lengthsizer::cx::mul {a b} { ::math::complexnumbers::* $a $b }

proc ::lengthsizer::cx::div {a b} {
    lassign $b c d
    if {$c == 0.0 && $d == 0.0} {
        error "complex division by zero"
    }
    ::math::complexnumbers::/ $a $b
}

proc ::lengthsizer::cx::inv {z} { div {1.0 0.0} $z }
proc ::lengthsizer::cx::abs {z} { expr {hypot([lindex $z 0], [lindex $z 1])} }
proc ::lengthsizer::cx::arg {z} { expr {atan2([lindex $z 1], [lindex $z 0])} }
proc ::lengthsizer::cx::scale {k z} { list [expr {$k*[lindex $z 0]}] [expr {$k*[lindex $z 1]}] }

# Magnitude in dB, floored at -300 dB so an exact zero stays a number
proc ::lengthsizer::cx::db {z} {
    set mag [abs $z]
    if {$mag < 1e-15} {
        return -300.0
    }
    expr {20.0*log10($mag)}
}

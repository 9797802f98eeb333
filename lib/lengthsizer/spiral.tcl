package require Tcl 8.6
package provide lengthsizer::spiral 0.1

namespace eval ::lengthsizer::spiral {
    namespace export inductance current_sheet diameter minimum length rdc skin_ratio \
        ladder csub series_z elements write_model fit lead_length lead_gap elliptic_ratio \
        lead total diameter_total rdc_at temperature_coefficient

    variable pi [expr {acos(-1.0)}]
    variable mu0 1.25663706212e-6

    # TOPMETAL2, SG13G2 PROCESS SPECIFICATION
    variable sheet 0.011                ;# RSTM2 typical, ohm/sq
    variable coefficient 3.8e-3         ;# TC1RSTM2, 1/K
    variable thickness 3.0e-6           ;# TTM2
    variable area_capacitance 3.35e-6   ;# to substrate, F/m2 (3.35 aF/um2)

    # TOPMETAL1, LEADS OF TWO OR MORE TURNS
    variable topmetal1_sheet 0.018              ;# RSTM1 typical, ohm/sq
    variable topmetal1_coefficient 3.7e-3       ;# TC1RSTM1, 1/K
    variable topmetal1_capacitance 6.02e-6      ;# 6.03 um of oxide to substrate

    # Sheet values hold at T0 = 27 degC (process specification 1.2), the TNOM of ngspice
    variable nominal 27.0

    # OCTAGON COEFFICIENTS, MOHAN ET AL. 1999
    variable wheeler_coefficients {2.25 3.55}
    variable current_sheet_coefficients {1.07 2.29 0.0 0.19}

    # The PCell snaps d down to 10 nm and works in um on a 5 nm grid
    variable grid 1e-8
    variable lead_base 31e-6            ;# pins from y = -1 um, outer turn from y = 30 um

    # SKIN LADDER
    # Sections {a b}: R = a*Rdc in parallel with L = b*Rdc (b in s), fitted by
    # [fit 3] to skin_ratio on 1 to 100 GHz. The series inductor is trimmed so
    # that Im(Z)/omega equals total at the reference frequency.
    variable sections {
        0.461797249158762 8.01417731303668e-11
        1.00367957189027 1.62640036666832e-11
        3.98820283548838 9.08320933972776e-12
    }
    variable reference 26.5e9
}

# CHECKS

proc ::lengthsizer::spiral::check_positive {what value} {
    if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
        return -code error -errorcode {LENGTHSIZER SPIRAL VALUE} \
            "spiral: $what must be a positive number, got '$value'"
    }
}

proc ::lengthsizer::spiral::check_temperature {value} {
    if {![string is double -strict $value] || !($value > -273.15 && $value < Inf)} {
        return -code error -errorcode {LENGTHSIZER SPIRAL VALUE} \
            "spiral: temperature must be a number of degC above absolute zero, got '$value'"
    }
}

proc ::lengthsizer::spiral::check_geometry {w s d n} {
    check_positive width $w
    check_positive space $s
    check_positive diameter $d
    if {![string is entier -strict $n] || $n < 1} {
        return -code error -errorcode {LENGTHSIZER SPIRAL VALUE} \
            "spiral: turns must be an integer of 1 or more, got '$n'"
    }
}

# GEOMETRY

proc ::lengthsizer::spiral::outer {w s d n} {
    expr {$d + 2.0*$n*$w + 2.0*($n - 1)*$s}
}

# Centre-line octagon perimeters of the turns, leads and underpass excluded
proc ::lengthsizer::spiral::length {w s d n} {
    check_geometry $w $s $d $n
    expr {8.0*(sqrt(2.0) - 1.0)*$n*($d + $w + ($n - 1)*($w + $s))}
}

# Both leads run from the pins at y = -1 um to the lower edge of the innermost
# turn, at y = 30 um + (n - 1)(w + s)
proc ::lengthsizer::spiral::lead_length {w s n} {
    variable lead_base
    check_geometry $w $s 1 $n
    expr {$lead_base + ($n - 1)*($w + $s)}
}

# From three turns on the leads move outside the bottom crossings, to
# x = +-(x_via + 1.5w + s). The 20 nm are the PCell's two grid steps in x_via.
proc ::lengthsizer::spiral::lead_gap {w s n} {
    check_geometry $w $s 1 $n
    if {$n <= 2} {
        return $s
    }
    set via [expr {$w/sqrt(2.0) + $s/2 + 0.4143*$s + 2e-8}]
    expr {2*($via + $w + $s)}
}

# inductor_minD of the PCell utility functions, with the 10 nm grid of genLayout
proc ::lengthsizer::spiral::minimum {w s n} {
    check_geometry $w $s 1 $n
    set w [expr {[snap [expr {$w*5e5}]]*2}]
    set s [snap [expr {$s*1e6}]]
    set root2 [expr {sqrt(2.0)}]
    set ratio [expr {1.0 + $root2}]
    if {$n == 1} {
        set minimum [expr {[snap [expr {($s + 2*$w)*$ratio/2 + 0.02}]]*2}]
    } elseif {$n == 2} {
        set inner [expr {[snap [expr {$w/$root2 + $s/2}]] + [snap [expr {$s*0.4143}]]}]
        set minimum [snap [expr {($inner + 0.02 + $w)*2*$ratio + 0.01}]]
    } else {
        set inner [expr {[snap [expr {$w/$root2 + $s/2}]] + [snap [expr {$s*0.4143}]]}]
        set minimum [snap [expr {($inner*2 + 2*$s + 4*$w)*$ratio}]]
    }
    expr {$minimum/1e6}
}

# GridFix of the PCell, in um
proc ::lengthsizer::spiral::snap {value} {
    expr {floor($value*200 + 0.001)/200.0}
}

# INDUCTANCE

proc ::lengthsizer::spiral::inductance {w s d n} {
    variable mu0
    variable wheeler_coefficients
    check_geometry $w $s $d $n
    lassign $wheeler_coefficients k1 k2
    set out [outer $w $s $d $n]
    set mean [expr {($out + $d)/2}]
    set fill [expr {($out - $d)/($out + $d)}]
    expr {$k1*$mu0*$n*$n*$mean/(1 + $k2*$fill)}
}

proc ::lengthsizer::spiral::current_sheet {w s d n} {
    variable mu0
    variable current_sheet_coefficients
    check_geometry $w $s $d $n
    lassign $current_sheet_coefficients c1 c2 c3 c4
    set out [outer $w $s $d $n]
    set mean [expr {($out + $d)/2}]
    set fill [expr {($out - $d)/($out + $d)}]
    expr {$mu0*$n*$n*$mean*$c1/2*(log($c2/$fill) + $c3*$fill + $c4*$fill*$fill)}
}

# K(k)/K(k'), Hilberg's closed form
proc ::lengthsizer::spiral::elliptic_ratio {k} {
    variable pi
    if {![string is double -strict $k] || !($k > 0 && $k < 1)} {
        return -code error -errorcode {LENGTHSIZER SPIRAL VALUE} \
            "spiral: modulus must lie between 0 and 1, got '$k'"
    }
    if {$k <= sqrt(0.5)} {
        set root [expr {sqrt(sqrt(1 - $k*$k))}]
        return [expr {$pi/log(2*(1 + $root)/(1 - $root))}]
    }
    set root [expr {sqrt($k)}]
    expr {log(2*(1 + $root)/(1 - $root))/$pi}
}

# Coplanar strips with opposite currents, L' = mu0*K(k)/K(k')
proc ::lengthsizer::spiral::lead {w s n} {
    variable mu0
    set gap [lead_gap $w $s $n]
    set k [expr {$gap/($gap + 2*$w)}]
    expr {$mu0*[elliptic_ratio $k]*[lead_length $w $s $n]}
}

proc ::lengthsizer::spiral::total {w s d n} {
    expr {[inductance $w $s $d $n] + [lead $w $s $n]}
}

# Closed-form inverse of inductance: with half = n*w + (n-1)*s and
# scale = L/(k1*mu0*n^2), the mean diameter solves mean^2 - scale*mean - scale*k2*half = 0
proc ::lengthsizer::spiral::diameter {l w s n} {
    variable mu0
    variable wheeler_coefficients
    variable grid
    check_positive inductance $l
    check_geometry $w $s 1 $n
    lassign $wheeler_coefficients k1 k2
    set half [expr {$n*$w + ($n - 1)*$s}]
    set scale [expr {$l/($k1*$mu0*$n*$n)}]
    set mean [expr {($scale + sqrt($scale*$scale + 4*$scale*$k2*$half))/2}]
    set d [expr {$mean - $half}]

    # Round up so that the PCell, which rounds down, draws this exact value
    set steps [expr {round(1.0/$grid)}]
    set d [expr {ceil($d*$steps - 1e-6)/$steps}]
    set floor [minimum $w $s $n]
    if {$d < $floor} {
        return -code error -errorcode {LENGTHSIZER SPIRAL SMALL} \
            [format "spiral: %.4g H needs d = %.4g m, below the PCell minimum of %.4g m\
                for w = %g, s = %g, nr_r = %d" $l $d $floor $w $s $n]
    }
    return $d
}

proc ::lengthsizer::spiral::diameter_total {l w s n} {
    check_positive inductance $l
    set leads [lead $w $s $n]
    if {$leads >= $l} {
        return -code error -errorcode {LENGTHSIZER SPIRAL SMALL} \
            [format "spiral: the leads alone have %.4g H, not below the %.4g H asked for\
                (w = %g, s = %g, nr_r = %d)" $leads $l $w $s $n]
    }
    try {
        diameter [expr {$l - $leads}] $w $s $n
    } trap {LENGTHSIZER SPIRAL SMALL} message {
        return -code error -errorcode {LENGTHSIZER SPIRAL SMALL} \
            [format "%s, leaving %.4g H of %.4g H to the coil" $message [expr {$l - $leads}] $l]
    }
}

# RESISTANCE AND CAPACITANCE

# Sheet resistance, area capacitance and temperature coefficient of the leads,
# which the PCell draws in TopMetal2 for one turn and in TopMetal1, under the
# coil, for more
proc ::lengthsizer::spiral::lead_layer {n} {
    variable sheet
    variable area_capacitance
    variable coefficient
    variable topmetal1_sheet
    variable topmetal1_capacitance
    variable topmetal1_coefficient
    if {$n == 1} {
        return [list $sheet $area_capacitance $coefficient]
    }
    list $topmetal1_sheet $topmetal1_capacitance $topmetal1_coefficient
}

proc ::lengthsizer::spiral::rdc {w s d n} {
    variable sheet
    set coil [expr {$sheet*[length $w $s $d $n]/$w}]
    set leads [expr {[lindex [lead_layer $n] 0]*2*[lead_length $w $s $n]/$w}]
    expr {$coil + $leads}
}

# Coefficient of the whole Rdc, the coil and lead coefficients weighted by
# their resistance at T0, so that Rdc stays exact at every temperature
proc ::lengthsizer::spiral::temperature_coefficient {w s d n} {
    variable sheet
    variable coefficient
    set coil [expr {$sheet*[length $w $s $d $n]/$w}]
    lassign [lead_layer $n] lead_sheet - lead_coefficient
    set leads [expr {$lead_sheet*2*[lead_length $w $s $n]/$w}]
    expr {($coil*$coefficient + $leads*$lead_coefficient)/($coil + $leads)}
}

# Resistance scale against T0, temperature in degC
proc ::lengthsizer::spiral::scale {w s d n temperature} {
    variable nominal
    check_temperature $temperature
    expr {1 + [temperature_coefficient $w $s $d $n]*($temperature - $nominal)}
}

proc ::lengthsizer::spiral::rdc_at {w s d n temperature} {
    expr {[rdc $w $s $d $n]*[scale $w $s $d $n $temperature]}
}

# Current on both faces of the strip: R/Rdc = x/(1 - exp(-x)), x = t/(2*depth)
proc ::lengthsizer::spiral::skin_ratio {f {temperature 27.0}} {
    variable pi
    variable mu0
    variable sheet
    variable coefficient
    variable thickness
    variable nominal
    check_positive frequency $f
    check_temperature $temperature
    set resistivity [expr {$sheet*(1 + $coefficient*($temperature - $nominal))*$thickness}]
    set depth [expr {sqrt($resistivity/($pi*$f*$mu0))}]
    set x [expr {$thickness/(2*$depth)}]
    expr {$x/(1 - exp(-$x))}
}

proc ::lengthsizer::spiral::csub {w s d n} {
    variable area_capacitance
    set coil [expr {$area_capacitance*[length $w $s $d $n]*$w}]
    set leads [expr {[lindex [lead_layer $n] 1]*2*[lead_length $w $s $n]*$w}]
    expr {$coil + $leads}
}

# SKIN LADDER

proc ::lengthsizer::spiral::ladder {} {
    variable sections
    return [concat {*}$sections]
}

# Ladder inductance per ohm of Rdc at f, in s
proc ::lengthsizer::spiral::ladder_inductance {f} {
    variable pi
    set omega [expr {2*$pi*$f}]
    set total 0.0
    foreach {a b} [ladder] {
        set total [expr {$total + $b/(1 + ($omega*$b/$a)**2)}]
    }
    return $total
}

proc ::lengthsizer::spiral::trim {} {
    variable reference
    ladder_inductance $reference
}

# Least squares on the relative error of R/Rdc at 41 points, 1 to 100 GHz.
# Nelder-Mead moves the log corner frequencies and the section resistances
# follow from a linear solve at each step.
proc ::lengthsizer::spiral::fit {count} {
    variable pi
    set points {}
    for {set i 0} {$i <= 40} {incr i} {
        set f [expr {1e9*10**($i/20.0)}]
        lappend points $f [skin_ratio $f]
    }
    set start {}
    for {set k 0} {$k < $count} {incr k} {
        lappend start [expr {log(2e9*50**(double($k)/max(1, $count - 1)))}]
    }
    set corners [lmap value [minimise [list [namespace current]::fit_error $points] $start 400] {
        expr {exp($value)}
    }]
    set resistances [fit_resistances $points $corners]
    set constants {}
    foreach a $resistances corner $corners {
        lappend constants $a [expr {$a/(2*$pi*$corner)}]
    }
    return $constants
}

proc ::lengthsizer::spiral::fit_rows {points corners} {
    set rows {}
    foreach {f target} $points {
        set row {}
        foreach corner $corners {
            set u [expr {($f/$corner)**2}]
            lappend row [expr {$u/(1 + $u)/$target}]
        }
        lappend rows $row [expr {($target - 1)/$target}]
    }
    return $rows
}

proc ::lengthsizer::spiral::fit_resistances {points corners} {
    set count [llength $corners]
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    set vector [lrepeat $count 0.0]
    foreach {row target} [fit_rows $points $corners] {
        for {set i 0} {$i < $count} {incr i} {
            set weight [lindex $row $i]
            lset vector $i [expr {[lindex $vector $i] + $weight*$target}]
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $weight*[lindex $row $j]}]
            }
        }
    }
    solve $matrix $vector
}

proc ::lengthsizer::spiral::fit_error {points logs} {
    set corners [lmap value $logs {expr {exp($value)}}]
    set resistances [fit_resistances $points $corners]
    set total 0.0
    foreach {row target} [fit_rows $points $corners] {
        set error [expr {-$target}]
        foreach g $row a $resistances {
            set error [expr {$error + $g*$a}]
        }
        set total [expr {$total + $error*$error}]
    }
    return $total
}

# Gaussian elimination without pivoting; the normal equations are positive definite
proc ::lengthsizer::spiral::solve {matrix vector} {
    set count [llength $vector]
    for {set i 0} {$i < $count} {incr i} {
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            set factor [expr {[lindex $matrix $k $i]/[lindex $matrix $i $i]}]
            for {set j $i} {$j < $count} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor*[lindex $matrix $i $j]}]
            }
            lset vector $k [expr {[lindex $vector $k] - $factor*[lindex $vector $i]}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j]*[lindex $result $j]}]
        }
        lset result $i [expr {$sum/[lindex $matrix $i $i]}]
    }
    return $result
}

proc ::lengthsizer::spiral::minimise {command start iterations} {
    set count [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + 0.7}]
        lappend simplex $point
    }
    set values [lmap point $simplex {{*}$command $point}]

    for {set step 0} {$step < $iterations} {incr step} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set worst [lindex $simplex end]
        set centre {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach point [lrange $simplex 0 end-1] {
                set sum [expr {$sum + [lindex $point $j]}]
            }
            lappend centre [expr {$sum/$count}]
        }
        set reflected [lmap c $centre x $worst {expr {2*$c - $x}}]
        set value [{*}$command $reflected]
        if {$value < [lindex $values 0]} {
            set expanded [lmap c $centre x $worst {expr {3*$c - 2*$x}}]
            set expanded_value [{*}$command $expanded]
            if {$expanded_value < $value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $value
            }
        } elseif {$value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $value
        } else {
            set contracted [lmap c $centre x $worst {expr {($c + $x)/2}}]
            set contracted_value [{*}$command $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i <= $count} {incr i} {
                    set point [lmap b $best x [lindex $simplex $i] {expr {($b + $x)/2}}]
                    lset simplex $i $point
                    lset values $i [{*}$command $point]
                }
            }
        }
    }
    lindex $simplex [lindex [lsort -real -indices $values] 0]
}

# NETWORK

# Series branch p-m: l (coil and leads), then rdc, then each ladder pair {R L} in parallel.
# csub is split in half, one half from p and one from m to sub.
# The resistors follow the temperature and every inductor keeps its T0 value.
# Scaling each R_k with L_k fixed moves each corner with the resistivity, as
# the skin depth does, so the ladder stays Rdc*g(f/f_delta) and R rises as the
# square root of the resistivity at high frequency. The trim of l stays at T0,
# which leaves Im(Z)/omega at f0 within 0.6 % of total from -40 to 85 degC.
proc ::lengthsizer::spiral::elements {w s d n {temperature 27.0}} {
    set resistance [rdc $w $s $d $n]
    set scaled [expr {$resistance*[scale $w $s $d $n $temperature]}]
    set pairs {}
    foreach {a b} [ladder] {
        lappend pairs [expr {$a*$scaled}] [expr {$b*$resistance}]
    }
    dict create \
        l [expr {[total $w $s $d $n] - $resistance*[trim]}] \
        rdc $scaled \
        csub [csub $w $s $d $n] \
        ladder $pairs
}

proc ::lengthsizer::spiral::series_z {w s d n f {temperature 27.0}} {
    variable pi
    check_positive frequency $f
    set network [elements $w $s $d $n $temperature]
    set omega [expr {2*$pi*$f}]
    set real [dict get $network rdc]
    set imaginary [expr {$omega*[dict get $network l]}]
    foreach {r l} [dict get $network ladder] {
        set x [expr {$omega*$l}]
        set denominator [expr {$r*$r + $x*$x}]
        set real [expr {$real + $r*$x*$x/$denominator}]
        set imaginary [expr {$imaginary + $r*$r*$x/$denominator}]
    }
    list $real $imaginary
}

# SPICE MODEL

proc ::lengthsizer::spiral::write_model {path} {
    variable pi
    variable mu0
    variable wheeler_coefficients
    variable sheet
    variable area_capacitance
    variable coefficient
    variable topmetal1_sheet
    variable topmetal1_capacitance
    variable topmetal1_coefficient
    variable lead_base
    variable reference
    lassign $wheeler_coefficients k1 k2

    set lines {}
    lappend lines "* Generated by lengthsizer::spiral::write_model; do not edit"
    lappend lines "* Octagonal TopMetal2 spiral of the SG13_dev inductor2 PCell, lengths in m"
    lappend lines ".subckt inductor2 p m sub w=2u s=2.1u d=15.48u nr_r=1"
    lappend lines ".param outer = {d + 2*nr_r*w + 2*(nr_r - 1)*s}"
    lappend lines ".param mean = {(outer + d)/2}"
    lappend lines ".param fill = {(outer - d)/(outer + d)}"
    lappend lines ".param wheeler = {$k1*$mu0*nr_r*nr_r*mean/(1 + $k2*fill)}"
    lappend lines ".param conductor = {8*(sqrt(2) - 1)*nr_r*(d + w + (nr_r - 1)*(w + s))}"
    lappend lines "* Lead pair as coplanar strips, K(k)/K(k') after Hilberg"
    lappend lines ".param lead_length = {$lead_base + (nr_r - 1)*(w + s)}"
    lappend lines ".param gap = {nr_r < 3 ? s : 2*(w/sqrt(2) + s/2 + 0.4143*s + 2e-8 + w + s)}"
    lappend lines ".param modulus = {gap/(gap + 2*w)}"
    lappend lines ".param complement = {sqrt(1 - modulus*modulus)}"
    lappend lines [format ".param strips = {modulus <= sqrt(0.5) ?\
        %.15g/ln(2*(1 + sqrt(complement))/(1 - sqrt(complement))) :\
        ln(2*(1 + sqrt(modulus))/(1 - sqrt(modulus)))/%.15g}" $pi $pi]
    lappend lines ".param lead = {$mu0*strips*lead_length}"
    lappend lines ".param lead_sheet = {nr_r == 1 ? $sheet : $topmetal1_sheet}"
    lappend lines ".param lead_capacitance = {nr_r == 1 ? $area_capacitance : $topmetal1_capacitance}"
    lappend lines ".param lead_coefficient = {nr_r == 1 ? $coefficient : $topmetal1_coefficient}"
    lappend lines ".param rdc = {$sheet*conductor/w + lead_sheet*2*lead_length/w}"
    lappend lines "* Every resistor takes the Rdc-weighted tc1 about TNOM, the inductors stay fixed"
    lappend lines ".param coefficient = {($sheet*$coefficient*conductor + lead_sheet*lead_coefficient*2*lead_length)/(w*rdc)}"
    lappend lines ".param csub = {$area_capacitance*conductor*w + lead_capacitance*2*lead_length*w}"
    lappend lines [format "* Series inductor trimmed by the ladder inductance at %g GHz" [expr {$reference/1e9}]]
    lappend lines [format ".param lseries = {wheeler + lead - %.15g*rdc}" [trim]]
    lappend lines "Lseries p n1 {lseries}"
    lappend lines "Rdc n1 n2 {rdc} tc1={coefficient}"
    set node 2
    set index 1
    foreach {a b} [ladder] {
        set next [expr {$node + 1}]
        set end [expr {$index == [llength [ladder]]/2 ? "m" : "n$next"}]
        lappend lines [format "R%d n%d %s {%.15g*rdc} tc1={coefficient}" $index $node $end $a]
        lappend lines [format "L%d n%d %s {%.15g*rdc}" $index $node $end $b]
        set node $next
        incr index
    }
    lappend lines "Cp p sub {csub/2}"
    lappend lines "Cm m sub {csub/2}"
    lappend lines ".ends inductor2"

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

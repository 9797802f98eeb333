package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lengthsizer::spiral
namespace import ::lengthsizer::spiral::*

set pi [expr {acos(-1.0)}]
set mu0 1.25663706212e-6

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative*abs($expected)}
}

proc scratch {} {
    set folder [file join $::root build tests spiral]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# NGSPICE BENCH

# wrdata table of benches/spiral_ac.sp: frequency, then Re and Im of the
# series impedance and of the current into sub. Returns a dict by frequency.
proc read_ac {path} {
    if {![file readable $path]} {
        error "ngspice output '$path' not found"
    }
    set lines {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 0} {
            lappend lines $words
        }
    }
    if {[llength $lines] < 2} {
        error "ngspice output '$path' holds no table"
    }
    set header [lindex $lines 0]
    if {$header ne {frequency series series shunt shunt}} {
        error "ngspice output '$path' has header '$header'"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 5} {
            error "ngspice output '$path': row '$line' does not have 5 columns"
        }
        foreach value $line {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "ngspice output '$path': '$value' is not a number"
            }
        }
        dict set table [lindex $line 0] [lrange $line 1 end]
    }
    return $table
}

proc row {table f} {
    dict for {frequency values} $table {
        if {abs($frequency - $f) <= 1e-6*$f} {
            return $values
        }
    }
    error "no row at $f Hz"
}

# One ngspice thread, under a timeout so that a stuck run fails the test. A
# geometry {w s d n} or a temperature in degC reruns the bench on a copy with
# XL1 set to the geometry and a .temp card ahead of .control.
proc run_bench {{geometry {}} {temperature {}}} {
    set key [list $geometry $temperature]
    if {[info exists ::bench($key)]} {
        return $::bench($key)
    }
    set folder [scratch]
    set deck [file join $::root benches spiral_ac.sp]
    if {[llength $geometry] > 0 || $temperature ne {}} {
        set text [read_text $deck]
        set model [file join $::root models inductor2.lib]
        if {![regsub -line {^\.include .*$} $text ".include $model" text]} {
            error "benches/spiral_ac.sp has no .include line to replace"
        }
        if {[llength $geometry] > 0} {
            lassign $geometry w s d n
            if {![regsub -line {^XL1 p m sub inductor2 .*$} $text \
                    "XL1 p m sub inductor2 w=$w s=$s d=$d nr_r=$n m=1" text]} {
                error "benches/spiral_ac.sp has no XL1 line to replace"
            }
        }
        if {$temperature ne {}} {
            if {![regsub -line {^\.control$} $text ".temp $temperature\n.control" text]} {
                error "benches/spiral_ac.sp has no .control line"
            }
        }
        set deck [write_text [file join $folder spiral_ac.sp] $text]
    }
    set ::env(OMP_NUM_THREADS) 1
    set command "cd '$folder' && exec timeout 120 ngspice -b -n -D num_threads=1 -o run.log '$deck'"
    if {[catch {exec sh -c $command </dev/null 2>@1} message]} {
        error "ngspice run failed: [string trim $message]"
    }
    set log [read_text [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:|fatal).*$} $log line]} {
        error "ngspice reported: $line"
    }
    if {$temperature ne {} && ![regexp -line "TEMP = [format %f $temperature]" $log]} {
        error "ngspice did not run at $temperature degC"
    }
    set ::bench($key) [read_ac [file join $folder spiral_ac.dat]]
}

# KLAYOUT LEADS

# Draws inductor2 with the kit's PCell and prints, for each lead on the right,
# its length from the pin edge at y = -1 um to the lowest TopMetal2 shape of
# the coil it joins (directly, or through TopVia2 for a TopMetal1 lead), and
# twice its inner edge, the gap between the pair
set lead_script {
import pya

layout = pya.Layout()
layout.technology_name = 'sg13g2'
topmetal1, topvia2, topmetal2 = (126, 0), (133, 0), (134, 0)


def polygons(cell, layer):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == layer:
            found += [shape.polygon for shape in cell.shapes(index).each()]
    return found


def touching(polygon, others):
    return [other for other in others if not (pya.Region(polygon) & pya.Region(other)).is_empty()]


for w, s in (('10u', '2.1u'), ('6u', '3u')):
    for turns in (1, 2, 3):
        cell = layout.create_cell('inductor2', 'SG13_dev', {'w': w, 's': s, 'd': '60u', 'nr_r': turns})
        bottom = round(-1/layout.dbu)
        leads = [(layer, polygon) for layer in (topmetal2, topmetal1) for polygon in polygons(cell, layer)
                 if polygon.bbox().bottom == bottom and polygon.bbox().center().x > 0]
        if len(leads) != 1:
            raise SystemExit(f'{w} {s} {turns}: {len(leads)} leads start at y = -1 um')
        layer, lead = leads[0]
        coil = [polygon for polygon in polygons(cell, topmetal2) if polygon != lead]
        if layer == topmetal2:
            joined = touching(lead, coil)
        else:
            joined = [polygon for via in touching(lead, polygons(cell, topvia2))
                      for polygon in touching(via, coil)]
        if not joined:
            raise SystemExit(f'{w} {s} {turns}: the lead joins no TopMetal2 shape')
        top = min(polygon.bbox().bottom for polygon in joined)
        print(f'lead {w} {s} {turns} {(top - bottom)*layout.dbu:.3f} {2*lead.bbox().left*layout.dbu:.3f}')
}

# Returns {w s n length gap} rows in um
proc drawn_leads {} {
    set folder [scratch]
    set script [write_text [file join $folder leads.py] $::lead_script]
    set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
    set ::env(KLAYOUT_PATH) [file join $kit libs.tech klayout]
    set command "cd '$folder' && exec timeout 120 klayout -zz -r '$script'"
    if {[catch {exec sh -c $command </dev/null 2>@1} output]} {
        error "klayout run failed: [string trim $output]"
    }
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^lead (\S+)u (\S+)u (\d+) (\S+) (\S+)$} $line -> w s n length gap]} {
            lappend rows [list $w $s $n $length $gap]
        }
    }
    if {[llength $rows] != 6} {
        error "klayout gave [llength $rows] leads, not 6: [string trim $output]"
    }
    return $rows
}

# CLOSED FORMS
# Reference spiral w = 6 um, s = 2.1 um, d = 39.6 um, one turn:
# d_out = 51.6 um, d_avg = 45.6 um, fill = 12/91.2 = 0.13158,
# coil L = 2.25*mu0*45.6 um/(1 + 3.55*0.13158) = 87.88 pH.
# Leads of 31 um with a 2.1 um gap: k = 2.1/14.1 = 0.14894, K(k)/K(k') = 0.47818,
# lead L = mu0*0.47818*31 um = 18.63 pH, total 106.51 pH.
# Centre line 8*(sqrt 2 - 1)*45.6 um = 151.1 um, plus 2*31 um of lead = 213.1 um,
# Rdc = 0.011*213.1/6 = 0.3907 ohm, csub = 3.35 aF/um2 * 1278.7 um2 = 4.283 fF.
# Skin depth 0.5616 um at 26.5 GHz, x = 2.671, R/Rdc = 2.869; 4.672 at 79.5 GHz.

set reference {6e-6 2.1e-6 39.6e-6 1}

# K(k)/K(k') = AGM(1, k)/AGM(1, k')
proc agm_ratio {k} {
    set result {}
    foreach b [list $k [expr {sqrt(1 - $k*$k)}]] {
        set a 1.0
        while {abs($a - $b) > 1e-15*$a} {
            lassign [list [expr {($a + $b)/2}] [expr {sqrt($a*$b)}]] a b
        }
        lappend result $a
    }
    expr {[lindex $result 0]/[lindex $result 1]}
}

# One or two turns, where the leads are s apart
proc hand_inductance {w s d n} {
    set out [expr {$d + 2*$n*$w + 2*($n - 1)*$s}]
    set mean [expr {($out + $d)/2}]
    set fill [expr {($out - $d)/($out + $d)}]
    set lead [expr {$::mu0*[agm_ratio [expr {$s/($s + 2*$w)}]]*(31e-6 + ($n - 1)*($w + $s))}]
    expr {2.25*$::mu0*$n*$n*$mean/(1 + 3.55*$fill) + $lead}
}

# One turn, where the leads are TopMetal2, with RSTM2 at the temperature in degC
proc hand_resistance {w s d n f {temperature 27}} {
    set sheet [expr {0.011*(1 + 3.8e-3*($temperature - 27))}]
    set conductor [expr {8*(sqrt(2) - 1)*$n*($d + $w + ($n - 1)*($w + $s)) + 2*31e-6}]
    set depth [expr {sqrt($sheet*3e-6/($::pi*$f*$::mu0))}]
    set x [expr {3e-6/(2*$depth)}]
    expr {$sheet*$conductor/$w*$x/(1 - exp(-$x))}
}

# INDUCTANCE

test spiral-1.0 {Wheeler inductance of one turn against the hand value} -body {
    format %.2f [expr {[inductance {*}$reference]*1e12}]
} -result 87.88

# Two turns at d = 60 um: d_out = 88.2 um, d_avg = 74.1 um, fill = 0.19028, L = 500.18 pH
test spiral-1.1 {Wheeler inductance of two turns against the hand value} -body {
    format %.2f [expr {[inductance 6e-6 2.1e-6 60e-6 2]*1e12}]
} -result 500.18

test spiral-1.2 {current-sheet expression within 8 % of Wheeler} -body {
    lmap geometry [list $reference {6e-6 2.1e-6 60e-6 2} {2e-6 2.1e-6 15.48e-6 1} {10e-6 3e-6 120e-6 3}] {
        close_to [current_sheet {*}$geometry] [inductance {*}$geometry] 0.08
    }
} -result {1 1 1 1}

test spiral-1.3 {length, Rdc and csub of the reference spiral with its leads} -body {
    list [format %.2f [expr {[length {*}$reference]*1e6}]] \
        [format %.4f [rdc {*}$reference]] \
        [format %.3f [expr {[csub {*}$reference]*1e15}]]
} -result {151.11 0.3907 4.283}

test spiral-1.4 {skin ratio at f0 and 3*f0} -body {
    list [format %.3f [skin_ratio 26.5e9]] [format %.3f [skin_ratio 79.5e9]]
} -result {2.869 4.672}

test spiral-1.5 {ladder follows the skin ratio within 5 % from 5 to 100 GHz} -body {
    set rdc [rdc {*}$reference]
    set worst 0.0
    for {set i 0} {$i <= 60} {incr i} {
        set f [expr {5e9*20**($i/60.0)}]
        set ratio [expr {[lindex [series_z {*}$reference $f] 0]/$rdc}]
        set worst [expr {max($worst, abs($ratio/[skin_ratio $f] - 1))}]
    }
    list [llength [ladder]] [expr {$worst < 0.05}]
} -result {6 1}

test spiral-1.6 {series inductance at 26.5 GHz equals coil and leads} -body {
    set reactance [lindex [series_z {*}$reference 26.5e9] 1]
    list [close_to [expr {$reactance/(2*$pi*26.5e9)}] [total {*}$reference] 1e-9] \
        [format %.2f [expr {[total {*}$reference]*1e12}]]
} -result {1 106.51}

test spiral-1.7 {the fit reproduces the ladder constants} -body {
    lmap fitted [fit 3] stored [ladder] {close_to $fitted $stored 1e-6}
} -result {1 1 1 1 1 1}

test spiral-1.8 {elements rebuild series_z} -body {
    set network [elements {*}$reference]
    set omega [expr {2*$pi*79.5e9}]
    set real [dict get $network rdc]
    set imaginary [expr {$omega*[dict get $network l]}]
    foreach {r l} [dict get $network ladder] {
        set z [expr {1.0/($r*$r + ($omega*$l)**2)}]
        set real [expr {$real + $r*($omega*$l)**2*$z}]
        set imaginary [expr {$imaginary + $r*$r*$omega*$l*$z}]
    }
    lassign [series_z {*}$reference 79.5e9] expected_real expected_imaginary
    list [lsort [dict keys $network]] [close_to $real $expected_real 1e-12] \
        [close_to $imaginary $expected_imaginary 1e-12]
} -result {{csub l ladder rdc} 1 1}

# DIAMETER

test spiral-2.0 {diameter inverts inductance on the 10 nm grid} -body {
    set results {}
    foreach {l w s n} {150e-12 6e-6 2.1e-6 1  87.88e-12 6e-6 2.1e-6 1  300e-12 4e-6 2.1e-6 1
        500e-12 6e-6 2.1e-6 2  2e-9 5e-6 2.5e-6 3} {
        set d [diameter $l $w $s $n]
        set steps [expr {$d*1e8}]
        lappend results [expr {abs($steps - round($steps)) < 1e-6
            && [inductance $w $s $d $n] >= $l
            && [inductance $w $s [expr {$d - 1e-8}] $n] < $l}]
    }
    set results
} -result {1 1 1 1 1}

test spiral-2.1 {round trip of the reference diameter} -body {
    diameter [inductance {*}$reference] 6e-6 2.1e-6 1
} -result 3.96e-5

# inductor_minD with the PCell's 10 nm grid: 34.08, 14.76, 58.82 and 97.82 um
test spiral-2.2 {PCell minimum diameters} -body {
    lmap {w s n} {6e-6 2.1e-6 1  2e-6 2.1e-6 1  6e-6 2.1e-6 2  6e-6 2.1e-6 3} {
        format %.2f [expr {[minimum $w $s $n]*1e6}]
    }
} -result {34.08 14.76 58.82 97.82}

test spiral-2.3 {diameter refuses a zero inductance} -body {
    diameter 0 6e-6 2.1e-6 1
} -returnCodes error -match glob -result {*inductance must be a positive number*}

test spiral-2.4 {diameter refuses a negative inductance} -body {
    diameter -1e-12 6e-6 2.1e-6 1
} -returnCodes error -match glob -result {*inductance must be a positive number*}

test spiral-2.5 {diameter refuses a garbled argument} -body {
    list [catch {diameter 150p 6e-6 2.1e-6 1}] [catch {diameter 150e-12 six 2.1e-6 1}] \
        [catch {diameter 150e-12 6e-6 2.1e-6 1.5}] [catch {diameter {} 6e-6 2.1e-6 1}]
} -result {1 1 1 1}

test spiral-2.6 {diameter refuses a spiral smaller than the PCell draws} -body {
    diameter 20e-12 6e-6 2.1e-6 1
} -returnCodes error -match glob -result {*below the PCell minimum*}

# 150 pH at w = 10 um: the leads take 16.37 pH, so the coil is sized for 133.63 pH
test spiral-2.7 {diameter_total inverts total on the 10 nm grid} -body {
    set results {}
    foreach {l w s n} {150e-12 10e-6 2.1e-6 1  150e-12 6e-6 2.1e-6 1  600e-12 6e-6 2.1e-6 2
        2e-9 5e-6 2.5e-6 3} {
        set d [diameter_total $l $w $s $n]
        set steps [expr {$d*1e8}]
        lappend results [expr {abs($steps - round($steps)) < 1e-6
            && [total $w $s $d $n] >= $l
            && [total $w $s [expr {$d - 1e-8}] $n] < $l}]
    }
    lappend results [diameter_total [total {*}$reference] 6e-6 2.1e-6 1] \
        [format %.2f [expr {[diameter_total 150e-12 10e-6 2.1e-6 1]*1e6}]]
} -result {1 1 1 1 3.96e-5 60.92}

test spiral-2.8 {diameter_total refuses an inductance the leads alone exceed} -body {
    diameter_total 15e-12 10e-6 2.1e-6 1
} -returnCodes error -match glob -result {*leads alone have 1.637e-11 H*}

test spiral-2.9 {diameter_total refuses a coil smaller than the PCell draws} -body {
    diameter_total 20e-12 10e-6 2.1e-6 1
} -returnCodes error -match glob -result {*below the PCell minimum*to the coil}

# SPICE MODEL

test spiral-3.0 {models/inductor2.lib is what write_model writes} -body {
    set fresh [write_model [file join [scratch] inductor2.lib]]
    set committed [file join $root models inductor2.lib]
    list [string equal [read_text $committed] [read_text $fresh]] \
        [lindex [split [read_text $committed] \n] 0]
} -result {1 {* Generated by lengthsizer::spiral::write_model; do not edit}}

# Sense sources hold m and sub at ground, so the series current gives Z_s
# exactly and the current into sub gives the p-side capacitor alone.
test spiral-3.1 {SPICE model agrees with series_z and csub} -body {
    set table [run_bench]
    set results {}
    foreach f {26.5e9 79.5e9} {
        lassign [row $table $f] real imaginary shunt_real shunt_imaginary
        lassign [series_z {*}$reference $f] expected_real expected_imaginary
        set capacitance [expr {$shunt_imaginary/(2*$pi*$f)}]
        lappend results [close_to $real $expected_real 0.005] \
            [close_to $imaginary $expected_imaginary 0.005] \
            [close_to $capacitance [expr {[csub {*}$reference]/2}] 0.005]
    }
    set results
} -result {1 1 1 1 1 1}

# The leads of two and three turns are TopMetal1, and three turns move them apart
test spiral-3.2 {SPICE model agrees with series_z and csub for two and three turns} -body {
    set results {}
    foreach geometry {{10e-6 2.1e-6 80e-6 2} {10e-6 2.1e-6 120e-6 3}} {
        lassign [row [run_bench $geometry] 26.5e9] real imaginary shunt_real shunt_imaginary
        lassign [series_z {*}$geometry 26.5e9] expected_real expected_imaginary
        set capacitance [expr {$shunt_imaginary/(2*$pi*26.5e9)}]
        lappend results [close_to $real $expected_real 0.005] \
            [close_to $imaginary $expected_imaginary 0.005] \
            [close_to $capacitance [expr {[csub {*}$geometry]/2}] 0.005]
    }
    set results
} -result {1 1 1 1 1 1}

# Design review finding 8: loss must follow the skin effect, not Rdc.
# L is allowed 3 % at 3*f0 because the ladder's inductance fades above f0
# (-2.1 % for the reference spiral, whose leads raise Rdc against L).
test spiral-4.0 {SPICE model against hand L and R at f0 and 3*f0} -body {
    set table [run_bench]
    set results {}
    foreach f {26.5e9 79.5e9} tolerance {0.02 0.03} {
        lassign [row $table $f] real imaginary
        set l [expr {$imaginary/(2*$pi*$f)}]
        lappend results [close_to $real [hand_resistance {*}$reference $f] 0.10] \
            [close_to $l [hand_inductance {*}$reference] $tolerance]
    }
    set results
} -result {1 1 1 1}

# OUTPUT PARSER

test spiral-5.0 {a missing output file is an error} -body {
    read_ac [file join [scratch] absent.dat]
} -returnCodes error -match glob -result {*not found*}

test spiral-5.1 {an empty output file is an error} -body {
    read_ac [write_text [file join [scratch] empty.dat] ""]
} -returnCodes error -match glob -result {*holds no table*}

test spiral-5.2 {a garbled output file is an error} -body {
    set folder [scratch]
    set header " frequency       series          series          shunt           shunt\n"
    list [catch {read_ac [write_text [file join $folder a.dat] "$header 2.65e10 0.78 14.6 0.0\n"]}] \
        [catch {read_ac [write_text [file join $folder b.dat] "$header 2.65e10 0.78 nan 0.0 2.5e-4\n"]}] \
        [catch {read_ac [write_text [file join $folder c.dat] "$header 2.65e10 0.78 14.6 0.0 abc\n"]}] \
        [catch {read_ac [write_text [file join $folder d.dat] "Error: no such vector\n 2.65e10 1 2 3 4\n"]}] \
        [catch {read_ac [write_text [file join $folder e.dat] $header]}]
} -result {1 1 1 1 1}

test spiral-5.3 {a well-formed output file is read} -body {
    set header " frequency       series          series          shunt           shunt\n"
    set path [write_text [file join [scratch] good.dat] "$header 2.65e10 0.78 14.6 0.0 2.5e-4\n"]
    row [read_ac $path] 26.5e9
} -result {0.78 14.6 0.0 2.5e-4}

# QUALITY FACTOR

# 150 pH with its leads in one turn at the 10 um width used by the sizing (d = 60.92 um)
test spiral-6.0 {Q of a 150 pH single-turn spiral at 26.5 GHz} -body {
    set d [diameter_total 150e-12 10e-6 2.1e-6 1]
    lassign [series_z 10e-6 2.1e-6 $d 1 26.5e9] real imaginary
    set q [expr {$imaginary/$real}]
    set direct [expr {$imaginary/[rdc 10e-6 2.1e-6 $d 1]}]
    puts [format "spiral-6.0: 150 pH, w 10 um, d %.2f um: Q %.1f at 26.5 GHz (%.1f from Rdc alone)" \
        [expr {$d*1e6}] $q $direct]
    list [expr {$q >= 15 && $q <= 35}] [expr {$q < $direct/2}]
} -result {1 1}

# LEADS

# w = 10 um, s = 2.1 um, one turn: gap 2.1 um, k = 2.1/22.1 = 0.095023,
# k' = 0.995475, sqrt(k') = 0.997735, 2*(1 + 0.997735)/(1 - 0.997735) = 1764.0,
# K(k)/K(k') = pi/ln(1764.0) = pi/7.4753 = 0.42026,
# L' = mu0*0.42026 = 0.52812 pH/um, L = 31 um*0.52812 pH/um = 16.37 pH
test spiral-7.0 {lead pair inductance against the hand value} -body {
    list [format %.2f [expr {[lead 10e-6 2.1e-6 1]*1e12}]] \
        [format %.2f [expr {[lead_length 10e-6 2.1e-6 1]*1e6}]] \
        [format %.2f [expr {[lead_gap 10e-6 2.1e-6 1]*1e6}]]
} -result {16.37 31.00 2.10}

test spiral-7.1 {Hilberg's K(k)/K(k') within 0.1 % of the AGM on both sides of 1/sqrt 2} -body {
    lmap k {0.6 0.75} {
        list [expr {$k < sqrt(0.5)}] [close_to [elliptic_ratio $k] [agm_ratio $k] 0.001]
    }
} -result {{1 1} {0 1}}

test spiral-7.2 {lead length and gap against the drawn PCell} -body {
    set results {}
    foreach row [drawn_leads] {
        lassign $row w s n length gap
        set w [expr {$w*1e-6}]
        set s [expr {$s*1e-6}]
        lappend results [expr {abs([lead_length $w $s $n]*1e6 - $length) <= 0.1
            && abs([lead_gap $w $s $n]*1e6 - $gap) <= 0.1}]
    }
    set results
} -result {1 1 1 1 1 1}

test spiral-7.3 {total is the coil and the leads} -body {
    close_to [total 10e-6 2.1e-6 60e-6 2] \
        [expr {[inductance 10e-6 2.1e-6 60e-6 2] + [lead 10e-6 2.1e-6 2]}] 1e-12
} -result 1

# Lead Rdc and csub at w = 10 um, s = 2.1 um: one turn, 0.011*62/10 = 0.0682 ohm and
# 3.35 aF/um2*620 um2 = 2.077 fF; two turns, in TopMetal1 over 2*43.1 um,
# 0.018*86.2/10 = 0.1552 ohm and 6.02 aF/um2*862 um2 = 5.189 fF
test spiral-7.4 {lead Rdc and csub in TopMetal2 for one turn and TopMetal1 for two} -body {
    lmap n {1 2} {
        list [format %.4f [expr {[rdc 10e-6 2.1e-6 60e-6 $n] - 0.011*[length 10e-6 2.1e-6 60e-6 $n]/10e-6}]] \
            [format %.3f [expr {([csub 10e-6 2.1e-6 60e-6 $n] - 3.35e-6*[length 10e-6 2.1e-6 60e-6 $n]*10e-6)*1e15}]]
    }
} -result {{0.0682 2.077} {0.1552 5.189}}

# TEMPERATURE

# Reference spiral: 0.3907*(1 + 3.8e-3*58) = 0.3907*1.2204 = 0.4768 ohm at 85 degC and
# 0.3907*(1 - 3.8e-3*67) = 0.3907*0.7454 = 0.2912 ohm at -40 degC.
# Two turns at w = 10 um, d = 80 um: coil 0.011*676.66/10 = 0.7443 ohm at 3.8e-3/K,
# TopMetal1 leads 0.1552 ohm at 3.7e-3/K, so 0.7443*1.2204 + 0.1552*1.2146 = 1.0968 ohm
# at 85 degC and tc1 = (0.7443*3.8e-3 + 0.1552*3.7e-3)/0.8995 = 3.783e-3/K
test spiral-8.0 {Rdc at 85 and -40 degC against the hand values} -body {
    list [format %.4f [rdc_at {*}$reference 85]] [format %.4f [rdc_at {*}$reference -40]] \
        [expr {[rdc_at {*}$reference 27] == [rdc {*}$reference]}] \
        [format %.4f [rdc_at 10e-6 2.1e-6 80e-6 2 85]] \
        [format %.4e [temperature_coefficient 10e-6 2.1e-6 80e-6 2]]
} -result {0.4768 0.2912 1 1.0968 3.7828e-03}

# Skin depth grows as the square root of the resistivity, so the hot ratio is
# lower: 2.654 at 85 degC and 3.240 at -40 degC against 2.869 at 27 degC.
# Scaling every R_k with fixed L_k gives R(f, T) = Rdc(T)*G(f/k), k = Rdc(T)/Rdc,
# with G the ladder's own ratio, so the ladder's error at f and T is exactly its
# error at f/k and 27 degC.
test spiral-8.1 {hot and cold R follows the skin effect with the scaled resistivity} -body {
    set rdc [rdc {*}$reference]
    set results {}
    foreach temperature {85 -40} {
        set f 26.5e9
        set real [lindex [series_z {*}$reference $f $temperature] 0]
        set factor [expr {[rdc_at {*}$reference $temperature]/$rdc}]
        set hand [hand_resistance {*}$reference $f $temperature]
        set scaled [expr {$f/$factor}]
        set error [expr {$real/$hand - 1}]
        set nominal [expr {[lindex [series_z {*}$reference $scaled] 0]/[hand_resistance {*}$reference $scaled] - 1}]
        lappend results [format %.3f [skin_ratio $f $temperature]] \
            [close_to [expr {[rdc_at {*}$reference $temperature]*[skin_ratio $f $temperature]}] $hand 1e-12] \
            [expr {abs($error) < 0.016}] [expr {abs($error - $nominal) < 1e-9}]
    }
    set results
} -result {2.654 1 1 1 3.240 1 1 1}

test spiral-8.2 {27 degC results are unchanged} -body {
    set network [elements {*}$reference]
    list [lmap value [series_z {*}$reference 26.5e9] {format %.4f $value}] \
        [string equal [series_z {*}$reference 79.5e9] [series_z {*}$reference 79.5e9 27]] \
        [string equal $network [elements {*}$reference 27]] \
        [format %.4f [dict get $network rdc]] [format %.3f [skin_ratio 26.5e9 27]]
} -result {{1.1116 17.7342} 1 1 0.3907 2.869}

# The trim stays at 27 degC. The L_k dominate only below their corners, so the
# inductance at 26.5 GHz moves by 0.6 % at most.
test spiral-8.3 {inductance at 26.5 GHz within 1 % of total from -40 to 85 degC} -body {
    set results {}
    foreach geometry [list $reference {10e-6 2.1e-6 60.98e-6 1} {10e-6 2.1e-6 80e-6 2}] {
        foreach temperature {-40 85} {
            set imaginary [lindex [series_z {*}$geometry 26.5e9 $temperature] 1]
            lappend results [close_to [expr {$imaginary/(2*$pi*26.5e9)}] [total {*}$geometry] 0.01]
        }
    }
    set results
} -result {1 1 1 1 1 1}

test spiral-8.4 {SPICE model agrees with series_z at -40 and 85 degC} -body {
    set results {}
    foreach geometry [list $reference {10e-6 2.1e-6 80e-6 2}] {
        foreach temperature {-40 85} {
            lassign [row [run_bench $geometry $temperature] 26.5e9] real imaginary
            lassign [series_z {*}$geometry 26.5e9 $temperature] expected_real expected_imaginary
            lappend results [close_to $real $expected_real 0.005] \
                [close_to $imaginary $expected_imaginary 0.005]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test spiral-8.5 {temperature refuses a garbled or impossible value} -body {
    list [catch {series_z {*}$reference 26.5e9 hot}] [catch {elements {*}$reference -300}] \
        [catch {rdc_at {*}$reference {}}] [catch {skin_ratio 26.5e9 Inf}]
} -result {1 1 1 1}

# The divider's 150 pH spiral
test spiral-8.6 {Q of the divider spiral falls with temperature} -body {
    set q {}
    foreach temperature {-40 27 85} {
        lassign [series_z 10e-6 2.1e-6 60.98e-6 1 26.5e9 $temperature] real imaginary
        puts [format "spiral-8.6: %d degC: R %.4f ohm, Q %.1f at 26.5 GHz" $temperature $real \
            [expr {$imaginary/$real}]]
        lappend q [expr {$imaginary/$real}]
    }
    lassign $q cold nominal hot
    list [expr {$cold > $nominal && $nominal > $hot}] [expr {$hot >= 15}]
} -result {1 1}

cleanupTests

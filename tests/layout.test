package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lengthsizer::spiral

set cases [file join $root tests cases layout]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
set env(KLAYOUT_PATH) [file join $kit libs.tech klayout]
set magicrc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set work [file join $root build tests layout]
file delete -force $work
file mkdir $work

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Exit code and output of a command run from the project's root
proc run {args} {
    set here [pwd]
    cd $::root
    set status [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc script {name args} {
    run $::python [file join $::root layout $name] {*}$args
}

proc pcells {sizes out args} {
    set options {}
    foreach {key value} $args {
        lappend options -rd $key=$value
    }
    run klayout -zz -r [file join $::root layout pcells.py] -rd sizes=$sizes -rd out=$out {*}$options
}

proc magic_run {script args} {
    run env {*}$args magic -dnull -noconsole -rcfile $::magicrc [file join $::root layout $script]
}

# SIZES OF THE CASE
# The spiral's d comes from the tool's own inverse (coil and leads), so the case
# follows spiral.tcl.
source [file join $cases divider_sizes.tcl]
set diameter [::lengthsizer::spiral::diameter_total [dict get $sizes divider.l_shunt.value] \
    [dict get $sizes divider.l_shunt.w] [dict get $sizes divider.l_shunt.s] \
    [dict get $sizes divider.l_shunt.nr_r]]
dict set sizes divider.l_shunt.d $diameter
set sizes_file [file join $work sizes.tcl]
set text "set sizes \{\n"
dict for {key value} $sizes {
    append text "    $key $value\n"
}
write_text $sizes_file "$text\}\n"

set good [file join $work pcells]
set wide [file join $work wide]
lassign [pcells $sizes_file $good] status output
if {$status != 0} {
    puts stderr "pcells.py failed: $output"
}
pcells $sizes_file $wide only inductor2_shunt scale_d 1.1

# SPIRAL CHECK

test spiral-1 {the sized spiral passes both inductance checks} -body {
    script spiral_check.py [file join $good inductor2_shunt.gds] $sizes_file --key divider.l_shunt
} -match glob -result {0 {ok divider.l_shunt *}}

test spiral-2 {the spiral is measured from TopMetal2, not from its parameters} -body {
    lassign [script spiral_check.py [file join $good inductor2_shunt.gds] $sizes_file] status output
    regexp {w=([0-9.]+) s=([0-9.]+) d=([0-9.]+) nr_r=(\d+)} $output -> w s d n
    list $status $w $s [expr {abs($d - $diameter*1e6) < 0.011}] $n
} -result {0 10.0 2.1 1 1}

test spiral-3 {a spiral with d 10 % larger fails} -body {
    lassign [script spiral_check.py [file join $wide inductor2_shunt.gds] $sizes_file] status output
    list $status [regexp -line {^FAIL divider.l_shunt } $output]
} -result {1 1}

test spiral-4 {a missing GDS fails} -body {
    lindex [script spiral_check.py [file join $work nothing.gds] $sizes_file] 0
} -result 2

test spiral-5 {a garbled GDS fails} -body {
    set path [write_text [file join $work garbled.gds] "not a stream\n"]
    lindex [script spiral_check.py $path $sizes_file] 0
} -result 2

test spiral-6 {a GDS with no spiral fails} -body {
    lassign [script spiral_check.py [file join $good cmim_in.gds] $sizes_file] status output
    list $status [string match "*no spiral*" $output]
} -result {2 1}

test spiral-7 {an unparsable sizes file fails} -body {
    set path [write_text [file join $work broken_sizes.tcl] "set sizes \{\n    divider.l_shunt.d\n"]
    lindex [script spiral_check.py [file join $good inductor2_shunt.gds] $path] 0
} -result 2

# KEEP-OUT ESTIMATE

test keepout-1 {the divider's spiral fits} -body {
    lindex [script keepout.py $sizes_file] 0
} -result 0

# One turn, w 10 um, d 60.98 um: outer 80.98 um, keep-out D = 140.98 um,
# regular octagon 2 (sqrt 2 - 1) D^2 = 0.828427 * 19875.4 = 16465 um2
test keepout-1b {one spiral's keep-out against the hand value} -body {
    lassign [script keepout.py [file join $cases keepout_one.tcl]] status output
    list $status [regexp {keep-out sum 16465 um2 of 237600 um2} $output]
} -result {0 1}

test keepout-2 {fourteen spirals 0.4 % over the box fail} -body {
    lassign [script keepout.py [file join $cases keepout_over.tcl]] status output
    list $status [regexp {14 spirals, margin -\d+ um2 \(-0\.4\d%\)} $output]
} -result {1 1}

test keepout-3 {fourteen spirals 0.4 % under the box pass} -body {
    lassign [script keepout.py [file join $cases keepout_under.tcl]] status output
    list $status [regexp {14 spirals, margin \d+ um2 \(\+0\.4\d%\)} $output]
} -result {0 1}

test keepout-3b {over the box as a stretch bound reports the excess and passes} -body {
    lassign [script keepout.py --stretch [file join $cases keepout_over.tcl]] status output
    list $status [regexp {exceed the PA box by \d+ um2} $output]
} -result {0 1}

# The one spiral of keepout-1b drawn twice: 2 x 16465.4 um2
test keepout-3c {a spiral drawn twice counts twice} -body {
    set text [read_text [file join $cases keepout_one.tcl]]
    set path [write_text [file join $work keepout_twice.tcl] [string map {"\n\}" "\n    divider.l_shunt.copies 2\n\}"} $text]]
    lassign [script keepout.py $path] status output
    list $status [regexp {keep-out sum 32931 um2 of 237600 um2 \(660 x 360 um\), 2 spirals} $output]
} -result {0 1}

test keepout-3d {a copy count that is not whole fails} -body {
    set text [read_text [file join $cases keepout_one.tcl]]
    set path [write_text [file join $work keepout_half.tcl] [string map {"\n\}" "\n    divider.l_shunt.copies 1.5\n\}"} $text]]
    lindex [script keepout.py $path] 0
} -result 2

test keepout-4 {a missing sizes file fails} -body {
    lindex [script keepout.py [file join $work none.tcl]] 0
} -result 2

test keepout-5 {a garbled sizes file fails} -body {
    set path [write_text [file join $work garbled_sizes.tcl] "set sizes \{\n    tl1.l1.d 1e-05\n\}\n"]
    lindex [script keepout.py $path] 0
} -result 2

# LAYOUT, EXTRACTION AND WRITE-BACK

set drawn [file join $work layout]
set extracted [file join $work extracted]
file mkdir $extracted

test layout-1 {the divider is drawn from the case's sizes} -body {
    lassign [magic_run divider.tcl SIZES=$sizes_file PCELLS=$good OUT=$drawn] status output
    list $status [file exists [file join $drawn divider.gds]]
} -result {0 1}

test layout-2 {the drawn spiral passes the spiral check} -body {
    lindex [script spiral_check.py [file join $drawn divider.gds] $sizes_file] 0
} -result 0

test layout-3 {the extraction writes the spiral back as inductor2} -body {
    set standin [file join $extracted divider_standin.gds]
    set raw [file join $extracted divider_raw.spice]
    set netlist [file join $extracted divider.spice]
    script writeback.py standin [file join $drawn divider.gds] $standin
    magic_run extract.tcl GDS=$standin RAW=$raw
    lassign [script writeback.py netlist [file join $drawn divider.gds] $raw $netlist \
        --ports "rfin out_c out_p gnd" --ext [file join $extracted ext_divider divider.ext]] status output
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set devices [lsort [lmap line [lsearch -all -inline -regexp $lines {^X}] {
        lindex [regexp -all -inline {\S+} $line] end-[expr {[string match *inductor2* $line] ? 4 : 2}]
    }]]
    list $status [lsearch -inline $lines .subckt*] $devices \
        [regexp -line {^XL1 mid gnd gnd inductor2 w=1e-05 s=2.1e-06 d=\S+ nr_r=1$} [join $lines \n]]
} -result {0 {.subckt divider rfin out_c out_p gnd} {cap_cmim cap_cmim cap_cmim inductor2 rppd} 1}

test layout-4 {the own netlist check finds the measured spiral and no stand-in} -body {
    lindex [script netlist_check.py [file join $drawn divider.gds] [file join $extracted divider.spice] \
        --ports "rfin out_c out_p gnd"] 0
} -result 0

test layout-5 {the own netlist check refuses Magic's raw netlist} -body {
    lassign [script netlist_check.py [file join $drawn divider.gds] [file join $extracted divider_raw.spice] \
        --ports "rfin out_c out_p gnd"] status output
    list $status [regexp {stand-in left} $output] [regexp {0 inductor2 lines for 1} $output]
} -result {1 1 1}

# RESISTOR BODY
proc read_lines {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

proc body_node {lines} {
    lindex [regexp -inline {a_\S+#} [lsearch -inline -regexp $lines {^C\S* .*a_\S+#}]] 0
}

test layout-6 {the resistor body's capacitance to ground lands half on each terminal} -body {
    set raw [read_lines [file join $extracted divider_raw.spice]]
    set body [body_node $raw]
    set to_ground [lindex [lsearch -inline -regexp $raw "^C\\S* ($body gnd|gnd $body) "] 3]
    set folded [read_lines [file join $extracted divider.spice]]
    set halves [lmap terminal {out_c out_p} {
        lindex [lsearch -inline -regexp $folded "^Cbody\\S* gnd $terminal "] 3
    }]
    list [string match a_*# $body] [llength [lsearch -all $folded *$body*]] \
        [lmap half $halves {expr {abs([string trimright $half f] / [string trimright $to_ground f] - 0.5) < 1e-4}}]
} -result {1 0 {1 1}}

test layout-7 {the own netlist check refuses a node held by capacitors alone} -body {
    set lines [read_lines [file join $extracted divider.spice]]
    set ends [lsearch $lines .ends*]
    set path [write_text [file join $extracted floating.spice] \
        [join [linsert $lines $ends "Cfloat out_c stray 0.2f" "Cfloat2 stray gnd 0.2f"] \n]]
    lassign [script netlist_check.py [file join $drawn divider.gds] $path --ports "rfin out_c out_p gnd"] status output
    list $status [regexp {node stray is held by capacitors alone} $output]
} -result {1 1}

test layout-8 {the write-back refuses an unreadable resistor line} -body {
    set ext [read_lines [file join $extracted ext_divider divider.ext]]
    set index [lsearch $ext {device rsubckt *}]
    set garbled [write_text [file join $extracted garbled.ext] \
        [join [lreplace $ext $index $index [join [lrange [lindex $ext $index] 0 9]]] \n]]
    lassign [script writeback.py netlist [file join $drawn divider.gds] [file join $extracted divider_raw.spice] \
        [file join $extracted garbled.spice] --ports "rfin out_c out_p gnd" --ext $garbled] status output
    list $status [regexp {cannot read resistor line} $output]
} -result {1 1}

test layout-9 {the write-back needs Magic's .ext} -body {
    lindex [script writeback.py netlist [file join $drawn divider.gds] [file join $extracted divider_raw.spice] \
        [file join $extracted no_ext.spice] --ports "rfin out_c out_p gnd"] 0
} -result 2

cleanupTests

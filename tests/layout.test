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

test layout-10 {the divider has no emitter window, and its side file leaves the netlist as it was} -body {
    set side [file join $extracted ext_divider divider_emitters.txt]
    lassign [script writeback.py netlist [file join $drawn divider.gds] [file join $extracted divider_raw.spice] \
        [file join $extracted with_side.spice] --ports "rfin out_c out_p gnd" \
        --ext [file join $extracted ext_divider divider.ext] --emitters $side] status output
    list $status [lsearch -all -inline -not [read_lines $side] #*] \
        [expr {[read_text [file join $extracted with_side.spice]] eq [read_text [file join $extracted divider.spice]]}]
} -result {0 {{end 0} {}} 1}

# HBT EMITTERS
# The case is a cascode of an Nx=8 CB device over an Nx=2 CE device, with a
# bias resistor and a load spiral. cascode.py draws it three times: as
# labelled, with the CB emitter bar left open, and with the CB device's Ae
# text saying 7 emitters. As labelled, the CE device has collector mid, base
# in and emitter gnd, and the CB device collector out, base cb and emitter mid.
set hbt [file join $work hbt]
set cascode_ports "in out vcc bias cb gnd"
set env(TMPDIR) [file join $work tmp]
file mkdir $env(TMPDIR)
lassign [run klayout -zz -r [file join $cases cascode.py] -rd out=$hbt] status output
if {$status != 0} {
    puts stderr "cascode.py failed: $output"
}

# Stand-in and Magic extraction of a variant into its own folder
proc extract_case {variant} {
    set folder [file join $::hbt $variant]
    file mkdir $folder
    script writeback.py standin [file join $::hbt $variant.gds] [file join $folder standin.gds]
    magic_run extract.tcl GDS=[file join $folder standin.gds] CELL=cascode RAW=[file join $folder raw.spice]
    return $folder
}

proc case_netlist {gds folder target args} {
    script writeback.py netlist $gds [file join $folder raw.spice] $target --ports $::cascode_ports \
        --ext [file join $folder ext_cascode cascode.ext] {*}$args
}

proc side_file {folder} {
    file join $folder ext_cascode cascode_emitters.txt
}

# Cards of one model with their nodes and parameters, instance names left out
proc cards {path model} {
    lsort [lmap line [lsearch -all -inline -regexp [read_lines $path] "^X\\S* .* ${model}( |\$)"] {
        join [lrange [regexp -all -inline {\S+} $line] 1 end]
    }]
}

set good [extract_case cascode]
set good_gds [file join $hbt cascode.gds]

test hbt-1 {each npn13G2 gets the net of its emitter bar and its drawn Nx, le and we} -body {
    set netlist [file join $good cascode.spice]
    lassign [case_netlist $good_gds $good $netlist --emitters [side_file $good]] status output
    list $status [cards $netlist npn13G2] [cards $netlist npn13g2]
} -result {0 {{mid in gnd gnd npn13G2 Nx=2 le=0.9u we=0.07u} {out cb mid gnd npn13G2 Nx=8 le=0.9u we=0.07u}} {}}

test hbt-2 {every emitter window is listed, and none is left in the netlist} -body {
    set windows [lsearch -all -inline [read_lines [side_file $good]] window*]
    set text [read_text [file join $good cascode.spice]]
    list [llength $windows] [lsort -unique [lmap line $windows {lindex $line 4}]] \
        [llength [lmap line $windows {if {[string first [lindex $line 1] $text] < 0} continue; set line}]]
} -result {10 {gnd mid} 0}

# The spiral has two turns, so its stand-in pins are on TopMetal1
test hbt-3 {the own netlist check passes the mended cascode with its rppd and spiral} -body {
    set netlist [file join $good cascode.spice]
    lassign [script netlist_check.py $good_gds $netlist --ports $cascode_ports] status output
    set spiral [lindex [cards $netlist inductor2] 0]
    list $status [cards $netlist rppd] [lrange $spiral 0 3] [lindex $spiral end] \
        [string match "*1 inductor2 and 2 npn13G2 as drawn*" $output]
} -result {0 {{in bias gnd rppd l=1u w=0.5u}} {out vcc gnd inductor2} nr_r=2 1}

test hbt-4 {the own netlist check refuses Magic's npn13g2 cards} -body {
    lassign [script netlist_check.py $good_gds [file join $good raw.spice] --ports $cascode_ports] status output
    list $status [regexp -all {npn13g2 card not written back} $output] [regexp -all {dangling emitter} $output]
} -result {1 2 2}

test hbt-5 {an emitter bar on no labelled net keeps a net of its own} -body {
    set open [extract_case cascode_open]
    set open_gds [file join $hbt cascode_open.gds]
    set netlist [file join $open cascode.spice]
    lassign [case_netlist $open_gds $open $netlist --emitters [side_file $open]] status output
    set bar [lsort -unique [lmap line [lsearch -all -inline [read_lines [side_file $open]] *_1910#*] {lindex $line 4}]]
    set card [lsearch -inline [cards $netlist npn13G2] out*]
    lassign [script netlist_check.py $open_gds $netlist --ports $cascode_ports] checked
    list $status [llength $bar] [expr {$bar ni {mid gnd}}] [expr {[lindex $card 2] eq $bar}] $checked
} -result {0 1 1 1 0}

test hbt-6 {a side file cut short fails} -body {
    set lines [read_lines [side_file $good]]
    set path [write_text [file join $good short.txt] [join [lrange $lines 0 end-2] \n]]
    lassign [case_netlist $good_gds $good [file join $good short.spice] --emitters $path] status output
    list $status [regexp {cut short or garbled} $output] [file exists [file join $good short.spice]]
} -result {1 1 0}

test hbt-7 {a garbled window line fails} -body {
    set text [regsub {(window \S+) \S+} [read_text [side_file $good]] {\1 x}]
    set path [write_text [file join $good garbled.txt] $text]
    lassign [case_netlist $good_gds $good [file join $good garbled.spice] --emitters $path] status output
    list $status [regexp {cannot read emitter window} $output]
} -result {1 1}

test hbt-8 {a missing side file fails} -body {
    lassign [case_netlist $good_gds $good [file join $good none.spice] \
        --emitters [file join $good none.txt]] missing
    lassign [case_netlist $good_gds $good [file join $good none.spice]] status output
    list $missing $status [regexp {give the emitter side file} $output]
} -result {1 1 1}

test hbt-9 {a window left out of the side file fails, so no gec node stays} -body {
    set lines [lsearch -all -inline -not [read_lines [side_file $good]] "window a_363_n90# *"]
    set path [write_text [file join $good left_out.txt] [string map {"end 10" "end 9"} [join $lines \n]]]
    lassign [case_netlist $good_gds $good [file join $good left_out.spice] --emitters $path] status output
    list $status [regexp {no line for the emitter windows a_363_n90#} $output]
} -result {1 1}

test hbt-10 {an emitter net that is not unique fails} -body {
    set text [read_text [side_file $good]]
    set two [write_text [file join $good two.txt] [regsub {(window a_n7_1910# \S+ \S+) mid} $text {\1 mid gnd}]]
    set split [write_text [file join $good split.txt] [regsub {(window a_n7_1910# \S+ \S+) mid} $text {\1 gnd}]]
    lassign [case_netlist $good_gds $good [file join $good two.spice] --emitters $two] first one
    lassign [case_netlist $good_gds $good [file join $good split.spice] --emitters $split] second other
    list $first [regexp {has 2 nets over it \(mid gnd\)} $one] $second [regexp {emitter windows on nets gnd mid} $other]
} -result {1 1 1 1}

test hbt-11 {an emitter count that disagrees with the Ae text fails} -body {
    set ae_gds [file join $hbt cascode_ae.gds]
    lassign [case_netlist $ae_gds $good [file join $good ae.spice] --emitters [side_file $good]] status output
    lassign [script netlist_check.py $ae_gds [file join $good cascode.spice] --ports $cascode_ports] checked
    list $status [regexp {8 emitter windows drawn, but its text says Ae=7\*1\*0.07\*0.90} $output] $checked
} -result {1 1 2}

cleanupTests

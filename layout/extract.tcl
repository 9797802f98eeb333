proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set gds_file [file normalize [setting GDS build/extracted/divider_standin.gds]]
set cell [setting CELL divider]
set raw_file [file normalize [setting RAW build/extracted/divider_raw.spice]]
set work [file join [file dirname $raw_file] ext_$cell]
set emitter_file [file normalize [setting EMITTERS [file join $work ${cell}_emitters.txt]]]

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

file delete $raw_file $emitter_file
if {![file readable $gds_file]} {
    fail "missing $gds_file"
}

# Magic writes one .ext file per cell into the working folder
file delete -force $work
file mkdir $work
cd $work

gds readonly true
gds read $gds_file
load $cell -silent
select top cell
extract all

# EMITTER WINDOWS
# The tech file declares the npn13G2 emitter window (gec) as plain active,
# so each window comes out as a node of its own. The net over each window is
# read here and written to a side file, from which writeback.py puts the
# emitter back.
set ext_file [file join $work $cell.ext]
if {[catch {open $ext_file} channel]} {
    fail "no $ext_file after extract all"
}
set unit ""
set windows {}
set names {}
foreach line [split [read $channel] \n] {
    if {[regexp {^scale \S+ \S+ (\S+)} $line -> lambda]} {
        set unit [expr {$lambda * 0.01}]
    } elseif {[regexp {^node "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) gec } $line -> name x y]} {
        lappend windows $name $x $y
    } elseif {[regexp {^(?:node|substrate) "([^"]*[^#"])" } $line -> name]} {
        lappend names $name
    }
}
close $channel
if {$unit eq ""} {
    fail "$ext_file has no scale line"
}

# getnode traces the whole net, two seconds or more for a stage's ground
# through the substrate, so it stops at the first label that the extraction
# chose as a net's name. Over a window Magic holds the via1 contact, stacked
# with via2 where the bar goes up, and a selection of both types returns an
# empty name besides the net's, so one type is tried at a time.
getnode abort
foreach name $names {
    getnode abort $name
}
set side [open $emitter_file w]
puts $side "# gec node, centre of its first internal unit in um, nets over it"
foreach {name x y} $windows {
    box ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
    set nets {}
    foreach type {via1 metal2 via2} {
        select clear
        select area $type
        if {[lindex [what -list] 0] ne ""} {
            set nets [lsearch -all -inline -not -exact [getnode] {}]
            break
        }
    }
    select clear
    puts $side [format "window %s %.4f %.4f %s" $name [expr {($x + 0.5) * $unit}] \
        [expr {($y + 0.5) * $unit}] [join $nets]]
}
puts $side "end [expr {[llength $windows] / 3}]"
close $side
select top cell

# Hierarchy stays on so that each spiral stand-in remains a subcircuit call
ext2spice lvs
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -o $raw_file
quit -noprompt

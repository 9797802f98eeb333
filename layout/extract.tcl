proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set gds_file [file normalize [setting GDS build/extracted/divider_standin.gds]]
set cell [setting CELL divider]
set raw_file [file normalize [setting RAW build/extracted/divider_raw.spice]]

file delete $raw_file
if {![file readable $gds_file]} {
    puts stderr "extract.tcl: missing $gds_file"
    exit 1
}

# Magic writes one .ext file per cell into the working folder
set work [file join [file dirname $raw_file] ext_$cell]
file delete -force $work
file mkdir $work
cd $work

gds readonly true
gds read $gds_file
load $cell -silent
select top cell
extract all

# Hierarchy stays on so that each spiral stand-in remains a subcircuit call
ext2spice lvs
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -o $raw_file
quit -noprompt

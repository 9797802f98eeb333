source [file join [file dirname [info script]] common.tcl]

# Each planted patch is applied to a copy of the project; the tool's own
# corner run on the copy's schematic must miss the row the fault names.

proc planted_copy {patch} {
    set folder [scratch fault_[file rootname [file tail $patch]]]
    foreach part {bin lib spec models signoff} {
        file copy [file join $::root $part] $folder
    }
    exec patch -p1 -d $folder -i $patch
    return $folder
}

proc tool {folder args} {
    exec sh -c "cd '$folder' && tclsh bin/lengthsizer [join $args { }]" 2>@1
}

proc netlist_in {folder {name divider}} {
    set xschem [file join $folder build xschem]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    file mkdir [file join $::env(HOME) .xschem]
    exec env PDK=ihp-sg13g2 sh -c "cd '$xschem' && xschem -n -s -q -x -r --rcfile '$rc' --tcl 'set top_is_subckt 1; set undo_type memory' -o . --netlist_filename $name.spice $name.sch" >& [file join $xschem xschem.out]
}

test faults-1.0 {halved ATL capacitor: the patch applies and the sizing carries it} -body {
    set folder [planted_copy [file join $root tests faults divider_cap_halved.patch]]
    tool $folder size spec/ka_dpa.tcl -o build/ka_dpa
    set sizes [::lengthsizer::sizes::read [file join $folder build ka_dpa sizes.tcl]]
    format %.2f [expr {[dict get $sizes divider.c_peaking.value]/[dict get $sizes divider.c_carrier.value]}]
} -result 0.50

test faults-1.1 {halved ATL capacitor misses divider_s11 in the own corner run} -body {
    set folder [file join $root build tests fault_divider_cap_halved]
    tool $folder schematic build/ka_dpa/sizes.tcl -o build/xschem
    netlist_in $folder
    set status [catch {tool $folder characterise build/ka_dpa/sizes.tcl build/xschem/divider.spice \
        signoff/dpa.limits.toml -o build/characterise} report]
    list $status [regexp -line {^divider_s11 .*NOT MET$} $report] [regexp -line {^not met: divider_s11\M} $report]
} -result {1 1 1}

# The peaking stage drawn without its RC stabiliser: the drawn cell loses R1
# and C1, and the PA's own corner run must then miss k_wide
test faults-2.0 {removed stabiliser: the patch applies and the drawn peaking cell loses R1 and C1} -body {
    set folder [planted_copy [file join $root tests faults stabiliser_removed.patch]]
    tool $folder size spec/ka_dpa.tcl -o build/ka_dpa
    tool $folder schematic build/ka_dpa/sizes.tcl -o build/xschem
    netlist_in $folder dpa
    set netlist [read_file [file join $folder build xschem dpa.spice]]
    regexp {\.subckt peaking .*?\.ends} $netlist peaking
    list [regexp -line {^XR1 } $peaking] [regexp -line {^XC1 } $peaking] [regexp -line {^XL1 in bias } $peaking] \
        [regexp -line {^XR1 } $netlist]
} -result {0 0 1 1}

# The clean build's trim table, code 0 at every locked corner (the search of
# `make` of 2026-12-20), written into the copy as a fault's build keeps it
test faults-2.1 {removed stabiliser misses k_wide in the own corner run} -body {
    set folder [file join $root build tests fault_stabiliser_removed]
    set rows {}
    foreach {corner temp vdd vdd_lv} {tt 27 3.3 1.2 slow_hot 85 3.135 1.08 fast_cold -40 3.465 1.32} {
        lappend rows [trim_row $corner $temp $vdd 0 vdd_lv_v $vdd_lv psat_dbm 0 pae_bo5_pct 0 staircases 0 \
            scores none]
    }
    write_file [file join $folder build ka_dpa trim.csv] [::lengthsizer::power::trim_csv $rows]
    set status [catch {tool $folder dpa build/ka_dpa/sizes.tcl build/xschem/dpa.spice \
        signoff/dpa.limits.toml build/ka_dpa/trim.csv -o build/characterise/dpa} report]
    regexp -line {^k_wide +(\S+) } $report -> k_wide
    puts "faults-2.1: least K from 1 to 80 GHz without the peaking stabiliser: $k_wide"
    list $status [regexp -line {^k_wide .*NOT MET$} $report]
} -result {1 1}

cleanupTests

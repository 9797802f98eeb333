set script divider.tcl
source [file join [file dirname [info script]] common.tcl]
file delete [file join $out_dir divider.gds]

# DEVICES
read_cells {cmim_in cmim_carrier cmim_peaking rppd_iso inductor2_shunt ptap1_tie}

load divider -silent

set in_w [um_of divider.c_in.w]
set in_l [um_of divider.c_in.l]
set carrier_w [um_of divider.c_carrier.w]
set carrier_l [um_of divider.c_carrier.l]
set peaking_w [um_of divider.c_peaking.w]
set peaking_l [um_of divider.c_peaking.l]
set res_w [um_of divider.r_iso.w]
set res_l [um_of divider.r_iso.l]
set coil_w [um_of divider.l_shunt.w]
set coil_s [um_of divider.l_shunt.s]

# The spiral's pins sit at y = 0 with the coil above, so everything else is
# placed below y = -1, outside the keep-out octagon.
set lead_x [expr {($coil_w + $coil_s) / 2.0}]
set lead_half [expr {$coil_w / 2.0}]
set mid_left [expr {-$lead_x - $lead_half}]
set mid_right [expr {-$lead_x + $lead_half}]
set gnd_left [expr {$lead_x - $lead_half}]
set gnd_right [expr {$lead_x + $lead_half}]
set landing_bottom -7.0
place inductor2_shunt 0 0 0

# Input capacitor C1 left of the mid landing: top plate rfin, bottom plate mid
set hub_left [expr {$mid_left - 3.5}]
set c1_right [expr {$hub_left - 1.7}]
set c1_left [expr {$c1_right - $in_w}]
set c1_top -1.6
set c1_bottom [expr {$c1_top - $in_l}]
place cmim_in 0 $c1_left $c1_bottom

# Branch capacitors C2 and C3 below, with R1 between their bottom plates
set res_x [expr {-$lead_x - $res_l / 2.0}]
set branch_top [expr {$c1_bottom - 2.8}]
set branch_bottom [expr {$branch_top - max($carrier_l, $peaking_l)}]
set c2_right [expr {$res_x - 4.2}]
set c2_left [expr {$c2_right - $carrier_w}]
set c3_left [expr {$res_x + $res_l + 4.2}]
set c3_right [expr {$c3_left + $peaking_w}]
place cmim_carrier 0 $c2_left [expr {$branch_top - $carrier_l}]
place cmim_peaking 0 $c3_left [expr {$branch_top - $peaking_l}]

set res_top [expr {($branch_top + $branch_bottom + $res_w) / 2.0}]
place rppd_iso 90 $res_x $res_top

# MID NET
stack 6 7 $mid_left $landing_bottom $mid_right -1.0
rect metal6 $hub_left $landing_bottom $mid_right -1.0
rect metal5 $c1_right $landing_bottom [expr {$hub_left + 2.5}] -1.0
via 5 $hub_left $landing_bottom [expr {$hub_left + 2.5}] -1.0

set bar_top [expr {$branch_top + 1.0}]
set bar_bottom [expr {$branch_top - 2.5}]
rect metal6 $mid_left $bar_bottom $mid_right $landing_bottom
rect metal6 [expr {$c2_left + 1.0}] $bar_bottom [expr {$c3_right - 1.0}] $bar_top

# RFIN
set rfin_y [expr {($c1_top + $c1_bottom) / 2.0}]
set rfin_left [expr {$c1_left - 6.0}]
rect metal6 $rfin_left [expr {$rfin_y - 3.0}] [expr {$c1_left + 2.0}] [expr {$rfin_y + 3.0}]

# R1 TERMINALS UP TO THE BOTTOM PLATES
set strip_bottom [expr {$res_top - $res_w + 0.02}]
set strip_top [expr {$res_top - 0.02}]
set left_strip [expr {$res_x - 0.13}]
set right_strip [expr {$res_x + $res_l + 0.13}]
rect metal1 [expr {$res_x - 2.6}] $strip_bottom $left_strip $strip_top
stack 1 5 [expr {$res_x - 3.6}] $strip_bottom [expr {$res_x - 1.4}] $strip_top
rect metal5 [expr {$c2_right + 0.5}] $strip_bottom [expr {$res_x - 1.4}] $strip_top
rect metal1 $right_strip $strip_bottom [expr {$res_x + $res_l + 2.6}] $strip_top
stack 1 5 [expr {$res_x + $res_l + 1.4}] $strip_bottom [expr {$res_x + $res_l + 3.6}] $strip_top
rect metal5 [expr {$res_x + $res_l + 1.4}] $strip_bottom [expr {$c3_left - 0.5}] $strip_top

# BRANCH PORTS ON TOPMETAL1
set port_top [expr {$branch_bottom - 1.8}]
set port_bottom [expr {$port_top - 4.0}]
foreach {name left right length} [list out_c $c2_left $c2_right $carrier_l out_p $c3_left $c3_right $peaking_l] {
    set centre [expr {($left + $right) / 2.0}]
    rect metal5 [expr {$centre - 3.0}] $port_bottom [expr {$centre + 3.0}] [expr {$branch_top - $length}]
    via 5 [expr {$centre - 3.0}] $port_bottom [expr {$centre + 3.0}] $port_top
    rect metal6 [expr {$centre - 3.0}] $port_bottom [expr {$centre + 3.0}] $port_top
    set port_box($name) [list [expr {$centre - 3.0}] $port_bottom [expr {$centre + 3.0}] $port_top]
}

# GROUND MESH
# The spiral's ground lead drops straight to Metal1, and a Metal1 and Metal2
# frame runs right of C3 and under the branch ports to the substrate tie.
stack 1 7 $gnd_left $landing_bottom $gnd_right -1.0
set mesh_right [expr {$c3_right + 6.0}]
set mesh_inner [expr {$c3_right + 2.5}]
set mesh_bottom [expr {$port_bottom - 4.5}]
set mesh_top [expr {$port_bottom - 1.5}]
foreach layer {metal1 metal2} {
    rect $layer $gnd_left $landing_bottom $mesh_right -1.0
    rect $layer $mesh_inner $mesh_bottom $mesh_right -1.0
    rect $layer [expr {$c2_left - 1.0}] $mesh_bottom $mesh_right $mesh_top
}
via 1 [expr {$gnd_right + 0.5}] [expr {$landing_bottom + 0.5}] [expr {$mesh_right - 0.5}] -1.5
via 1 [expr {$mesh_inner + 0.5}] [expr {$mesh_bottom + 0.5}] [expr {$mesh_right - 0.5}] [expr {$landing_bottom - 0.5}]
via 1 [expr {$c2_left - 0.5}] [expr {$mesh_bottom + 0.5}] [expr {$mesh_inner - 0.5}] [expr {$mesh_top - 0.5}]
place ptap1_tie 0 [expr {$res_x - 0.65}] [expr {$mesh_bottom + 0.5}]

# PORTS
pin rfin metal6 $rfin_left [expr {$rfin_y - 3.0}] [expr {$rfin_left + 3.0}] [expr {$rfin_y + 3.0}]
pin out_c metal6 {*}$port_box(out_c)
pin out_p metal6 {*}$port_box(out_p)
pin gnd metal2 [expr {$mesh_inner}] [expr {$mesh_bottom}] $mesh_right [expr {$mesh_bottom + 3.0}]

# The middle node is named for the extracted netlist, and is no port
name mid metal6 $hub_left $landing_bottom [expr {$hub_left + 2.5}] -1

# OUTPUT
# Centre-line lengths of the mid wiring, from the spiral's pin to each plate
set bar_y [expr {($bar_top + $bar_bottom) / 2.0}]
set to_c1 [expr {abs(-$lead_x - ($c1_right + 0.6)) + abs(-1.0 - ($landing_bottom - 1.0) / 2.0)}]
set to_c2 [expr {abs(-1.0 - $bar_y) + abs(-$lead_x - $c2_right)}]
set to_c3 [expr {abs(-1.0 - $bar_y) + abs($c3_left + $lead_x)}]
puts [format "divider mid wiring: %.1f um to C1, %.1f um to C2, %.1f um to C3" $to_c1 $to_c2 $to_c3]

# RF wires for the own corner run: net, the net across the device it feeds,
# centre-line length, width and layer, all in um
set bar_width [expr {$bar_top - $bar_bottom}]
set landing_width [expr {-1.0 - $landing_bottom}]
file mkdir $out_dir
set channel [open [file join $out_dir divider_wires.txt] w]
puts $channel "# net toward length_um width_um layer"
puts $channel [format "mid rfin %.2f %.2f metal6" $to_c1 $landing_width]
puts $channel [format "mid out_c %.2f %.2f metal6" $to_c2 $bar_width]
puts $channel [format "mid out_p %.2f %.2f metal6" $to_c3 $bar_width]
close $channel
select top cell
puts "divider bbox: [box values]"
file mkdir $out_dir
gds write [file join $out_dir divider.gds]
quit -noprompt

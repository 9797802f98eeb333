# The cascode row of one stage, sourced by carrier.tcl and peaking.tcl after
# they set ::stage. The units stand side by side inside one ptap ring, each a
# CB device over its four CE devices with its share of the CB base decoupling
# beside it. L1 and the stabiliser sit at the left end, L2 and the supply
# decoupling at the right end, and both spirals stand above the row with
# their pins facing down.

source [file join [file dirname [info script]] common.tcl]
if {[catch {source [file join $pcell_dir stages_bbox.tcl]} message]} {
    fail "cannot read the device extents: $message"
}
file delete [file join $out_dir $stage.gds]

proc extent {cell} {
    if {![dict exists $::bbox $cell]} {
        fail "no extent for $cell in [file join $::pcell_dir stages_bbox.tcl]"
    }
    dict get $::bbox $cell
}

# Extent of a cap_cmim cell's MIM, which its origin starts
proc mim {cell} {
    lassign [extent $cell] x1 y1 x2 y2
    expr {$x2 - 0.6}
}

# The ring is a psd strip with one row of psc cuts under Metal1
proc ring {x1 y1 x2 y2} {
    set half 0.3
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 2*$half}] \
                           $x1 [expr {$y2 - 2*$half}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 2*$half}] $y2 \
                           [expr {$x2 - 2*$half}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
        rect metal1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

# Pin lead of a spiral, from the layer LOW at BOTTOM up to its pin. A
# one-turn spiral ends on TopMetal2 and a two-turn one on TopMetal1, and the
# kit's LVS deck reads any other metal inside the IND marker as part of the
# coil, so the lead changes layer below the pin box.
proc spiral_lead {x1 x2 bottom pin_y turns low side} {
    set top [expr {$pin_y + 1.0}]
    set pin_layer [expr {$turns == 1 ? "metal7" : "metal6"}]
    if {$low eq $pin_layer} {
        rect $pin_layer $x1 $bottom $x2 $top
        return
    }
    # the cuts need a wider lead than a 2 um pin, widened away from the
    # spiral's other pin
    set change [expr {$pin_y - 9.0}]
    set wide1 [expr {$side < 0 ? $x1 - 2.0 : $x1}]
    set wide2 [expr {$side < 0 ? $x2 : $x2 + 2.0}]
    rect $low $x1 $bottom $x2 [expr {$pin_y - 5.0}]
    rect $pin_layer $x1 $change $x2 $top
    stack 6 7 $wide1 $change $wide2 [expr {$pin_y - 5.0}]
}

# DEVICES
set units [expr {int([dict get $sizes $stage.units])}]
set cb_nx [expr {int([dict get $sizes $stage.hbt.Nx])}]
set ce_nx [expr {int([dict get $sizes $stage.ce.Nx])}]
set cb_cell npn13g2_nx$cb_nx
set ce_cell npn13g2_nx$ce_nx
read_cells [list $cb_cell $ce_cell ${stage}_cin ${stage}_c1 ${stage}_ccb ${stage}_cvcc ${stage}_r1 ${stage}_l1 ${stage}_l2]
load $stage -silent

# Metal of an npn13G2 of Nx emitters at 1.85 um pitch, from its origin
proc finger_span {nx} {
    expr {1.85*($nx - 1)}
}
set cb_span [finger_span $cb_nx]
set ce_span [finger_span $ce_nx]
lassign [extent $ce_cell] ce_x1 ce_y1 ce_x2 ce_y2
lassign [extent $cb_cell] cb_x1 cb_y1 cb_x2 cb_y2
set device_gap 1.0
set ce_pitch [expr {$ce_x2 - $ce_x1 + $device_gap}]
set ccb [mim ${stage}_ccb]

# ROW GEOMETRY
# y = 0 is the bottom of the ground bus; x = 0 the outer edge of the ring
set bus_top 4.0
set ring_bottom 1.7
set y_ce [expr {4.5 - $ce_y1}]
set y_cb [expr {$y_ce + $ce_y2 - $cb_y1 + $device_gap}]
set cb_offset [expr {-$cb_x1}]
set pad_left [expr {$cb_span + 1.65}]
set pad_right [expr {$pad_left + 3.0}]
set cap_offset [expr {$pad_right + 0.3}]
set pitch [expr {$cb_offset + $cap_offset + $ccb + 0.6 + $device_gap}]
set row_left 2.0
set cap_y [expr {$y_cb + $cb_y1}]
set cb_bar_top [expr {$cap_y + $ccb - 0.435}]
set cb_bar_bottom [expr {$cb_bar_top - 2.0}]
set ring_top [expr {$cap_y + $ccb + 0.6 + 1.5}]
set ring_right [expr {$row_left + $units*$pitch + 1.0}]
set bias_bottom [expr {$y_ce - 2.85}]
set bias_top [expr {$y_ce - 1.85}]
set out_bottom [expr {$y_cb + 4.0}]
set out_top [expr {$out_bottom + 6.0}]
# Bottom of the Metal2 over the CE collectors. The npn13G2 draws a Metal2
# emitter bar 1.555 um wide up to y_ce + 0.77, and rule M2.e asks 0.24 um
# beside a line wider than 0.39 um over a run of more than 1.0 um.
set mid_bottom [expr {$y_ce + 0.77 + 0.24}]

# UNITS
set ce_first 0
set ce_last 0
for {set k 0} {$k < $units} {incr k} {
    set unit [expr {$row_left + $k*$pitch}]
    set mid mid[expr {$k + 1}]
    set x_cb [expr {$unit + $cb_offset}]
    place $cb_cell 0 $x_cb $y_cb

    set cap_x_of($k) [expr {$x_cb + $cap_offset + 0.6}]

    # CE devices, their bases down to the bias bus
    set first [expr {$unit - $ce_x1}]
    for {set j 0} {$j < 4} {incr j} {
        set x_ce [expr {$first + $j*$ce_pitch}]
        place $ce_cell 0 $x_ce $y_ce
        rect metal1 [expr {$x_ce - 0.5}] $bias_bottom [expr {$x_ce + $ce_span + 0.5}] [expr {$y_ce - 1.02}]

        # collector strip up to the middle plate
        rect metal2 [expr {$x_ce - 0.925}] $mid_bottom [expr {$x_ce + $ce_span + 0.925}] [expr {$y_ce + 1.48}]
        via 1 [expr {$x_ce - 0.925}] [expr {$y_ce + 1.02}] [expr {$x_ce + $ce_span + 0.925}] [expr {$y_ce + 1.46}]

        # emitter bar out into the gap beside the device and down to the
        # ground bus there, clear of the base and its bias bus, whose every
        # fF of wiring detunes the stage input
        set strap_x1 [expr {$x_ce + $ce_span + 1.35}]
        set strap_x2 [expr {$x_ce + $ce_x2 + $device_gap + 0.5}]
        rect metal2 [expr {$x_ce + $ce_span}] [expr {$y_ce - 0.785}] $strap_x2 [expr {$y_ce + 0.77}]
        via 2 $strap_x1 [expr {$y_ce - 0.785}] $strap_x2 [expr {$y_ce + 0.77}]
        foreach layer {metal3 metal4} {
            rect $layer $strap_x1 0 $strap_x2 [expr {$y_ce + 0.77}]
        }
        via 3 $strap_x1 0 $strap_x2 [expr {$y_ce + 0.77}]
        if {$k == 0 && $j == 0} {
            set ce_first [expr {$x_ce - 0.925}]
        }
        set ce_last [expr {$x_ce + $ce_span + 0.925}]
    }
    set ce_left [expr {$first - 0.925}]
    set ce_right [expr {$first + 3*$ce_pitch + $ce_span + 0.925}]

    # middle node: CE collectors to the CB emitter bar
    rect metal2 $ce_left $mid_bottom $ce_right [expr {$y_ce + 2.6}]
    rect metal2 [expr {$x_cb - 0.925}] $mid_bottom [expr {$x_cb + $cb_span + 0.925}] [expr {$y_cb + 0.77}]
    name $mid metal2 $ce_left [expr {$y_ce + 1.5}] [expr {$ce_left + 2.0}] [expr {$y_ce + 2.5}]

    # Metal4 band over the emitter bars, joining the straps and the cap
    rect metal4 $ce_left [expr {$y_ce - 0.785}] [expr {$cap_x_of($k) + $ccb + 0.6}] [expr {$y_ce + 2.6}]

    # CB base: a Metal1 bus along the device under its base strip, out to
    # the right and up to the decoupling cap's top plate, kept short
    # because every pH between the base and its cap takes from K
    set base_y1 [expr {$y_cb - 2.6}]
    set base_y2 [expr {$y_cb - 1.02}]
    rect metal1 [expr {$x_cb - 0.975}] $base_y1 [expr {$x_cb + $pad_right}] $base_y2
    set pad_y1 [expr {$y_cb - 3.0}]
    set pad_y2 $y_cb
    stack 1 6 [expr {$x_cb + $pad_left}] $pad_y1 [expr {$x_cb + $pad_right}] $pad_y2
    set cap_x [expr {$x_cb + $cap_offset + 0.6}]
    place ${stage}_ccb 0 $cap_x $cap_y
    rect metal6 [expr {$x_cb + $pad_left}] $pad_y1 [expr {$cap_x + 2.0}] $pad_y2

    # cap's bottom plate down to the band on Metal4
    rect metal4 [expr {$cap_x - 0.6}] [expr {$y_ce - 0.785}] [expr {$cap_x + $ccb + 0.6}] [expr {$cap_y + $ccb + 0.6}]
    via 4 [expr {$cap_x - 0.4}] [expr {$cap_y - 0.4}] [expr {$cap_x + $ccb + 0.4}] [expr {$cap_y + $ccb + 0.4}]

    # collector up to the output bus
    rect metal1 [expr {$x_cb - 0.925}] [expr {$y_cb + 1.02}] [expr {$x_cb + $cb_span + 0.925}] [expr {$out_bottom + 3.0}]
    stack 1 7 [expr {$x_cb - 0.925}] $out_bottom [expr {$x_cb + $cb_span + 0.925}] [expr {$out_bottom + 3.0}]

    # lead segments for the wired run, centre lines in um
    set centre [expr {$x_cb + $cb_span/2.0}]
    set pad_centre [expr {$x_cb + ($pad_left + $pad_right)/2.0}]
    dict set leads $mid strap [list [expr {($y_ce - $bus_top/2.0)/4.0}] [expr {$strap_x2 - $strap_x1}]]
    dict set leads $mid base [list [expr {$pad_centre - $centre}] [expr {$base_y2 - $base_y1}]]
    dict set leads $mid pad [list [expr {$cap_x - $pad_centre}] [expr {$pad_y2 - $pad_y1}]]
    dict set leads $mid return [list [expr {$cap_y + $ccb/2.0 - $y_ce - 0.77}] [expr {$ccb + 1.2}]]
    dict set leads $mid rise [list [expr {$out_bottom + 1.5 - $y_cb - 1.24}] [expr {$cb_span + 1.85}]]
    dict set leads $mid centre $centre
}
set row_right [expr {$row_left + $units*$pitch}]

# BIAS BUS, CB BAR AND OUTPUT BUS
rect metal6 $row_left $cb_bar_bottom [expr {$ring_right + 4.0}] $cb_bar_top
name bias metal1 [expr {$row_left}] $bias_bottom [expr {$row_left + 2.0}] $bias_top

# GROUND BUS AND RING
set ring_x2 $ring_right
ring 0 $ring_bottom $ring_x2 $ring_top
puts [format "%s ring: %.2f x %.2f um" $stage $ring_x2 [expr {$ring_top - $ring_bottom}]]

# LEFT END: stabiliser, input cap and L1
lassign [extent ${stage}_r1] r_x1 r_y1 r_x2 r_y2
set r_width [expr {$r_x2 - $r_x1 - 0.4}]
set c1 [mim ${stage}_c1]
set cin [mim ${stage}_cin]
set c1_x [expr {-4.0 - $c1 - 0.6}]
set r_x [expr {$c1_x + ($c1 - $r_width)/2.0}]
set r_y [expr {$bias_top + 2.0}]
place ${stage}_r1 0 $r_x $r_y

# R1's lower terminal to the bias bus, its upper one up to the x plate
rect metal1 [expr {$r_x + 0.02}] $bias_bottom [expr {$r_x + $r_width - 0.02}] [expr {$r_y - 0.13}]
via 1 [expr {$r_x + 0.02}] $bias_bottom [expr {$r_x + $r_width - 0.02}] $bias_top
set x_y1 [expr {$r_y + 0.64}]
set x_y2 [expr {$r_y + 3.0}]
rect metal1 [expr {$r_x + 0.02}] $x_y1 [expr {$r_x + $r_width - 0.02}] $x_y2
stack 1 6 [expr {$r_x + 0.02}] [expr {$r_y + 1.0}] [expr {$r_x + $r_width - 0.02}] $x_y2
set c1_y [expr {$x_y2 + 1.2}]
place ${stage}_c1 0 $c1_x $c1_y
rect metal6 [expr {$r_x + 0.02}] [expr {$r_y + 1.0}] [expr {$r_x + $r_width - 0.02}] [expr {$c1_y + 2.0}]
name x metal6 [expr {$r_x + 0.5}] [expr {$r_y + 1.0}] [expr {$r_x + 2.5}] $x_y2

# C1's bottom plate down to the bias bus
set strip_x2 [expr {$c1_x - 1.2}]
set strip_x1 [expr {$strip_x2 - 2.0}]
rect metal5 $strip_x1 $bias_bottom [expr {$c1_x}] [expr {$c1_y + 2.0}]
stack 2 5 $strip_x1 $bias_bottom $strip_x2 $bias_top
rect metal2 $strip_x1 $bias_bottom [expr {$row_left}] $bias_top
rect metal1 [expr {$row_left - 0.8}] $bias_bottom $ce_last $bias_top
via 1 [expr {$row_left - 0.8}] $bias_bottom $row_left $bias_top

# Cin to the left, its bottom plate down to the ground bus
set cin_x [expr {$strip_x1 - 2.0 - $cin - 0.6}]
set cin_y [expr {$c1_y + $c1 - $cin}]
place ${stage}_cin 0 $cin_x $cin_y
rect metal5 [expr {$cin_x - 0.6}] 0 [expr {$cin_x + $cin + 0.6}] [expr {$cin_y}]
via 4 [expr {$cin_x - 0.6}] 0.0 [expr {$cin_x + $cin + 0.6}] $bus_top
set left_edge [expr {$cin_x - 3.0}]

# L1 above, its x pin over C1's top plate and its in pin to the left
lassign [extent ${stage}_l1] l1_x1 l1_y1 l1_x2 l1_y2
set pin_y [expr {max($ring_top, $c1_y + $c1 + 0.6) + 12.0}]
set l1_w [um_of $stage.l1.w]
set l1_lead [expr {([um_of $stage.l1.w] + [um_of $stage.l1.s])/2.0}]
set l1_x [expr {$c1_x + $c1/2.0 - $l1_lead}]
place ${stage}_l1 0 $l1_x $pin_y
set x_pin [expr {$l1_x + $l1_lead}]
set l1_turns [expr {int([dict get $sizes $stage.l1.nr_r])}]
spiral_lead [expr {$x_pin - $l1_w/2.0}] [expr {$x_pin + $l1_w/2.0}] [expr {$c1_y + $c1 - 3.0}] $pin_y $l1_turns metal6 1
set in_pin [expr {$l1_x - $l1_lead}]
set in_y1 [expr {$pin_y - 9.0}]
set in_y2 [expr {$pin_y - 6.0}]
spiral_lead [expr {$in_pin - $l1_w/2.0}] [expr {$in_pin + $l1_w/2.0}] $in_y1 $pin_y $l1_turns metal7 -1
rect metal7 $left_edge $in_y1 [expr {$in_pin + $l1_w/2.0}] $in_y2
stack 6 7 [expr {$cin_x + 1.0}] [expr {$cin_y + $cin - 4.0}] [expr {$cin_x + $cin - 1.0}] $in_y2
rect metal7 [expr {$cin_x + 1.0}] [expr {$cin_y + $cin - 4.0}] [expr {$cin_x + $cin - 1.0}] $in_y2

# RIGHT END: L2 over the supply decoupling
set cvcc [mim ${stage}_cvcc]
set l2_w [um_of $stage.l2.w]
set l2_lead [expr {([um_of $stage.l2.w] + [um_of $stage.l2.s])/2.0}]
set c3_x [expr {$ring_right + 6.0 + 0.6}]
set c3_y [expr {$pin_y - 11.5 - $cvcc}]
place ${stage}_cvcc 0 $c3_x $c3_y
rect metal5 [expr {$c3_x - 0.6}] 0 [expr {$c3_x + $cvcc + 0.6}] $c3_y
via 4 [expr {$c3_x - 0.6}] 0.0 [expr {$c3_x + $cvcc + 0.6}] $bus_top
set l2_x [expr {$c3_x + 2.0 + $l2_w/2.0 - $l2_lead}]
lassign [extent ${stage}_l2] l2_x1 l2_y1 l2_x2 l2_y2
if {$l2_x + $l2_x1 < $l1_x + $l1_x2} {
    set l2_x [expr {$l1_x + $l1_x2 - $l2_x1}]
}
place ${stage}_l2 0 $l2_x $pin_y
set vcc_pin [expr {$l2_x + $l2_lead}]
set out_pin [expr {$l2_x - $l2_lead}]
set l2_turns [expr {int([dict get $sizes $stage.l2.nr_r])}]
spiral_lead [expr {$vcc_pin - $l2_w/2.0}] [expr {$vcc_pin + $l2_w/2.0}] [expr {$c3_y + $cvcc - 3.0}] $pin_y $l2_turns metal6 1
if {$vcc_pin + $l2_w/2.0 > $c3_x + $cvcc - 0.5} {
    fail "L2's supply pin misses C3"
}
rect metal7 [expr {$row_left}] $out_bottom [expr {$out_pin + $l2_w/2.0}] $out_top
spiral_lead [expr {$out_pin - $l2_w/2.0}] [expr {$out_pin + $l2_w/2.0}] $out_bottom $pin_y $l2_turns metal7 -1
set right_edge [expr {$c3_x + $cvcc + 3.0}]

# GROUND BUS
foreach layer {metal1 metal2 metal3 metal4} {
    rect $layer $left_edge 0 $right_edge $bus_top
}
foreach level {1 2 3} {
    via $level $left_edge 0 $right_edge $bus_top
}

# PORTS
pin in metal7 $left_edge $in_y1 [expr {$left_edge + 3.0}] $in_y2
pin out metal7 [expr {$out_pin - $l2_w/2.0}] $out_bottom [expr {$out_pin + $l2_w/2.0}] $out_top
pin vcc metal6 [expr {$vcc_pin - $l2_w/2.0}] [expr {$c3_y + $cvcc - 3.0}] [expr {$vcc_pin + $l2_w/2.0}] [expr {$c3_y + $cvcc - 1.0}]
pin bias metal2 $strip_x1 $bias_bottom $strip_x2 $bias_top
pin cb metal6 [expr {$ring_right + 1.0}] $cb_bar_bottom [expr {$ring_right + 4.0}] $cb_bar_top
pin gnd metal2 $left_edge 0 [expr {$left_edge + 3.0}] $bus_top

# LEADS
# Each unit's leads that carry RF current to ground, for the wired run:
# net, the net across the devices it feeds, centre-line length, width and
# layer in um
file mkdir $out_dir
set channel [open [file join $out_dir ${stage}_wires.txt] w]
puts $channel "# net toward length_um width_um layer \[all\]"
# A unit's four emitter straps in parallel are written as one strap a
# quarter as long. Each unit's own share of the shared leg up to L2 is the leg's length
# times the units, which carry their currents in it together. A via stack
# is written as a strip of its height on its top layer.
set leg [expr {$pin_y - 1.0 - $out_bottom - 3.0}]
set stack_height 5.4
dict for {mid lead} $leads {
    lassign [dict get $lead strap] length width
    puts $channel [format "gnd %s %.2f %.2f metal3-4 all" $mid $length $width]
    lassign [dict get $lead base] length width
    puts $channel [format "cb %s %.2f %.2f metal1" $mid $length $width]
    puts $channel [format "cb %s %.2f %.2f metal6" $mid $stack_height [expr {$pad_right - $pad_left}]]
    lassign [dict get $lead pad] length width
    puts $channel [format "cb %s %.2f %.2f metal6" $mid $length $width]
    lassign [dict get $lead return] length width
    puts $channel [format "cb %s %.2f %.2f metal4" $mid $length $width]
    lassign [dict get $lead rise] length width
    puts $channel [format "out %s %.2f %.2f metal1" $mid $length $width]
    puts $channel [format "out %s %.2f %.2f metal7" $mid [expr {10.83 - 0.64}] $width]
    puts $channel [format "out %s %.2f %.2f metal7" $mid [expr {abs($out_pin - [dict get $lead centre])}] \
        [expr {$out_top - $out_bottom}]]
    puts $channel [format "out %s %.2f %.2f metal7" $mid [expr {$leg*$units}] $l2_w]
}
close $channel

select top cell
puts "$stage bbox: [box values]"
gds write [file join $out_dir $stage.gds]
quit -noprompt

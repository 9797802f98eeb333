namespace eval ::lengthsizer::xschem {
    variable xschem_version "3.4.7"

    # symbol, pins as {name dx dy} in the kit's pin order, attribute template
    variable symbols {
        cap_cmim     {sg13g2_pr/cap_cmim.sym {{c0 0 -30} {c1 0 30}}
                      {model=cap_cmim w=@w l=@l m=1 spiceprefix=X}}
        rppd         {sg13g2_pr/rppd.sym {{P 0 -30} {M 0 30}}
                      {model=rppd w=@w l=@l b=@b m=1 body=@body spiceprefix=X}}
        inductor2    {sg13g2_pr/inductor.sym {{p 0 -30} {m 0 30} {sub 30 30}}
                      {device=inductor2 w=@w s=@s d=@d nr_r=@nr_r m=1 spiceprefix=X}}
        npn13G2      {sg13g2_pr/npn13G2.sym {{C 20 -30} {B -20 0} {E 20 30} {S 20 0}}
                      {model=npn13G2 spiceprefix=X Nx=@Nx}}
        sg13_lv_nmos {sg13g2_pr/sg13_lv_nmos.sym {{D 20 -30} {G -20 0} {S 20 30} {B 20 0}}
                      {model=sg13_lv_nmos w=@w l=@l ng=@ng m=@m spiceprefix=X}}
        sg13_lv_pmos {sg13g2_pr/sg13_lv_pmos.sym {{D 20 30} {G -20 0} {S 20 -30} {B 20 0}}
                      {model=sg13_lv_pmos w=@w l=@l ng=@ng m=@m spiceprefix=X}}
        sg13_hv_nmos {sg13g2_pr/sg13_hv_nmos.sym {{D 20 -30} {G -20 0} {S 20 30} {B 20 0}}
                      {model=sg13_hv_nmos w=@w l=@l ng=@ng m=@m spiceprefix=X}}
        sg13_hv_pmos {sg13g2_pr/sg13_hv_pmos.sym {{D 20 30} {G -20 0} {S 20 -30} {B 20 0}}
                      {model=sg13_hv_pmos w=@w l=@l ng=@ng m=@m spiceprefix=X}}
    }
    # The kit calls the spiral's substrate pin XXX; only the positions and
    # the order of the pins above matter to the drawing.

    # Kinds drawn as one transistor: output pin on top, control pin left,
    # common pin below, substrate or bulk right
    variable transistors {npn13G2 sg13_lv_nmos sg13_hv_nmos}

    # DRAWING GRID
    variable slot 160           ;# column width for each shunt element
    variable unit_pitch 160     ;# parallel transistor units side by side
    variable track 20           ;# vertical wires of different nets
    variable lane_gap 60
    variable row_gap 40

    variable drawn {}           ;# the drawing in progress
}

proc ::lengthsizer::xschem::number {value} {
    format %.6g $value
}

proc ::lengthsizer::xschem::attributes {template size extra} {
    set values [dict merge $size $extra]
    set map {}
    # longest names first, so @b does not eat into @body
    foreach key [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $values]] {
        set value [dict get $values $key]
        lappend map @$key [expr {[string is double -strict $value] ? [number $value] : $value}]
    }
    set text [string map $map $template]
    if {[regexp {@[A-Za-z_]+} $text unknown]} {
        error "no value for $unknown in '$template'"
    }
    return $text
}

# PORT SIDES
# Signal inputs left, outputs right, gnd below, supplies and controls on top
proc ::lengthsizer::xschem::side {port} {
    if {$port eq "gnd"} {
        return bottom
    }
    if {[regexp {^(rf)?in(put)?(_\w+)?$|_in$} $port]} {
        return left
    }
    if {[regexp {^(rf)?out(put)?(_\w+)?$|_out$} $port]} {
        return right
    }
    return top
}

# Pins of a cell's symbol, {port side x y} in port order. Side pins are 40
# apart from y = 0 down, so the first input and the first output are level.
proc ::lengthsizer::xschem::outline {ports} {
    set count [dict create left 0 right 0 top 0 bottom 0]
    foreach port $ports {
        dict incr count [side $port]
    }
    set rows [expr {max(1, [dict get $count left], [dict get $count right])}]
    set across [expr {max([dict get $count top], [dict get $count bottom])}]
    set half [expr {max(80, 20*($across + 1))}]
    set bottom [expr {40*$rows}]
    set pins {}
    set seen [dict create left 0 right 0 top 0 bottom 0]
    foreach port $ports {
        set where [side $port]
        set k [dict get $seen $where]
        dict incr seen $where
        set n [dict get $count $where]
        switch -- $where {
            left { lappend pins [list $port left [expr {-$half - 20}] [expr {40*$k}]] }
            right { lappend pins [list $port right [expr {$half + 20}] [expr {40*$k}]] }
            top { lappend pins [list $port top [expr {40*$k - 20*($n - 1)}] -60] }
            bottom { lappend pins [list $port bottom [expr {40*$k - 20*($n - 1)}] [expr {$bottom + 20}]] }
        }
    }
    dict create pins $pins half $half top -40 bottom $bottom
}

# CELL SYMBOL
proc ::lengthsizer::xschem::symbol {generator name ports} {
    variable xschem_version
    set shape [outline $ports]
    set half [dict get $shape half]
    set top [dict get $shape top]
    set bottom [dict get $shape bottom]
    set lines [list "v \{xschem version=$xschem_version file_version=1.2 generator=\"$generator, do not edit\"\}" \
        "G \{\}" \
        "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n\}" \
        "V \{\}" "S \{\}" "E \{\}" \
        "L 4 -$half $top $half $top \{\}" \
        "L 4 -$half $bottom $half $bottom \{\}" \
        "L 4 -$half $top -$half $bottom \{\}" \
        "L 4 $half $top $half $bottom \{\}"]

    foreach pin [dict get $shape pins] {
        lassign $pin port where x y
        set box "[expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]"
        switch -- $where {
            left {
                lappend lines "B 5 $box \{name=$port dir=in\}" "L 4 $x $y -$half $y \{\}" \
                    "T \{$port\} [expr {-$half + 5}] [expr {$y - 6}] 0 0 0.2 0.2 \{\}"
            }
            right {
                lappend lines "B 5 $box \{name=$port dir=out\}" "L 4 $x $y $half $y \{\}" \
                    "T \{$port\} [expr {$half - 5}] [expr {$y - 6}] 0 1 0.2 0.2 \{\}"
            }
            top {
                lappend lines "B 5 $box \{name=$port dir=inout\}" "L 4 $x $y $x $top \{\}" \
                    "T \{$port\} $x [expr {$top + 4}] 0 0 0.2 0.2 \{hcenter=true\}"
            }
            bottom {
                lappend lines "B 5 $box \{name=$port dir=inout\}" "L 4 $x $y $x $bottom \{\}" \
                    "T \{$port\} $x [expr {$bottom - 16}] 0 0 0.2 0.2 \{hcenter=true\}"
            }
        }
    }
    set middle [expr {($top + $bottom)/2}]
    lappend lines "T \{@symname\} 0 [expr {$middle - 14}] 0 0 0.3 0.3 \{hcenter=true\}" \
        "T \{@name\} 0 [expr {$middle + 6}] 0 0 0.2 0.2 \{hcenter=true\}"
    return "[join $lines \n]\n"
}

# ELEMENTS
# One dict per instance: name kind shape symbol pins nodes attributes, with
# shape two (two ends and maybe a substrate pin), transistor, cell or loose.
# PART "" leaves the attributes out.
proc ::lengthsizer::xschem::elements {instances part subcells} {
    variable symbols
    variable transistors
    set list {}
    foreach {name kind nodes key} $instances {
        if {[dict exists $subcells $kind]} {
            if {![string match -nocase x* $name]} {
                error "$name: a cell instance must be named X..., because SPICE calls a subcircuit only from an X card"
            }
            set ports [dict get $subcells $kind]
            if {[llength $ports] != [llength $nodes]} {
                error "$name: $kind has [llength $ports] ports, got nodes '$nodes'"
            }
            set pins [lmap pin [dict get [outline $ports] pins] {
                lassign $pin port where x y
                list $port $x $y $where
            }]
            lappend list [dict create name $name kind $kind shape cell symbol $kind.sym pins $pins \
                nodes $nodes attributes "name=$name" reach [expr {[dict get [outline $ports] half] + 20}]]
            continue
        }
        if {![dict exists $symbols $kind]} {
            error "no xschem symbol for device kind '$kind'"
        }
        lassign [dict get $symbols $kind] symbol pins template
        if {[llength $pins] != [llength $nodes]} {
            error "$name: $kind has [llength $pins] pins, got nodes '$nodes'"
        }
        set attributes ""
        if {$part ne ""} {
            set size [{*}$part $key]
            foreach derived {value drawn coil lead outer q chosen} {
                dict unset size $derived
            }
            set extra [expr {$kind eq "rppd" ? {body gnd} : {}}]
            set attributes "name=$name [attributes $template $size $extra]"
        }
        if {$kind in $transistors} {
            set shape transistor
        } elseif {[llength $pins] <= 3 && [lindex $pins 0 1] == 0 && [lindex $pins 1 1] == 0} {
            set shape two
        } else {
            set shape loose
        }
        lappend list [dict create name $name kind $kind shape $shape symbol $symbol pins $pins \
            nodes $nodes attributes $attributes]
    }
    return $list
}

# Pins of a cell instance on each side, {node x y} with FLIP applied
proc ::lengthsizer::xschem::sides {element flip} {
    set result [dict create left {} right {} top {} bottom {}]
    foreach pin [dict get $element pins] node [dict get $element nodes] {
        lassign $pin - x y where
        if {$flip} {
            set x [expr {-$x}]
            set where [string map {left right right left} $where]
        }
        dict lappend result $where [list $node $x $y]
    }
    return $result
}

# Net pairs an element joins along a signal, {from to oriented}
proc ::lengthsizer::xschem::links {element} {
    set nodes [dict get $element nodes]
    set pairs {}
    switch -- [dict get $element shape] {
        two {
            lappend pairs [list {*}[lrange $nodes 0 1] 0]
        }
        transistor {
            lassign $nodes out control common
            lappend pairs [list $control $out 1] [list $common $out 1]
        }
        cell {
            set sides [sides $element 0]
            foreach left [dict get $sides left] {
                foreach right [dict get $sides right] {
                    lappend pairs [list [lindex $left 0] [lindex $right 0] 1]
                }
            }
        }
    }
    lmap pair $pairs {
        lassign $pair a b
        expr {$a eq "gnd" || $b eq "gnd" || $a eq $b ? [continue] : $pair}
    }
}

# SIGNAL PATH
# Nets that carry the signal from the input ports to the outputs, with the
# column of each. Dead ends that are no signal port are pruned first, so a
# supply behind a choke or a cascode base stays off the path. Columns are
# the longest walk from an input; a net with no output of its own is then
# moved as far right as its successors allow, so parallel branches line up.
proc ::lengthsizer::xschem::network {ports elements} {
    set inputs [lmap port $ports {expr {[side $port] eq "left" ? $port : [continue]}}]
    set outputs [lmap port $ports {expr {[side $port] eq "right" ? $port : [continue]}}]
    set neighbours [dict create]
    set pairs {}
    foreach element $elements {
        foreach pair [links $element] {
            lassign $pair a b
            dict lappend neighbours $a $b
            dict lappend neighbours $b $a
            lappend pairs $pair
        }
    }

    # dead ends
    set alive [dict keys $neighbours]
    set pruning 1
    while {$pruning} {
        set pruning 0
        foreach net $alive {
            if {$net in $inputs || $net in $outputs} {
                continue
            }
            set others [lsort -unique [lmap other [dict get $neighbours $net] {
                expr {$other in $alive ? $other : [continue]}}]]
            if {[llength $others] < 2} {
                set alive [lsearch -all -inline -not -exact $alive $net]
                set pruning 1
            }
        }
    }

    # walk from the inputs
    set depth [dict create]
    set queue {}
    foreach net $inputs {
        if {$net in $alive} {
            dict set depth $net 0
            lappend queue $net
        }
    }
    set order {}
    while {[llength $queue]} {
        set queue [lassign $queue net]
        lappend order $net
        foreach other [dict get $neighbours $net] {
            if {$other in $alive && ![dict exists $depth $other]} {
                dict set depth $other [expr {[dict get $depth $net] + 1}]
                lappend queue $other
            }
        }
    }

    # arcs: by depth, or by the element's own direction at equal depth
    set arcs {}
    foreach pair $pairs {
        lassign $pair a b oriented
        if {![dict exists $depth $a] || ![dict exists $depth $b]} {
            continue
        }
        set da [dict get $depth $a]
        set db [dict get $depth $b]
        if {$da < $db || ($da == $db && $oriented)} {
            lappend arcs [list $a $b]
        } elseif {$da > $db} {
            lappend arcs [list $b $a]
        }
    }
    set arcs [lsort -unique $arcs]

    # longest walk; a loop of arcs falls back to the depth
    set column [dict create]
    foreach net $order {
        dict set column $net 0
    }
    set settled 0
    for {set pass 0} {$pass <= [llength $order]} {incr pass} {
        set changed 0
        foreach arc $arcs {
            lassign $arc a b
            if {[dict get $column $b] < [dict get $column $a] + 1} {
                dict set column $b [expr {[dict get $column $a] + 1}]
                set changed 1
            }
        }
        if {!$changed} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        set column $depth
        set arcs [lmap arc $arcs {
            lassign $arc a b
            expr {[dict get $depth $a] < [dict get $depth $b] ? $arc : [continue]}
        }]
    }

    # outputs to the right edge, the rest as late as their successors allow
    set last 0
    dict for {net value} $column {
        set last [expr {max($last, $value)}]
    }
    set successors [dict create]
    foreach arc $arcs {
        lassign $arc a b
        dict lappend successors $a $b
    }
    foreach net $order {
        if {$net in $outputs && ![dict exists $successors $net]} {
            dict set column $net $last
        }
    }
    foreach net [lsort -command [list apply {{column a b} {
            expr {[dict get $column $b] - [dict get $column $a]}}} $column] $order] {
        if {[dict exists $successors $net]} {
            set limit [expr {[tcl::mathfunc::min {*}[lmap next [dict get $successors $net] {dict get $column $next}]] - 1}]
            dict set column $net [expr {max([dict get $column $net], $limit)}]
        }
    }
    dict create order $order column $column inputs $inputs outputs $outputs
}

# The signal path of a cell: its nets from left to right
proc ::lengthsizer::xschem::path {ports instances {subcells {}}} {
    set network [network $ports [elements $instances "" $subcells]]
    set column [dict get $network column]
    lsort -command [list apply {{column a b} {
        expr {[dict get $column $a] - [dict get $column $b]}}} $column] [dict get $network order]
}

# DRAWING PRIMITIVES
# Rotation and flip as xschem applies them to a symbol's pins
proc ::lengthsizer::xschem::turn {rotation flip x y} {
    if {$flip} {
        set x [expr {-$x}]
    }
    switch -- $rotation {
        0 { list $x $y }
        1 { list [expr {-$y}] $x }
        2 { list [expr {-$x}] [expr {-$y}] }
        3 { list $y [expr {-$x}] }
    }
}

proc ::lengthsizer::xschem::put {symbol x y rotation flip attributes pins nodes {port 0}} {
    variable drawn
    set line "C \{$symbol\} $x $y $rotation $flip \{$attributes\}"
    if {$port} {
        dict set drawn ports [lindex $nodes 0] $line
    } else {
        dict lappend drawn instances $line
    }
    foreach pin $pins node $nodes {
        lassign [turn $rotation $flip [lindex $pin 1] [lindex $pin 2]] dx dy
        dict lappend drawn points [list $node [expr {$x + $dx}] [expr {$y + $dy}]]
    }
}

proc ::lengthsizer::xschem::wire {x1 y1 x2 y2 net} {
    variable drawn
    if {$x1 != $x2 || $y1 != $y2} {
        dict lappend drawn wires [list $x1 $y1 $x2 $y2 $net]
    }
}

proc ::lengthsizer::xschem::serial {prefix} {
    variable drawn
    dict incr drawn count
    return $prefix[dict get $drawn count]
}

proc ::lengthsizer::xschem::ground {x y} {
    put gnd.sym $x $y 0 0 "name=[serial g] lab=gnd" {{p 0 0}} gnd
}

# A pin that stays off the drawn wiring: a short stub toward DIRECTION, then
# a ground symbol or a net label
proc ::lengthsizer::xschem::tie {x y net direction} {
    if {$net eq "gnd" && $direction eq "down"} {
        ground $x $y
        return
    }
    if {$net eq "gnd" && $direction eq "up"} {
        set direction right
    }
    lassign [dict get {left {-20 0} right {20 0} up {0 -20} down {0 20}} $direction] dx dy
    set ex [expr {$x + $dx}]
    set ey [expr {$y + $dy}]
    wire $x $y $ex $ey $net
    if {$net eq "gnd"} {
        ground $ex $ey
    } else {
        # upward labels read along their stub, so neighbours do not overlap
        lassign [dict get {left {0 0} right {0 1} up {1 0} down {0 1}} $direction] rotation flip
        put lab_pin.sym $ex $ey $rotation $flip "name=[serial l] sig_type=std_logic lab=$net" {{p 0 0}} [list $net]
    }
}

# Direction away from a symbol's centre for a pin at DX DY
proc ::lengthsizer::xschem::outward {dx dy} {
    if {abs($dx) > abs($dy)} {
        return [expr {$dx < 0 ? "left" : "right"}]
    }
    expr {$dy < 0 ? "up" : "down"}
}

# Draws a list of primitives moved by X Y
proc ::lengthsizer::xschem::emit {primitives x y} {
    foreach primitive $primitives {
        set arguments [lassign $primitive type]
        switch -- $type {
            put {
                lassign $arguments symbol px py rotation flip attributes pins nodes
                put $symbol [expr {$x + $px}] [expr {$y + $py}] $rotation $flip $attributes $pins $nodes
            }
            wire {
                lassign $arguments x1 y1 x2 y2 net
                wire [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}] $net
            }
            tie {
                lassign $arguments px py net direction
                tie [expr {$x + $px}] [expr {$y + $py}] $net $direction
            }
        }
    }
}

# SHAPES
# Each returns {primitives width up down terminals}, drawn about (0, 0);
# a terminal {side dx dy net} is a pin that the placement wires to its net.

# A two-end element upright with the end on net TOP above, centred on 0 0
proc ::lengthsizer::xschem::upright {element top} {
    set nodes [dict get $element nodes]
    set first [expr {[lindex $nodes 0] eq $top ? 0 : 1}]
    lassign [expr {$first == 0 ? {0 0} : {2 1}}] rotation flip
    set primitives [list [list put [dict get $element symbol] 0 0 $rotation $flip \
        [dict get $element attributes] [dict get $element pins] $nodes]]
    lappend primitives {*}[substrate $element $rotation $flip 0 0]
    return $primitives
}

# Substrate pins of a two-end element go to their net off the wiring
proc ::lengthsizer::xschem::substrate {element rotation flip x y} {
    set primitives {}
    foreach pin [lrange [dict get $element pins] 2 end] node [lrange [dict get $element nodes] 2 end] {
        lassign [turn $rotation $flip [lindex $pin 1] [lindex $pin 2]] dx dy
        lappend primitives [list tie [expr {$x + $dx}] [expr {$y + $dy}] $node [expr {$dy > 0 ? "down" : "right"}]]
    }
    return $primitives
}

# A two-end element lying along the path, the SOURCE end left
proc ::lengthsizer::xschem::along {element source} {
    lassign [lrange [dict get $element nodes] 0 1] a b
    lassign [expr {$a eq $source ? [list 3 1 $b] : [list 1 0 $a]}] rotation flip target
    set primitives [list [list put [dict get $element symbol] 30 0 $rotation $flip \
        [dict get $element attributes] [dict get $element pins] [dict get $element nodes]]]
    lappend primitives {*}[substrate $element $rotation $flip 30 0]
    list $primitives 60 40 110 [list [list left 0 0 $source] [list right 60 0 $target]]
}

# Parallel transistor units side by side: outputs joined on top at y = 0,
# the driven pins (control or common, whichever is on the path) joined by a
# wire below, the other pins tied off
proc ::lengthsizer::xschem::bank {units driven} {
    variable unit_pitch
    set primitives {}
    set count [llength $units]
    set first [lindex $units 0]
    lassign [dict get $first nodes] out control common body
    set input [expr {$driven eq "control" ? $control : $common}]
    set last [expr {80 + ($count - 1)*$unit_pitch}]
    set width [expr {$last + 60}]
    for {set k 0} {$k < $count} {incr k} {
        set unit [lindex $units $k]
        set x [expr {80 + $k*$unit_pitch}]
        lappend primitives [list put [dict get $unit symbol] $x 30 0 0 [dict get $unit attributes] \
            [dict get $unit pins] [dict get $unit nodes]]
        if {$driven eq "control"} {
            lappend primitives [list wire [expr {$x - 20}] 30 [expr {$x - 20}] 100 $control] \
                [list tie [expr {$x + 20}] 60 $common down]
        } else {
            lappend primitives [list wire [expr {$x + 20}] 60 [expr {$x + 20}] 100 $common] \
                [list tie [expr {$x - 20}] 30 $control left]
        }
        lappend primitives [list tie [expr {$x + 20}] 30 $body right]
    }
    set end [expr {$driven eq "control" ? $last - 20 : $last + 20}]
    lappend primitives [list wire 0 100 $end 100 $input] [list wire 100 0 $width 0 $out]
    list $primitives $width 40 130 [list [list left 0 100 $input] [list right $width 0 $out]]
}

# A cell instance with its inputs left; LEFT and RIGHT are the nets that
# the placement wires, every other pin is tied off
proc ::lengthsizer::xschem::block {element flip left right} {
    set half [dict get $element reach]
    set pins [lmap pin [dict get $element pins] {lrange $pin 0 2}]
    set primitives [list [list put [dict get $element symbol] $half 0 0 $flip \
        [dict get $element attributes] $pins [dict get $element nodes]]]
    set terminals {}
    set down 0
    set up 40
    dict for {where list} [sides $element $flip] {
        foreach pin $list {
            lassign $pin node x y
            set x [expr {$x + $half}]
            if {$where eq "left" && $node in $left} {
                lappend terminals [list left $x $y $node]
            } elseif {$where eq "right" && $node in $right} {
                lappend terminals [list right $x $y $node]
            } else {
                lappend primitives [list tie $x $y $node [dict get {left left right right top up bottom down} $where]]
            }
            set down [expr {max($down, $y + 60)}]
            if {$where eq "top"} {
                set up [expr {max($up, -$y + 40)}]
            }
        }
    }
    list $primitives [expr {2*$half}] $up $down $terminals
}

# ROLES
# Groups lie along the path, shunts hang from one path net, bridges join two
# path nets of one column, band elements hang from supply nets, and the rest
# is drawn off the path. Each group sits in the region before its nearest
# output net, on the lane of its first input net.
proc ::lengthsizer::xschem::roles {elements column} {
    set groups {}
    set shunts {}
    set band {}
    set loose {}
    set banks [dict create]
    foreach element $elements {
        set nodes [dict get $element nodes]
        switch -- [dict get $element shape] {
            two {
                lassign $nodes a b
                set on_a [dict exists $column $a]
                set on_b [dict exists $column $b]
                if {$on_a && $on_b} {
                    if {[dict get $column $a] == [dict get $column $b]} {
                        lappend shunts [list bridge $a $element $b]
                    } else {
                        set source [expr {[dict get $column $a] < [dict get $column $b] ? $a : $b}]
                        lappend groups [along $element $source]
                    }
                } elseif {$on_a || $on_b} {
                    lassign [expr {$on_a ? [list $a $b] : [list $b $a]}] net other
                    lappend shunts [list [expr {$other eq "gnd" ? "down" : "up"}] $net $element $other]
                } elseif {$a ne "gnd" || $b ne "gnd"} {
                    dict lappend band [expr {$a ne "gnd" ? $a : $b}] $element
                } else {
                    lappend loose $element
                }
            }
            transistor {
                lassign $nodes out control common
                set driven ""
                if {[dict exists $column $out]} {
                    foreach {role net} [list control $control common $common] {
                        if {[dict exists $column $net] && [dict get $column $net] < [dict get $column $out]} {
                            set driven $role
                            break
                        }
                    }
                }
                if {$driven eq ""} {
                    lappend loose $element
                } else {
                    dict lappend banks [list $driven $nodes] $element
                }
            }
            cell {
                set sides [sides $element 0]
                set left_nets [lmap pin [dict get $sides left] {lindex $pin 0}]
                set right_nets [lmap pin [dict get $sides right] {lindex $pin 0}]
                set placed 0
                foreach flip {0 1} {
                    set from [lmap net $left_nets {expr {[dict exists $column $net] ? $net : [continue]}}]
                    set to [lmap net $right_nets {expr {[dict exists $column $net] ? $net : [continue]}}]
                    if {[llength $from] && [llength $to]} {
                        set start [dict get $column [lindex $from 0]]
                        set end [tcl::mathfunc::min {*}[lmap net $to {dict get $column $net}]]
                        if {$start < $end} {
                            set from [lmap net $from {expr {[dict get $column $net] < $end ? $net : [continue]}}]
                            set to [lmap net $to {expr {[dict get $column $net] > $start ? $net : [continue]}}]
                            lappend groups [block $element $flip $from $to]
                            set placed 1
                            break
                        }
                    }
                    lassign [list $right_nets $left_nets] left_nets right_nets
                }
                if {!$placed} {
                    lappend loose $element
                }
            }
            default {
                lappend loose $element
            }
        }
    }
    dict for {key units} $banks {
        lappend groups [bank $units [lindex $key 0]]
    }

    # each group sits in the region before its nearest output net, on the
    # lane of its first input net
    set placed_groups {}
    foreach group $groups {
        lassign $group primitives width up down terminals
        set lefts [lmap t $terminals {expr {[lindex $t 0] eq "left" ? $t : [continue]}}]
        set rights [lmap t $terminals {expr {[lindex $t 0] eq "right" ? $t : [continue]}}]
        set region [expr {[tcl::mathfunc::min {*}[lmap t $rights {dict get $column [lindex $t 3]}]] - 1}]
        set straight [lindex [lsort -integer -index 2 $rights] 0 3]
        lappend placed_groups [dict create primitives $primitives width $width up $up down $down \
            terminals $terminals region $region source [lindex $lefts 0 3] straight $straight]
    }
    dict create groups $placed_groups shunts $shunts band $band loose $loose
}

# LANES
# A net holds its lane from the region where it arrives to the last region
# it feeds, in half steps: column c is 4c, region c is 4c+1 to 4c+3. A net
# takes the lane of the group that runs straight into it when that is free.
proc ::lengthsizer::xschem::lanes {network groups} {
    set column [dict get $network column]
    set order [dict get $network order]
    set outputs [dict get $network outputs]
    set last [tcl::mathfunc::max -1 {*}[dict values $column]]
    set span [dict create]
    foreach net $order {
        set c [dict get $column $net]
        set start [expr {$net in [dict get $network inputs] ? -1 : 4*$c}]
        set end [expr {4*$c}]
        if {$net in $outputs} {
            set end [expr {$c == $last ? 1000000 : 4*$c + 1}]
        }
        dict set span $net [list $start $end]
    }
    foreach group $groups {
        set region [dict get $group region]
        foreach terminal [dict get $group terminals] {
            lassign $terminal where - - net
            lassign [dict get $span $net] start end
            if {$where eq "left"} {
                dict set span $net [list $start [expr {max($end, 4*$region + 2)}]]
            } else {
                dict set span $net [list [expr {min($start, 4*$region + 3)}] $end]
            }
        }
    }
    set lane [dict create]
    set taken [dict create]
    set by_column [lsort -command [list apply {{column a b} {
        expr {[dict get $column $a] - [dict get $column $b]}}} $column] $order]
    foreach net $by_column {
        lassign [dict get $span $net] start end
        set wanted {}
        foreach group $groups {
            if {[dict get $group straight] eq $net && [dict exists $lane [dict get $group source]]} {
                lappend wanted [dict get $lane [dict get $group source]]
            }
        }
        set choice ""
        foreach candidate [concat $wanted [lsort -integer [dict keys $taken]] [dict size $taken]] {
            set free 1
            if {[dict exists $taken $candidate]} {
                foreach interval [dict get $taken $candidate] {
                    lassign $interval from to
                    if {$start <= $to && $from <= $end} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} {
                set choice $candidate
                break
            }
        }
        dict set lane $net $choice
        dict lappend taken $choice [list $start $end]
    }
    return $lane
}

# SUPPLIES
# Each port off the path comes in on top, above PIN_ROW; supply nets carry
# the elements that hang from them to ground or to another labelled net
proc ::lengthsizer::xschem::supplies {ports column band pin_row} {
    variable slot
    set supplies [lmap port $ports {expr {[dict exists $column $port] || $port eq "gnd" ? [continue] : $port}}]
    foreach net [dict keys $band] {
        if {$net ni $supplies} {
            lappend supplies $net
        }
    }
    set band_pin [expr {$pin_row - ([dict size $band] ? 240 : 80)}]
    set line [expr {$band_pin + 40}]
    set x 40
    foreach net $supplies {
        set hanging [expr {[dict exists $band $net] ? [dict get $band $net] : {}}]
        if {$net in $ports} {
            set symbol [dict get {left ipin.sym right opin.sym top iopin.sym bottom iopin.sym} [side $net]]
            put $symbol $x $band_pin 0 0 "name=p_$net lab=$net" {{p 0 0}} [list $net] 1
            if {[llength $hanging]} {
                wire $x $band_pin $x $line $net
            }
        } elseif {[llength $hanging]} {
            put lab_pin.sym $x $line 0 0 "name=[serial l] sig_type=std_logic lab=$net" {{p 0 0}} [list $net]
        }
        set sx [expr {$x + 40}]
        set previous $x
        foreach element $hanging {
            wire $previous $line $sx $line $net
            set previous $sx
            wire $sx $line $sx [expr {$line + 20}] $net
            emit [upright $element $net] $sx [expr {$line + 50}]
            set other [lsearch -inline -not -exact [lrange [dict get $element nodes] 0 1] $net]
            if {$other eq ""} {
                set other $net
            }
            tie $sx [expr {$line + 80}] $other down
            set sx [expr {$sx + $slot}]
        }
        set x [expr {[llength $hanging] ? $sx : $x + 120}]
    }
}

# Elements off the path in rows below BOTTOM, every pin tied off; gives the
# new bottom
proc ::lengthsizer::xschem::offpath {loose bottom right_edge} {
    set y [expr {$bottom + 200}]
    set x 80
    set row_end [expr {max($right_edge, 1600)}]
    foreach element $loose {
        set reach [expr {[dict exists $element reach] ? [dict get $element reach] : 40}]
        if {$x > 80 && $x + 2*$reach > $row_end} {
            set x 80
            set y [expr {$y + 240}]
        }
        set x [expr {$x + $reach}]
        put [dict get $element symbol] $x $y 0 0 [dict get $element attributes] \
            [lmap pin [dict get $element pins] {lrange $pin 0 2}] [dict get $element nodes]
        foreach pin [dict get $element pins] node [dict get $element nodes] {
            lassign $pin - dx dy where
            set direction [expr {$where eq "" ? [outward $dx $dy] : [dict get {left left right right top up bottom down} $where]}]
            tie [expr {$x + $dx}] [expr {$y + $dy}] $node $direction
        }
        set x [expr {$x + $reach + 160}]
    }
    if {[llength $loose]} {
        set bottom [expr {$y + 120}]
    }
    return $bottom
}

# PLACEMENT
# A cell from its instance list {name kind nodes size-key ...}, with PART a
# command prefix that gives the size of a key. An instance whose kind is a
# key of SUBCELLS, a dict of cell name to its ports, is drawn with that
# cell's symbol NAME.sym from the same folder and has no size.
proc ::lengthsizer::xschem::cell {generator ports instances part {subcells {}}} {
    variable xschem_version
    variable drawn
    variable slot
    variable track
    variable lane_gap
    variable row_gap
    set drawn [dict create instances {} ports {} wires {} points {} count 0]
    set elements [elements $instances $part $subcells]
    set network [network $ports $elements]
    set column [dict get $network column]
    set order [dict get $network order]
    set outputs [dict get $network outputs]
    set last -1
    dict for {net value} $column {
        set last [expr {max($last, $value)}]
    }

    set roles [roles $elements $column]
    set placed_groups [dict get $roles groups]
    set shunts [dict get $roles shunts]
    set lane [lanes $network $placed_groups]
    set lanes [expr {[dict size $lane] ? [tcl::mathfunc::max {*}[dict values $lane]] + 1 : 0}]

    # ROWS
    # Row 0 of a lane in a region is for the group that runs straight on to
    # the lane's next net; the other groups stack below it
    set rows [dict create]
    for {set k 0} {$k < [llength $placed_groups]} {incr k} {
        set group [lindex $placed_groups $k]
        dict lappend rows [list [dict get $group region] [dict get $lane [dict get $group source]]] $k
    }
    set above [lrepeat $lanes 40]
    set below [lrepeat $lanes 40]
    set width_of [dict create]
    dict for {key members} $rows {
        lassign $key region L
        set first [lindex [lmap k $members {
            expr {[dict get $lane [dict get [lindex $placed_groups $k] straight]] == $L ? $k : [continue]}}] 0]
        set stack [expr {$first eq "" ? $members : [concat $first [lsearch -all -inline -not -exact $members $first]]}]
        set y [expr {$first eq "" ? 60 : 0}]
        set previous ""
        foreach k $stack {
            set group [lindex $placed_groups $k]
            if {$previous ne ""} {
                set y [expr {$y + [dict get $previous down] + $row_gap + [dict get $group up]}]
            } elseif {$first eq ""} {
                set y [expr {$y + [dict get $group up]}]
            } else {
                lset above $L [expr {max([lindex $above $L], [dict get $group up])}]
            }
            dict set group y $y
            lset placed_groups $k $group
            lset below $L [expr {max([lindex $below $L], $y + [dict get $group down])}]
            dict set width_of $region [expr {max([dict exists $width_of $region] ? [dict get $width_of $region] : 0,
                [dict get $group width])}]
            set previous $group
        }
    }

    # COLUMN SLOTS
    # Ports on top that are on the path come in from above their net
    set slots [dict create]
    foreach port $ports {
        if {[side $port] eq "top" && [dict exists $column $port]} {
            dict lappend slots [dict get $column $port] [list port $port]
        }
    }
    foreach shunt $shunts {
        lassign $shunt kind net element other
        if {$kind eq "bridge" && [dict get $lane $other] < [dict get $lane $net]} {
            set shunt [list bridge $other $element $net]
            set net $other
        }
        dict lappend slots [dict get $column $net] $shunt
        set L [dict get $lane $net]
        if {$kind eq "up"} {
            lset above $L [expr {max([lindex $above $L], 120)}]
        } else {
            lset below $L [expr {max([lindex $below $L], 130)}]
        }
    }

    # X: columns and regions in turn
    set x 40
    set column_start [dict create]
    set column_end [dict create]
    set left_track [dict create]
    set right_track [dict create]
    set group_x [dict create]
    for {set c 0} {$c <= $last} {incr c} {
        dict set column_start $c $x
        set count [expr {[dict exists $slots $c] ? [llength [dict get $slots $c]] : 0}]
        set x [expr {$count ? $x + $slot*$count + 20 : $x + 80}]
        dict set column_end $c $x
        if {$c == $last} {
            break
        }

        # the region after column c: input tracks, groups, output tracks
        set lefts {}
        set rights {}
        foreach group $placed_groups {
            if {[dict get $group region] != $c} {
                continue
            }
            foreach terminal [lsort -integer -index 2 [dict get $group terminals]] {
                lassign $terminal where - - net
                if {$where eq "left" && $net ni $lefts} {
                    lappend lefts $net
                } elseif {$where eq "right" && $net ni $rights} {
                    lappend rights $net
                }
            }
        }
        set lefts [lsort -command [list apply {{lane a b} {expr {[dict get $lane $a] - [dict get $lane $b]}}} $lane] $lefts]
        set rights [lsort -command [list apply {{lane a b} {expr {[dict get $lane $a] - [dict get $lane $b]}}} $lane] $rights]
        set k 0
        foreach net $lefts {
            dict set left_track [list $c $net] [expr {$x + 40 + $track*$k}]
            incr k
        }
        set groups_x [expr {$x + 60 + $track*[llength $lefts]}]
        dict set group_x $c $groups_x
        set after [expr {$groups_x + ([dict exists $width_of $c] ? [dict get $width_of $c] : 0) + 40}]
        set k 0
        foreach net $rights {
            dict set right_track [list $c $net] [expr {$after + $track*$k}]
            incr k
        }
        set x [expr {$after + $track*[llength $rights] + 20}]
    }
    set right_edge [expr {$x + 60}]

    # Y: lanes stacked with room for what hangs above and below each
    set lane_y {}
    set y 0
    for {set L 0} {$L < $lanes} {incr L} {
        if {$L > 0} {
            set y [expr {$y + [lindex $below [expr {$L - 1}]] + $lane_gap + [lindex $above $L]}]
        }
        lappend lane_y $y
    }
    set top [expr {$lanes ? -[lindex $above 0] : 0}]
    set bottom [expr {$lanes ? [lindex $lane_y end] + [lindex $below end] : 0}]
    set pin_row [expr {$top - 40}]

    # DRAWING
    # groups and their wiring to the nets' tracks
    set reach [dict create]
    foreach net $order {
        set c [dict get $column $net]
        set label [expr {[dict get $column_start $c] + 40}]
        dict set reach $net [list $label $label]
    }
    foreach group $placed_groups {
        set region [dict get $group region]
        set gx [dict get $group_x $region]
        set gy [expr {[lindex $lane_y [dict get $lane [dict get $group source]]] + [dict get $group y]}]
        emit [dict get $group primitives] $gx $gy
        foreach terminal [dict get $group terminals] {
            lassign $terminal where dx dy net
            set px [expr {$gx + $dx}]
            set py [expr {$gy + $dy}]
            set ny [lindex $lane_y [dict get $lane $net]]
            lassign [dict get $reach $net] from to
            if {$where eq "left"} {
                set tx [dict get $left_track [list $region $net]]
                wire $tx $ny $tx $py $net
                wire $tx $py $px $py $net
                dict set reach $net [list [expr {min($from, $tx)}] [expr {max($to, $tx)}]]
            } else {
                set tx [dict get $right_track [list $region $net]]
                wire $px $py $tx $py $net
                wire $tx $py $tx $ny $net
                dict set reach $net [list [expr {min($from, $tx)}] [expr {max($to, $tx)}]]
            }
        }
    }

    # shunts, bridges and ports from above, one slot each
    dict for {c list} $slots {
        set sx [expr {[dict get $column_start $c] + 80}]
        foreach item $list {
            lassign $item kind net element other
            set ny [lindex $lane_y [dict get $lane $net]]
            switch -- $kind {
                port {
                    put iopin.sym $sx $pin_row 0 0 "name=p_$net lab=$net" {{p 0 0}} [list $net] 1
                    wire $sx $pin_row $sx $ny $net
                }
                down - bridge {
                    wire $sx $ny $sx [expr {$ny + 20}] $net
                    emit [upright $element $net] $sx [expr {$ny + 50}]
                    if {$kind eq "down"} {
                        tie $sx [expr {$ny + 80}] $other down
                    } else {
                        wire $sx [expr {$ny + 80}] $sx [lindex $lane_y [dict get $lane $other]] $other
                        lassign [dict get $reach $other] from to
                        dict set reach $other [list [expr {min($from, $sx)}] [expr {max($to, $sx)}]]
                    }
                }
                up {
                    wire $sx $ny $sx [expr {$ny - 20}] $net
                    emit [upright $element $other] $sx [expr {$ny - 50}]
                    tie $sx [expr {$ny - 80}] $other up
                }
            }
            lassign [dict get $reach $net] from to
            dict set reach $net [list [expr {min($from, $sx)}] [expr {max($to, $sx)}]]
            set sx [expr {$sx + $slot}]
        }
    }

    # nets along their lanes, ports at the ends. xschem names a net from its
    # labels and pins and ignores lab= on a wire, so each inner net gets a
    # wire label to keep the tool's name in the netlist.
    foreach net $order {
        set ny [lindex $lane_y [dict get $lane $net]]
        lassign [dict get $reach $net] from to
        set c [dict get $column $net]
        if {$net in [dict get $network inputs]} {
            put ipin.sym 0 $ny 0 0 "name=p_$net lab=$net" {{p 0 0}} [list $net] 1
            set from 0
        }
        if {$net in $outputs} {
            set px [expr {$c == $last ? $right_edge : [dict get $column_end $c] + 20}]
            put opin.sym $px $ny 0 0 "name=p_$net lab=$net" {{p 0 0}} [list $net] 1
            set to $px
        }
        wire $from $ny $to $ny $net
        if {$net ni $ports} {
            put lab_wire.sym [expr {[dict get $column_start $c] + 40}] $ny 0 0 \
                "name=w_$net sig_type=std_logic lab=$net" {{p 0 0}} [list $net]
        }
    }

    supplies $ports $column [dict get $roles band] $pin_row
    set bottom [offpath [dict get $roles loose] $bottom $right_edge]

    # ground port, bottom left
    if {"gnd" in $ports} {
        set gy [expr {$bottom + 60}]
        put iopin.sym 0 $gy 0 0 "name=p_gnd lab=gnd" {{p 0 0}} gnd 1
        wire 0 $gy 0 [expr {$gy + 20}] gnd
        ground 0 [expr {$gy + 20}]
    }

    shorts
    set lines [list "v \{xschem version=$xschem_version file_version=1.2 generator=\"$generator, do not edit\"\}" \
        "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]
    foreach port $ports {
        if {![dict exists $drawn ports $port]} {
            error "port $port is not drawn"
        }
        lappend lines [dict get $drawn ports $port]
    }
    foreach segment [merged] {
        lassign $segment x1 y1 x2 y2 net
        lappend lines "N $x1 $y1 $x2 $y2 \{lab=$net\}"
    }
    lappend lines {*}[dict get $drawn instances]
    return "[join $lines \n]\n"
}

# WIRE CHECKS
# Wires of one net merged where they overlap and split where another of
# its wires or pins meets them, so every joint is at a wire's end
proc ::lengthsizer::xschem::merged {} {
    variable drawn
    set result {}
    set by_net [dict create]
    foreach segment [dict get $drawn wires] {
        dict lappend by_net [lindex $segment 4] $segment
    }
    dict for {net segments} $by_net {
        set joints {}
        foreach segment $segments {
            lassign $segment x1 y1 x2 y2
            lappend joints [list $x1 $y1] [list $x2 $y2]
        }
        foreach point [dict get $drawn points] {
            if {[lindex $point 0] eq $net} {
                lappend joints [lrange $point 1 2]
            }
        }
        # lines as {fixed coordinate, orientation} -> intervals
        set lines [dict create]
        foreach segment $segments {
            lassign $segment x1 y1 x2 y2
            if {$y1 == $y2} {
                dict lappend lines [list h $y1] [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
            } elseif {$x1 == $x2} {
                dict lappend lines [list v $x1] [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
            } else {
                error "$net: slanted wire $segment"
            }
        }
        dict for {key intervals} $lines {
            lassign $key orientation fixed
            set merged {}
            foreach interval [lsort -real -index 0 $intervals] {
                lassign $interval a b
                if {[llength $merged] && $a <= [lindex $merged end 1]} {
                    lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
                } else {
                    lappend merged [list $a $b]
                }
            }
            foreach interval $merged {
                lassign $interval a b
                set cuts [list $a $b]
                foreach joint $joints {
                    lassign $joint jx jy
                    lassign [expr {$orientation eq "h" ? [list $jy $jx] : [list $jx $jy]}] across along
                    if {$across == $fixed && $along > $a && $along < $b} {
                        lappend cuts $along
                    }
                }
                set cuts [lsort -real -unique $cuts]
                foreach p [lrange $cuts 0 end-1] q [lrange $cuts 1 end] {
                    if {$orientation eq "h"} {
                        lappend result [list $p $fixed $q $fixed $net]
                    } else {
                        lappend result [list $fixed $p $fixed $q $net]
                    }
                }
            }
        }
    }
    return $result
}

# xschem joins a pin or a wire's end to any wire it touches, so a point of
# one net on a wire of another would short them in the netlist
proc ::lengthsizer::xschem::shorts {} {
    variable drawn
    set points [dict get $drawn points]
    foreach segment [dict get $drawn wires] {
        lassign $segment x1 y1 x2 y2
        lappend points [list [lindex $segment 4] $x1 $y1] [list [lindex $segment 4] $x2 $y2]
    }
    foreach segment [dict get $drawn wires] {
        lassign $segment x1 y1 x2 y2 net
        foreach point $points {
            lassign $point other px py
            if {$other ne $net && $px >= min($x1, $x2) && $px <= max($x1, $x2)
                    && $py >= min($y1, $y2) && $py <= max($y1, $y2)} {
                error "drawing joins $net and $other at $px $py"
            }
        }
    }
    set seen [dict create]
    foreach point [dict get $drawn points] {
        lassign $point net px py
        if {[dict exists $seen $px,$py] && [dict get $seen $px,$py] ne $net} {
            error "drawing joins $net and [dict get $seen $px,$py] at $px $py"
        }
        dict set seen $px,$py $net
    }
}

# SPICE CARDS
# The kit device cards as xschem writes them, so that the tool's own runs
# and the schematics' netlists hold the same lines
proc ::lengthsizer::xschem::card {name kind nodes size} {
    switch -- $kind {
        cap_cmim { set fields {w l}; set tail {m=1} }
        inductor2 { set fields {w s d nr_r}; set tail {m=1} }
        rppd { set fields {w l}; set tail [list m=1 b=[dict get $size b]]; lappend nodes gnd }
        npn13G2 { set fields {Nx}; set tail {} }
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos { set fields {w l ng m}; set tail {} }
        default { error "no card for device kind '$kind'" }
    }
    set card [list X$name {*}$nodes $kind]
    foreach field $fields {
        if {![dict exists $size $field]} {
            error "$name: size has no $field"
        }
        lappend card $field=[expr {[format %.6g [dict get $size $field]]}]
    }
    join [concat $card $tail]
}

proc ::lengthsizer::xschem::netlist {name ports instances part} {
    set lines [list ".subckt $name [join $ports]"]
    foreach {instance kind nodes key} $instances {
        lappend lines [card $instance $kind $nodes [{*}$part $key]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# RENDERS
proc ::lengthsizer::xschem::numbers {values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            return 0
        }
    }
    return 1
}

# Wires of a schematic: its N lines
proc ::lengthsizer::xschem::schematic_wires {path} {
    set text [::lengthsizer::slurp $path schematic]
    if {![regexp -line {^v \{xschem version=} $text]} {
        error "'$path' is not an xschem schematic"
    }
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "N *" $line]} {
            continue
        }
        if {![regexp {^N (\S+) (\S+) (\S+) (\S+) \{} $line -> x1 y1 x2 y2] || ![numbers [list $x1 $y1 $x2 $y2]]} {
            error "$path:$number: not a wire: $line"
        }
        incr count
    }
    return $count
}

# Wire segments of an xschem SVG export. xschem draws each wire as a path of
# one straight segment in class l1, its wire layer, and the junction dots as
# circles of that class; the symbols we place draw nothing on that layer.
proc ::lengthsizer::xschem::rendered_wires {path} {
    set text [::lengthsizer::slurp $path render]
    if {![regexp {<svg [^>]*>} $text] || ![regexp {</svg>\s*$} $text]} {
        error "'$path' is not a whole SVG document"
    }
    if {![regexp -line {^\.l1\{$} $text]} {
        error "'$path' has no style for xschem's wire layer l1"
    }
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match {<path class="l1"*} $line]} {
            continue
        }
        if {![regexp {^<path class="l1" (?:style="[^"]*" )?d="M(\S+) (\S+)L(\S+) (\S+)"/>$} $line -> x1 y1 x2 y2]
            || ![numbers [list $x1 $y1 $x2 $y2]]} {
            error "$path:$number: not a wire segment: $line"
        }
        incr count
    }
    return $count
}

# ----------------------------------------------------------------------------
# relay.tcl : relay layout from the sizing
# ----------------------------------------------------------------------------

package require json

set sizing_file  data/size/relay.json
set netlist_file errtrip/netlist.py
set models_file  errtrip/sizing.py
set gds_file     build/relay/relay.gds

# ----------------------------------------------------------------------------
# Drawing rules (um)
# ----------------------------------------------------------------------------

set finger_max     10.0
set gate_margin    1.7
set slot_space     0.6
set row_space      1.6
set ring_gap       0.9
set resistor_gap   1.5
set strap_width    0.4
set strap_pitch    0.8
set strap_reach    0.8
set track_width    0.4
set track_pitch    0.9
set channel_margin 1.1
set group_space    2.0
set dnwell_space   4.6
set latchup_reach  13.0

# left to right, so that the mirror pairs sit side by side
set placement_order {M1 M2 M6 MS MT M3 M4 M5}

# ----------------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------------

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc python_words {text} {
    return [string map {\" "" , ""} $text]
}

# a tuple of string tuples in the Python source
proc python_rows {path name} {
    if {![regexp "\n$name = \\((.*?)\n\\)" [read_text $path] -> body]} {
        error "$path has no table $name"
    }
    return [lmap {whole row} [regexp -all -inline {\(([^()]*)\)} $body] {python_words $row}]
}

# a flat dict of strings in the Python source
proc python_dict {path name} {
    if {![regexp "\n$name = \\{(\[^\}\]*)\\}" [read_text $path] -> body]} {
        return {}
    }
    return [lmap {whole word} [regexp -all -inline {"(\w+)"} $body] {set word}]
}

# drain gate source bulk, and first end, last end
set transistors [python_rows $netlist_file TRANSISTORS]
set resistors   [python_rows $netlist_file RESISTORS]
regexp {\nPORTS = \(([^)]*)\)} [read_text $netlist_file] -> body
set ports [python_words $body]
set models [python_dict $models_file DEVICES]

# A resistor body follows its model, falling back to the netlist's default.
set bodies [python_dict $netlist_file BODY]
set body_default VSS
regexp {BODY\.get\([^,]*, "(\w+)"\)} [read_text $netlist_file] -> body_default

# ----------------------------------------------------------------------------
# Painting helpers
# ----------------------------------------------------------------------------

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc paint_rect {layer x0 y0 x1 y1} {
    set left   [on_grid [expr {min($x0, $x1)}]]
    set right  [on_grid [expr {max($x0, $x1)}]]
    set bottom [on_grid [expr {min($y0, $y1)}]]
    set top    [on_grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# The centre goes on the grid first, so that a via keeps its full size.
proc paint_square {layer x y size} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack_via1 {x y} {
    paint_square m1   $x $y 0.38
    paint_square m2   $x $y 0.40
    paint_square via1 $x $y 0.26
}

proc stack_via2 {x y} {
    paint_square m2   $x $y 0.40
    paint_square m3   $x $y 0.40
    paint_square via2 $x $y 0.28
}

# tap on a horizontal or vertical centreline, contacted up to metal 1
proc paint_tap {x0 y0 x1 y1 tap tap_width} {
    set half [expr {$tap_width / 2.0}]
    paint_rect $tap [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    paint_rect li   [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
    paint_rect m1   [expr {$x0 - 0.2}]   [expr {$y0 - 0.2}]   [expr {$x1 + 0.2}]   [expr {$y1 + 0.2}]
    if {$y0 == $y1} {
        set cut [list [expr {$x0 + 0.4}] [expr {$y0 - 0.085}] [expr {$x1 - 0.4}] [expr {$y0 + 0.085}]]
    } else {
        set cut [list [expr {$x0 - 0.085}] [expr {$y0 + 0.4}] [expr {$x0 + 0.085}] [expr {$y1 - 0.4}]]
    }
    paint_rect [string map {sd sc} $tap] {*}$cut
    paint_rect mcon {*}$cut
}

# tap ring on the centreline of a box
proc paint_ring {x0 y0 x1 y1 tap tap_width} {
    paint_tap $x0 $y0 $x1 $y0 $tap $tap_width
    paint_tap $x0 $y1 $x1 $y1 $tap $tap_width
    paint_tap $x0 $y0 $x0 $y1 $tap $tap_width
    paint_tap $x1 $y0 $x1 $y1 $tap $tap_width
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# The kit's generators draw about the cell origin, so every device gets a
# cell of its own and is placed by its centre.
proc device_cell {cell generator parameters} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place_cell {cell x y} {
    load relay
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

set sizes [dict get [json::json2dict [read_text $sizing_file]] devices]

proc size_of {name key {default {}}} {
    global sizes
    if {[dict exists $sizes $name $key]} {
        return [dict get $sizes $name $key]
    }
    return $default
}

proc hundredth {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# ----------------------------------------------------------------------------
# Transistor units
# ----------------------------------------------------------------------------

# Each copy is cut into fingers no wider than finger_max, and the copies of
# a device share one unit. A stacked device becomes one unit per element,
# joined through the channel like any other net.
proc mos_units {row} {
    global models
    lassign $row name drain gate source bulk
    set model  [dict get $models $name]
    set copies [size_of $name copies 1]
    set stack  [size_of $name stack 1]
    set width  [size_of $name w]
    set length [hundredth [size_of $name l]]
    if {$stack > 1} {
        set nodes [list $drain]
        for {set k 1} {$k < $stack} {incr k} {
            lappend nodes ${name}_$k
        }
        lappend nodes $source
        set units {}
        for {set k 0} {$k < $stack} {incr k} {
            lappend units [mos_unit ${name}_[expr {$k + 1}] $model $width $length 1 \
                               [lindex $nodes $k] $gate [lindex $nodes [expr {$k + 1}]] $bulk]
        }
        return $units
    }
    return [list [mos_unit $name $model $width $length $copies $drain $gate $source $bulk]]
}

proc mos_unit {name model width length copies drain gate source bulk} {
    global finger_max gate_margin
    set per_copy [expr {int(ceil($width / $finger_max - 1e-9))}]
    set fingers  [expr {$per_copy * $copies}]
    set finger   [hundredth [expr {$width / $per_copy}]]
    set pitch    [expr {$length + 0.29}]
    set core     [expr {$fingers * $pitch + 0.29}]
    set gate_y   [expr {$finger / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    device_cell relay_$name $model [list w $finger l $length nf $fingers guard 0]
    return [dict create name $name model $model drain $drain gate $gate \
                source $source bulk $bulk fingers $fingers finger $finger \
                pitch $pitch core $core gate_y $gate_y \
                half [expr {$gate_y + 0.88}] \
                slot [expr {max($gate_margin + $core + 0.5, 3.2)}]]
}

# Paints a unit whose slot starts at left, centred on y, and returns the
# gate, drain and source pins. A pin is a net, the columns where a strap may
# land, the height of its bar and the bar's layer.
proc mos_paint {unit left y} {
    global gate_margin
    dict with unit {}
    set x [expr {$left + $gate_margin + $core / 2.0}]
    set right [expr {$left + $slot}]
    place_cell relay_$name $x $y

    # gate bar over the top contacts, across the slot
    set gate_bar [expr {$y + $gate_y}]
    paint_rect m1 [expr {$left + 0.12}] [expr {$gate_bar - 0.115}] [expr {$right - 0.12}] [expr {$gate_bar + 0.115}]

    # drain bar above, source bar below
    set drain_bar  [expr {$gate_bar + 0.68}]
    set source_bar [expr {$y - $gate_y - 0.68}]
    paint_rect m2 $left [expr {$drain_bar - 0.2}]  $right [expr {$drain_bar + 0.2}]
    paint_rect m2 $left [expr {$source_bar - 0.2}] $right [expr {$source_bar + 0.2}]

    # risers, drains on the even strips
    set first_strip [expr {$x - $core / 2.0 + 0.145}]
    set bottom [expr {$y - $finger / 2.0}]
    set top    [expr {$y + $finger / 2.0}]
    # gate vias keep clear of every strip's metal 2
    set gate_ranges {}
    set free_from [expr {$left + 0.3}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set strip_x [expr {$first_strip + $strip * $pitch}]
        paint_rect m1   [expr {$strip_x - 0.18}] $bottom [expr {$strip_x + 0.18}] $top
        paint_rect via1 [expr {$strip_x - 0.13}] [expr {$bottom + 0.06}] [expr {$strip_x + 0.13}] [expr {$top - 0.06}]
        if {$strip % 2 == 0} {
            paint_rect m2 [expr {$strip_x - 0.16}] $bottom [expr {$strip_x + 0.16}] [expr {$drain_bar + 0.2}]
        } else {
            paint_rect m2 [expr {$strip_x - 0.16}] [expr {$source_bar - 0.2}] [expr {$strip_x + 0.16}] $top
        }
        lappend gate_ranges [list $free_from [expr {$strip_x - 0.6}]]
        set free_from [expr {$strip_x + 0.6}]
    }
    lappend gate_ranges [list $free_from [expr {$right - 0.3}]]

    set bar_range [list [list [expr {$left + 0.3}] [expr {$right - 0.3}]]]
    return [list \
        [list $gate   $gate_ranges $gate_bar   m1] \
        [list $drain  $bar_range   $drain_bar  m2] \
        [list $source $bar_range   $source_bar m2]]
}

# first fit in placement order, no row wider than width
proc pack_rows {units width} {
    global slot_space
    set rows {}
    set row {}
    set used 0.0
    foreach unit $units {
        set slot [dict get $unit slot]
        if {[llength $row] > 0 && $used + $slot_space + $slot > $width + 1e-6} {
            lappend rows $row
            set row {}
        }
        set used [expr {[llength $row] > 0 ? $used + $slot_space + $slot : $slot}]
        lappend row $unit
    }
    if {[llength $row] > 0} {
        lappend rows $row
    }
    return $rows
}

proc row_half {row} {
    return [tcl::mathfunc::max {*}[lmap unit $row {dict get $unit half}]]
}

proc group_height {rows} {
    global row_space ring_gap
    set height [expr {2.0 * $ring_gap - $row_space}]
    foreach row $rows {
        set height [expr {$height + 2.0 * [row_half $row] + $row_space}]
    }
    return $height
}

# ----------------------------------------------------------------------------
# Resistor units
# ----------------------------------------------------------------------------

# model, spacing between segments, surroundings
set resistor_families {
    *res_xhigh_po_*      0.48  poly
    *res_generic_nd__hv  0.30  diffusion
    *res_iso_pw          1.40  isolated
}

proc resistor_unit {row} {
    global resistor_families bodies body_default resistor_gap latchup_reach
    lassign $row name first last
    set model    [size_of $name model]
    set segments [size_of $name segments 1]
    set length   [hundredth [expr {[size_of $name l] / $segments}]]
    set body     [expr {[dict exists $bodies $model] ? [dict get $bodies $model] : $body_default}]
    set style    {}
    foreach {pattern spacing style} $resistor_families {
        if {[string match $pattern $model]} break
        set style {}
    }
    if {$style eq ""} {
        error "$name: no layout for $model"
    }
    set parameters [list l $length nx 1 guard 0]
    if {[size_of $name w] ne ""} {
        lappend parameters w [size_of $name w]
    }
    set width [dict get [dict merge [sky130::${model}_defaults] $parameters] w]
    device_cell relay_$name $model $parameters

    # ends read back from the drawn segment
    units internal
    select top cell
    set end [magic::i2u [lindex [box values] 3]]
    box values [on_grid [expr {-$width / 2.0}]]um 0um [on_grid [expr {$width / 2.0}]]um [on_grid $end]um
    select area m1
    lassign [lmap value [select bbox] {magic::i2u $value}] x0 y0 x1 y1
    select clear
    set head  [on_grid [expr {($y0 + $y1) / 2.0}]]
    set slack [expr {max(0.0, ($x1 - $x0) / 2.0 - 0.19)}]

    # joins and stubs cover the head's metal and a via pad on its centre
    set head_low  [on_grid [expr {min($y0, $head - 0.19)}]]
    set head_high [on_grid [expr {max($y1, $head + 0.19)}]]

    # surroundings
    switch $style {
        poly      {set tap psd;   set tap_width 0.17; set gap $resistor_gap}
        diffusion {set tap mvpsd; set tap_width 0.29; set gap 1.0}
        isolated  {set tap nsd;   set tap_width 0.17; set gap 0.63}
    }

    # Segment centres from the left one. A diffused resistor gets a tap
    # column wherever its segments would run out of latch-up reach.
    set offsets {0.0}
    set columns {}
    set group_left 0.0
    for {set k 1} {$k < $segments} {incr k} {
        set x [expr {[lindex $offsets end] + $width + $spacing}]
        if {$style eq "diffusion" && $x + $width / 2.0 - $group_left + $gap > 2.0 * $latchup_reach} {
            set column [expr {[lindex $offsets end] + $width / 2.0 + $gap + $tap_width / 2.0}]
            lappend columns $column
            set x [expr {$column + $tap_width / 2.0 + $gap + $width / 2.0}]
            set group_left [expr {$x - $width / 2.0}]
        }
        lappend offsets $x
    }
    set span [expr {[lindex $offsets end] + $width}]
    set shift [expr {-$span / 2.0 + $width / 2.0}]
    set offsets [lmap x $offsets {on_grid [expr {$x + $shift}]}]
    set columns [lmap x $columns {on_grid [expr {$x + $shift}]}]

    # as half sizes about the block centre
    set ring_x [expr {$span / 2.0 + $gap + $tap_width / 2.0}]
    set ring_y [expr {$end + $gap + $tap_width / 2.0}]
    if {$style eq "isolated"} {
        set outer_x [expr {$span / 2.0 + 1.43}]
        set outer_y [expr {$end + 1.43}]
    } else {
        set outer_x [expr {$ring_x + 0.2}]
        set outer_y [expr {$ring_y + 0.2}]
    }
    return [dict create name $name model $model style $style segments $segments \
                width $width offsets $offsets columns $columns span $span \
                head $head head_low $head_low head_high $head_high slack $slack end $end \
                first $first last $last body $body tap $tap tap_width $tap_width \
                ring_x $ring_x ring_y $ring_y outer_x $outer_x outer_y $outer_y]
}

# Paints the block about its centre and joins the segments in series. The
# two ends go to the pins, and the body ring's left side and any tap
# columns go to the drops.
proc resistor_paint {unit x y} {
    global strap_reach pins drops
    dict with unit {}
    set x [on_grid $x]
    set y [on_grid $y]
    set centres [lmap offset $offsets {expr {$x + $offset}}]
    foreach centre $centres {
        place_cell relay_$name $centre $y
    }
    set top    [expr {$y + $head}]
    set bottom [expr {$y - $head}]

    # series joins, alternating top and bottom
    set top_metal    [list [expr {$y + $head_low}] [expr {$y + $head_high}]]
    set bottom_metal [list [expr {$y - $head_high}] [expr {$y - $head_low}]]
    for {set k 1} {$k < $segments} {incr k} {
        set metal [expr {$k % 2 == 1 ? $top_metal : $bottom_metal}]
        paint_rect m1 [lindex $centres [expr {$k - 1}]] [lindex $metal 0] [lindex $centres $k] [lindex $metal 1]
    }

    # tap columns stop short of the joins
    foreach offset $columns {
        set column [expr {$x + $offset}]
        set clear [expr {$head_low - 0.8}]
        paint_tap $column [expr {$y - $clear}] $column [expr {$y + $clear}] $tap $tap_width
        lappend drops [list $body $column]
    }

    # The deep n-well reaches 1.03 um past the resistors and the n-well ring
    # overlaps its edge by 0.4 um. Magic fills the rest of the deep n-well
    # with n-well when it writes the GDS.
    if {$style eq "isolated"} {
        set well_left   [expr {$x - $span / 2.0}]
        set well_right  [expr {$x + $span / 2.0}]
        set well_bottom [expr {$y - $end}]
        set well_top    [expr {$y + $end}]
        paint_rect dnwell [expr {$well_left - 1.03}] [expr {$well_bottom - 1.03}] [expr {$well_right + 1.03}] [expr {$well_top + 1.03}]
        paint_rect nwell  [expr {$well_left - 1.43}] [expr {$well_bottom - 1.43}] [expr {$well_right + 1.43}] $well_bottom
        paint_rect nwell  [expr {$well_left - 1.43}] $well_top [expr {$well_right + 1.43}] [expr {$well_top + 1.43}]
        paint_rect nwell  [expr {$well_left - 1.43}] $well_bottom $well_left $well_top
        paint_rect nwell  $well_right $well_bottom [expr {$well_right + 1.43}] $well_top
    }
    paint_ring [expr {$x - $ring_x}] [expr {$y - $ring_y}] [expr {$x + $ring_x}] [expr {$y + $ring_y}] \
        $tap $tap_width
    lappend drops [list $body [expr {$x - $ring_x}]]

    # the two ends may reach outwards for a free strap column
    set first_x [lindex $centres 0]
    set last_x  [lindex $centres end]
    set last_y      [expr {$segments % 2 == 1 ? $top : $bottom}]
    set last_metal  [expr {$segments % 2 == 1 ? $top_metal : $bottom_metal}]
    set first_range [list [list [expr {$first_x - $strap_reach}] [expr {$first_x + $slack}]]]
    set last_range  [list [list [expr {$last_x - $slack}] [expr {$last_x + $strap_reach}]]]
    lappend pins [list $first $first_range $bottom m1 [list $first_x {*}$bottom_metal]]
    lappend pins [list $last  $last_range  $last_y m1 [list $last_x {*}$last_metal]]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

cellname create relay

set ordered {}
foreach name $placement_order {
    set index [lsearch -exact -index 0 $transistors $name]
    if {$index >= 0} {
        lappend ordered [lindex $transistors $index]
    }
}
foreach row $transistors {
    if {[lsearch -exact $placement_order [lindex $row 0]] < 0} {
        lappend ordered $row
    }
}

set pmos_units {}
set nmos_units {}
foreach row $ordered {
    foreach unit [mos_units $row] {
        if {[string match *pfet* [dict get $unit model]]} {
            lappend pmos_units $unit
        } else {
            lappend nmos_units $unit
        }
    }
}
foreach units [list $pmos_units $nmos_units] {
    set bulks [lsort -unique [lmap unit $units {dict get $unit bulk}]]
    if {[llength $bulks] != 1} {
        error "one group holds the bulks $bulks"
    }
}
set pmos_bulk [dict get [lindex $pmos_units 0] bulk]
set nmos_bulk [dict get [lindex $nmos_units 0] bulk]

set resistor_units [lmap row $resistors {resistor_unit $row}]
foreach unit $resistor_units {
    if {[dict get $unit style] ne "isolated" && [dict get $unit body] ne $nmos_bulk} {
        error "[dict get $unit name] taps the substrate, which is $nmos_bulk"
    }
}

load relay

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

# nets of the PMOS group nearer the top, the bulks outermost
set weight [dict create]
foreach units [list $pmos_units $nmos_units] step {1 -1} {
    foreach unit $units {
        foreach key {drain gate source} {
            dict incr weight [dict get $unit $key] $step
        }
    }
}
foreach unit $resistor_units {
    foreach key {first last body} {
        dict incr weight [dict get $unit $key] 0
    }
}
dict incr weight $pmos_bulk 1000
dict incr weight $nmos_bulk -1000
set track_order [lmap pair [lsort -integer -decreasing -index 1 [lmap net [dict keys $weight] {
    list $net [dict get $weight $net]
}]] {lindex $pair 0}]
set channel_height [expr {([llength $track_order] - 1) * $track_pitch + 2.0 * $channel_margin}]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Positions for one row width, from the NMOS ring's lower left centre.
proc floorplan {row_width} {
    global pmos_units nmos_units resistor_units ring_gap channel_height \
        channel_margin group_space dnwell_space
    set plan [dict create row_width $row_width]
    dict set plan pmos_rows [pack_rows $pmos_units $row_width]
    dict set plan nmos_rows [pack_rows $nmos_units $row_width]
    set ring_right  [expr {$row_width + $ring_gap}]
    set nwell_right [expr {$ring_right + 0.645}]
    set nmos_top    [group_height [dict get $plan nmos_rows]]
    set pmos_bottom [expr {$nmos_top + $channel_height}]
    set pmos_top    [expr {$pmos_bottom + [group_height [dict get $plan pmos_rows]]}]
    set channel_low  [expr {$nmos_top + $channel_margin}]
    set channel_high [expr {$pmos_bottom - $channel_margin}]

    # resistors centred on the block unless the channel would reach a head
    set reach [expr {[tcl::mathfunc::min {*}[lmap unit $resistor_units {dict get $unit head}]] - 2.0}]
    set resistor_y [expr {min(max($pmos_top / 2.0, $channel_high - $reach), $channel_low + $reach)}]

    # resistor blocks left to right, deep n-well clear of the PMOS n-well
    set edge [expr {$nwell_right + $group_space}]
    set bottom -0.645
    set top [expr {$pmos_top + 0.645}]
    set resistor_x {}
    foreach unit $resistor_units {
        if {[dict get $unit style] eq "isolated"} {
            set edge [expr {max($edge, $nwell_right + $dnwell_space - 0.4)}]
        }
        set x [expr {$edge + [dict get $unit outer_x]}]
        lappend resistor_x $x
        set edge [expr {$x + [dict get $unit outer_x] + $group_space}]
        set bottom [expr {min($bottom, $resistor_y - [dict get $unit outer_y])}]
        set top    [expr {max($top, $resistor_y + [dict get $unit outer_y])}]
    }
    set right [expr {$edge - $group_space}]
    set left  [expr {-$ring_gap - 0.645}]
    foreach name {ring_right nwell_right nmos_top pmos_bottom pmos_top channel_low
                  channel_high resistor_y resistor_x} {
        dict set plan $name [set $name]
    }
    dict set plan area [expr {($right - $left) * ($top - $bottom)}]
    return $plan
}

# Rows are at least as wide as the widest unit. The width with the smallest
# block is taken, so the transistor groups grow to the resistors' height.
set widest [tcl::mathfunc::max {*}[lmap unit [concat $pmos_units $nmos_units] {dict get $unit slot}]]
set plan [floorplan $widest]
for {set width [expr {$widest + 1.0}]} {$width < 4.0 * $widest} {set width [expr {$width + 1.0}]} {
    set trial [floorplan $width]
    if {[dict get $trial area] < [dict get $plan area] - 1e-6} {
        set plan $trial
    }
}
dict with plan {}
set ring_left [expr {-$ring_gap}]
set resistor_y [on_grid $resistor_y]

set track_y [dict create]
set index 0
foreach net $track_order {
    dict set track_y $net [on_grid [expr {$channel_high - $index * $track_pitch}]]
    incr index
}

# ----------------------------------------------------------------------------
# Transistor groups
# ----------------------------------------------------------------------------

# A tap line between rows keeps every diffusion within the latch-up
# distance of a tap, however long the rows.
set pins {}
set drops {}
proc paint_rows {rows edge step tap} {
    global slot_space row_space pins ring_left ring_right
    foreach row $rows index [lsearch -all $rows *] {
        set half [row_half $row]
        set y [expr {$edge + $step * $half}]
        set left 0.0
        foreach unit $row {
            lappend pins {*}[mos_paint $unit $left $y]
            set left [expr {$left + [dict get $unit slot] + $slot_space}]
        }
        set edge [expr {$y + $step * ($half + $row_space)}]
        if {$index < [llength $rows] - 1} {
            set tap_y [expr {$edge - $step * $row_space / 2.0}]
            paint_tap $ring_left $tap_y $ring_right $tap_y $tap 0.29
        }
    }
}
paint_rows $pmos_rows [expr {$pmos_bottom + $ring_gap}] 1 mvnsd
paint_rows $nmos_rows [expr {$nmos_top - $ring_gap}] -1 mvpsd

# guard rings, the PMOS one in its n-well
paint_ring $ring_left $pmos_bottom $ring_right $pmos_top mvnsd 0.29
paint_ring $ring_left 0.0 $ring_right $nmos_top mvpsd 0.29
paint_rect nwell [expr {$ring_left - 0.645}] [expr {$pmos_bottom - 0.645}] $nwell_right [expr {$pmos_top + 0.645}]
set ring_range [list [list [expr {$ring_left + 0.5}] [expr {$ring_right - 0.5}]]]
lappend pins [list $pmos_bulk $ring_range $pmos_bottom m1]
lappend pins [list $nmos_bulk $ring_range $nmos_top m1]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

foreach unit $resistor_units x $resistor_x {
    resistor_paint $unit $x $resistor_y
}

# ----------------------------------------------------------------------------
# Straps and channel
# ----------------------------------------------------------------------------

# Straps run on metal 3 from each pin to its net's track. A strap takes the
# first column where it clears every other strap, narrowest pins first, and
# may share a column only with its own net.
set straps {}
proc free_column {net ranges y0 y1} {
    global straps strap_pitch
    foreach range $ranges {
        lassign $range low high
        for {set x $low} {$x <= $high + 1e-6} {set x [expr {$x + 0.05}]} {
            set clear 1
            foreach strap $straps {
                lassign $strap other_net other_x other_y0 other_y1
                set offset [expr {abs($x - $other_x)}]
                if {$offset < $strap_pitch - 1e-6 && !($other_net eq $net && $offset < 1e-6)
                        && $y0 < $other_y1 + 0.3 && $other_y0 < $y1 + 0.3} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "no strap column for $net in $ranges"
}

proc freedom {ranges} {
    return [tcl::mathfunc::max {*}[lmap range $ranges {expr {[lindex $range 1] - [lindex $range 0]}}]]
}

set track_span [dict create]
foreach entry [lsort -real -index 0 [lmap pin $pins {list [freedom [lindex $pin 1]] $pin}]] {
    lassign [lindex $entry 1] net ranges y layer anchor
    set track [dict get $track_y $net]
    set y0 [expr {min($y, $track) - 0.2}]
    set y1 [expr {max($y, $track) + 0.2}]
    set x [on_grid [free_column $net $ranges $y0 $y1]]
    lappend straps [list $net $x $y0 $y1]
    if {$anchor ne ""} {
        lassign $anchor head_x metal_low metal_high
        paint_rect m1 $head_x $metal_low $x $metal_high
    }
    if {$layer eq "m1"} {
        stack_via1 $x $y
    }
    stack_via2 $x $y
    stack_via2 $x $track
    paint_rect m3 [expr {$x - $strap_width / 2.0}] $y0 [expr {$x + $strap_width / 2.0}] $y1
    dict lappend track_span $net $x
}
foreach drop $drops {
    lassign $drop net x
    stack_via1 $x [dict get $track_y $net]
    dict lappend track_span $net $x
}
dict for {net columns} $track_span {
    set track [dict get $track_y $net]
    set x0 [expr {min(0.0, [tcl::mathfunc::min {*}$columns]) - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$columns] + 0.2}]
    paint_rect m2 $x0 [expr {$track - $track_width / 2.0}] $x1 [expr {$track + $track_width / 2.0}]
}

# ports at the left ends of their tracks
set port_index 0
foreach net $ports {
    incr port_index
    set track [dict get $track_y $net]
    paint_rect m2 -0.2 [expr {$track - 0.2}] 0.2 [expr {$track + 0.2}]
    label $net c metal2
    port make $port_index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# lower left corner to the origin
load relay
select top cell
select area
move to 0 0
select clear
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt

# Class-E core layout
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ce_core.tcl
# The floorplan is written out below. Each cascode quarter stands over its own switch quarter,
# so the switch node is a strap about 10 um long. Drain and VSS leave the quarters on stacked
# metal3 to metal5 to bars on the top and bottom edges. The gate bypass capacitors stand beside
# each switch quarter, with their metal3 plate on VG joined straight into the cascode's gate straps.
# The replicas stand beside the cascode in the same row, and the control devices stand in one
# column at the left with a metal3 rail per net. Sizes and nets come from the schematic netlist.

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build xschem ce_core.spice]
set output [file join $root build layout]
set cell ce_core
file mkdir $output

namespace eval core {
    variable grid 0.005
    variable trunk_x {}
    variable trunk_width {}
    variable branches {}
    variable devices {}
    variable capacitors {}
    variable placed {}

    # Nets whose rails and branches are wide
    variable wide {VDDE VSS}

    # Generator geometry, from the strip pitch over the gate length to the ring and gate pads
    #   pitch: contacted pitch less the gate length
    #   ring_x: outermost strip centre to the guard ring's outer edge
    #   ring_y: diffusion edge to the guard ring's outer edge
    #   pad: diffusion edge to the gate pad's lower and upper edges
    #   pad_half: half width of a gate pad
    #   ring_metal: diffusion edge to the centre of the ring's metal1 side
    variable style {
        sky130_fd_pr__nfet_01v8       {pitch 0.33 ring_x 0.655 ring_y 0.87 pad {0.16 0.39} pad_half 0.145 ring_metal 0.425}
        sky130_fd_pr__nfet_g5v0d10v5  {pitch 0.29 ring_x 0.755 ring_y 1.05 pad {0.16 0.39} pad_half 0.23 ring_metal 0.525}
        sky130_fd_pr__pfet_g5v0d10v5  {pitch 0.29 ring_x 0.755 ring_y 1.095 pad {0.205 0.435} pad_half 0.23 ring_metal 0.525}
    }
}

# Snap a length in um to the internal grid
proc core::snap {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

# Paint a rectangle given in um
proc core::rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]i [snap [expr {min($y1, $y2)}]]i \
        [snap [expr {max($x1, $x2)}]]i [snap [expr {max($y1, $y2)}]]i
    paint $layer
}

# Paint a via with its two metals grown around it, so every enclosure rule holds
proc core::via {type x1 y1 x2 y2 {grow_x 0.07} {grow_y 0.07}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    rect $type $x1 $y1 $x2 $y2
}

# Label a port on a metal rectangle
proc core::pin {net layer x1 y1 x2 y2} {
    box [snap $x1]i [snap $y1]i [snap $x2]i [snap $y2]i
    label $net c $layer
    port make
}

# Read the schematic netlist, joining continuation lines
proc core::read_netlist {path} {
    variable devices
    variable capacitors
    if {![file exists $path]} {
        error "layout: no schematic netlist $path, run make netlists first"
    }
    set channel [open $path r]
    set lines {}
    foreach raw [split [read $channel] "\n"] {
        set raw [string trim $raw]
        if {[string index $raw 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } elseif {$raw ne "" && [string index $raw 0] ne "*"} {
            lappend lines $raw
        }
    }
    close $channel

    foreach line $lines {
        if {[string match .* $line]} {
            continue
        }
        set line [regsub -all {'[^']*'} $line {0}]
        set fields [split [regsub -all {\s+} $line " "] " "]
        set name [string range [lindex $fields 0] 1 end]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind ne "x"} {
            error "layout: $name is an ideal element, which a drawn core cannot hold"
        }
        set model_index [lsearch -glob $fields sky130_fd_pr__*]
        if {$model_index < 0} {
            error "layout: $name is not a kit device"
        }
        set model [lindex $fields $model_index]
        set nets [lrange $fields 1 [expr {$model_index - 1}]]
        set parameters [dict create]
        foreach field [lrange $fields [expr {$model_index + 1}] end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $field -> key value]} {
                dict set parameters [string tolower $key] $value
            }
        }
        foreach key {m mult mf} {
            if {[dict exists $parameters $key] && [dict get $parameters $key] != 1} {
                error "layout: $name has $key=[dict get $parameters $key], draw repeated instances instead"
            }
        }
        if {[string match *cap_mim_m3_1 $model]} {
            dict set capacitors $name [dict create name $name model $model top [lindex $nets 0] \
                bottom [lindex $nets 1] w [dict get $parameters w] l [dict get $parameters l]]
        } elseif {[string match *fet_* $model]} {
            set nf [dict get $parameters nf]
            dict set devices $name [dict create name $name model $model drain [lindex $nets 0] \
                gate [lindex $nets 1] source [lindex $nets 2] body [lindex $nets 3] \
                w [expr {round([dict get $parameters w] / double($nf) / 0.005) * 0.005}] l [dict get $parameters l] nf $nf]
        } else {
            error "layout: no drawing for $model ($name)"
        }
    }
}

# Take a device or capacitor of the schematic for the floorplan, once
proc core::take {name} {
    variable devices
    variable capacitors
    variable placed
    if {[lsearch -exact $placed $name] >= 0} {
        error "layout: $name is placed twice"
    }
    lappend placed $name
    if {[dict exists $devices $name]} {
        return [dict get $devices $name]
    }
    if {[dict exists $capacitors $name]} {
        return [dict get $capacitors $name]
    }
    error "layout: the floorplan places $name, which the schematic does not hold"
}

# Stop where a device's nets differ from what its drawing joins
proc core::expect {device key net} {
    if {[dict get $device $key] ne $net} {
        error "layout: [dict get $device name] has $key on [dict get $device $key], its drawing joins it to $net"
    }
}

# Place a generator cell with its bounding box centred on a point
proc core::generate {model name x y args} {
    box [snap $x]i [snap $y]i [snap $x]i [snap $y]i
    magic::gencell sky130::$model $name {*}$args
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [snap [expr {$x - ($x1 + $x2) * 0.0025}]]i [snap [expr {$y - ($y1 + $y2) * 0.0025}]]i
    select clear
}

# Record a branch that joins a terminal to its net's rail
proc core::branch {net layer y width x_end} {
    variable branches
    lappend branches [list $net $layer $y $width $x_end]
}

# Width of a net's metal
proc core::width {net narrow broad} {
    variable wide
    return [expr {[lsearch -exact $wide $net] >= 0 ? $broad : $narrow}]
}

# Draw a power device of the floorplan centred on a point, and return its geometry
#
# The gate pads join on metal1 bars at both ends, which land on the gate straps of the floorplan
# through via1 (and via2 where the straps carry metal3). Drain strips land on metal3 over the
# upper half and source strips over the lower half. With dummies, the outermost finger at each
# end has source on both sides, so it carries no current.
proc core::power_fet {device x y {strap_layers {metal2}} {dummies 0}} {
    variable style
    dict with device {}
    set geometry [dict get $style $model]
    set pitch [expr {$l + [dict get $geometry pitch]}]
    set fingers [expr {$nf + 2 * $dummies}]
    lassign [dict get $geometry pad] pad_low pad_high
    set pad_half [dict get $geometry pad_half]
    set half_w [expr {$w / 2.0}]
    set diff_half [expr {($fingers * $pitch + 0.29) / 2.0}]

    generate $model $name $x $y w $w l $l nf $fingers guard 1 viagl 100 viagr 100

    # Join the gate pads on metal1 bars and take them up to the straps
    set first [expr {$x - $fingers * $pitch / 2.0}]
    set bar_x1 [expr {$first + $pitch / 2.0 - $pad_half}]
    set bar_x2 [expr {$first + ($fingers - 0.5) * $pitch + $pad_half}]
    foreach side {-1 1} {
        set inner [expr {$y + $side * ($half_w + $pad_low)}]
        set outer [expr {$y + $side * ($half_w + 1.05)}]
        rect metal1 $bar_x1 $inner $bar_x2 $outer
        via via1 [expr {$bar_x1 + 0.1}] [expr {$y + $side * ($half_w + 0.55)}] \
            [expr {$bar_x2 - 0.1}] [expr {$y + $side * ($half_w + 0.95)}] 0.0 0.0
        if {[lsearch -exact $strap_layers metal3] >= 0} {
            via via2 [expr {$bar_x1 + 0.1}] [expr {$y + $side * ($half_w + 1.9)}] \
                [expr {$bar_x2 - 0.1}] [expr {$y + $side * ($half_w + 3.1)}] 0.0 0.0
        }
    }

    # Take drains to metal3 over the upper half and sources over the lower half
    for {set index 0} {$index <= $fingers} {incr index} {
        set strip_x [expr {$first + $index * $pitch}]
        set real [expr {$index - $dummies}]
        set drain [expr {$real >= 1 && $real <= $nf - 1 && $real % 2 == 1}]
        if {$drain} {
            set y1 [expr {$y + 0.25}]
            set y2 [expr {$y + $half_w - 0.15}]
        } else {
            set y1 [expr {$y - $half_w + 0.15}]
            set y2 [expr {$y - 0.25}]
        }
        via via1 [expr {$strip_x - 0.13}] $y1 [expr {$strip_x + 0.13}] $y2 0.0 0.07
        rect metal2 [expr {$strip_x - 0.2}] [expr {$y1 - 0.1}] [expr {$strip_x + 0.2}] [expr {$y2 + 0.1}]
        via via2 [expr {$strip_x - 0.14}] [expr {$y1 + 0.05}] [expr {$strip_x + 0.14}] [expr {$y2 - 0.05}] 0.06 0.1
    }
    set plate_x1 [expr {$first - 0.2}]
    set plate_x2 [expr {$first + $fingers * $pitch + 0.2}]
    rect metal3 $plate_x1 [expr {$y + 0.2}] $plate_x2 [expr {$y + $half_w}]
    rect metal3 $plate_x1 [expr {$y - $half_w}] $plate_x2 [expr {$y - 0.2}]

    # Tie the guard ring's sides to the outermost source strips
    set ring [expr {$diff_half + [dict get $geometry ring_metal]}]
    foreach side {-1 1} {
        set ring_x [expr {$x + $side * $ring}]
        set strip_x [expr {$x + $side * $fingers * $pitch / 2.0}]
        set y1 [expr {$y - $half_w + 0.5}]
        set y2 [expr {$y - 0.6}]
        via via1 [expr {$ring_x - 0.13}] $y1 [expr {$ring_x + 0.13}] $y2 0.0 0.07
        rect metal2 [expr {min($ring_x, $strip_x) - 0.2}] [expr {$y1 - 0.07}] [expr {max($ring_x, $strip_x) + 0.2}] [expr {$y2 + 0.07}]
    }

    return [dict create plate_x1 $plate_x1 plate_x2 $plate_x2 bar_x1 $bar_x1 bar_x2 $bar_x2 \
        half_w $half_w diff_half $diff_half ring_y [expr {$half_w + [dict get $geometry ring_y]}]]
}

# Place a capacitor of the floorplan centred on a point, and check its plates' nets
proc core::mim {capacitor x y top bottom} {
    dict with capacitor {}
    if {[dict get $capacitor top] ne $top || [dict get $capacitor bottom] ne $bottom} {
        error "layout: $name joins [dict get $capacitor top] and [dict get $capacitor bottom], its drawing $top and $bottom"
    }
    generate $model $name $x $y w $w l $l
    return [dict create x1 [expr {$x - $w / 2.0 - 0.93}] x2 [expr {$x + $w / 2.0 + 0.93}] \
        y1 [expr {$y - $l / 2.0 - 0.2}] y2 [expr {$y + $l / 2.0 + 0.2}]]
}

# Draw one control transistor with its top edge at y_top, and return its lower edge
proc core::transistor {device x_left y_top} {
    variable style
    dict with device {}
    set geometry [dict get $style $model]
    set pitch [expr {$l + [dict get $geometry pitch]}]
    set ring_x [expr {$nf * $pitch / 2.0 + [dict get $geometry ring_x]}]
    set ring_y [expr {$w / 2.0 + [dict get $geometry ring_y]}]
    lassign [dict get $geometry pad] pad_low pad_high
    set drain_width [width $drain 0.5 2.0]
    set source_width [width $source 0.5 2.0]
    set body_width 0.5

    # Leave room above the ring for the drain bus
    set drain_top $y_top
    set drain_bottom [expr {$drain_top - $drain_width}]
    set centre_y [expr {$drain_bottom - 0.6 - $ring_y}]
    set centre_x [expr {$x_left + 1.5 + $ring_x}]
    generate $model $name $centre_x $centre_y w $w l $l nf $nf guard 1 viagr 100

    # Join the gate pads on both ends and bring them out on the left
    set first_gate [expr {$centre_x - ($nf - 1) * $pitch / 2.0}]
    set last_gate [expr {$centre_x + ($nf - 1) * $pitch / 2.0}]
    set gate_x [expr {$centre_x - $ring_x - 0.6}]
    foreach side {1 -1} {
        set y1 [expr {$centre_y + $side * ($w / 2.0 + $pad_low)}]
        set y2 [expr {$centre_y + $side * ($w / 2.0 + $pad_high)}]
        rect metal1 [expr {$gate_x - 0.3}] $y1 [expr {$last_gate + $l / 2.0}] $y2
    }
    set gate_top [expr {$centre_y + $w / 2.0 + $pad_high}]
    set gate_bottom [expr {$centre_y - $w / 2.0 - $pad_high}]
    rect metal1 [expr {$gate_x - 0.3}] $gate_bottom $gate_x $gate_top
    via via1 [expr {$gate_x - 0.3}] [expr {$centre_y - 0.15}] $gate_x [expr {$centre_y + 0.15}] 0.0 0.07
    branch $gate metal2 $centre_y 0.3 $gate_x

    # Take the strips up to metal2, drains to the bus above and sources to the bus below
    set source_top [expr {$centre_y - $ring_y - 0.6}]
    set source_bottom [expr {$source_top - $source_width}]
    set body_top [expr {$source_bottom - 0.6}]
    set body_bottom [expr {$body_top - $body_width}]
    set strip [expr {min(0.3, $pitch - 0.2)}]
    for {set index 0} {$index <= $nf} {incr index} {
        set x [expr {$centre_x + ($index - $nf / 2.0) * $pitch}]
        via via1 [expr {$x - 0.13}] [expr {$centre_y - $w / 2.0 + 0.12}] [expr {$x + 0.13}] [expr {$centre_y + $w / 2.0 - 0.12}] 0.0 0.07
        if {$index % 2 == 1} {
            rect metal2 [expr {$x - $strip / 2.0}] [expr {$centre_y - $w / 2.0 + 0.05}] [expr {$x + $strip / 2.0}] $drain_bottom
        } else {
            rect metal2 [expr {$x - $strip / 2.0}] $source_top [expr {$x + $strip / 2.0}] [expr {$centre_y + $w / 2.0 - 0.05}]
        }
    }
    set right [expr {$centre_x + $ring_x}]
    rect metal2 [expr {$gate_x - 0.3}] $drain_bottom $right $drain_top
    branch $drain metal2 [expr {($drain_top + $drain_bottom) / 2.0}] $drain_width [expr {$gate_x - 0.3}]
    rect metal2 [expr {$gate_x - 0.3}] $source_bottom $right $source_top
    branch $source metal2 [expr {($source_top + $source_bottom) / 2.0}] $source_width [expr {$gate_x - 0.3}]

    # Tie the guard ring's right side down to the body bus
    set ring_right [expr {$centre_x + $ring_x - 0.085}]
    rect metal1 [expr {$ring_right - 0.13}] $body_bottom [expr {$ring_right + 0.13}] [expr {$centre_y - $ring_y + 0.17}]
    via via1 [expr {$ring_right - 0.13}] [expr {$body_bottom + 0.07}] [expr {$ring_right + 0.13}] [expr {$body_top - 0.07}] 0.0 0.07
    rect metal2 [expr {$gate_x - 0.3}] $body_bottom [expr {$ring_right + 0.13}] $body_top
    branch $body metal2 [expr {($body_top + $body_bottom) / 2.0}] $body_width [expr {$gate_x - 0.3}]

    return [list $body_bottom [expr {$right + 0.5}]]
}

# Draw one control capacitor with its top edge at y_top, and return its lower edge
proc core::capacitor {capacitor x_left y_top} {
    dict with capacitor {}
    set half_w [expr {$w / 2.0 + 0.93}]
    set half_l [expr {$l / 2.0 + 0.2}]
    set route_y [expr {$y_top - 1.0}]
    set centre_x [expr {$x_left + $half_w}]
    set centre_y [expr {$route_y - 1.5 - $half_l}]
    generate $model $name $centre_x $centre_y w $w l $l

    # Top plate straight out to the left on metal4
    branch $top metal4 $centre_y 1.0 [expr {$centre_x - $w / 2.0 + 1.0}]

    # Bottom plate from its contact column on the right, over the capacitor, to the left
    set column_x [expr {$centre_x + $w / 2.0 + 0.6}]
    rect metal4 [expr {$column_x - 0.24}] [expr {$centre_y + $l / 2.0 - 1.0}] [expr {$column_x + 0.24}] [expr {$route_y + 0.5}]
    branch $bottom metal4 $route_y 1.0 [expr {$column_x + 0.24}]
    return [expr {$centre_y - $half_l - 1.0}]
}

# Draw a deep n-well under a group of devices, with its n-well ring tapped to the supply
proc core::isolated_well {x1 y1 x2 y2 supply {margin_low 3.0} {margin_high 3.0}} {
    set x1 [expr {$x1 - 3.0}]
    set y1 [expr {$y1 - $margin_low}]
    set x2 [expr {$x2 + 3.0}]
    set y2 [expr {$y2 + $margin_high}]
    rect dnwell $x1 $y1 $x2 $y2

    # Ring of n-well over the deep n-well's edge, tapped all round
    set outside 0.6
    set inside 2.0
    foreach {a b c d} [list \
        $x1 $y1 $x2 [expr {$y1 + $inside}] \
        $x1 [expr {$y2 - $inside}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $inside}] $y2 \
        [expr {$x2 - $inside}] $y1 $x2 $y2] {
        rect nwell [expr {$a == $x1 ? $a - $outside : $a}] [expr {$b == $y1 ? $b - $outside : $b}] \
            [expr {$c == $x2 ? $c + $outside : $c}] [expr {$d == $y2 ? $d + $outside : $d}]
    }
    set tap 0.7
    set inner_x1 [expr {$x1 + $tap}]
    set inner_y1 [expr {$y1 + $tap}]
    set inner_x2 [expr {$x2 - $tap}]
    set inner_y2 [expr {$y2 - $tap}]
    foreach {a b c d} [list \
        $inner_x1 $inner_y1 $inner_x2 [expr {$inner_y1 + 0.6}] \
        $inner_x1 [expr {$inner_y2 - 0.6}] $inner_x2 $inner_y2 \
        $inner_x1 $inner_y1 [expr {$inner_x1 + 0.6}] $inner_y2 \
        [expr {$inner_x2 - 0.6}] $inner_y1 $inner_x2 $inner_y2] {
        rect mvnsd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        rect mvnsc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
    set y [expr {$inner_y2 - 0.3}]
    via via1 $inner_x1 [expr {$y - 0.15}] [expr {$inner_x1 + 0.6}] [expr {$y + 0.15}] 0.0 0.07
    branch $supply metal2 $y 0.3 [expr {$inner_x1 + 0.6}]
}

# Give each net a rail, from x_start to the right, and return the rails' right edge
proc core::trunks {nets x_start} {
    variable trunk_x
    variable trunk_width
    set x $x_start
    set trunk_x [dict create]
    set trunk_width [dict create]
    foreach net $nets {
        set width [width $net 0.8 3.0]
        dict set trunk_x $net [expr {$x + $width / 2.0}]
        dict set trunk_width $net $width
        set x [expr {$x + $width + 1.2}]
    }
    return $x
}

# Draw the rails and join each branch to its own
proc core::route {ports} {
    variable trunk_x
    variable trunk_width
    variable branches
    set low [dict create]
    set high [dict create]
    foreach branch $branches {
        lassign $branch net layer y width x_end
        if {![dict exists $trunk_x $net]} {
            error "layout: no rail for $net"
        }
        set x [dict get $trunk_x $net]
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        set half_branch [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half_branch}] $x_end [expr {$y + $half_branch}]
        set via_half [expr {max($half_branch - 0.07, 0.2)}]
        set via_type [dict get {metal2 via2 metal4 via3} $layer]
        via $via_type [expr {$x - $half + 0.07}] [expr {$y - $via_half}] [expr {$x + $half - 0.07}] [expr {$y + $via_half}]
        foreach edge [list [expr {$y - $via_half}] [expr {$y + $via_half}]] {
            if {![dict exists $low $net] || $edge < [dict get $low $net]} {
                dict set low $net $edge
            }
            if {![dict exists $high $net] || $edge > [dict get $high $net]} {
                dict set high $net $edge
            }
        }
    }
    dict for {net x} $trunk_x {
        if {![dict exists $low $net]} {
            error "layout: the rail of $net joins nothing"
        }
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        set top [expr {max([dict get $high $net], [dict get $low $net] + 4.0)}]
        rect metal3 [expr {$x - $half}] [dict get $low $net] [expr {$x + $half}] $top

        # Label the ports on the rail's upper end
        if {[lsearch -exact $ports $net] >= 0} {
            pin $net metal3 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top
        }
    }
}

# Floorplan, in um, with the cascode row centred on y = 0
#   quarter_pitch: cascode and switch quarters side by side
#   switch_y: centre of the switch quarters under the cascode row
#   strap: gate straps, diffusion edge to their inner and outer edges
#   mim_upper, mim_lower: top edges of the bypass rows beside the switch quarters
#   gsw_bus, vss_bar, drain_bar: lower and upper edges
#   rails_x: left edge of the control rails
set quarter_pitch 92.0
set switch_y -12.2
set strap {0.45 3.45}
set switch_strap {0.45 2.45}
set mim_upper -8.4
set mim_lower -40.0
set drain_bar {8.8 20.8}
set gsw_bus {-77.0 -74.0}
set vss_bar {-90.0 -82.5}
set vdde_band {-68.0 -13.6}
set rails_x -206.0
set replica_x {MR1 -147.0 MR2 -76.5}
set cn_x 369.6

set control {
    MP0 MP1 MP3 MP4 MP5 MPB MDP MA MPL MPVS MPV MPV2
    MN0 MN1 MN2 MN3 MN4 MNB MNX MNXD MSH MNBS MNS MD2 MD1
}
set rails {VDD33 IB_CTRL EN_CTRL ENB NREF VL1 VMID VBP X VLIM VPV VBS VG VSS VDDE}

core::read_netlist $netlist
puts "layout: [dict size $core::devices] transistors and [dict size $core::capacitors] capacitors from $netlist"

drc off
cd $output
load $cell -force
set rails_right [core::trunks $rails $rails_x]

# Cascode and switch quarters
set quarters {}
set index 0
foreach letter {A B C D} {
    set origin [expr {$index * $quarter_pitch}]
    set x [expr {$origin + $quarter_pitch / 2.0}]
    set cascode [core::take M2$letter]
    set switch [core::take M1$letter]
    core::expect $cascode drain DRAIN
    core::expect $cascode gate VG
    core::expect $cascode source SW
    core::expect $switch drain SW
    core::expect $switch gate GSW
    core::expect $switch source VSS
    puts "layout: quarter $letter, M2$letter over M1$letter at x = $x"
    set top [core::power_fet $cascode $x 0.0 {metal2 metal3}]
    set bottom [core::power_fet $switch $x $switch_y]
    lappend quarters [dict create origin $origin x $x cascode $top switch $bottom]
    incr index
}
set first [lindex $quarters 0]
set last [lindex $quarters end]
set half_w [dict get $first cascode half_w]
set row_x1 [dict get $first cascode plate_x1]
set row_x2 [dict get $last cascode plate_x2]

# Replicas beside the cascode, their end fingers drawn as dummies
set replicas {}
foreach {name x} $replica_x {
    set replica [core::take $name]
    set dummy [core::take ${name}D]
    core::expect $replica drain VG
    core::expect $replica gate VG
    set source [dict get $replica source]
    core::expect $replica body $source
    foreach key {drain source body} {
        core::expect $dummy $key $source
    }
    core::expect $dummy gate VG
    if {[dict get $dummy nf] != 2 || [dict get $dummy w] != [dict get $replica w]} {
        error "layout: ${name}D must be two fingers of [dict get $replica w] um, the ends of $name"
    }
    puts "layout: replica $name with dummy ends at x = $x"
    set geometry [core::power_fet $replica $x 0.0 {metal2 metal3} 1]
    lappend replicas [dict merge $geometry [dict create name $name x $x source $source]]

    # Drain plate straight up into the gate strap
    core::rect metal3 [dict get $geometry plate_x1] 0.2 [dict get $geometry plate_x2] [expr {$half_w + [lindex $strap 0]}]
}

# Gate straps along the whole row, on metal2 and metal3
set strap_x1 [expr {[dict get [lindex $replicas 0] plate_x1] - 1.0}]
set strap_x2 [expr {$row_x2 + 0.4}]
lassign $strap strap_in strap_out
foreach side {-1 1} {
    set y1 [expr {$side * ($half_w + $strap_in)}]
    set y2 [expr {$side * ($half_w + $strap_out)}]
    core::rect metal2 $strap_x1 $y1 $strap_x2 $y2
    core::rect metal3 $strap_x1 $y1 $strap_x2 $y2
}
core::branch VG metal2 [expr {$half_w + ($strap_in + $strap_out) / 2.0}] [expr {$strap_out - $strap_in}] $strap_x1
set strap_low [expr {-($half_w + $strap_out)}]

# Join the two straps between the quarters, so each finger is fed from both ends
set edges [list [expr {$row_x1 - 3.85}]]
foreach quarter [lrange $quarters 1 end] previous [lrange $quarters 0 end-1] {
    lappend edges [expr {[dict get $previous cascode plate_x2] + 0.45}]
}
foreach x1 $edges quarter $quarters {
    set x2 [expr {[dict get $quarter cascode plate_x1] - 0.45}]
    core::rect metal3 $x1 $strap_low $x2 [expr {-$strap_low}]
}

# Drain, from the upper halves through metal4 and metal5 to the bar on the top edge
lassign $drain_bar drain_low drain_high
foreach quarter $quarters {
    set x1 [dict get $quarter cascode plate_x1]
    set x2 [dict get $quarter cascode plate_x2]
    core::rect metal4 $x1 0.2 $x2 $drain_high
    core::rect metal5 $x1 0.8 $x2 $drain_high
    core::via via3 [expr {$x1 + 0.2}] 0.5 [expr {$x2 - 0.2}] [expr {$half_w - 0.3}] 0.0 0.0
    core::via via4 [expr {$x1 + 0.3}] 0.95 [expr {$x2 - 0.3}] [expr {$half_w - 0.15}] 0.0 0.0
}
core::rect metal4 $row_x1 $drain_low $row_x2 $drain_high
core::rect metal5 $row_x1 $drain_low $row_x2 $drain_high
set middle [expr {($row_x1 + $row_x2) / 2.0}]
core::pin DRAIN metal5 [expr {$middle - 20.0}] [expr {$drain_high - 1.0}] [expr {$middle + 20.0}] $drain_high

set switch_half [dict get $first switch half_w]

# Switch node, from each switch quarter straight up into the lower half of its cascode quarter
set sw_low [expr {$strap_low - 0.4}]
foreach quarter $quarters {
    set x1 [dict get $quarter cascode plate_x1]
    set x2 [dict get $quarter cascode plate_x2]
    core::via via3 [expr {$x1 + 0.2}] [expr {-$half_w + 0.3}] [expr {$x2 - 0.2}] -0.5 0.0 0.0
    core::via via4 [expr {$x1 + 0.3}] [expr {-$half_w + 0.15}] [expr {$x2 - 0.3}] -0.95 0.0 0.0
    set x1 [dict get $quarter switch plate_x1]
    set x2 [dict get $quarter switch plate_x2]
    set low [expr {$switch_y + 0.2}]
    foreach layer {metal4 metal5} {
        core::rect $layer $x1 $low $x2 $sw_low
    }
    core::via via3 [expr {$x1 + 0.2}] [expr {$low + 0.1}] [expr {$x2 - 0.2}] [expr {$switch_y + $switch_half - 0.1}] 0.0 0.0
    core::via via4 [expr {$x1 + 0.3}] [expr {$low + 0.2}] [expr {$x2 - 0.3}] [expr {$sw_low - 0.15}] 0.0 0.0
}
core::rect metal4 $row_x1 $sw_low $row_x2 -0.2
core::rect metal5 $row_x1 $sw_low $row_x2 -0.8

# Neutralising capacitor on the end of the switch node
set neutraliser [core::take C5]
set cn [core::mim $neutraliser [expr {$cn_x + [dict get $neutraliser w] / 2.0 + 0.93}] [expr {-$half_w / 2.0 - 0.1}] GSWB SW]
core::rect metal3 [expr {$row_x2 - 0.2}] [expr {-$half_w + 0.2}] [expr {$cn_x + 0.5}] -0.4
core::pin GSWB metal4 [expr {[dict get $cn x1] + 2.0}] [expr {[dict get $cn y1] + 2.0}] \
    [expr {[dict get $cn x1] + 8.0}] [expr {[dict get $cn y1] + 8.0}]

# Gate bypass beside each switch quarter, metal3 plates on VG and metal4 plates on VDDE
lassign $vdde_band vdde_low vdde_high
set number 1
foreach quarter $quarters {
    set origin [dict get $quarter origin]
    foreach x [list [expr {$origin + 0.5 + 14.93}] [expr {$origin + $quarter_pitch - 0.5 - 14.93}]] {
        set upper [core::mim [core::take CB$number] $x [expr {$mim_upper - 15.2}] VDDE VG]
        set lower [core::mim [core::take CB[expr {$number + 1}]] $x [expr {$mim_lower - 15.2}] VDDE VG]
        incr number 2
        set x1 [dict get $upper x1]
        set x2 [dict get $upper x2]
        core::rect metal3 $x1 [dict get $upper y2] $x2 $strap_low
        core::rect metal3 $x1 [dict get $lower y2] $x2 [dict get $upper y1]
        core::rect metal4 [expr {$x1 + 0.5}] [expr {[dict get $lower y2] - 0.6}] [expr {$x1 + 27.9}] [expr {[dict get $upper y1] + 0.6}]
        core::via via4 [expr {$x1 + 1.0}] [expr {$vdde_low + 0.3}] [expr {$x1 + 27.4}] [expr {[dict get $lower y2] - 1.0}] 0.0 0.0
        core::via via4 [expr {$x1 + 1.0}] [expr {[dict get $upper y1] + 1.0}] [expr {$x1 + 27.4}] [expr {$vdde_high - 0.3}] 0.0 0.0
    }
}

# Join the plates of neighbouring quarters, which Magic's rules otherwise take as unrelated metal3
foreach quarter [lrange $quarters 1 end] {
    set origin [dict get $quarter origin]
    core::rect metal3 [expr {$origin - 0.6}] [expr {$mim_lower - 30.4}] [expr {$origin + 0.6}] [expr {$mim_upper}]
}
if {$number != 17} {
    error "layout: the floorplan holds 16 bypass units, not [expr {$number - 1}]"
}
set vdde_rail [dict get $core::trunk_x VDDE]
set bypass_x2 [expr {$cn_x + [dict get $neutraliser w] + 1.86}]
core::rect metal5 [expr {$vdde_rail - 1.5}] $vdde_low $bypass_x2 $vdde_high
core::via via4 [expr {$vdde_rail - 1.3}] [expr {$vdde_low + 0.3}] [expr {$vdde_rail + 4.0}] [expr {$vdde_high - 0.3}] 0.0 0.0
core::branch VDDE metal4 [expr {($vdde_low + $vdde_high) / 2.0}] [expr {$vdde_high - $vdde_low}] [expr {$vdde_rail + 4.2}]
core::pin VDDE metal5 [expr {$bypass_x2 - 2.0}] $vdde_low $bypass_x2 $vdde_high

# VSS, from each switch quarter down a channel beside its gate drop to the bar on the bottom edge
lassign $vss_bar vss_low vss_high
lassign $gsw_bus gsw_low gsw_high
set channels {}
foreach quarter $quarters {
    set x [dict get $quarter x]
    set top [expr {$switch_y - [dict get $quarter switch half_w] + 0.4}]
    core::rect metal3 [expr {$x - 14.3}] $vss_high [expr {$x + 3.0}] $top
    core::rect metal4 [expr {$x - 14.3}] $vss_high [expr {$x + 3.0}] [expr {$switch_y - 0.6}]
    core::via via3 [expr {$x - 14.1}] [expr {$vss_high + 0.2}] [expr {$x + 2.8}] [expr {$switch_y - 0.8}] 0.0 0.0
    lappend channels [list [expr {$x - 14.75}] [expr {$x + 3.45}]]
}
set bar_x1 [expr {$row_x1 - 6.0}]
set bar_x2 [dict get $cn x2]
foreach layer {metal3 metal4 metal5} {
    core::rect $layer $bar_x1 $vss_low $bar_x2 $vss_high
}
core::via via3 [expr {$bar_x1 + 0.2}] [expr {$vss_low + 0.2}] [expr {$bar_x2 - 0.2}] [expr {$vss_high - 0.2}] 0.0 0.0
core::via via4 [expr {$bar_x1 + 0.3}] [expr {$vss_low + 0.3}] [expr {$bar_x2 - 0.3}] [expr {$vss_high - 0.3}] 0.0 0.0
core::branch VSS metal4 [expr {($vss_low + $vss_high) / 2.0}] [expr {$vss_high - $vss_low}] $bar_x1
core::pin VSS metal5 [expr {$middle - 20.0}] $vss_low [expr {$middle + 20.0}] [expr {$vss_low + 1.0}]

# Switch gate, from both straps of each quarter down a metal3 drop to the bus under the bypass
#
# The bus runs on metal4 and metal5, far over the substrate, because on metal1 to metal3 it
# loaded the switch gate with about 0.5 pF more than the antiphase end.
set switch_half [dict get $first switch half_w]
lassign $switch_strap switch_in switch_out
foreach quarter $quarters {
    set x [dict get $quarter x]
    set low [expr {$switch_y - $switch_half - $switch_out}]
    set high [expr {$switch_y + $switch_half + $switch_out}]
    core::rect metal2 [expr {$x - 14.7}] $low [expr {$x + 14.7}] [expr {$switch_y - $switch_half - $switch_in}]
    core::rect metal2 [expr {$x - 14.7}] [expr {$switch_y + $switch_half + $switch_in}] [expr {$x + 14.7}] $high
    core::rect metal2 [expr {$x - 14.7}] $low [expr {$x - 13.0}] $high
    core::rect metal2 [expr {$x + 13.0}] $low [expr {$x + 14.7}] $high
    core::rect metal2 [expr {$x + 8.3}] [expr {$low - 4.0}] [expr {$x + 14.3}] $low
    core::via via2 [expr {$x + 8.5}] [expr {$low - 3.8}] [expr {$x + 14.1}] [expr {$low - 0.6}] 0.0 0.0
    core::rect metal3 [expr {$x + 11.3}] [expr {$gsw_low + 0.3}] [expr {$x + 14.3}] [expr {$low - 0.4}]
    core::via via3 [expr {$x + 11.5}] [expr {$gsw_low + 0.5}] [expr {$x + 14.1}] [expr {$gsw_high - 0.3}] 0.0 0.0
}
set bus_x1 [expr {$row_x1 - 4.0}]
set bus_x2 [expr {[dict get $last x] + 14.3}]
core::rect metal5 $bus_x1 $gsw_low $bus_x2 $gsw_high
set x1 $bus_x1
foreach channel [concat $channels [list [list $bus_x2 $bus_x2]]] {
    lassign $channel x2 next
    core::rect metal4 $x1 $gsw_low $x2 $gsw_high
    core::via via4 [expr {$x1 + 0.3}] [expr {$gsw_low + 0.3}] [expr {$x2 - 0.3}] [expr {$gsw_high - 0.3}] 0.0 0.0
    set x1 $next
}
set middle [expr {([dict get [lindex $quarters 1] x] + [dict get [lindex $quarters 2] x]) / 2.0}]
core::pin GSW metal5 [expr {$middle - 4.0}] $gsw_low [expr {$middle + 4.0}] $gsw_high
core::pin VG metal3 [expr {$row_x2 - 20.0}] [expr {$half_w + $strap_in}] [expr {$row_x2 - 10.0}] [expr {$half_w + $strap_out}]

# Replica sources out to their rails on metal4
foreach replica $replicas {
    set x1 [dict get $replica plate_x1]
    set x2 [dict get $replica plate_x2]
    core::rect metal4 $x1 [expr {-$half_w}] $x2 -0.2
    core::via via3 [expr {$x1 + 0.2}] [expr {-$half_w + 0.3}] [expr {$x2 - 0.2}] -0.5 0.0 0.0
}
lassign $replicas near far
core::branch [dict get $near source] metal4 [expr {-$half_w / 2.0 - 0.1}] [expr {$half_w - 0.6}] [expr {[dict get $near plate_x1] + 1.0}]
core::rect metal4 [dict get $far plate_x1] -11.5 [expr {[dict get $far plate_x1] + 6.0}] -0.2
core::branch [dict get $far source] metal4 -10.5 2.0 [expr {[dict get $far plate_x1] + 6.0}]

# Isolated wells of the cascode and of each replica
set hvi 0.855
set well_high [expr {$half_w + 1.295 + 4.5}]
core::isolated_well [expr {[dict get $first x] - [dict get $first cascode diff_half] - $hvi}] [expr {-$half_w - 1.295}] \
    [expr {[dict get $last x] + [dict get $last cascode diff_half] + $hvi}] [expr {$half_w + 1.295}] VDD33 3.0 4.5
foreach replica $replicas {
    set x [dict get $replica x]
    set reach [expr {[dict get $replica diff_half] + $hvi}]
    core::isolated_well [expr {$x - $reach}] [expr {-$half_w - 1.295}] [expr {$x + $reach}] [expr {$half_w + 1.295}] VDD33 3.0 4.5
}

# Control column, each isolated body in a deep n-well of its own
set y -15.0
set left [expr {$rails_right + 6.0}]
set right $left
set well_body ""
foreach name $control {
    set device [core::take $name]
    set body [dict get $device body]
    set isolated [expr {[dict get $device model] eq "sky130_fd_pr__nfet_g5v0d10v5" && $body ne "VSS"}]
    if {$well_body ne "" && $body ne $well_body} {
        core::isolated_well $left $y $well_right $well_top VDD33
        set y [expr {$y - 9.0}]
        set well_body ""
    }
    if {$isolated && $well_body eq ""} {
        set y [expr {$y - 9.0}]
        set well_body $body
        set well_top $y
        set well_right $left
    }
    puts "layout: control $name ([dict get $device model], [dict get $device nf] x [dict get $device w] / [dict get $device l])"
    lassign [core::transistor $device $left $y] y device_right
    set y [expr {$y - 1.5}]
    set right [expr {max($right, $device_right)}]
    if {$well_body ne ""} {
        set well_right [expr {max($well_right, $device_right)}]
    }
}
if {$well_body ne ""} {
    core::isolated_well $left $y $well_right $well_top VDD33
    set y [expr {$y - 9.0}]
}
if {$right > [dict get $first origin] - 3.0} {
    error "layout: the control column reaches x = $right, into the switch quarters"
}
core::capacitor [core::take CFF] $left $y

# Every device of the schematic must stand in the floorplan
set missing {}
foreach name [concat [dict keys $core::devices] [dict keys $core::capacitors]] {
    if {[lsearch -exact $core::placed $name] < 0} {
        lappend missing $name
    }
}
if {[llength $missing] > 0} {
    error "layout: the floorplan leaves out [join $missing {, }]"
}

core::route {VDD33 IB_CTRL EN_CTRL}

# Write the layout
select top cell
save $cell
gds write $cell.gds
puts "layout: $cell written to $output"
quit -noprompt

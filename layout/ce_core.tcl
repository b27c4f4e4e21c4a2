# Class-E core layout
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ce_core.tcl
# The devices come from the schematic netlist that xschem writes, so the drawing follows the
# schematic. Each device is drawn by the kit's own generator and stacked in one column. Every
# terminal leaves the device on a metal2 branch to the left, where each net has one metal3 trunk.
# Capacitor columns sit to the right and reach the trunks on metal4.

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

    # Nets that carry the stage current or the drive get wide metal
    variable wide {SW DRAIN VSS GSW GSWB VDDE}

    # Generator geometry, from the strip pitch over the gate length to the ring and gate pads
    #   pitch: contacted pitch less the gate length
    #   ring_x: outermost strip centre to the guard ring's outer edge
    #   ring_y: diffusion edge to the guard ring's outer edge
    #   pad: diffusion edge to the gate pad's lower and upper edges
    variable style {
        sky130_fd_pr__nfet_01v8       {pitch 0.33 ring_x 0.655 ring_y 0.87 pad {0.16 0.39}}
        sky130_fd_pr__nfet_g5v0d10v5  {pitch 0.29 ring_x 0.755 ring_y 1.05 pad {0.16 0.39}}
        sky130_fd_pr__pfet_g5v0d10v5  {pitch 0.29 ring_x 0.755 ring_y 1.095 pad {0.205 0.435}}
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
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    foreach metal [dict get $metals $type] {
        rect $metal [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    rect $type $x1 $y1 $x2 $y2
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
            lappend capacitors [dict create name $name model $model top [lindex $nets 0] \
                bottom [lindex $nets 1] w [dict get $parameters w] l [dict get $parameters l]]
        } elseif {[string match *fet_* $model]} {
            set nf [dict get $parameters nf]
            lappend devices [dict create name $name model $model drain [lindex $nets 0] \
                gate [lindex $nets 1] source [lindex $nets 2] body [lindex $nets 3] \
                w [expr {[dict get $parameters w] / double($nf)}] l [dict get $parameters l] nf $nf]
        } else {
            error "layout: no drawing for $model ($name)"
        }
    }
}

# Record a branch that joins a terminal to its net's trunk
proc core::branch {net layer y width x_end} {
    variable branches
    lappend branches [list $net $layer $y $width $x_end]
}

# Width of a net's metal
proc core::width {net narrow broad} {
    variable wide
    return [expr {[lsearch -exact $wide $net] >= 0 ? $broad : $narrow}]
}

# Draw one transistor with its top edge at y_top, and return its lower edge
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

    # Place the generator's device
    box [snap $centre_x]i [snap $centre_y]i [snap $centre_x]i [snap $centre_y]i
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 viagr 100
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set shift_x [expr {$centre_x - ($x1 + $x2) * 0.0025}]
    set shift_y [expr {$centre_y - ($y1 + $y2) * 0.0025}]
    move [snap $shift_x]i [snap $shift_y]i
    select clear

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
    branch $gate metal2 $centre_y [width $gate 0.3 1.0] $gate_x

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

# Draw one capacitor with its top edge at y_top, and return its lower edge
proc core::capacitor {capacitor x_left y_top} {
    dict with capacitor {}
    set half_w [expr {$w / 2.0 + 0.93}]
    set half_l [expr {$l / 2.0 + 0.2}]
    set route_y [expr {$y_top - 1.0}]
    set centre_x [expr {$x_left + $half_w}]
    set centre_y [expr {$route_y - 1.5 - $half_l}]

    box [snap $centre_x]i [snap $centre_y]i [snap $centre_x]i [snap $centre_y]i
    magic::gencell sky130::$model $name w $w l $l
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move [snap [expr {$centre_x - ($x1 + $x2) * 0.0025}]]i [snap [expr {$centre_y - ($y1 + $y2) * 0.0025}]]i
    select clear

    # Top plate straight out to the left on metal4
    branch $top metal4 $centre_y 1.0 [expr {$centre_x - $w / 2.0 + 1.0}]

    # Bottom plate from its contact column on the right, over the capacitor, to the left
    set column_x [expr {$centre_x + $w / 2.0 + 0.6}]
    rect metal4 [expr {$column_x - 0.24}] [expr {$centre_y + $l / 2.0 - 1.0}] [expr {$column_x + 0.24}] [expr {$route_y + 0.5}]
    branch $bottom metal4 $route_y 1.0 [expr {$column_x + 0.24}]
    return [expr {$centre_y - $half_l - 1.0}]
}

# Draw a deep n-well under a group of devices, with its n-well ring tapped to the supply
proc core::isolated_well {x1 y1 x2 y2 supply} {
    set margin 3.0
    set x1 [expr {$x1 - $margin}]
    set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]
    set y2 [expr {$y2 + $margin}]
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

# Give each net a trunk in the channel, the wide ones first
proc core::trunks {nets} {
    variable trunk_x
    variable trunk_width
    set x 1.0
    set trunk_x [dict create]
    set trunk_width [dict create]
    foreach net $nets {
        set width [width $net 0.8 3.0]
        dict set trunk_x $net [expr {$x + $width / 2.0}]
        dict set trunk_width $net $width
        set x [expr {$x + $width + 1.2}]
    }
    return [expr {$x + 1.0}]
}

# Draw the trunks and join each branch to its own
proc core::route {ports} {
    variable trunk_x
    variable trunk_width
    variable branches
    set low [dict create]
    set high [dict create]
    foreach branch $branches {
        lassign $branch net layer y width x_end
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
            continue
        }
        set half [expr {[dict get $trunk_width $net] / 2.0}]
        set top [expr {max([dict get $high $net], [dict get $low $net] + 4.0)}]
        rect metal3 [expr {$x - $half}] [dict get $low $net] [expr {$x + $half}] $top

        # Label the ports on the trunk's upper end
        if {[lsearch -exact $ports $net] >= 0} {
            box [snap [expr {$x - $half}]]i [snap [expr {$top - 1.0}]]i [snap [expr {$x + $half}]]i [snap $top]i
            label $net c metal3
            port make
        }
    }
}

# Read the schematic
core::read_netlist $netlist
set channel [open $netlist r]
regexp -line {^\.subckt\s+\S+\s+(.*)$} [read $channel] -> port_list
close $channel
set port_list [string toupper [string trim $port_list]]
puts "layout: [llength $core::devices] transistors and [llength $core::capacitors] capacitors from $netlist"

# Order the devices by kind and body, so that devices that share a well stand together
set ordered [lsort -command {apply {{a b} {
    set rank {sky130_fd_pr__nfet_01v8 0 sky130_fd_pr__nfet_g5v0d10v5 1 sky130_fd_pr__pfet_g5v0d10v5 2}
    set key_a "[dict get $rank [dict get $a model]] [dict get $a body]"
    set key_b "[dict get $rank [dict get $b model]] [dict get $b body]"
    return [string compare $key_a $key_b]
}}} $core::devices]

# Place the replicas between the two halves of the cascode, so that a gradient along the
# column moves their thresholds as it moves the cascode's
set widths {}
foreach device $ordered {
    if {[dict get $device model] eq "sky130_fd_pr__nfet_g5v0d10v5" && [dict get $device body] ne "VSS"} {
        dict incr widths [dict get $device body] [expr {int([dict get $device w])}]
    }
}
set cascode_body [lindex [lsort -stride 2 -index 1 -integer -decreasing $widths] 0]
set cascode {}
foreach device $ordered {
    if {[dict get $device body] eq $cascode_body} {
        lappend cascode $device
    }
}
set cascode_gate [dict get [lindex $cascode 0] gate]
set replicas {}
set before {}
set after {}
set seen_cascode 0
foreach device $ordered {
    set body [dict get $device body]
    if {$body eq $cascode_body} {
        set seen_cascode 1
    } elseif {$body ne "VSS" && [dict get $device gate] eq $cascode_gate
              && [dict get $device model] eq "sky130_fd_pr__nfet_g5v0d10v5"} {
        lappend replicas $device
    } elseif {$seen_cascode} {
        lappend after $device
    } else {
        lappend before $device
    }
}
set half [expr {[llength $cascode] / 2}]
set ordered [concat $before [lrange $cascode 0 [expr {$half - 1}]] $replicas [lrange $cascode $half end] $after]
puts "layout: replicas [lmap device $replicas {dict get $device name}] between the cascode halves"

# Collect the nets, wide ones nearest the devices
set nets {}
foreach device $ordered {
    foreach key {drain gate source body} {
        set net [dict get $device $key]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
}
foreach capacitor $core::capacitors {
    foreach key {top bottom} {
        set net [dict get $capacitor $key]
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
}
set narrow_nets [lmap net $nets {expr {[lsearch -exact $core::wide $net] < 0 ? $net : [continue]}}]
set wide_nets [lmap net $nets {expr {[lsearch -exact $core::wide $net] >= 0 ? $net : [continue]}}]

drc off
cd $output
load $cell -force
set column [core::trunks [concat $narrow_nets $wide_nets]]

# Stack the transistors, each isolated body in a deep n-well of its own
set y 0.0
set right $column
set left [expr {$column + 6.0}]
set well_body ""
foreach device $ordered {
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
    puts "layout: placing [dict get $device name] ([dict get $device model], [dict get $device nf] x [dict get $device w] / [dict get $device l])"
    lassign [core::transistor $device $left $y] y device_right
    set y [expr {$y - 1.5}]
    set right [expr {max($right, $device_right)}]
    if {$well_body ne ""} {
        set well_right [expr {max($well_right, $device_right)}]
    }
}
if {$well_body ne ""} {
    core::isolated_well $left $y $well_right $well_top VDD33
}

# Stack the capacitors to the right
set y 0.0
foreach capacitor $core::capacitors {
    puts "layout: placing [dict get $capacitor name] ([dict get $capacitor w] x [dict get $capacitor l])"
    set y [core::capacitor $capacitor [expr {$right + 3.0}] $y]
}

core::route $port_list

# Write the layout
select top cell
save $cell
gds write $cell.gds
puts "layout: $cell written to $output"
quit -noprompt

# Device voltage stress
package require Tcl 8.6

namespace eval stress {
    # Ratings of the SKY130 device documentation: gate pairs, then the other pairs
    variable ratings {
        {^sky130_fd_pr__(special_)?[np]fet_01v8}        1.95 1.95
        {^sky130_fd_pr__[np]fet_g5v0d10v5}              5.5  10.5
    }
    variable kit_prefix {^sky130_fd_(pr|sc)_}
}

# Read a netlist with its includes, joined and lower case, less control blocks
proc stress::read_lines {path {seen {}}} {
    if {![file exists $path]} {
        error "stress: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set control 0
    foreach raw [split [string map {"\r" ""} $text] "\n"] {
        set line [string tolower [string trim $raw]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string match .control* $line]} {
            set control 1
            continue
        }
        if {[string match .endc* $line]} {
            set control 0
            continue
        }
        if {$control} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "stress: $path begins with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }

    # Follow includes of project files; the kit's model files hold only leaves
    set result {}
    foreach line $lines {
        if {[regexp {^\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[regexp {/libs\.tech/|/sky130_fd_pr/} $name]} {
                continue
            }
            set target [expr {[file pathtype $name] eq "relative" ? [file join [file dirname $path] $name] : $name}]
            set target [file normalize $target]
            if {$target ni $seen} {
                lappend seen $target
                lappend result {*}[read_lines $target $seen]
            }
            continue
        }
        lappend result $line
    }
    return $result
}

# Split an instance line into nodes, the subcircuit name and parameters
proc stress::instance_parts {line} {
    regsub -all {'[^']*'|\{[^\}]*\}|"[^"]*"} $line {0} line
    regsub -all {\s*=\s*} $line {=} line
    set words {}
    foreach word [lrange [split [regsub -all {\s+} $line " "] " "] 1 end] {
        if {[string first = $word] < 0 && $word ne "params:"} {
            lappend words $word
        }
    }
    if {[llength $words] < 2} {
        error "stress: cannot read instance '$line'"
    }
    return [list [lrange $words 0 end-1] [lindex $words end]]
}

# Collect subcircuits and the top-level instances
proc stress::parse {lines} {
    set subckts [dict create]
    set top {}
    set current ""
    foreach line $lines {
        set first [lindex [split $line " "] 0]
        if {$first eq ".subckt"} {
            set words [regsub -all {\s+} $line " "]
            set ports {}
            foreach word [lrange [split $words " "] 2 end] {
                if {[string first = $word] >= 0 || $word eq "params:"} {
                    break
                }
                lappend ports $word
            }
            set current [lindex [split $words " "] 1]
            dict set subckts $current ports $ports
            dict set subckts $current instances {}
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {[string index $first 0] ne "x"} {
            continue
        }
        if {$current eq ""} {
            lappend top $line
        } else {
            dict set subckts $current instances [list {*}[dict get $subckts $current instances] $line]
        }
    }
    return [list $subckts $top]
}

# Rating of a leaf device, or an empty list for an unrated one
proc stress::rating {model} {
    variable ratings
    foreach {pattern gate channel} $ratings {
        if {[regexp $pattern $model]} {
            return [list $gate $channel]
        }
    }
    return {}
}

# Flatten to rated devices as {path model d g s b gate_rating channel_rating}
proc stress::flatten {subckts instances prefix map unrated_name} {
    upvar 1 $unrated_name unrated
    set devices {}
    foreach line $instances {
        set name [lindex [split $line " "] 0]
        lassign [instance_parts $line] nodes model
        set nodes [lmap node $nodes {
            if {[dict exists $map $node]} {
                dict get $map $node
            } elseif {$node eq "0" || $node eq "gnd"} {
                set node 0
            } else {
                string cat $prefix $node
            }
        }]
        set rating [rating $model]
        if {[llength $rating] == 2} {
            if {[llength $nodes] != 4} {
                error "stress: $prefix$name of $model has [llength $nodes] nodes, not 4"
            }
            lappend devices [list $prefix$name $model {*}$nodes {*}$rating]
            continue
        }
        if {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "stress: $prefix$name has [llength $nodes] nodes for the [llength $ports] ports of $model"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            lappend devices {*}[flatten $subckts [dict get $subckts $model instances] "$prefix$name." $inner unrated]
            continue
        }
        if {[regexp $::stress::kit_prefix $model]} {
            incr unrated($model)
            continue
        }
        error "stress: $prefix$name uses $model, which is neither defined nor a kit device"
    }
    return $devices
}

# Voltage expression of a node pair for the ngspice control language
proc stress::difference {a b} {
    if {$a eq "0"} {
        return "abs(v($b))"
    }
    if {$b eq "0"} {
        return "abs(v($a))"
    }
    return "abs(v($a)-v($b))"
}

# Write the control script and the map of its pairs
proc stress::write_control {deck control_path map_path} {
    lassign [parse [read_lines $deck]] subckts top
    array set unrated {}
    set devices [flatten $subckts $top "" [dict create] unrated]
    if {[llength $devices] == 0} {
        error "stress: $deck holds no rated device"
    }

    # Gather each node pair once, with its tightest rating
    set pairs [dict create]
    foreach device $devices {
        lassign $device path model d g s b gate channel
        foreach {a z rate} [list $d $g $gate $g $s $gate $g $b $gate $d $s $channel $d $b $channel $s $b $channel] {
            if {$a eq $z} {
                continue
            }
            set key [lsort [list $a $z]]
            if {![dict exists $pairs $key] || [lindex [dict get $pairs $key] 0] > $rate} {
                dict set pairs $key [list $rate "$path ([string map {sky130_fd_pr__ {}} $model]) $a to $z"]
            }
        }
    }

    set control [open $control_path w]
    set map [open $map_path w]
    puts $control "* device stress"
    puts $control ".control"
    puts $control "let stress_pct = 0"
    puts $control "let stress_worst = -1"
    set index 0
    dict for {key value} $pairs {
        lassign $key a z
        lassign $value rate label
        puts $control "let stress_value = vecmax([difference $a $z])*100/$rate"
        puts $control "if stress_value > stress_pct"
        puts $control "let stress_pct = stress_value"
        puts $control "let stress_worst = $index"
        puts $control "end"
        puts $map "$index $rate $label"
        incr index
    }
    puts $control ".endc"
    close $control
    close $map

    set skipped [lsort [array names unrated]]
    return [list [llength $devices] $index $skipped]
}

# Name the worst pair from its index
proc stress::label {map_path index} {
    if {![file exists $map_path]} {
        error "stress: no map $map_path"
    }
    set channel [open $map_path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    foreach line $lines {
        if {[lindex $line 0] == $index} {
            return [lrange $line 1 end]
        }
    }
    error "stress: pair $index is not in $map_path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh stress.tcl DECK CONTROL MAP"
        exit 2
    }
    lassign $argv deck control_path map_path
    if {[catch {stress::write_control $deck $control_path $map_path} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result devices pairs skipped
    puts "stress: $devices rated devices, $pairs node pairs; not rated: [expr {$skipped eq {} ? {none} : [join $skipped {, }]}]"
}

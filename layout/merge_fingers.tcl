# Merge the fingers of the extracted core
#
# Run from the project's root: tclsh layout/merge_fingers.tcl IN OUT
# Magic writes one transistor a finger, about 230 in the core, which made the whole-circuit
# testbenches three times slower than the schematic. Fingers that share gate, body, size and the
# same pair of diffusion nets are joined into one transistor with nf fingers, their junction
# areas summed on each net, in groups of at most 1 mm so the kit's model bins still apply.
# Every capacitor and every other line is copied as it is.

set maximum_width 1000.0

if {[llength $argv] != 2} {
    error "merge: usage tclsh layout/merge_fingers.tcl IN OUT"
}
lassign $argv source target
if {![file exists $source]} {
    error "merge: no extracted netlist $source"
}
set channel [open $source r]
set lines [split [read $channel] "\n"]
close $channel

# Read a SPICE number, whose scale suffix Magic writes on large areas and perimeters
proc number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        return -code error "not a number"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Group the fingers
set order {}
set kept {}
foreach line $lines {
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$} $line -> drain gate source body model rest]} {
        lappend kept $line
        continue
    }
    set values [dict create]
    foreach field $rest {
        if {![regexp {^(\w+)=(\S+)$} $field -> key text] || [catch {number $text} value]} {
            error "merge: cannot read '$field' in: $line"
        }
        dict set values $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            error "merge: no $key in: $line"
        }
    }
    set pair [lsort [list $drain $source]]
    set key [list $model $gate $body [dict get $values w] [dict get $values l] $pair]
    if {![info exists group($key)]} {
        lappend order $key
        set group($key) {}
    }
    lappend group($key) [list $drain $source $values]
}

# Write each group as transistors of up to the largest width
set output {}
set merged 0
set index 0
foreach line $kept {
    if {[string match .ends* $line]} {
        foreach key $order {
            lassign $key model gate body width length pair
            lassign $pair first second
            set fingers $group($key)
            set limit [expr {max(1, int($maximum_width / $width))}]
            for {set start 0} {$start < [llength $fingers]} {incr start $limit} {
                set chunk [lrange $fingers $start [expr {$start + $limit - 1}]]
                set area(first) 0.0
                set area(second) 0.0
                set perimeter(first) 0.0
                set perimeter(second) 0.0
                foreach finger $chunk {
                    lassign $finger drain source values
                    set drain_side [expr {$drain eq $first ? "first" : "second"}]
                    set source_side [expr {$drain_side eq "first" ? "second" : "first"}]
                    set area($drain_side) [expr {$area($drain_side) + [dict get $values ad]}]
                    set perimeter($drain_side) [expr {$perimeter($drain_side) + [dict get $values pd]}]
                    set area($source_side) [expr {$area($source_side) + [dict get $values as]}]
                    set perimeter($source_side) [expr {$perimeter($source_side) + [dict get $values ps]}]
                }
                set count [llength $chunk]
                lappend output [format "XM%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                    $index $first $gate $second $body $model [expr {$width * $count}] $length $count \
                    $area(first) $area(second) $perimeter(first) $perimeter(second)]
                incr index
                incr merged $count
            }
        }
    }
    lappend output $line
}

set channel [open $target w]
puts -nonewline $channel [join $output "\n"]
close $channel
puts "merge: $merged fingers joined into $index transistors in $target"

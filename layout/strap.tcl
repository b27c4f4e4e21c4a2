# Strap resistances in the extracted core

set keys {SW DRAIN VSS VDDE VG GSW}

proc fail {message} {
    puts stderr "strap: $message"
    exit 1
}

proc read_lines {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string map {"\r" ""} $text] "\n"]
}

if {[llength $argv] != 3} {
    fail "usage tclsh layout/strap.tcl TABLE IN OUT"
}
lassign $argv table_path source target

# Find the section
set adornment {^([=\-~^"'`#*+:.])\1+\s*$}
set border {^=+( +=+)+\s*$}
set lines [read_lines $table_path "strap table"]
set start -1
for {set index 0} {$index < [llength $lines] - 1} {incr index} {
    set underline [lindex $lines [expr {$index + 1}]]
    if {[string trim [lindex $lines $index]] eq "Strap table"
            && [regexp $adornment $underline]} {
        set start [expr {$index + 2}]
        break
    }
}
if {$start < 0} {
    fail "no section titled \"Strap table\" in $table_path"
}

# Stop at the next section title
set section {}
for {set index $start} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    set next [lindex $lines [expr {$index + 1}]]
    if {[string trim $line] ne "" && ![string match " *" $line]
            && [regexp $adornment $next] && ![regexp $border $next]
            && [string length [string trimright $next]] >= [string length [string trimright $line]]} {
        break
    }
    lappend section $line
}

# Take the simple table's column starts from its top border
set top [lsearch -regexp $section $border]
if {$top < 0} {
    fail "no simple table in the \"Strap table\" section of $table_path"
}
set starts [lmap span [regexp -all -indices -inline {=+} [lindex $section $top]] {lindex $span 0}]
set second [lindex $starts 1]
set last [lindex $starts end]

# Read the rows up to the border that closes the table
set rows {}
set closed 0
for {set index [expr {$top + 1}]} {$index < [llength $section]} {incr index} {
    set line [lindex $section $index]
    if {[regexp $border $line]} {
        if {[string trim [lindex $section [expr {$index + 1}]]] eq ""} {
            set closed 1
            break
        }
        continue
    }
    if {[string trim $line] eq "" || [regexp {^[- ]+$} $line]} {
        continue
    }
    set first [string trim [string range $line 0 [expr {$second - 1}]]]
    set value [string trim [string range $line $last end]]
    lappend rows [list [expr {$index + $start + 1}] $first $value]
}
if {!$closed} {
    fail "the strap table in $table_path has no closing border"
}

# Pick the key rows and check their values
foreach row $rows {
    lassign $row number first value
    if {$first ni $keys} {
        continue
    }
    if {[info exists resistance($first)]} {
        fail "$first is given twice in $table_path (line $number)"
    }
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$first has no resistance in ohm in $table_path (line $number reads '$value')"
    }
    set resistance($first) $value
}
foreach key $keys {
    if {![info exists resistance($key)]} {
        fail "no $key row in the strap table of $table_path"
    }
}

# Read the netlist, joining continuation lines
set netlist {}
foreach line [read_lines $source "extracted netlist"] {
    if {[string match +* $line] && [llength $netlist] > 0} {
        lset netlist end "[lindex $netlist end] [string range $line 1 end]"
    } else {
        lappend netlist $line
    }
}
set header [lsearch -regexp $netlist {(?i)^\.subckt\s}]
set footer [lsearch -regexp $netlist {(?i)^\.ends}]
if {$header < 0 || $footer < $header} {
    fail "no .subckt and .ends in $source"
}

# Record every net's spelling
set ports [lrange [regexp -all -inline {\S+} [lindex $netlist $header]] 2 end]
foreach net $ports {
    set spelling([string tolower $net]) $net
}
set devices {}
for {set index [expr {$header + 1}]} {$index < $footer} {incr index} {
    set line [lindex $netlist $index]
    if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)} $line -> one two]} {
        foreach net [list $one $two] {
            if {![info exists spelling([string tolower $net])]} {
                set spelling([string tolower $net]) $net
            }
        }
        continue
    }
    if {![regexp {^[Xx]} $line]} {
        continue
    }
    set tokens [regexp -all -inline {\S+} $line]
    set model [lsearch -regexp $tokens {^sky130_fd_pr__}]
    if {$model < 2} {
        fail "cannot read the device in: $line"
    }
    foreach net [lrange $tokens 1 [expr {$model - 1}]] {
        if {![info exists spelling([string tolower $net])]} {
            set spelling([string tolower $net]) $net
        }
    }
    lappend devices [list $index [lindex $tokens $model] [expr {$model - 1}]]
}

proc same {net name} {
    string equal -nocase $net $name
}

# Sort the devices into cascode, switch and gate bypass
set moves {}
foreach device $devices {
    lassign $device index model count
    set tokens [regexp -all -inline {\S+} [lindex $netlist $index]]
    set nets [lrange $tokens 1 $count]
    switch -- $model {
        sky130_fd_pr__nfet_g5v0d10v5 {
            if {$count != 4 || ![same [lindex $nets 1] VG]} {
                continue
            }
            if {[same [lindex $nets 2] SW] && ![same [lindex $nets 0] SW]} {
                set drain 0
                set source_terminal 2
            } elseif {[same [lindex $nets 0] SW] && ![same [lindex $nets 2] SW]} {
                set drain 2
                set source_terminal 0
            } else {
                continue
            }
            lappend moves DRAIN $index [list $drain]
            lappend moves SW $index [list $source_terminal 3]
            lappend moves VG $index {1}
        }
        sky130_fd_pr__nfet_01v8 {
            if {$count == 4 && [same [lindex $nets 1] GSW]} {
                lappend moves VSS $index {0 2 3}
                lappend moves GSW $index {1}
            }
        }
        sky130_fd_pr__cap_mim_m3_1 {
            if {$count == 2 && [lsort [string toupper $nets]] eq {VDDE VG}} {
                lappend moves VDDE $index {0 1}
            }
        }
    }
}

# Move each key's terminals to a node of its own
set resistors {}
foreach key $keys {
    set node "[string tolower $key]_strap"
    if {[info exists spelling($node)]} {
        fail "the netlist already has a net $node"
    }
    set net [expr {[info exists spelling([string tolower $key])] ? $spelling([string tolower $key]) : $key}]
    set moved 0
    foreach {name index terminals} $moves {
        if {$name ne $key} {
            continue
        }
        set tokens [regexp -all -inline {\S+} [lindex $netlist $index]]
        set hit 0
        foreach terminal $terminals {
            set position [expr {$terminal + 1}]
            if {[same [lindex $tokens $position] $key]} {
                lset tokens $position $node
                set hit 1
            }
        }
        if {$hit} {
            lset netlist $index [join $tokens " "]
            incr moved
        }
    }
    if {$moved == 0} {
        fail "no device to move for $key on $net in $source"
    }
    lappend resistors "Rstrap_[string tolower $key] $net $node $resistance($key)"
    set noun [expr {$moved == 1 ? "device" : "devices"}]
    puts "strap: $key $resistance($key) ohm between $net and $node, $moved $noun moved"
}

# Write the copy with the resistors ahead of .ends
set output [concat [lrange $netlist 0 [expr {$footer - 1}]] \
    [list "* strap resistances from $table_path"] $resistors [lrange $netlist $footer end]]
set channel [open $target w]
puts -nonewline $channel [join $output "\n"]
close $channel
puts "strap: wrote $target"

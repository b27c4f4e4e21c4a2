# Strap runs of the drawn core

set runs {
    {linearity signoff/arbrix.toml ss_hot}
    {linearity signoff/arbrix.toml ff_cold}
    {core signoff/ce_core.toml ss_hot}
    {core signoff/ce_core.toml ff_cold}
}
set slots 2
set merged build/extracted/ce_core.merged.spice
set strapped build/extracted/ce_core.strap.spice
set folder build/strap

proc fail {message} {
    puts stderr "strap_run: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage tclsh layout/strap_run.tcl TABLE RECORD"
}
lassign $argv table record
if {![file isfile Makefile] || ![file isdirectory signoff]} {
    fail "run from the project's root"
}
foreach path [list $merged build/layout/ce_core.gds build/xschem build/rtl] {
    if {![file exists $path]} {
        fail "no $path, so run make all first"
    }
}

# Note the commit and any local change
if {[catch {exec git rev-parse HEAD} commit]} {
    fail "cannot read the commit: $commit"
}
set changes [exec git status --porcelain --untracked-files=no]
set state "clean working tree"
if {$changes ne ""} {
    set state "with uncommitted changes to tracked files"
}
puts "strap_run: commit $commit, $state"

# Write the strap netlist and keep the table's values
if {[catch {exec tclsh layout/strap.tcl $table $merged $strapped 2>@1} report]} {
    fail "the strap netlist was not written\n$report"
}
puts $report
set straps {}
foreach line [split $report "\n"] {
    if {[regexp {^strap: (\S+) (\S+) ohm between (\S+) and (\S+), (\d+) devices? moved$} $line -> key ohm net node count]} {
        lappend straps [list $key $ohm $net $node $count]
    }
}
if {[llength $straps] != 6} {
    fail "the strap script reported [llength $straps] of 6 straps"
}

# Copy the project for one run with the strap netlist in place of the merged one
# The configurations name the merged netlist, so each run works in a copy where the strap
# netlist carries that name and the configurations and the signoff command stay unchanged.
proc prepare {tree} {
    file delete -force $tree
    file mkdir [file join $tree build]
    foreach entry [glob -tails -directory . *] {
        if {$entry ne "build"} {
            file copy $entry [file join $tree $entry]
        }
    }
    foreach entry {xschem layout rtl extracted} {
        file copy [file join build $entry] [file join $tree build $entry]
    }
    file copy -force $::strapped [file join $tree $::merged]
}

# Start a run in its own copy
proc start {index} {
    global runs folder output pending
    lassign [lindex $runs $index] bench configuration corner
    set tree [file join $folder ${bench}_$corner]
    prepare $tree
    set command "cd [list $tree] && exec signoff sim $configuration $bench --corner $corner --samples 0 -j 1 2>&1"
    set channel [open "|[list sh -c $command]" r]
    fconfigure $channel -blocking 0
    set output($index) ""
    fileevent $channel readable [list collect $channel $index]
    incr pending
    puts "strap_run: $bench at $corner started in $tree"
}

# Keep what a run prints, and its exit status
proc collect {channel index} {
    global runs output status pending
    lassign [lindex $runs $index] bench configuration corner
    while {[gets $channel line] >= 0} {
        append output($index) $line "\n"
        puts "strap_run: $bench $corner | $line"
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($index) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($index) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error: $message"}]
    }
    puts "strap_run: $bench at $corner finished, exit status $status($index)"
    incr pending -1
}

# Run the list, two at a time
set pending 0
set next 0
while {$next < [llength $runs] || $pending > 0} {
    while {$next < [llength $runs] && $pending < $slots} {
        start $next
        incr next
    }
    vwait pending
}

# Judge each run by what it printed
set failures {}
for {set index 0} {$index < [llength $runs]} {incr index} {
    lassign [lindex $runs $index] bench configuration corner
    set tree [file join $folder ${bench}_$corner]
    set channel [open [file join $tree strap_run.log] w]
    puts -nonewline $channel $output($index)
    close $channel

    set kept($index) {}
    set figures 0
    set missed 0
    set unread 0
    foreach line [split $output($index) "\n"] {
        if {[string trim $line] eq "" || [string match "Not a sign-off*" $line]} {
            continue
        }
        lappend kept($index) $line
        if {[regexp "^$bench $corner\[^:\]*: \\S+=" $line]} {
            incr figures
        } elseif {[regexp {^row \S+, missed} $line]} {
            incr missed
        } elseif {![regexp {^row \S+, (met|measured)} $line]} {
            incr unread
        }
    }

    # Accept a non-zero exit only where a row was missed
    set problem ""
    if {$figures == 0} {
        set problem "printed no figures"
    } elseif {$unread > 0} {
        set problem "printed $unread lines that are neither figures nor verdicts"
    } elseif {$status($index) ne "0" && $missed == 0} {
        set problem "ended with exit status $status($index) and no missed row"
    }
    if {$problem ne ""} {
        lappend failures "$bench at $corner $problem"
    }
    set verdict($index) [expr {$problem eq "" ? "complete, rows missed: $missed" : "FAILED, $problem"}]
}

# Write the record
set channel [open $record w]
puts $channel "Strap resistances in the extracted core, linearity and core rerun"
puts $channel "Written by 'make strap_run' (layout/strap_run.tcl) from the strap table of $table."
puts $channel "Commit $commit, $state."
puts $channel "Each run inserts the table's resistances in a copy of the extracted core and runs one"
puts $channel "bench at one corner in its own copy of the project under $folder/. Mismatch samples"
puts $channel "are left out (--samples 0), so the mismatch rows are not judged here. A missed"
puts $channel "row is kept as printed. A run that ends in error, prints no figures or prints a line"
puts $channel "that is neither a figure nor a verdict makes the target fail."
puts $channel ""
puts $channel [format "%-6s %10s  %-8s %-12s %s" Strap Ohm Net Node "Devices moved"]
foreach strap $straps {
    lassign $strap key ohm net node count
    puts $channel [format "%-6s %10s  %-8s %-12s %d" $key $ohm $net $node $count]
}
for {set index 0} {$index < [llength $runs]} {incr index} {
    lassign [lindex $runs $index] bench configuration corner
    puts $channel ""
    puts $channel "$bench at $corner ($configuration), exit status $status($index), $verdict($index)"
    puts $channel "Run folder $folder/${bench}_$corner"
    foreach line $kept($index) {
        puts $channel "  $line"
    }
}
close $channel
puts "strap_run: wrote $record"

if {[llength $failures] > 0} {
    fail "[join $failures {; }]"
}
puts "strap_run: every run gave its figures"

# Crossing runs of the shortest benches and of linearity, recorded in doc/crossings.rst
#
# Run from the project's root with `make crossings`. Each bench walks its crossing corners in turn,
# and the benches run side by side, so a run takes about as long as its slowest bench. Linearity
# runs only at the fast, hot corners with low passives, where its rows were found missed.

set corners {
    ff_hot_low          "ff, 1.62 V and 2.97 V, 85 C, typical resistors and capacitors"
    ss_cold_low         "ss, 1.62 V and 2.97 V, -40 C, typical resistors and capacitors"
    ss_rc_low           "ss, 1.8 V and 3.3 V, 27 C, low resistors and capacitors"
    ff_rc_high          "ff, 1.8 V and 3.3 V, 27 C, high resistors and capacitors"
    ff_hot_rc_low_high  "ff, 1.98 V and 3.63 V, 85 C, low resistors and capacitors"
    ff_hot_rc_low_low   "ff, 1.62 V and 2.97 V, 85 C, low resistors and capacitors"
}
set block_corners {ff_hot_low ss_cold_low ss_rc_low ff_rc_high}
set runs [list \
    [list bench/crossings.toml func $block_corners] \
    [list bench/crossings.toml testbus $block_corners] \
    [list bench/crossings.toml startup $block_corners] \
    [list bench/crossings.toml envloop $block_corners] \
    [list bench/crossings_core.toml core $block_corners] \
    [list bench/crossings.toml linearity {ff_hot_rc_low_high ff_hot_rc_low_low}] \
]
set record doc/crossings.rst
set folder build/crossings
file mkdir $folder

# Start one pipeline a bench
set pending 0
foreach run $runs {
    lassign $run configuration bench bench_corners
    set commands {}
    foreach corner $bench_corners {
        lappend commands "echo '== $corner'; signoff sim $configuration $bench --corner $corner --samples 0 2>&1; echo \"== status \$?\""
    }
    set channel [open "| sh -c [list [join $commands {; }]]" r]
    fconfigure $channel -blocking 0
    set output($bench) ""
    fileevent $channel readable [list apply {{channel bench} {
        global output pending
        append output($bench) [read $channel]
        if {[eof $channel]} {
            fconfigure $channel -blocking 1
            catch {close $channel}
            puts "crossings: $bench done"
            incr pending -1
        }
    }} $channel $bench]
    incr pending
    puts "crossings: $bench started at [join $bench_corners {, }]"
}
while {$pending > 0} {
    vwait pending
}

# Split each bench's output by corner
set failures 0
foreach run $runs {
    set bench [lindex $run 1]
    set corner ""
    foreach line [split $output($bench) "\n"] {
        if {[regexp {^== status (\d+)$} $line -> status]} {
            set result($bench,$corner,status) $status
            if {$status != 0} {
                incr failures
            }
        } elseif {[regexp {^== (\S+)$} $line -> corner]} {
            set result($bench,$corner) {}
        } elseif {$corner ne "" && [string trim $line] ne ""} {
            lappend result($bench,$corner) $line
        }
    }
    set channel [open [file join $folder $bench.log] w]
    puts -nonewline $channel $output($bench)
    close $channel
}

# Write the record
set channel [open $record w]
puts $channel "Crossing runs"
puts $channel "============="
puts $channel ""
puts $channel "This file is written by \`\`make crossings\`\` (\`\`bench/crossings.tcl\`\`), which runs the shortest"
puts $channel "bench of each block once at each crossing of the specification's ranges, without mismatch, and"
puts $channel "the linearity testbench at the two fast, hot corners with low resistors and capacitors. The"
puts $channel "corners are defined in \`\`bench/crossing_corners.toml\`\`. What each run printed is kept below as it"
puts $channel "was, misses and failed runs included."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Corner"
puts $channel "     - Process, supply, temperature, passives"
foreach {corner words} $corners {
    puts $channel "   * - $corner"
    puts $channel "     - $words"
}
foreach run $runs {
    lassign $run configuration bench bench_corners
    puts $channel ""
    puts $channel $bench
    puts $channel [string repeat - [string length $bench]]
    foreach corner $bench_corners {
        puts $channel ""
        if {![info exists result($bench,$corner,status)]} {
            puts $channel "$corner: the run printed no status, so it did not finish."
            incr failures
            continue
        }
        set status $result($bench,$corner,status)
        puts $channel "$corner, exit status ${status}::"
        puts $channel ""
        foreach line $result($bench,$corner) {
            if {[string match "Not a sign-off*" $line]} {
                continue
            }
            puts $channel "   $line"
        }
    }
}
close $channel
puts "crossings: wrote $record, $failures runs ended with an error"

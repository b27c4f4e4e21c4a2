# Test-mode output from the modes testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "modes: reading [file join $folder modes.txt]"
set table [measure::read_table [file join $folder modes.txt]]
set start [run::window [run::windows [file join $folder windows.txt]] test]

# Output carrier while the drive is gated off
lassign [run::carrier $table v_rfout $start] amplitude phase
run::figure test_rfout_dbm [measure::dbm [expr {max($amplitude, 1e-9)}] 50.0]

run::stress_note $folder

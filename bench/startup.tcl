# Start-up figures from the startup testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "startup: reading [file join $folder startup.txt]"
set table [measure::read_table [file join $folder startup.txt]]
set enable [run::window [run::windows [file join $folder windows.txt]] enable]
set times [measure::column $table time]

# Settling of the cascode gate and VDDE to 1% after EN rises
set settle_vg [measure::settle_time $times [measure::column $table v(xpa.vg)] $enable 0.01]
set settle_vdde [measure::settle_time $times [measure::column $table v(xpa.vdde)] $enable 0.01]
puts [format "startup: cascode gate settles in %.3f us, VDDE in %.3f us" [expr {$settle_vg * 1e6}] [expr {$settle_vdde * 1e6}]]
puts [format "startup: final cascode gate %.3f V, VDDE %.3f V" [lindex [measure::column $table v(xpa.vg)] end] [lindex [measure::column $table v(xpa.vdde)] end]]
run::figure settle_us [expr {1e6 * max($settle_vg, $settle_vdde)}]

run::stress_note $folder

# Function figures from the func testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "func: reading [file join $folder func.txt]"
set table [measure::read_table [file join $folder func.txt]]
set windows [run::windows [file join $folder windows.txt]]

# Measure the output carrier at each envelope
foreach level {full tenth zero} {
    lassign [run::carrier $table v(rfout) [run::window $windows $level]] amplitude($level) phase
}
if {$amplitude(full) <= 0.0 || $amplitude(tenth) <= 0.0} {
    error "func: no output carrier"
}

run::figure pout_dbm [measure::dbm $amplitude(full) 50.0]
run::figure range_db [expr {20.0 * log10($amplitude(full) / $amplitude(tenth))}]
run::figure feedthrough_db [expr {20.0 * log10(max($amplitude(zero), 1e-12) / $amplitude(full))}]

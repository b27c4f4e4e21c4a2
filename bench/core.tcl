# Output of the drawn core from the core testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "core: reading [file join $folder core.txt]"
set table [measure::read_table [file join $folder core.txt]]
set start [run::window [run::windows [file join $folder windows.txt]] full]

# Operating point beside the output
foreach {name node} {VDDE v(vdde) "cascode gate" v(vg)} {
    puts [format "core: %s %.3f V" $name [run::average $table $node $start]]
}
foreach {name node} {drain v(drain) "switch node" v(xcore.sw) "switch gate" v(gsw)} {
    puts [format "core: %s peak %.3f V" $name [run::peak $table $node $start]]
}

lassign [run::carrier $table v(rfout) $start] amplitude
if {$amplitude <= 0.0} {
    error "core: no output carrier"
}
run::figure pout_dbm [measure::dbm $amplitude 50.0]

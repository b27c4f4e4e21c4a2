# Envelope loop figures from the envloop testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "envloop: reading [file join $folder envloop.txt]"
set table [measure::read_table [file join $folder envloop.txt]]
set start [run::window [run::windows [file join $folder windows.txt]] measure]
set span 200e-9
set times [measure::column $table time]

# Loop gain at the injected tones
set loop_tones {10e6 15e6 25e6 35e6 45e6 55e6 65e6 75e6 90e6 110e6 140e6}
set rows [measure::loop_gain $times [measure::column $table v(xpa.xenv.fb)] [measure::column $table v(xpa.xenv.fbdiv)] $loop_tones $start $span]
foreach row $rows {
    puts [format "envloop: loop gain at %5.1f MHz %7.2f dB %7.1f deg" [expr {[lindex $row 0] / 1e6}] [expr {20 * log10([lindex $row 1])}] [lindex $row 2]]
}
lassign [measure::phase_margin $rows] crossing margin
run::figure crossing_mhz [expr {$crossing / 1e6}]
run::figure pm_deg $margin

# Closed-loop response from the ENV pin to VDDE
set responses {}
foreach frequency {5e6 20e6 30e6 40e6 50e6 60e6 80e6 100e6} {
    set cycles [expr {round($span * $frequency)}]
    lassign [measure::dft $times [measure::column $table v(env)] $frequency $start $cycles] input
    lassign [measure::dft $times [measure::column $table v(xpa.vdde)] $frequency $start $cycles] output
    lappend responses [list $frequency [expr {$output / $input}]]
    puts [format "envloop: VDDE/ENV at %5.1f MHz %6.3f" [expr {$frequency / 1e6}] [expr {$output / $input}]]
}
lassign [measure::bandwidth $responses] bandwidth kind
if {$kind eq "above"} {
    puts "note: the response stays within 3 dB up to the last tone, so the bandwidth is at least this"
}
run::figure bw_mhz [expr {$bandwidth / 1e6}]

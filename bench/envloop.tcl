# Envelope loop figures from the envloop testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "envloop: reading [file join $folder envloop.txt]"
set table [measure::read_table [file join $folder envloop.txt]]
set windows [run::windows [file join $folder windows.txt]]
set start [run::window $windows measure]
set span 200e-9
set times [measure::column $table time]

set loop_tones {15e6 35e6 55e6 95e6 155e6}
set env_tones {5e6 25e6 45e6 85e6}
set carrier_tones [list $run::carrier [expr {2 * $run::carrier}] [expr {3 * $run::carrier}]]

# Check whole periods of every tone and the carrier
measure::whole_cycles $span [concat $loop_tones $env_tones $carrier_tones]

# Refuse a window that starts before VDDE has settled
set vdde [measure::column $table v(xpa.vdde)]
set target [run::window $windows target]
set average [measure::mean $times $vdde $start [expr {$start + $span}]]
puts [format "envloop: VDDE averages %.4f V against %.4f V" $average $target]
if {abs($average - $target) > 0.05 * $target} {
    error "envloop: VDDE is not settled in the window, so no loop gain is read"
}

# Read the carrier left on FB
set fb [measure::column $table v(xpa.xenv.fb)]
if {[run::window $windows carrier] > 0.0} {
    set carrier_pp 0.0
    foreach frequency $carrier_tones cycles [measure::whole_cycles $span $carrier_tones] {
        lassign [measure::dft $times $fb $frequency $start $cycles] amplitude
        set carrier_pp [expr {$carrier_pp + 2.0 * $amplitude}]
    }
    puts [format "envloop: carrier on FB at most %.3f mV peak to peak" [expr {$carrier_pp * 1e3}]]
    lassign [measure::dft $times $vdde $run::carrier $start [lindex [measure::whole_cycles $span $run::carrier] 0]] supply_amplitude
    puts [format "envloop: carrier on VDDE %.1f mV peak to peak at the fundamental" [expr {2e3 * $supply_amplitude}]]
    run::figure fb_carrier_mv [expr {$carrier_pp * 1e3}]
}

# Loop gain at the injected tones, fitted together with the ENV tones
set rows [measure::loop_gain_fit $times $fb [measure::column $table v(xpa.xenv.fbdiv)] $loop_tones $env_tones $start $span]
foreach row $rows {
    puts [format "envloop: loop gain at %5.1f MHz %7.2f dB %7.1f deg" [expr {[lindex $row 0] / 1e6}] [expr {20 * log10([lindex $row 1])}] [lindex $row 2]]
}
set channel [open [file join $folder loop_gain.txt] w]
foreach row $rows {
    puts $channel $row
}
close $channel
lassign [measure::trusted_margin $rows] crossing margin
run::figure crossing_mhz [expr {$crossing / 1e6}]
run::figure pm_deg $margin

# Closed-loop response from the ENV pin to VDDE
set responses {}
set envelope [measure::column $table v(env)]
set every_tone [concat $env_tones $loop_tones]
set inputs [measure::tone_fit $times $envelope $every_tone $start $span]
set outputs [measure::tone_fit $times $vdde $every_tone $start $span]
set last [expr {[llength $env_tones] - 1}]
foreach frequency $env_tones input [lrange $inputs 0 $last] output [lrange $outputs 0 $last] {
    lassign $input input
    lassign $output output
    lappend responses [list $frequency [expr {$output / $input}]]
    puts [format "envloop: VDDE/ENV at %5.1f MHz %6.3f" [expr {$frequency / 1e6}] [expr {$output / $input}]]
}
lassign [measure::closed_loop_bandwidth $responses 2.0 0.2] bandwidth kind
if {$kind eq "above"} {
    puts "note: the response stays within 3 dB of 2 up to the last tone, so the bandwidth is at least this"
} elseif {$kind eq "below"} {
    puts "note: the response is 3 dB under 2 at the first tone, so the bandwidth is at most this"
}
run::figure bw_mhz [expr {$bandwidth / 1e6}]

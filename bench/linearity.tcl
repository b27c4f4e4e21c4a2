# Linearity, power and efficiency figures from the linearity testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "linearity: reading [file join $folder linearity.txt]"
set table [measure::read_table [file join $folder linearity.txt]]
set windows [run::windows [file join $folder windows.txt]]
set envelopes {0.08 0.2 0.32 0.44 0.56 0.68 0.8}

# Carrier at each level, output phase against the input's
set amplitudes {}
set phases {}
foreach step {0 1 2 3 4 5 6} envelope $envelopes {
    set start [run::window $windows $step]
    lassign [run::carrier $table v(rfout) $start] amplitude output_phase
    lassign [run::carrier $table v(rfin) $start] input_amplitude input_phase
    lappend amplitudes $amplitude
    lappend phases [measure::wrap [expr {$output_phase - $input_phase}]]
    set target [expr {2.0 * [run::average $table v(env) $start]}]
    set vdde [run::average $table v(xpa.vdde) $start]
    puts [format "linearity: envelope %.3f V, VDDE %.4f V against 2 x ENV %.4f V, output %.4f V, phase %.2f deg" \
        $envelope $vdde $target $amplitude [lindex $phases end]]
}
run::figure ampm_pp_deg [measure::peak_to_peak [measure::unwrap $phases]]
run::figure amam_dev_db [measure::line_deviation_db $envelopes $amplitudes]

# Power and efficiency at full envelope
set start [run::window $windows 6]
set pout [expr {[lindex $amplitudes end] ** 2 / 100.0}]
set pin [run::port_power $table v(rfin) i_in $start]
foreach name {p_vdde p_vpa33 p_vdd33 p_vdrv p_vdd18 p_mod_aux p_mod_loss} {
    set power($name) [run::average $table $name $start]
}
set supplies [expr {$power(p_vpa33) + $power(p_vdd33) + $power(p_vdrv) + $power(p_vdd18)}]
run::figure pout_dbm [measure::dbm [lindex $amplitudes end] 50.0]
run::figure pin_dbm [expr {10.0 * log10($pin / 1e-3)}]
run::figure pae_pct [expr {100.0 * ($pout - $pin) / ($power(p_vdde) + $power(p_vdrv))}]
run::figure aux_mw [expr {1e3 * ($power(p_vdrv) + $power(p_vdd33) + $power(p_vdd18) + $power(p_mod_aux))}]
run::figure eff_overall_pct [expr {100.0 * $pout / $supplies}]
run::figure mod_loss_mw [expr {1e3 * $power(p_mod_loss)}]

# Carrier on the supply and the feedback node, its fundamental beside the whole swing
foreach {name node} {vdde v(xpa.vdde) fb v(xpa.xenv.fb)} {
    set swing [run::swing $table $node $start]
    lassign [run::carrier $table $node $start] fundamental
    puts [format "linearity: carrier on %s %.2f mV peak to peak, whole swing with the harmonics %.2f mV" \
        $name [expr {2e3 * $fundamental}] [expr {1e3 * $swing}]]
    run::figure ${name}_ripple_mv [expr {2e3 * $fundamental}]
}

# Harmonics at full envelope
foreach order {2 3} {
    lassign [measure::dft [measure::column $table time] [measure::column $table v(rfout)] \
        [expr {$order * $run::carrier}] $start [expr {$order * $run::cycles}]] harmonic
    run::figure h${order}_dbc [expr {20.0 * log10(max($harmonic, 1e-12) / [lindex $amplitudes end])}]
}
run::figure vdde_power_mw [expr {1e3 * $power(p_vdde)}]
run::figure driver_power_mw [expr {1e3 * $power(p_vdrv)}]

run::stress_note $folder

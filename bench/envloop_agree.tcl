# Test-mode loop gain, AC analysis against the envloop transient
source [file join [file dirname [file normalize [info script]]] lib measure.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build envloop_agree]
set record [file join $root doc envloop_agreement.txt]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set levels {0.1 1.0}
set limit_db 1.0
set limit_deg 5.0

# Write the kit's typical models, as the sign-off header loads them
proc write_models {path pdk} {
    set kit [file join $pdk sky130A libs.tech combined]
    set channel [open $path w]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        puts $channel ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        puts $channel ".param $name=1"
    }
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
                  models_bjt models_diodes models_resistors models_capacitors} {
        puts $channel ".include [file join $kit continuous $file.spice]"
    }
    puts $channel ".include [file join $kit corners tt.spice]"
    puts $channel ".include [file join $kit corners tt specialized_cells.spice]"
    puts $channel ".include [file join $kit rescap res_typical__cap_typical.spice]"
    puts $channel ".include [file join $kit rescap res_typical__cap_typical__lin.spice]"
    puts $channel ".temp 27"
    close $channel
}

# Write the leaf netlists and the levels above that the loop uses
proc write_cells {path root} {
    set channel [open $path w]
    foreach cell {bias erramp passdev ce_core cf_driver testbus} {
        set netlist [file join $root build xschem $cell.spice]
        if {![file exists $netlist]} {
            error "envloop_agree: no netlist $netlist, run make all first"
        }
        puts $channel ".include $netlist"
    }
    foreach level {coil outnet drvnet envmod} {
        puts $channel ".include [file join $root spice $level.spice]"
    }
    close $channel
}

# Read the AC loop gain at the given tones from the two injections
proc ac_rows {folder frequencies} {
    set voltage [measure::read_table [file join $folder ac_voltage.txt] frequency]
    set current [measure::read_table [file join $folder ac_current.txt] frequency]
    set points [measure::column $voltage frequency]
    set rows_voltage {}
    set rows_loop {}
    foreach frequency $frequencies {
        set index -1
        for {set i 0} {$i < [llength $points]} {incr i} {
            if {abs([lindex $points $i] - $frequency) < 1e-6 * $frequency} {
                set index $i
            }
        }
        if {$index < 0} {
            error "envloop_agree: the AC sweep has no point at $frequency Hz"
        }
        set values {}
        foreach table [list $voltage $voltage $voltage $voltage $current $current $current $current] \
                name {fb_re fb_im fbdiv_re fbdiv_im amplifier_re amplifier_im probe_re probe_im} {
            lappend values [lindex [measure::column $table $name] $index]
        }
        set tv [measure::return_ratio {*}[lrange $values 0 3]]
        set ti [measure::return_ratio {*}[lrange $values 4 7]]
        lappend rows_voltage [list $frequency {*}$tv]
        lappend rows_loop [list $frequency {*}[measure::double_injection $tv $ti]]
    }
    return [list $rows_voltage $rows_loop]
}

proc read_rows {path} {
    if {![file exists $path]} {
        error "envloop_agree: no transient loop gain $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [string trim [read $channel]] "\n"] {
        if {[llength $line] != 3} {
            error "envloop_agree: cannot read '$line' in $path"
        }
        lappend rows $line
    }
    close $channel
    return $rows
}

file delete -force $work
file mkdir $work

# Run the transient in test mode at both levels
puts "envloop_agree: transient envloop at tt, test mode, levels $levels"
exec signoff sim signoff/arbrix.toml envloop --corner tt --at test=1 --at level=[join $levels ,] \
    --out [file join $work transient] >@ stdout 2>@ stderr

set lines {}
set failures 0
foreach level $levels {
    set found [glob -nocomplain -directory [file join $work transient spec envloop] tt_level_${level}_test_*]
    if {[llength $found] != 1} {
        error "envloop_agree: expected one transient run at level $level, found [llength $found]"
    }
    set transient [read_rows [file join [lindex $found 0] loop_gain.txt]]
    set frequencies [lmap row $transient {lindex $row 0}]

    # Run the AC analysis of the same loop
    puts "envloop_agree: AC analysis at level $level"
    set folder [file join $work ac_level_$level]
    file mkdir $folder
    write_models [file join $folder models.spice] $pdk
    write_cells [file join $folder cells.spice] $root
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $channel
    set channel [open [file join $root bench envloop_ac.spice] r]
    set deck [read $channel]
    close $channel
    if {![regsub {\.param level=[0-9.]+} $deck ".param level=$level" deck]} {
        error "envloop_agree: no level parameter in bench/envloop_ac.spice"
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
    exec sh -c "cd '$folder' && ngspice -b run.sp > ac.log 2>&1"
    lassign [ac_rows $folder $frequencies] ac_voltage ac_loop

    # Compare tone by tone
    lassign [measure::agreement $transient $ac_voltage] differences worst_db worst_deg
    lappend lines "Level $level, test mode, tt"
    lappend lines [format "%9s  %17s  %17s  %15s  %17s" "Tone" "Transient" "AC, same probe" "Difference" "AC, two probes"]
    foreach row_t $transient row_a $ac_voltage row_d $differences row_l $ac_loop {
        lappend lines [format "%5.1f MHz  %7.2f dB %6.1f deg  %7.2f dB %6.1f deg  %5.2f dB %5.1f deg  %7.2f dB %6.1f deg" \
            [expr {[lindex $row_t 0] / 1e6}] \
            [expr {20 * log10([lindex $row_t 1])}] [lindex $row_t 2] \
            [expr {20 * log10([lindex $row_a 1])}] [lindex $row_a 2] \
            [lindex $row_d 1] [lindex $row_d 2] \
            [expr {20 * log10([lindex $row_l 1])}] [lindex $row_l 2]]
    }
    set verdict [expr {$worst_db <= $limit_db && $worst_deg <= $limit_deg ? "agree" : "DISAGREE"}]
    if {$verdict ne "agree"} {
        incr failures
    }
    lappend lines [format "Worst difference %.2f dB and %.1f deg, limit %.1f dB and %.1f deg: %s" $worst_db $worst_deg $limit_db $limit_deg $verdict]
    lappend lines ""
}

foreach line $lines {
    puts $line
}

# Write the record
set channel [open $record w]
puts $channel "Envelope loop gain in test mode, transient against AC"
puts $channel "Written by 'make envloop_agreement' (bench/envloop_agree.tcl), which runs the envloop"
puts $channel "testbench and bench/envloop_ac.spice at tt. The two-probe column is the loop gain from"
puts $channel "voltage and current injection at the same probe, for reference."
puts $channel ""
foreach line $lines {
    puts $channel $line
}
close $channel
puts "envloop_agree: wrote $record"
exit [expr {$failures > 0}]

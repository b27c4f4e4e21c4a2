# Block runs and parameters of the real-number model
source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Write the include file that puts the corner's models and the cells under a block deck
proc model::cells_include {folder} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file exists $::env($name)]} {
            error "model: $name is not set or names no file"
        }
    }
    set channel [open [file join $folder model_corner.inc] w]
    puts $channel "* corner models and cells"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    close $channel

    set channel [open [file join $folder model_cells.inc] w]
    puts $channel "* corner models, cells and compositions of the block runs"
    puts $channel ".include model_corner.inc"
    foreach part {coil drvnet outnet envmod} {
        puts $channel ".include [file join $root spice $part.spice]"
    }
    close $channel
}

# Inline the project's own includes of a deck and name the project's root for d_cosim
proc model::flatten {path {depth 0}} {
    variable root
    if {$depth > 8} {
        error "model: includes nest too deep at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line - name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {[file exists $included] && [string first $root/ $included] == 0} {
                append text "* from [string range $included [string length $root/] end]\n"
                append text [flatten $included [expr {$depth + 1}]]
                continue
            }
        }
        append text [string map [list {$ROOT} $root] $line] "\n"
    }
    return $text
}

# Copy a block deck into the run folder and start ngspice on it, one thread a run
proc model::start {deck folder} {
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel [flatten [file join $::model::root bench $deck]]
    close $channel

    puts "model: running $deck"
    set here [pwd]
    cd $folder
    set pipe [open |[list ngspice -b $deck -o [file rootname $deck].log 2>@1] r]
    cd $here
    return [list $pipe $deck $folder]
}

# Wait for a deck to end and refuse a run that failed or reported an error
proc model::finish {run} {
    lassign $run pipe deck folder
    read $pipe
    set log [file join $folder [file rootname $deck].log]
    if {[catch {close $pipe} message]} {
        error "model: ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*\m[Ee]rror\M.*$} $text line]} {
        error "model: $deck reported '$line', see $log"
    }
}

proc model::simulate {deck folder} {
    finish [start $deck $folder]
}

# RFOUT amplitude and its phase against RFIN over one window, refusing a window without carrier
proc model::output_carrier {table start where} {
    lassign [run::carrier $table v(rfout) $start] amplitude out_phase
    lassign [run::carrier $table v(rfin) $start] in_amplitude in_phase
    if {$amplitude <= 0.0 || $in_amplitude <= 0.0} {
        error "model: no carrier in $where"
    }
    return [list $amplitude [measure::wrap [expr {$out_phase - $in_phase}]]]
}

# Amplitude and phase of RFOUT against RFIN, VDDE, cascode gate and stage current at each level
proc model::rf_rows {folder} {
    set table [measure::read_table [file join $folder model_rf.txt]]
    set windows [run::windows [file join $folder model_rf_windows.txt]]
    set rows {}
    foreach level [lsort -integer [dict keys $windows]] {
        set start [dict get $windows $level]
        lassign [output_carrier $table $start "level $level"] amplitude phase
        set vdde [run::average $table v(vdde) $start]
        set vg [run::average $table v(vg) $start]
        set current [run::average $table i(vvdde) $start]
        lappend rows [list $vdde $amplitude $phase $vg $current]
    }
    return $rows
}

# Natural frequency and damping of the envelope loop from its closed-loop response VDDE/ENV
# A second-order response crosses -90 degrees at its natural frequency, where |H| = H0/(2 zeta).
proc model::loop_fit {rows} {
    if {[llength $rows] < 3} {
        error "model: the loop response has fewer than three points"
    }
    lassign [lindex $rows 0] f0 m0 p0
    if {$m0 <= 0.0} {
        error "model: no loop gain at the lowest frequency"
    }
    set previous {}
    foreach row $rows {
        lassign $row frequency magnitude phase
        set lag [expr {$phase - $p0}]
        if {$previous ne {} && $lag <= -90.0} {
            lassign $previous f1 m1 l1
            set share [expr {(-90.0 - $l1) / ($lag - $l1)}]
            set fn [expr {exp(log($f1) + $share * (log($frequency) - log($f1)))}]
            set mn [expr {exp(log($m1) + $share * (log($magnitude) - log($m1)))}]
            set zeta [expr {$m0 / (2.0 * $mn)}]
            return [list $fn $zeta $m0]
        }
        set previous [list $frequency $magnitude $lag]
    }
    error "model: the loop response never lags by 90 degrees"
}

# Closed-loop -3 dB frequency of a response, for the print beside the fit
proc model::corner_frequency {rows} {
    lassign [lindex $rows 0] f0 m0
    set previous {}
    foreach row $rows {
        lassign $row frequency magnitude
        if {$previous ne {} && $magnitude < $m0 / sqrt(2.0)} {
            lassign $previous f1 m1
            set target [expr {$m0 / sqrt(2.0)}]
            set share [expr {log($target / $m1) / log($magnitude / $m1)}]
            return [expr {exp(log($f1) + $share * (log($frequency) - log($f1)))}]
        }
        set previous $row
    }
    error "model: the loop response never falls 3 dB"
}

# -3 dB frequency of d2v/dt2 = wn^2 (u - v) - 2 zeta wn dv/dt
proc model::second_order_corner {fn zeta} {
    set z2 [expr {$zeta * $zeta}]
    return [expr {$fn * sqrt(1.0 - 2.0 * $z2 + sqrt(4.0 * $z2 * $z2 - 4.0 * $z2 + 2.0))}]
}

# Read the AC table of the loop deck as {frequency magnitude phase}
proc model::loop_rows {folder} {
    set table [measure::read_table [file join $folder model_loop.txt] frequency]
    set phases [measure::unwrap [measure::column $table phase]]
    set rows {}
    foreach frequency [measure::column $table frequency] magnitude [measure::column $table magnitude] \
        phase $phases {
        lappend rows [list $frequency $magnitude $phase]
    }
    return $rows
}

# Write the parameter file that the model reads
proc model::write_params {path corner rows fn zeta} {
    set channel [open $path w]
    puts $channel "# Arbrix model parameters from the block runs at corner $corner, generated by bench/lib/model.tcl"
    puts $channel [format "env_full_v   %.6g" 0.8]
    puts $channel [format "loop_fn_hz   %.6g" $fn]
    puts $channel [format "loop_zeta    %.6g" $zeta]
    puts $channel "points       [llength $rows]"
    puts $channel "# vdde_v  amplitude_v  phase_deg  vg_v"
    foreach row $rows {
        lassign $row vdde amplitude phase vg
        puts $channel [format "%.6f %.6g %.6f %.6f" $vdde $amplitude $phase $vg]
    }
    close $channel
}

# Run the block decks and write the parameter file, printing what each block run shows
proc model::characterise {folder corner} {
    cells_include $folder
    simulate model_loop.spice $folder
    simulate model_rf.spice $folder

    set loop [loop_rows $folder]
    lassign [loop_fit $loop] fn zeta gain
    if {$gain < 1.8 || $gain > 2.2} {
        error "model: the loop's DC gain VDDE/ENV is $gain, far from 2"
    }
    if {$zeta <= 0.05 || $zeta > 5.0 || $fn < 1e6 || $fn > 1e9} {
        error "model: a loop of [format %.3g $fn] Hz and damping [format %.3g $zeta] is not a working loop"
    }
    puts [format "model: loop VDDE/ENV %.4f at DC, natural frequency %.2f MHz, damping %.3f" $gain [expr {$fn / 1e6}] $zeta]
    puts [format "model: loop -3 dB at %.1f MHz from AC, %.1f MHz from the fitted second order" \
        [expr {[corner_frequency $loop] / 1e6}] [expr {[second_order_corner $fn $zeta] / 1e6}]]

    set rows [rf_rows $folder]
    foreach row $rows {
        lassign $row vdde amplitude phase vg current
        puts [format "model: VDDE %.4f V  stage %6.2f mA  VG %.4f V  RFOUT %.4f V  %8.3f deg" \
            $vdde [expr {-1e3 * $current}] $vg $amplitude $phase]
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "model: VDDE of the RF block run does not rise at [lindex $row 0] V"
        }
        set previous [lindex $row 0]
    }
    set params [file join $folder params.txt]
    write_params $params $corner $rows $fn $zeta
    return $params
}

# Compile the model with a bench and run it, returning the lines it printed
proc model::run {folder bench params arguments} {
    variable root
    set vvp [file join $folder $bench.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model arbrix_pa.sv] \
        [file join $root rtl pa_ctrl.sv] [file join $root bench $bench.sv] 2>@1} message]} {
        error "model: iverilog failed on $bench ($message)"
    }
    puts "model: running $bench in Icarus"
    if {[catch {exec vvp -n $vvp +params=$params {*}$arguments 2>@1} output]} {
        error "model: $bench failed ($output)"
    }
    return [split $output "\n"]
}

# Read the level lines of the model bench as {level env vdde amplitude phase}
proc model::levels {lines} {
    set rows {}
    set done 0
    foreach line $lines {
        if {[lindex $line 0] eq "level"} {
            if {[llength $line] != 6} {
                error "model: cannot read level line '$line'"
            }
            foreach value [lrange $line 1 end] {
                if {![measure::finite $value]} {
                    error "model: '$value' in level line '$line' is not a number"
                }
            }
            lappend rows [lrange $line 1 end]
        } elseif {[string trim $line] eq "done"} {
            set done 1
        }
    }
    if {!$done} {
        error "model: the level bench did not reach its end"
    }
    return $rows
}

# AM-PM peak to peak and AM-AM deviation from the straight line over the levels
proc model::figures {rows} {
    set envs {}
    set amplitudes {}
    set phases {}
    foreach row $rows {
        lassign $row level env vdde amplitude phase
        if {abs($vdde - 2.0 * $env) > 0.01 * 2.0 * $env} {
            error "model: VDDE [format %.4f $vdde] V at level $level has not settled on 2 x ENV"
        }
        lappend envs $env
        lappend amplitudes $amplitude
        lappend phases $phase
    }
    set phases [measure::unwrap $phases]
    return [list [measure::peak_to_peak $phases] [measure::line_deviation_db $envs $amplitudes]]
}

# Whole-circuit rows at the check levels as {level env vdde amplitude phase}
proc model::circuit_rows {folder levels} {
    set table [measure::read_table [file join $folder model_check.txt]]
    set windows [run::windows [file join $folder model_check_windows.txt]]
    if {[dict size $windows] != [llength $levels]} {
        error "model: [dict size $windows] circuit windows for [llength $levels] levels"
    }
    set rows {}
    foreach index [lsort -integer [dict keys $windows]] level $levels {
        set start [dict get $windows $index]
        lassign [output_carrier $table $start "the circuit window at $level%"] amplitude phase
        set env [run::average $table v(env) $start]
        set vdde [run::average $table v(xpa.vdde) $start]
        lappend rows [list $level $env $vdde $amplitude $phase]
    }
    return $rows
}

# Datasheet plots
source [file join [file dirname [file normalize [info script]]] .. .. bench lib run.tcl]

namespace eval plots {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable colors {tt #1f4e9c ss_hot #c0392b ss_cold #2e8b57 ff_cold #8e44ad}
    variable levels {0.1 1.0}
    variable orders {2 3 4 5}
    variable terminal {set terminal pngcairo size 640,400 font "sans,10" noenhanced}
}

# Read a whole text file, or fail naming it
proc plots::slurp {path} {
    if {![file exists $path]} {
        error "plots: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Tell a finite number from a word, NaN or Inf, all of which string is double takes
proc plots::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# Read the per-level lines that the linearity post-processing printed
proc plots::linearity_levels {path count} {
    set rows {}
    foreach line [split [slurp $path] "\n"] {
        if {![string match "linearity: envelope *" $line]} {
            continue
        }
        set format "linearity: envelope %f V, VDDE %f V against 2 x ENV %f V, output %f V, phase %f deg%s"
        set fields [scan $line $format envelope vdde target output phase rest]
        if {$fields != 5 || ![finite $envelope] || ![finite $output] || ![finite $phase]} {
            error "plots: cannot read level line '$line' of $path"
        }
        lappend rows [list $envelope $vdde $target $output $phase]
    }
    if {[llength $rows] != $count} {
        error "plots: $path holds [llength $rows] level lines, not $count"
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "plots: the levels of $path do not rise"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

# Read the figures that a post-processing printed, each name with its list of values
proc plots::figures {path} {
    set figures [dict create]
    foreach line [split [slurp $path] "\n"] {
        if {![regexp {^([a-z0-9_]+) = (.*)$} $line -> name value]} {
            continue
        }
        if {![finite $value]} {
            error "plots: figure $name of $path is '$value', not a number"
        }
        dict lappend figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "plots: $path holds no figure"
    }
    return $figures
}

# Return the single value of a named figure
proc plots::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "plots: no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "plots: figure $name was printed [llength $values] times"
    }
    return [lindex $values 0]
}

# Read loop-gain rows {frequency magnitude phase} in rising frequency
proc plots::loop_gain_rows {path} {
    set rows {}
    set previous 0.0
    foreach line [split [string trim [slurp $path]] "\n"] {
        if {[llength $line] != 3} {
            error "plots: cannot read loop-gain line '$line' of $path"
        }
        foreach number $line {
            if {![finite $number]} {
                error "plots: loop-gain line '$line' of $path holds '$number', not a number"
            }
        }
        lassign $line frequency magnitude phase
        if {$frequency <= $previous || $magnitude <= 0.0} {
            error "plots: loop-gain line '$line' of $path is out of order or has no gain"
        }
        set previous $frequency
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "plots: $path holds fewer than two tones"
    }
    return $rows
}

# Read output power in dBm and PAE in percent over one carrier window
proc plots::level_power {table start} {
    lassign [run::carrier $table v(rfout) $start] amplitude
    set pout [expr {$amplitude ** 2 / 100.0}]
    set pin [run::port_power $table v(rfin) i_in $start]
    set supply [expr {[run::average $table p_vdde $start] + [run::average $table p_vdrv $start]}]
    if {$supply <= 0.0} {
        error "plots: no supply power in the window at $start"
    }
    return [list [measure::dbm $amplitude 50.0] [expr {100.0 * ($pout - $pin) / $supply}]]
}

# Read the harmonics of a column against its fundamental, in dBc
proc plots::harmonics {table name start orders} {
    set times [measure::column $table time]
    set values [measure::column $table $name]
    lassign [measure::dft $times $values $run::carrier $start $run::cycles] fundamental

    # Refuse under 1 uV, because the DFT of a constant reads about 1e-17 V rather than zero
    if {$fundamental < 1e-6} {
        error "plots: no fundamental on $name at $start"
    }
    set result {}
    foreach order $orders {
        if {$order < 2 || $order != int($order)} {
            error "plots: '$order' is not a harmonic order"
        }
        lassign [measure::dft $times $values [expr {$order * $run::carrier}] $start [expr {$order * $run::cycles}]] harmonic
        lappend result [expr {20.0 * log10(max($harmonic, 1e-12) / $fundamental)}]
    }
    return $result
}

# Unwrap phases and take them against the last one
proc plots::relative_phases {phases} {
    set unwrapped [measure::unwrap $phases]
    set reference [lindex $unwrapped end]
    return [lmap phase $unwrapped {expr {$phase - $reference}}]
}

# Fail when a recomputed value strays from the printed one
proc plots::agree {what computed printed tolerance} {
    if {abs($computed - $printed) > $tolerance} {
        error [format "plots: %s reads %.6g here against %.6g printed by the testbench" $what $computed $printed]
    }
}

# Write rows of numbers, one line each
proc plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.8g $value}] " "]
    }
    close $channel
}

# Run gnuplot on a script and check that it wrote the picture
proc plots::draw {script png} {
    file delete $png
    if {[catch {exec gnuplot << $script} message]} {
        error "plots: gnuplot failed on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "plots: gnuplot wrote no $png"
    }
    puts "plots: wrote $png"
}

proc plots::folder {run bench name} {
    set path [file join $run spec $bench $name]
    if {![file isdirectory $path]} {
        error "plots: no run folder $path"
    }
    return $path
}

proc plots::color {corner} {
    return [dict get $::plots::colors $corner]
}

# Build the plot command of one line per corner, from files named PREFIX_CORNER.dat
proc plots::corner_lines {data prefix using {extra {}}} {
    set items {}
    foreach corner $::plots::corners {
        lappend items [format {"%s" using %s with linespoints lw 1.5 pt 7 ps 0.6 lc rgb "%s" title "%s"%s} \
            [file join $data ${prefix}_$corner.dat] $using [color $corner] $corner $extra]
    }
    return [join $items ", "]
}

# Draw AM-AM, AM-PM, power and PAE, and the harmonics
proc plots::linearity {run data doc} {
    variable corners
    variable orders
    variable terminal
    set harmonic_rows {}
    foreach corner $corners {
        set folder [folder $run linearity $corner]
        puts "plots: reading linearity at $corner"
        set levels [linearity_levels [file join $folder post.log] 7]
        set figures [figures [file join $folder post.log]]
        set table [measure::read_table [file join $folder linearity.txt]]
        set windows [run::windows [file join $folder windows.txt]]

        # Take amplitude and phase as printed
        set envelopes [lmap row $levels {lindex $row 0}]
        set outputs [lmap row $levels {lindex $row 3}]
        set phases [relative_phases [lmap row $levels {lindex $row 4}]]
        lassign [measure::line_fit $envelopes $outputs] slope offset
        set rows {}
        foreach envelope $envelopes output $outputs phase $phases {
            lappend rows [list $envelope $output [expr {$slope * $envelope + $offset}] $phase]
        }
        write_rows [file join $data linearity_$corner.dat] $rows

        # Read power and PAE at each level, and check them against the printed figures
        set rows {}
        foreach step {0 1 2 3 4 5 6} envelope $envelopes output $outputs {
            set start [run::window $windows $step]
            lassign [run::carrier $table v(rfout) $start] amplitude
            agree "output amplitude at $corner, level $step" $amplitude $output 1e-4
            lassign [level_power $table $start] pout pae
            lappend rows [list $envelope $pout $pae]
        }
        agree "output power at $corner" $pout [figure $figures pout_dbm] 0.01
        agree "PAE at $corner" $pae [figure $figures pae_pct] 0.01
        write_rows [file join $data power_$corner.dat] $rows

        # Read the harmonics at full envelope
        set levels_dbc [harmonics $table v(rfout) [run::window $windows 6] $orders]
        agree "second harmonic at $corner" [lindex $levels_dbc 0] [figure $figures h2_dbc] 0.01
        agree "third harmonic at $corner" [lindex $levels_dbc 1] [figure $figures h3_dbc] 0.01
        lappend harmonic_rows [concat [list $corner] $levels_dbc]
        puts [format "plots: %s harmonics %s dBc" $corner [join [lmap value $levels_dbc {format %.1f $value}] " "]]
    }

    # Draw AM-AM with the straight-line fits
    set plot {}
    foreach corner $corners {
        set path [file join $data linearity_$corner.dat]
        lappend plot [format {"%s" using 1:2 with points pt 7 ps 0.8 lc rgb "%s" title "%s"} $path [color $corner] $corner]
        lappend plot [format {"%s" using 1:3 with lines dt 2 lc rgb "%s" notitle} $path [color $corner]]
    }
    draw [join [list $terminal \
        "set output \"[file join $doc am_am.png]\"" \
        {set grid} {set key top left} \
        {set xlabel "ENV (V)"} {set ylabel "Output amplitude at the carrier (V)"} \
        {set xrange [0:0.85]} {set yrange [0:*]} \
        "plot [join $plot {, }]"] "\n"] [file join $doc am_am.png]

    # Draw AM-PM against the full-envelope phase
    draw [join [list $terminal \
        "set output \"[file join $doc am_pm.png]\"" \
        {set grid} {set key bottom right} \
        {set xlabel "ENV (V)"} {set ylabel "Output phase against full envelope (deg)"} \
        {set xrange [0:0.85]} \
        "plot [corner_lines $data linearity 1:4]"] "\n"] [file join $doc am_pm.png]

    # Draw output power and PAE side by side
    draw [join [list $terminal \
        "set output \"[file join $doc power_pae.png]\"" \
        {set multiplot layout 1,2} {set grid} {set key bottom right} \
        {set xlabel "ENV (V)"} {set xrange [0:0.85]} \
        {set ylabel "Output power (dBm)"} \
        "plot [corner_lines $data power 1:2]" \
        {set ylabel "PAE (%)"} {set key top left} \
        "plot [corner_lines $data power 1:3]" \
        {unset multiplot}] "\n"] [file join $doc power_pae.png]

    # Draw the harmonics as clustered bars
    set path [file join $data harmonics.dat]
    set rows {}
    foreach order $orders index [lsearch -all $orders *] {
        set row [list $order]
        foreach harmonic_row $harmonic_rows {
            lappend row [lindex $harmonic_row [expr {$index + 1}]]
        }
        lappend rows $row
    }
    write_rows $path $rows
    set items {}
    foreach corner $corners column {2 3 4 5} {
        lappend items [format {"%s" using %d:xtic(1) lc rgb "%s" title "%s"} $path $column [color $corner] $corner]
    }
    draw [join [list $terminal \
        "set output \"[file join $doc harmonics.png]\"" \
        {set style data histogram} {set style histogram clustered gap 1} {set style fill solid 0.8 noborder} \
        {set grid ytics} {set key bottom left} \
        {set xlabel "Harmonic order"} {set ylabel "Output harmonic at full envelope (dBc)"} \
        {set yrange [*:0]} \
        "plot [join $items {, }]"] "\n"] [file join $doc harmonics.png]
}

# Draw the envelope loop gain and phase at both levels
proc plots::envloop {run data doc} {
    variable corners
    variable levels
    variable terminal
    set magnitude_items {}
    set phase_items {}
    foreach corner $corners {
        foreach level $levels dash {1 2} {
            set folder [folder $run envloop ${corner}_level_$level]
            puts "plots: reading the loop gain at $corner, level $level"
            set rows [loop_gain_rows [file join $folder loop_gain.txt]]
            set phases [measure::unwrap [lmap row $rows {lindex $row 2}]]
            set path [file join $data loop_${corner}_$level.dat]
            write_rows $path [lmap row $rows phase $phases {
                list [expr {[lindex $row 0] / 1e6}] [expr {20.0 * log10([lindex $row 1])}] $phase
            }]
            set style [format {with linespoints lw 1.5 pt 7 ps 0.6 dt %d lc rgb "%s" title "%s %s"} \
                $dash [color $corner] $corner [expr {$level == 1.0 ? "100%" : "10%"}]]
            lappend magnitude_items "\"$path\" using 1:2 $style"
            lappend phase_items "\"$path\" using 1:3 $style"
        }
    }
    draw [join [list $terminal \
        "set output \"[file join $doc envloop.png]\"" \
        {set multiplot layout 1,2} {set grid} {set logscale x} {set xrange [9:200]} \
        {set xtics ("10" 10, "20" 20, "50" 50, "100" 100, "200" 200)} {set mxtics default} \
        {set xlabel "Frequency (MHz)"} \
        {set key bottom left font ",8" spacing 0.9} \
        {set ylabel "Loop gain (dB)"} \
        {set arrow from graph 0, first 0 to graph 1, first 0 nohead lc rgb "black"} \
        "plot [join $magnitude_items {, }]" \
        {unset arrow} {set key off} \
        {set ylabel "Loop phase (deg)"} \
        {set arrow from graph 0, first -130 to graph 1, first -130 nohead dt 2 lc rgb "black"} \
        {set label "50 deg margin" at graph 0.03, first -140} \
        "plot [join $phase_items {, }]" \
        {unset multiplot}] "\n"] [file join $doc envloop.png]
}

# Draw the start-up at typical, supply order 0
proc plots::startup {run data doc} {
    variable terminal
    set folder [folder $run startup tt_order_0]
    puts "plots: reading the start-up at tt, order 0"
    set table [measure::read_table [file join $folder startup.txt]]
    set enable [run::window [run::windows [file join $folder windows.txt]] enable]
    set names [lsearch -all -inline -not [dict keys $table] time]
    set columns [lmap name $names {measure::column $table $name}]
    set rows {}
    foreach time [measure::column $table time] index [lsearch -all [measure::column $table time] *] {
        set row [list [expr {$time * 1e6}]]
        foreach column $columns {
            lappend row [lindex $column $index]
        }
        lappend rows $row
    }
    set path [file join $data startup.dat]
    write_rows $path $rows
    set items {}
    foreach name $names column [lsearch -all $names *] {
        set label [string toupper [regsub {^v\(xpa\.(.*)\)$} $name {\1}]]
        lappend items [format {"%s" using 1:%d with lines lw 1.5 title "%s"} $path [expr {$column + 2}] $label]
    }
    draw [join [list $terminal \
        "set output \"[file join $doc startup.png]\"" \
        {set grid} {set key top left} {set autoscale xfix} \
        {set xlabel "Time (us)"} {set ylabel "Voltage (V)"} \
        [format {set arrow from %.4g, graph 0 to %.4g, graph 1 nohead dt 2 lc rgb "black"} [expr {$enable * 1e6}] [expr {$enable * 1e6}]] \
        [format {set label "EN rises" at %.4g, graph 0.95 offset 0.5,0} [expr {$enable * 1e6}]] \
        "plot [join $items {, }]"] "\n"] [file join $doc startup.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh doc/plots/plots.tcl RUN_FOLDER DATA_FOLDER PICTURE_FOLDER"
        exit 1
    }
    lassign $argv run data doc
    file mkdir $data
    puts "plots: drawing from $run"
    if {[catch {
        plots::linearity $run $data $doc
        plots::envloop $run $data $doc
        plots::startup $run $data $doc
    } message]} {
        puts stderr $message
        exit 1
    }
}

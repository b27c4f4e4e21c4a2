# Test-mode output and VDDE tracking from the modes testbench
source [file join [file dirname [file normalize [info script]]] lib run.tcl]

set folder [run::folder $argv]
puts "modes: reading [file join $folder modes.txt]"
set table [measure::read_table [file join $folder modes.txt]]
set windows [run::windows [file join $folder windows.txt]]
set start [run::window $windows test]

# Output carrier while the drive is gated off
lassign [run::carrier $table v_rfout $start] amplitude phase
run::figure test_rfout_dbm [measure::dbm [expr {max($amplitude, 1e-9)}] 50.0]

# Read the clamp level at the end of the 1.8 V hold
puts "modes: reading [file join $folder tracking.txt]"
set tracking [measure::read_table [file join $folder tracking.txt]]
set times [measure::column $tracking time]
set vdde [measure::column $tracking v_vdde]
set t_rf [run::window $windows carrier]
set clamp [measure::mean $times [measure::column $tracking v_fb] [expr {$t_rf + 220e-9}] [expr {$t_rf + 230e-9}]]
puts [format "modes: ENV clamped at %.4f V" $clamp]
if {$clamp < 0.82 || $clamp > 0.95} {
    error "modes: the ENV clamp reads $clamp V, outside 0.82 to 0.95 V"
}

# Check VDDE against twice the clamped ENV while the carrier runs
# Each envelope step gets 30 ns, about five loop time constants, in which VDDE may lie
# anywhere between the old and the new target. Carrier gaps are left out, restarts are not.
set full 1.6
set clamped [expr {2.0 * $clamp}]
set schedule [list \
    {1 30} $full $full \
    {30 60} 0.16 $full \
    {60 70} 0.16 0.16 \
    {70 100} 0.16 $full \
    {100 110} $full $full \
    {110 140} $full $clamped \
    {140 230} $clamped $clamped \
    {230 260} $full $clamped \
    {300 330} $full $full \
    {330 360} 0.16 $full \
    {400 430} 0.16 0.16 \
    {430 460} 0.16 0.64 \
    {500 530} 0.64 0.64 \
    {530 560} 0.64 $full \
    {560 810} $full $full]
set segments {}
foreach {span low high} $schedule {
    lassign $span from to
    lappend segments [list [expr {$t_rf + $from * 1e-9}] [expr {$t_rf + $to * 1e-9}] $low $high]
}
lassign [measure::band_excursion $times $vdde $segments] step worst_time
puts [format "modes: worst VDDE excursion %.3f V at %.1f ns after the carrier start" $step [expr {($worst_time - $t_rf) * 1e9}]]
run::figure vdde_step_v $step

run::stress_note $folder

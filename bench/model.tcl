# Real-number model at 1% envelope steps
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

set folder [run::folder $argv]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]

# Characterise the blocks at this corner
set params [model::characterise $folder $corner]

# Step the model from 10% to 100% of full scale
set rows [model::levels [model::run $folder model_levels $params {+first=10 +last=100 +step=1}]]
if {[llength $rows] != 91} {
    error "model: [llength $rows] levels, not 91"
}
set channel [open [file join $folder model_curve.txt] w]
puts $channel "level env vdde amplitude phase"
foreach row $rows {
    puts $channel $row
}
close $channel
foreach level {10 16 25 40 63 100} {
    lassign [lindex $rows [expr {$level - 10}]] - envelope vdde amplitude phase
    puts [format "model: %3d%%  VDDE %.4f V  RFOUT %.4f V  %8.3f deg" $level $vdde $amplitude $phase]
}

lassign [model::figures $rows] ampm amam
run::figure ampm_pp_deg $ampm
run::figure amam_dev_db $amam

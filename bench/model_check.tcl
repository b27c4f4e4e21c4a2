# Model AM-PM against the whole circuit at 10, 25, 63 and 100%
source [file join [file dirname [file normalize [info script]]] lib model.tcl]

set folder [run::folder $argv]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
set levels {10 25 63 100}

# Start the whole circuit at the same levels, then characterise the blocks beside it
model::cells_include $folder
set circuit [model::start model_check.spice $folder]
set params [model::characterise $folder $corner]

# Run the model at the check levels
set model_rows {}
foreach row [model::levels [model::run $folder model_levels $params {+first=10 +last=100 +step=1}]] {
    if {[lindex $row 0] in $levels} {
        lappend model_rows $row
    }
}
if {[llength $model_rows] != [llength $levels]} {
    error "model_check: the model gave [llength $model_rows] of the [llength $levels] levels"
}
model::figures $model_rows

# Read the whole circuit at the same levels
model::finish $circuit
set circuit_rows [model::circuit_rows $folder $levels]

# Compare both AM-PM curves, each referred to its own 100% phase
set errors {}
set model_phases [measure::unwrap [lmap row $model_rows {lindex $row 4}]]
set circuit_phases [measure::unwrap [lmap row $circuit_rows {lindex $row 4}]]
foreach level $levels model_row $model_rows circuit_row $circuit_rows model_phase $model_phases \
    circuit_phase $circuit_phases {
    set model_relative [expr {$model_phase - [lindex $model_phases end]}]
    set circuit_relative [expr {$circuit_phase - [lindex $circuit_phases end]}]
    lappend errors [expr {abs($model_relative - $circuit_relative)}]
    puts [format "model_check: %3d%%  VDDE %.4f / %.4f V  RFOUT %.4f / %.4f V  AM-PM %7.3f / %7.3f deg (model / circuit)" \
        $level [lindex $model_row 2] [lindex $circuit_row 2] [lindex $model_row 3] [lindex $circuit_row 3] \
        $model_relative $circuit_relative]
}
run::figure ampm_err_deg [lindex [measure::worst $errors] 0]

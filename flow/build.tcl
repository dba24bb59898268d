# Magic batch: build one cell from its layout.tcl.
#   env ACRO_CELLDIR (cells/<cell>), ACRO_OUT (build/<cell>)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech kit.tcl]
if {[catch {
    source [file join $env(ACRO_CELLDIR) layout.tcl]
    acro::cell_end $env(ACRO_OUT)
} err]} {
    puts stderr "build: $err\n$::errorInfo"
    exit 1
}
quit -noprompt

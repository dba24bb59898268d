# Magic batch: write a cell's LEF from its built layout.
#   env ACRO_CELLDIR (source folder, for cell.tcl), ACRO_BUILDCELL (build/<cell>)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
# several Magic processes read the same cells in parallel: a lock would open
# them read-only and silently drop the LEF properties
locking disable
if {[catch {
    set cell [file tail $env(ACRO_CELLDIR)]
    set kind [lindex [read [set ch [open [file join $env(ACRO_CELLDIR) cell.tcl]]]] 1]; close $ch
    set name [acro::t lib]__$cell
    addpath $env(ACRO_BUILDCELL)
    load $name
    switch -- $kind {
        tap   { set cls "CORE WELLTAP" }
        fill  { set cls "CORE SPACER" }
        decap { set cls "CORE SPACER" }
        tie   { set cls [expr {$cell eq "tieh" ? "CORE TIEHIGH" : "CORE TIELOW"}] }
        default { set cls CORE }
    }
    property LEFclass $cls
    property LEFsite [acro::t site]
    property LEFsymmetry "X Y"
    # pins on their met1 only (-toplayer): the li1 under a pin is OBS, so a
    # router never lands a via on it beside the cell's own contacts
    lef write [file join $env(ACRO_BUILDCELL) $name.lef] -toplayer
} err]} {
    puts stderr "lef: $err"
    exit 1
}
quit -noprompt

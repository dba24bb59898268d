# acrosync_hv platform: the row template of the library (tech/template.tcl),
# read where it lies in the repository this platform folder belongs to.
# Sourced by every Tcl file of this platform (ORFS and flow/block/openroad.tcl).
if {![namespace exists ::acro] || ![info exists ::acro::T]} {
    set _acro_root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $_acro_root tech template.tcl]
}
namespace eval acro {
    # micrometres -> database units of the loaded design
    proc dbu {um} { return [expr {round($um * [[ord::get_db_block] getDefUnits])}] }
}

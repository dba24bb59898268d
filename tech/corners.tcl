# acrosync_hv -- simulation corners: kit process section, temperature, VPWR, VDDL
namespace eval acro {
    variable corners [dict create \
        tt {lib tt temp 25 vpwr 3.30 vddl 1.80 name tt_025C_3v30_lv1v80} \
        ss {lib ss temp 25 vpwr 3.00 vddl 1.60 name ss_025C_3v00_lv1v60} \
        ff {lib ff temp 25 vpwr 3.60 vddl 1.95 name ff_025C_3v60_lv1v95}]
    proc corner {c key} {
        variable corners
        if {![dict exists $corners $c]} {
            error "unknown corner '$c': known corners are [join [dict keys $corners] {, }] (tech/corners.tcl)"
        }
        return [dict get $corners $c $key]
    }
    # the kit's combined model library, read where it lies
    proc models {} {
        global env
        if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT is not set: export PDK_ROOT=/path/to/pdks (holding sky130A)" }
        set f [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        if {![file exists $f]} { error "no sky130A models at $f: check PDK_ROOT" }
        return $f
    }
}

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
    # The deck lines that load corner C for our cells: the kit's section of
    # sky130.lib.spice, FET part only -- its .param lines and parameter files,
    # models_global and models_fet, read where they lie (every device of ours
    # is a g5v0d10v5 FET).  The legacy discrete models (RF, vpp caps, SONOS,
    # SRAM special FETs), BJT, diode, R and C files are left out: they cost
    # ~4.3 s of parsing per ngspice session and nothing of ours uses them; the
    # g5v0d10v5 models and parameters are the same (a deck of the kit's hd
    # cells needs the whole section: ".lib [models] [corner C lib]").
    proc fetlib {c} {
        set lib [models]
        set dir [file dirname $lib]
        set f [open $lib]; set t [read $f]; close $f
        set sec [corner $c lib]
        if {![regexp "\\n\\.lib $sec\\n(.*?)\\n\\.endl" $t -> body]} { error "no section $sec in $lib: check PDK_ROOT" }
        set d {}
        foreach l [split $body \n] {
            if {[string match .param* $l]} { lappend d $l }
            if {[regexp {^\.include\s+(\S+)} $l -> inc]} {
                if {[string match continuous/parameters_* $inc] || $inc in {continuous/models_global.spice continuous/models_fet.spice}} {
                    lappend d ".include [file join $dir $inc]"
                }
            }
        }
        if {[llength [lsearch -all $d .include*]] != 5} { error "fetlib: unexpected section layout in $lib (sky130A changed?)" }
        return $d
    }
}

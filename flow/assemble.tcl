# Magic batch: place built cells in abutting rows (odd rows mirrored, MX, so
# rails are shared), then run the requested checks on the assembly.
#   ACRO_BUILD  build root (holds <cell>/<lib>__<cell>.mag and .pins)
#   ACRO_TOP    name of the assembly      ACRO_OUT  output folder
#   ACRO_ROWS   Tcl list of rows, each a list of short cell names
#   ACRO_LABEL  "row index" of the instance whose pins become top-level ports
#   ACRO_DO     any of: drc gds lvs sim
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow canon.tcl]

proc readpins {cell} {
    global env
    set f [file join $env(ACRO_BUILD) $cell [acro::t lib]__$cell.pins]
    if {![file exists $f]} { error "no built cell '$cell' ($f missing: run make build)" }
    set d [dict create pins {}]
    foreach line [split [string trim [read [set ch [open $f]]]] \n] {
        switch -- [lindex $line 0] {
            size { dict set d w [lindex $line 1] }
            pin  { dict lappend d pins [lrange $line 1 end] }
        }
    }
    close $ch
    return $d
}

# several Magic processes read the same cells in parallel: a lock would open
# them read-only and silently drop the LEF properties
locking disable
if {[catch {
    set top  $env(ACRO_TOP)
    set out  $env(ACRO_OUT)
    set rows $env(ACRO_ROWS)
    set do   $env(ACRO_DO)
    set lab  [expr {[info exists env(ACRO_LABEL)] ? $env(ACRO_LABEL) : ""}]
    set h [acro::t row_h]
    foreach row $rows { foreach c $row { addpath [file join $env(ACRO_BUILD) $c] } }
    units microns
    load $top
    set r 0
    foreach row $rows {
        set x 0.0
        set y [expr {$r * $h}]
        set i 0
        foreach c $row {
            set d [readpins $c]
            box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
            if {$r % 2} { getcell [acro::t lib]__$c v } else { getcell [acro::t lib]__$c }
            if {$lab ne "" && $r == [lindex $lab 0] && $i == [lindex $lab 1]} {
                set labpins [list $x $y [dict get $d pins]]
            }
            set x [expr {$x + [dict get $d w]}]
            incr i
        }
        incr r
    }
    select top cell
    if {"drc" in $do} {
        drc style drc(full)
        drc check
        drc catchup
        set n [drc list count total]
        # no count is no result: "count ?" reads as unreadable (FAIL), not 0
        if {![string is integer -strict $n]} { set n "? (drc list count total gave '$n')" }
        set f [open [file join $out $top.magic_drc] w]
        puts $f "count $n"
        foreach {why boxes} [drc listall why] { puts $f "[llength $boxes] $why" }
        close $f
    }
    if {"gds" in $do} { gds write [file join $out $top.gds] }
    if {"lvs" in $do || "sim" in $do} {
        # extract a flat copy with only the chosen instance's pins as ports
        flatten -nolabels ${top}_flat
        load ${top}_flat
        if {[info exists labpins]} {
            lassign $labpins x y pins
            set n 0
            foreach p $pins {
                lassign $p name cl use layer x0 y0 x1 y1
                box values [format %.3f [expr {$x+$x0}]] [format %.3f [expr {$y+$y0}]] \
                    [format %.3f [expr {$x+$x1}]] [format %.3f [expr {$y+$y1}]]
                label $name c $layer
                port $name make [incr n]
                port $name class $cl
                port $name use $use
            }
        }
        set top ${top}_flat
        extract path $out
        extract all
        ext2spice hierarchy off
        if {"lvs" in $do} {
            ext2spice lvs
            ext2spice -p $out -o [file join $out $top.lvs.spice]
        }
        if {"sim" in $do} {
            ext2spice default
            ext2spice hierarchy off
            ext2spice cthresh 0
            ext2spice subcircuit top on
            ext2spice -p $out -o [file join $out $top.pex.spice]
            acro::canon_spice [file join $out $top.pex.spice]
        }
    }
} err]} {
    puts stderr "assemble: $err\n$::errorInfo"
    exit 1
}
quit -noprompt

# Router pin access of every cell (OpenROAD's own pin-access analysis):
# every signal pin must offer the detailed router an access point -- a via1
# dropped onto the pin's met1, or a planar one (met1 leaving the pin sideways).
# The counts of each kind are printed; the routed block (mk/block.mk) is where
# the choice is proven clean.
#   openroad -exit -no_init flow/pinaccess.tcl   with
#   ACRO_TECHLEF  kit tech LEF + our SITE (flow/block/techlef.tcl)
#   ACRO_LEF      the cell LEF            ACRO_OUT  output folder
#   ACRO_CELLS    cells to check (short names)
# One instance of each cell, every signal pin on a net of its own, placed
# in rows on the row template's tracks (platform/acrosync_hv/make_tracks.tcl).
# Prints "PA <cell> <pin> via=<n> planar=<n>" and a last line
# "pinaccess PASS|FAIL ..."; exit 0 either way (the line carries the verdict).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
set lib [acro::t lib]
set out $::env(ACRO_OUT)
file mkdir $out
read_lef $::env(ACRO_TECHLEF)
read_lef $::env(ACRO_LEF)
set db [ord::get_db]
set v "module pa ();\n"
set k 0
foreach c $::env(ACRO_CELLS) {
    set m [$db findMaster ${lib}__$c]
    if {$m eq "NULL"} { puts "pinaccess FAIL: no MACRO ${lib}__$c in $::env(ACRO_LEF)"; exit 0 }
    set conn {}
    foreach mt [$m getMTerms] {
        if {[$mt getSigType] ni {SIGNAL CLOCK}} continue
        append v "  wire n${k}_[$mt getName];\n"
        lappend conn ".[$mt getName](n${k}_[$mt getName])"
    }
    append v "  ${lib}__$c u$k ([join $conn {, }]);\n"
    incr k
}
append v "endmodule\n"
set f [open [file join $out pa.v] w]; puts -nonewline $f $v; close $f
read_verilog [file join $out pa.v]
link_design pa
# a core wide enough for the widest cell, rows apart (every other row used)
set sw [acro::t site_w]; set rh [acro::t row_h]
set wmax 0
foreach inst [[ord::get_db_block] getInsts] { set wmax [expr {max($wmax, [[$inst getMaster] getWidth])}] }
set cw [expr {(int($wmax / ($sw * 1000.0)) + 4) * $sw}]
set nr [expr {2 * $k}]
initialize_floorplan -site [acro::t site] -die_area [list 0 0 $cw [expr {$nr * $rh}]] \
    -core_area [list 0 0 $cw [expr {$nr * $rh}]]
source [file join $root platform acrosync_hv make_tracks.tcl]
set r 0
foreach inst [[ord::get_db_block] getInsts] {
    $inst setLocation [expr {round(2 * $sw * 1000)}] [expr {round($r * $rh * 1000)}]
    $inst setPlacementStatus FIRM
    incr r 2
}
set_routing_layers -signal met1-met3
# a pin without any access point stops pin_access with DRT-0073
if {[catch {pin_access} err]} { puts "pinaccess FAIL: $err"; exit 0 }
set bad {}; set n 0; set nvia 0
foreach inst [[ord::get_db_block] getInsts] {
    set c [string map [list ${lib}__ {}] [[$inst getMaster] getName]]
    foreach it [$inst getITerms] {
        if {[$it getNet] eq "NULL"} continue
        set nv 0; set np 0
        foreach ap [$it getPrefAccessPoints] { if {[$ap hasAccess UP]} { incr nv } else { incr np } }
        puts "PA $c [[$it getMTerm] getName] via=$nv planar=$np"
        incr n
        if {$nv + $np == 0} { lappend bad "$c/[[$it getMTerm] getName]" }
        incr nvia [expr {$nv > 0}]
    }
}
if {$bad eq {}} {
    puts "pinaccess PASS: $n signal pins of $k cells, each with an access point ($nvia by a via, [expr {$n - $nvia}] planar; OpenROAD pin_access)"
} else {
    puts "pinaccess FAIL: no access point on [join $bad {, }] ($n signal pins of $k cells)"
}

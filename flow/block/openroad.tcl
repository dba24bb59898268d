# OpenROAD: place and route the synthesised block on our SITE.
#   openroad -exit -no_init flow/block/openroad.tcl   with
#   ACRO_ROOT      repository           ACRO_OUT  output folder (build/.../block)
#   ACRO_TECHLEF   kit tech LEF + our SITE (flow/block/techlef.tcl)
#   ACRO_NETLIST   Yosys netlist        ACRO_UTIL core utilisation target (%)
# Platform Tcl (tracks, taps, PDN, VDDL vias, RC) comes from platform/acrosync_hv,
# the same files ORFS uses.  Writes block.def/.odb, block.v (signals),
# block_pg.v (with supplies, for LVS), block.spef and or_report.txt.
set root $::env(ACRO_ROOT)
set out  $::env(ACRO_OUT)
set plat [file join $root platform acrosync_hv]
set ::env(PLATFORM_DIR) $plat
source [file join $plat acro.tcl]
set lib  [acro::t lib]
set views [file join $root views]
set util [expr {[info exists ::env(ACRO_UTIL)] ? $::env(ACRO_UTIL) : 35}]

read_lef $::env(ACRO_TECHLEF)
read_lef [file join $views $lib.lef]
read_liberty [lindex [glob [file join $views ${lib}__tt_*.lib]] 0]
read_verilog $::env(ACRO_NETLIST)
link_design block
read_sdc [file join $root block block.sdc]
source [file join $plat setRC.tcl]
# Yosys and the wrapper chose these; the resizer may not add more of them
set_dont_use [list ${lib}__lsbuf_1 ${lib}__lsclk_1 ${lib}__tieh ${lib}__tiel]

# ---- floorplan: core origin and size on the 0.48 x 4.07 grid
set sw [acro::t site_w]; set rh [acro::t row_h]
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
}
set core_a [expr {$area / ($util / 100.0)}]
set nrows [expr {int(ceil(sqrt($core_a) / $rh))}]
set nsites [expr {int(ceil($core_a / ($nrows * $rh) / $sw))}]
set mx [expr {16 * $sw}]; set my [expr {2 * $rh}]
set cw [expr {$nsites * $sw}]; set ch [expr {$nrows * $rh}]
initialize_floorplan -site [acro::t site] \
    -die_area  [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
source [file join $plat make_tracks.tcl]
source [file join $plat fastroute.tcl]
place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2 -min_distance 2
source [file join $plat tapcell.tcl]
source [file join $plat pdn.tcl]
pdngen

# ---- placement
global_placement -density 0.60 -pad_left 1 -pad_right 1
estimate_parasitics -placement
repair_design
# one site either side for pin access; cells wider than half the tap pitch
# (buf_8, the level shifters: 9-10 um) go without, so they fit between taps
set_placement_padding -global -left 1 -right 1
set wide {}
foreach l [[ord::get_db] getLibs] {
    foreach m [$l getMasters] {
        if {[$m getType] eq "CORE" && [$m getWidth] > [acro::dbu [expr {$_tap_pitch / 2.0}]]} { lappend wide [$m getName] }
    }
}
set_placement_padding -masters $wide -left 0 -right 0
detailed_placement
set nff [llength [all_registers]]
if {$nff > 0} {
    clock_tree_synthesis -root_buf ${lib}__clkbuf_4 -buf_list ${lib}__clkbuf_4
    set_propagated_clock [all_clocks]
    detailed_placement
    estimate_parasitics -placement
    repair_timing -hold
    detailed_placement
}
set_placement_padding -global -left 0 -right 0
check_placement -verbose
source [file join $plat vddl.tcl]

# ---- route
global_route -congestion_report_file [file join $out grt_congestion.rpt]
detailed_route -output_drc [file join $out drt_drc.rpt] \
    -droute_end_iter 64 -verbose 1
filler_placement [list ${lib}__decap_4 ${lib}__fill_2 ${lib}__fill_1]
# the fillers (decap_4 holds a MOS capacitor) on the supplies in the netlist too
global_connect
check_placement

# ---- outputs
write_def [file join $out block.def]
write_db  [file join $out block.odb]
write_verilog [file join $out block.v]
write_verilog -include_pwr_gnd [file join $out block_pg.v]
set rcx [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx
write_spef [file join $out block.spef]

# ---- numbers for the report
set b [ord::get_db_block]
set ncell 0; set std 0.0; set counts [dict create]
foreach inst [$b getInsts] {
    set m [$inst getMaster]
    incr ncell
    dict incr counts [$m getName]
    set std [expr {$std + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
}
set nfill 0.0
foreach k [dict keys $counts] {
    if {[regexp {__(fill_\d|decap_4)$} $k]} {
        set m [[ord::get_db] findMaster $k]
        set nfill [expr {$nfill + [dict get $counts $k] * [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
    }
}
set f [open [file join $out or_report.txt] w]
puts $f [format "core %.2f x %.2f um, rows %d, origin %.2f %.2f" $cw $ch $nrows $mx $my]
puts $f "instances $ncell"
puts $f "cell_area_without_fill [format %.2f [expr {$std - $nfill}]]"
puts $f "utilisation [format %.1f [expr {100.0 * ($std - $nfill) / ($cw * $ch)}]]"
puts $f "registers $nff"
dict for {k v} $counts { puts $f "master $k $v" }
close $f

# One-page Markdown datasheet per cell (tclsh), from the CDL, the layout
# interface and our three Liberty corners, with the kit's nearest
# sky130_fd_sc_hd cell (tt, 25 C, 1.80 V, read where it lies) beside ours.
#   tclsh flow/datasheet.tcl CELL BUILD LIBDIR OUT.md
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech corners.tcl]
source [file join $root tech charspec.tcl]
source [file join $root flow cellinfo.tcl]
source [file join $root flow libread.tcl]
lassign $argv cell build libdir out
set info [acro::cellinfo $cell $build]
set kind [dict get $info kind]
set lib [acro::t lib]
set S $::acro::quote_slew; set C $::acro::quote_load
# the kit's nearest cell (hd, 1.8 V thin oxide) -- comparison only
set hdmap {tap tapvpwrvgnd_1 fill_1 fill_1 fill_2 fill_2 decap_4 decap_4 tieh conb_1 tiel conb_1
    inv_1 inv_1 inv_4 inv_4 buf_2 buf_2 buf_8 buf_8 clkbuf_4 clkbuf_4 nand2_1 nand2_1 nor2_1 nor2_1
    lsbuf_1 lpflow_lsbuf_lh_isowell_4 lsclk_1 lpflow_lsbuf_lh_isowell_4
    spff_se_1 dfxtp_1 spff_diff_1 dfxtp_1 slls_1 dfxtp_1 cssa_1 dfxtp_1 sync2_1 dfxtp_1 sync3_1 dfxtp_1}
set hdname [expr {[dict exists $hdmap $cell] ? [dict get $hdmap $cell] : ""}]
set hdlib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

set cdl [read [set ch [open [file join [dict get $info cdir] $cell.cdl]]]]; close $ch
set ntr [regexp -all -line {^\s*[Xx]\S*\s.*sky130_fd_pr__} $cdl]
set descr [lindex [split [string trim [lindex [regexp -inline -line {^\*[^.].*$} $cdl] 0] "* "] "--"] end]
set area [expr {[dict get $info w] * [dict get $info h]}]
set L {}
lappend L "# ${lib}__$cell" ""
# the CDL's opening comment, up to the .SUBCKT line, is the description
set head {}
foreach line [split $cdl \n] {
    if {[regexp -nocase {^\.subckt} $line]} break
    if {[string match {\**} $line]} { lappend head [string trim [string range $line 1 end]] }
}
lappend L [regsub {^\S+\s*--\s*} [join $head " "] {}] ""
lappend L "| | |" "|---|---|"
lappend L "| size | [format %.2f [dict get $info w]] × [format %.2f [dict get $info h]] µm ([expr {round([dict get $info w]/[acro::t site_w])}] sites), [format %.2f $area] µm² |"
lappend L "| transistors | $ntr (thick oxide, g5v0d10v5) |"
set fns {}
dict for {o f} [dict get $info functions] { lappend fns "$o = $f" }
dict for {o f} [dict get $info next] {
    set n [dict get $info stages]
    lappend fns "$o = $f sampled at the rising [dict get $info clock] edge[expr {$n > 1 ? ", $n edges late (synchroniser)" : ""}]"
}
if {$fns ne {}} { lappend L "| function | [join $fns {; }] |" }
set pl {}
dict for {p d} [dict get $info pins] { lappend pl "$p ([lindex $d 0], [lindex $d 1])" }
lappend L "| pins | [join $pl {, }] |" ""

set corners {tt ss ff}
if {$kind eq "comb"} {
    lappend L "## Timing and energy (input slew $S ns, load [expr {$C*1000}] fF)" ""
    lappend L "| | [join [lmap k $corners {acro::corner $k name}] { | }] | [expr {$hdname eq {} ? {kit: no counterpart} : "hd $hdname (tt 1.80 V)"}] |"
    lappend L "|---|[string repeat ---| [expr {[llength $corners]+1}]]"
    set libs {}
    foreach k $corners { dict set libs $k [file join $libdir ${lib}__[acro::corner $k name].lib] }
    foreach p [dict get $info ins] {
        set row "| $p capacitance (fF) |"
        foreach k $corners { append row " [format %.2f [expr {[acro::lib_pin_cap [dict get $libs $k] $cell $p]*1000}]] |" }
        if {[catch {append row " [format %.2f [expr {[acro::lib_pin_cap $hdlib sky130_fd_sc_hd__$hdname $p]*1000}]] |"}]} { append row " – |" }
        lappend L $row
    }
    foreach o [dict get $info outs] {
        foreach p [dict get $info ins] {
            foreach tab {cell_rise cell_fall} {
                set row "| $p→$o [string map {cell_ {}} $tab] (ps) |"
                foreach k $corners { append row " [format %.0f [expr {1000*[acro::lib_lookup [dict get $libs $k] $cell $o $p $tab $S $C]}]] |" }
                if {$hdname eq "" || [catch {append row " [format %.0f [expr {1000*[acro::lib_lookup $hdlib sky130_fd_sc_hd__$hdname $o $p $tab $S $C]}]] |"}]} { append row " – |" }
                lappend L $row
            }
            set row "| $p→$o energy per output edge (fJ) |"
            foreach k $corners {
                set vp [acro::corner $k vpwr]
                set er [acro::lib_lookup [dict get $libs $k] $cell $o $p rise_power $S $C]
                set ef [acro::lib_lookup [dict get $libs $k] $cell $o $p fall_power $S $C]
                append row " [format %.1f [expr {1000*(($er+$ef)/2.0 + 0.5*$C*$vp*$vp)}]] |"
            }
            append row " – |"
            lappend L $row
        }
    }
    set row "| leakage, average (nW) |"
    foreach k $corners { append row " [format %.3f [acro::lib_attr [acro::lib_cell [dict get $libs $k] $cell] cell_leakage_power]] |" }
    if {[catch {append row " [format %.3f [acro::lib_attr [acro::lib_cell $hdlib sky130_fd_sc_hd__$hdname] cell_leakage_power]] |"}]} { append row " – |" }
    lappend L $row ""
    lappend L "Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's"
    lappend L "thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide)."
} elseif {$kind eq "ff"} {
    # flip-flops: pin caps, CLK->Q, setup / hold (D and CLK at the quoted slew),
    # minimum pulse widths, CLK energy, leakage -- beside the kit's dfxtp_1
    set hdc sky130_fd_sc_hd__$hdname
    lappend L "## Timing and energy (CLK and D slew $S ns, load [expr {$C*1000}] fF)" ""
    lappend L "| | [join [lmap k $corners {acro::corner $k name}] { | }] | hd $hdname (tt 1.80 V) |"
    lappend L "|---|[string repeat ---| [expr {[llength $corners]+1}]]"
    set libs {}
    foreach k $corners { dict set libs $k [file join $libdir ${lib}__[acro::corner $k name].lib] }
    # one table row: label, format, scale, a script giving a value from file $f and cell $c
    proc dsrow {label fmt scale script {hd 1}} {
        global corners libs cell hdlib hdc L
        set row "| $label |"
        foreach k $corners {
            set f [dict get $libs $k]; set c $cell
            append row " [format $fmt [expr {$scale*[eval $script]}]] |"
        }
        set f $hdlib; set c $hdc
        if {!$hd || [catch {append row " [format $fmt [expr {$scale*[eval $script]}]] |"}]} { append row " – |" }
        lappend L $row
    }
    set clk [dict get $info clock]
    foreach p [dict get $info ins] {
        dsrow "$p capacitance (fF)" %.2f 1000 "acro::lib_pin_cap \$f \$c $p"
    }
    foreach o [dict get $info outs] {
        foreach tab {cell_rise cell_fall} {
            dsrow "$clk→$o [string map {cell_ {}} $tab] (ps)" %.0f 1000 "acro::lib_lookup \$f \$c $o $clk $tab $S $C"
        }
    }
    foreach p [dict get $info ins] {
        if {[catch {acro::lib_table [dict get $libs tt] $cell $p $clk rise_constraint setup_rising}]} continue
        foreach tt {setup hold} {
            foreach dir {rise fall} {
                dsrow "$tt, $p $dir (ps)" %.0f 1000 "acro::lib_lookup \$f \$c $p $clk ${dir}_constraint $S $S ${tt}_rising"
            }
        }
    }
    # ours: pin attributes; the kit: a min_pulse_width timing group on CLK
    foreach hl {high low} dir {rise fall} {
        dsrow "minimum CLK pulse, $hl (ps)" %.0f 1000 \
            "expr {\$c eq \"$hdc\" ? \[acro::lib_lookup \$f \$c $clk $clk ${dir}_constraint $S 0 min_pulse_width\] : \[acro::lib_pin_attr \$f \$c $clk min_pulse_width_$hl\]}"
    }
    # CLK energy of a cycle without output change (rise + fall internal power at S, VPWR and VDDL)
    proc clkenergy {f c clk when} {
        set e 0.0
        foreach g [acro::lib_groups [acro::lib_find [acro::lib_cell $f $c] pin $clk]] {
            lassign $g type - body
            if {$type ne "internal_power" || [acro::lib_attr $body when] ne $when} continue
            foreach tab {rise_power fall_power} {
                set t [acro::lib_find $body $tab *]
                regexp {index_1\s*\(([^)]*)\)} $t -> i1
                regexp {values\s*\((.*)\)} $t -> vals
                set i1 [acro::lib_numlist $i1]; set v [acro::lib_numlist $vals]
                lassign [acro::interp1 $i1 $::acro::quote_slew] k f1
                set e [expr {$e + (1-$f1)*[lindex $v $k] + $f1*[lindex $v [expr {$k+1}]]}]
            }
        }
        return $e
    }
    set dp [lindex [dict keys [dict get $info next]] 0]
    set dpin [string map {! {}} [dict get $info next $dp]]
    foreach w [list "!$dpin" $dpin] {
        set ww $w
        dict for {cp of} [dict get $info complement] { append ww "&[expr {[string match !* $w] ? $cp : "!$cp"}]" }
        dsrow "CLK energy per cycle, no output change, $w (fJ)" %.1f 1000 "clkenergy \$f \$c $clk $ww" 0
    }
    # a capturing edge: CLK->Q internal energy (rise and fall averaged) at the quoted point
    foreach o [dict get $info outs] {
        dsrow "CLK→$o energy per capturing edge, internal (fJ)" %.1f 1000 \
            "expr {(\[acro::lib_lookup \$f \$c $o $clk rise_power $S $C\] + \[acro::lib_lookup \$f \$c $o $clk fall_power $S $C\])/2.0}"
    }
    dsrow "leakage, average (nW)" %.3f 1 {acro::lib_attr [acro::lib_cell $f $c] cell_leakage_power}
    lappend L ""
    set nst [dict get $info stages]
    if {$nst > 1} {
        lappend L "Synchroniser: Q is D delayed by $nst rising CLK edges. CLK→Q is measured at the edge where Q changes"
        lappend L "(edge $nst, counting the edge that samples D as edge 1); setup and hold on edge 1, judged on Q after edge $nst;"
        lappend L "the Liberty models it as $nst chained ff groups. Metastability (tau, MTBF) and minimum D-to-Q:"
        lappend L "reports/meta.txt. The hd column is the kit's single dfxtp_1 (the kit has no synchroniser)."
        lappend L ""
    }
    lappend L "Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which"
    lappend L "CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current"
    lappend L "of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide"
    lappend L "1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide)."
} else {
    lappend L "## Electrical" ""
    switch $kind {
        tie   { lappend L "Holds its output within 20 mV of its rail at 1 µA DC load (tt and ss, post-layout); no gate is tied to a rail." }
        decap { lappend L "NMOS gate capacitor between VPWR and VGND; the post-layout AC test requires at least 1 fF (see build/$cell/res/sim_tt.res)." }
        tap   { lappend L "ptap to VGND and ntap (row nwell) to VPWR. Place one at least every 12 µm in each row (LU.2/LU.3: diffusion within 15 µm of a tap)." }
        fill  { lappend L "Rails and nwell only; keeps rows continuous." }
    }
    lappend L ""
}
if {$hdname ne ""} {
    set hdlef [read [set ch [open [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]]]; close $ch
    regexp "MACRO sky130_fd_sc_hd__$hdname\\s.*?SIZE (\\S+) BY (\\S+)" $hdlef -> hw hh
    set hdarea [expr {$hw * $hh}]
    lappend L "Area beside the kit: ours [format %.2f $area] µm²; hd $hdname [format %.2f $hdarea] µm² (1.8 V thin oxide)."
}
# the kit's 3.3 V library figures, quoted as numbers (sky130_fd_sc_hvl is not under PDK_ROOT)
set hvl [dict create lsclk_1 "hvl lsbuflv2hv_1: 86 µm² (double height), 1.50 ns rise / 0.64 ns fall" \
             lsbuf_1 "hvl lsbuflv2hv_1: 86 µm² (double height), 1.50 ns rise / 0.64 ns fall at 30 fF"]
if {[dict exists $hvl $cell]} {
    lappend L "Quoted for comparison: [dict get $hvl $cell]."
} else {
    lappend L "sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell."
}
lappend L ""
lappend L "!\[layout\](img/$cell.png)" ""
set f [open $out w]; puts $f [join $L \n]; close $f

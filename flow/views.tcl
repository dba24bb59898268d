# Library views assembled from the per-cell outputs (tclsh):
#   tclsh flow/views.tcl lef     BUILD OUT.lef CELL...   merged cell LEF
#   tclsh flow/views.tcl tlef    OUT.tlef                 our SITE (with the kit's tech LEF)
#   tclsh flow/views.tcl verilog LIB.lib OUT.v CELL...    models + specify (tt delays)
#   tclsh flow/views.tcl lefcheck LEF BUILD CELL...       LEF pins sit on the layout's pin shapes
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech charspec.tcl]
source [file join $root flow cellinfo.tcl]
source [file join $root flow libread.tcl]
set lib [acro::t lib]

proc slurp {f} { set ch [open $f]; set t [read $ch]; close $ch; return $t }

switch -- [lindex $argv 0] {
    tlef {
        set out [lindex $argv 1]
        set f [open $out w]
        puts $f "# acrosync_hv technology-side LEF: the row SITE only.  Read after the kit's"
        puts $f "# sky130_fd_sc_hd tech LEF (layers, vias), which is used where it lies."
        puts $f "VERSION 5.7 ;"
        puts $f "BUSBITCHARS \"\[\]\" ;"
        puts $f "DIVIDERCHAR \"/\" ;"
        puts $f "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS"
        puts $f "SITE [acro::t site]"
        puts $f "  CLASS CORE ;"
        puts $f "  SYMMETRY Y ;"
        puts $f "  SIZE [format %.3f [acro::t site_w]] BY [format %.3f [acro::t row_h]] ;"
        puts $f "END [acro::t site]"
        puts $f "END LIBRARY"
        close $f
    }
    lef {
        lassign [lrange $argv 1 2] build out
        set body {}
        foreach c [lrange $argv 3 end] {
            set t [slurp [file join $build $c ${lib}__$c.lef]]
            if {![regexp {(MACRO .*?END \S+)\s*END LIBRARY} $t -> m]} { puts stderr "lef: no MACRO in $c's LEF"; exit 1 }
            lappend body $m
        }
        set f [open $out w]
        puts $f "# acrosync_hv cell LEF, written by Magic 'lef write' from the built layouts."
        puts $f "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;"
        puts $f "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS"
        puts $f [join $body \n]
        puts $f "END LIBRARY"
        close $f
    }
    lefcheck {
        # every LEF pin rect equals the pin shape the layout labelled, SIZE sits
        # on the site grid, signal pins are centred on met1 tracks
        lassign [lrange $argv 1 2] leff build
        set t [slurp $leff]
        set bad {}
        foreach c [lrange $argv 3 end] {
            set info [acro::cellinfo $c $build]
            if {![regexp "MACRO ${lib}__$c\\M(.*?)END ${lib}__$c" $t -> m]} { lappend bad "$c: no MACRO"; continue }
            regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $m -> w h
            set nsite [expr {$w / [acro::t site_w]}]
            if {abs($nsite - round($nsite)) > 1e-6 || abs($h - [acro::t row_h]) > 1e-6} { lappend bad "$c: SIZE $w x $h off the site grid" }
            dict for {p d} [dict get $info pins] {
                lassign $d cl use layer x0 y0 x1 y1
                if {![regexp "PIN $p\\M(.*?)END $p\\M" $m -> pb]} { lappend bad "$c: no PIN $p"; continue }
                set rects [regexp -all -inline {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $pb]
                set hit 0
                foreach {- a b cc dd} $rects {
                    if {abs($a-$x0) < 1e-4 && abs($b-$y0) < 1e-4 && abs($cc-$x1) < 1e-4 && abs($dd-$y1) < 1e-4} { set hit 1 }
                }
                if {!$hit} { lappend bad "$c: PIN $p not on its layout shape ($x0 $y0 $x1 $y1)" }
                if {$use eq "signal"} {
                    set yc [expr {($y0+$y1)/2.0}]
                    set k [expr {($yc - [acro::t track_offset]) / [acro::t track_pitch]}]
                    if {abs($k - round($k)) > 1e-6} { lappend bad "$c: PIN $p centre y=$yc off the met1 tracks" }
                }
            }
        }
        if {$bad ne {}} { puts "lefcheck FAIL: [join $bad {; }]"; exit 1 }
        puts "lefcheck PASS: [llength [lrange $argv 3 end]] macros, pins on their shapes and tracks"
    }
    verilog {
        lassign [lrange $argv 1 2] libf out
        set L {}
        lappend L "// acrosync_hv -- functional models with specify blocks (library file)."
        lappend L "// Delays: tt Liberty at input slew $::acro::quote_slew ns and load $::acro::quote_load pF"
        lappend L "// (`ifdef USE_POWER_PINS adds VPWR/VGND ports).  Compile with iverilog -gspecify."
        set anyff 0
        foreach c [lrange $argv 3 end] {
            if {![catch {acro::lib_cell $libf $c} cl] && [acro::lib_find $cl ff *] ne ""} { set anyff 1 }
        }
        if {$anyff} {
            lappend L "// Flip-flops: (posedge CLK => (Q +: D)) at CLK slew $::acro::quote_slew ns and load $::acro::quote_load pF;"
            lappend L "// \$setuphold limits: the larger of rise/fall constraint at D and CLK slew $::acro::quote_slew ns"
            lappend L "// (a negative limit is kept: a simulator without negative timing checks takes it as 0)."
        }
        lappend L "`timescale 1ns/1ps"
        foreach c [lrange $argv 3 end] {
            set v [slurp [file join [acro::srcdir] $c $c.v]]
            regsub {^.*?(module )} $v {\1} v
            regsub -all {`timescale[^\n]*\n} $v "" v
            set spec {}
            set cl {}
            if {![catch {acro::lib_cell $libf $c} cl]} {
                set ffg [acro::lib_find $cl ff *]
                set checks {}
                foreach g [acro::lib_groups $cl] {
                    lassign $g type pin body
                    if {$type ne "pin"} continue
                    set dir [acro::lib_attr $body direction]
                    foreach tg [acro::lib_groups $body] {
                        lassign $tg tt - tb
                        if {$tt ne "timing"} continue
                        set rp [acro::lib_attr $tb related_pin]
                        set ttype [acro::lib_attr $tb timing_type]
                        if {$dir eq "input" && $ttype eq "setup_rising"} {
                            # flip-flop data pin: one $setuphold (hold from its hold_rising group)
                            set S $::acro::quote_slew
                            set lim {}
                            foreach k {setup_rising hold_rising} {
                                lappend lim [expr {max([acro::lib_lookup $libf $c $pin $rp rise_constraint $S $S $k], [acro::lib_lookup $libf $c $pin $rp fall_constraint $S $S $k])}]
                            }
                            lappend checks [format "        \$setuphold(posedge %s, %s, %.3f, %.3f);" $rp $pin {*}$lim]
                        }
                        if {$dir ne "output"} continue
                        set r [acro::lib_lookup $libf $c $pin $rp cell_rise $::acro::quote_slew $::acro::quote_load]
                        set fl [acro::lib_lookup $libf $c $pin $rp cell_fall $::acro::quote_slew $::acro::quote_load]
                        if {$ttype eq "rising_edge"} {
                            # edge-sensitive path: the output follows next_state (IQ) or its complement (IQN)
                            set nd [acro::lib_attr $ffg next_state]
                            set pol [expr {[acro::lib_attr $body function] eq "IQN" ? "-" : "+"}]
                            lappend spec [format "        (posedge %s => (%s %s: %s)) = (%.3f, %.3f);" $rp $pin $pol $nd $r $fl]
                            continue
                        }
                        set sense [acro::lib_attr $tb timing_sense]
                        set pol [expr {$sense eq "negative_unate" ? "-" : "+"}]
                        lappend spec [format "        (%s %s=> %s) = (%.3f, %.3f);" $rp $pol $pin $r $fl]
                    }
                }
                lappend spec {*}$checks
            }
            if {$spec ne {}} {
                set blk "    specify\n[join $spec \n]\n    endspecify\n"
                regsub {endmodule} $v "${blk}endmodule" v
            }
            lappend L [string trim $v] ""
        }
        set f [open $out w]; puts -nonewline $f [join $L \n]; close $f
    }
    default { puts stderr "usage: see flow/views.tcl"; exit 2 }
}

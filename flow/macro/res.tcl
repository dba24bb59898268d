# Result files of the macro stage (tclsh); each writes "PASS|FAIL <detail>".
#   tclsh flow/macro/res.tcl lvs     SPICE TOP RES CDL...   netgen, macro CDL first
#   tclsh flow/macro/res.tcl same    COMMITTED REGENERATED RES   byte-equal
#   tclsh flow/macro/res.tcl report  OUT SUMMARY...   the short report from the sim summaries
#   tclsh flow/macro/res.tcl sta     LIB LEF RES      OpenSTA reads the Liberty and times a path
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow result.tcl]
proc slurp {f} { set ch [open $f rb]; set t [read $ch]; close $ch; return $t }

switch -- [lindex $argv 0] {
    lvs {
        lassign [lrange $argv 1 3] spice top res
        set cdl [lrange $argv 4 end]
        set res [file normalize $res]
        file mkdir [file dirname $res]
        set rep [file rootname $res].report
        file delete -force $rep
        if {![file exists $spice]} { result $res 0 "no extracted netlist $spice"; exit 0 }
        set ::env(ACRO_LAYOUT) [file normalize $spice]
        set ::env(ACRO_TOP) $top
        set ::env(ACRO_CDL) [lmap f $cdl {file normalize $f}]
        set ::env(ACRO_SETUP) [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
        set ::env(ACRO_REPORT) $rep
        catch {exec netgen -batch source [file join $root flow macro lvs.tcl] > [file rootname $res].log 2>@1}
        if {![file exists $rep]} { result $res 0 "netgen wrote no report (see [file rootname $res].log)"; exit 0 }
        set txt [slurp $rep]
        # the final verdict is the top cell's, the last "Final result" of the report
        set fin [lindex [regexp -all -inline {Final result:\s*([^\n]*)} $txt] end]
        set uniq [string match "Circuits match uniquely.*" $fin]
        set prop [regexp -nocase {property errors} $txt]
        set mism [regexp -nocase {(do not match|mismatch)} $txt]
        set ok [expr {$uniq && !$prop && !$mism}]
        result $res $ok [expr {$ok ? "netgen: circuits match uniquely, no property errors" :
            "netgen: final '$fin'[expr {$prop ? { property errors} : {}}][expr {$mism ? { mismatch} : {}}] (see $rep)"}]
    }
    same {
        lassign [lrange $argv 1 3] a b res
        if {![file exists $a]} { result $res 0 "committed $a missing (make macro-views)"; exit 0 }
        if {![file exists $b]} { result $res 0 "regenerated $b missing"; exit 0 }
        set ok [expr {[slurp $a] eq [slurp $b]}]
        result $res $ok "[file tail $a] [expr {$ok ? "equals" : "differs from"}] the regenerated copy[expr {$ok ? "" : " (make macro-views after review)"}]"
    }
    report {
        set out [lindex $argv 1]
        set L {}
        lappend L "acrosync_x8 post-layout simulation (flow/macro/sim.tcl): extracted macro, C to ground and"
        lappend L "coupling (cthresh 0), tests/cases/macro_vectors/vectors.txt, 100 MHz, 30 fF on every Q,"
        lappend L "Q sampled 0.2 ns before the next rising edge against the Verilog model (views/acrosync_x8.v)."
        foreach s [lrange $argv 2 end] {
            if {![file exists $s]} { lappend L "missing: [file tail [file dirname $s]]"; continue }
            lappend L {*}[split [string trim [slurp $s]] \n]
        }
        set f [open $out w]; puts $f [join $L \n]; close $f
    }
    lefpins {
        # every pin shape the tiler labelled is a RECT of its LEF PIN, and LEF
        # pins sit on met2/met3 only
        lassign [lrange $argv 1 3] leff pinsf res
        set t [slurp $leff]
        set bad {}; set n 0
        foreach line [split [string trim [slurp $pinsf]] \n] {
            if {[lindex $line 0] ne "pin"} continue
            lassign $line - p cl use layer x0 y0 x1 y1
            incr n
            set pe [string map {[ \\[ ] \\]} $p]
            if {![regexp "\n  PIN $pe\n(.*?)\n  END $pe\n" $t -> body]} { lappend bad "no PIN $p"; continue }
            foreach {- ly} [regexp -all -inline {LAYER (\S+) ;} $body] {
                if {$ly ni {met2 met3}} { lappend bad "PIN $p on $ly" }
            }
            set hit 0
            foreach {- a b c d} [regexp -all -inline {RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)} $body] {
                if {abs($a-$x0) < 1e-4 && abs($b-$y0) < 1e-4 && abs($c-$x1) < 1e-4 && abs($d-$y1) < 1e-4} { set hit 1 }
            }
            if {!$hit} { lappend bad "PIN $p not on its layout shape" }
        }
        set ok [expr {$bad eq {} && $n > 0}]
        result $res $ok [expr {$ok ? "LEF: $n pins on their layout shapes, met2/met3 only" : "LEF: [join [lrange $bad 0 3] {; }]"}]
    }
    sta {
        lassign [lrange $argv 1 3] libf leff res
        set wd [file join [file dirname [file normalize $res]] .. sta]
        file mkdir $wd
        set v [file join $wd top.v]
        set f [open $v w]
        puts $f "module top (clk, din, dout);\n  input clk;\n  input \[7:0\] din;\n  output \[7:0\] dout;"
        puts $f "  acrosync_x8 u0 (.CLK(clk), .D(din), .Q(dout));\nendmodule"
        close $f
        set s [file join $wd sta.tcl]
        set f [open $s w]
        puts $f "read_liberty [file normalize $libf]\nread_verilog $v\nlink_design top"
        puts $f "create_clock -name clk -period 10 \[get_ports clk\]"
        puts $f "set_input_delay 1 -clock clk \[get_ports din*\]\nset_output_delay 1 -clock clk \[get_ports dout*\]"
        puts $f "set_load 0.012 \[get_ports dout*\]\nset_input_transition 0.15 \[all_inputs\]"
        puts $f {report_checks -path_delay max -to [get_ports {dout[3]}] -format full -digits 3}
        puts $f {report_checks -path_delay min -from [get_ports {din[3]}] -format full -digits 3}
        close $f
        catch {exec sta -no_init -no_splash -exit $s > [file join $wd sta.log] 2>@1}
        set t [slurp [file join $wd sta.log]]
        set ok [expr {[regexp {u0/Q\[3\]} $t] && [regexp {library hold time|library setup time} $t] && ![regexp -nocase {error} $t]}]
        set arr [lindex [regexp -inline {(-?[0-9.]+)\s+data arrival time} $t] 1]
        result $res $ok [expr {$ok ? "OpenSTA reads [file tail $libf]: CLK->Q\[3\] path (arrival $arr ns), D\[3\] hold check" : "OpenSTA did not time the macro (see [file join $wd sta.log])"}]
    }
    default { puts stderr "usage: see flow/macro/res.tcl"; exit 2 }
}

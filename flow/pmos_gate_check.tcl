# pmos_gate_check.tcl -- low-swing gate check for hand-written CDL (tclsh).
#
#   tclsh flow/pmos_gate_check.tcl FILE.cdl     -> "PASS ..." exit 0, or
#                                                  (cell.tcl beside it: its lowswing nets)
#                                                  "FAIL: ..." lines, exit 1
#   source flow/pmos_gate_check.tcl; lint_pmosgate $txt ?CELLLOW? -> list of findings
#                                                  (same shape as flow/lint.tcl's lint_*)
#
# What it proves (and only this), per .SUBCKT, from the netlist topology:
#   1. Low-swing set L.  Seeds: every net named on a `*.LOWSWING a b ...`
#      comment line (which must equal the cell.tcl `lowswing` nets), plus every supply pin other than VPWR/VGND (a `:B` pin in
#      *.PININFO, e.g. VDDL).  Then, to a fixpoint, a net joins L when it has NO
#      channel path to VPWR through PMOS devices (so nothing can pull it to
#      VPWR) but it IS channel-connected (source/drain, through any device) to
#      a net already in L.  This catches: outputs of VDDL-sourced PMOS gates
#      (e.g. an inverter on VDDL), and NMOS pass paths fed from low-swing nets.
#      A net pulled down by an NMOS gated from L but pulled up by PMOS from
#      VPWR is full swing and is NOT in L (gates do not propagate swing).
#   2. Checked devices: every PMOS whose source or drain has a PMOS channel path
#      to VPWR (this includes VPWR itself and the inner nodes of PMOS stacks
#      hanging from VPWR, so a stacked PMOS cannot hide a low-swing gate).
#   3. FAIL if a checked PMOS has its gate on a net in L; the message names the
#      device, the gate net and why that net is low-swing.
# It does not prove timing, levels or that full-swing nets really reach VPWR
# (that is what the pre-layout simulation is for); it is a structural guard
# against a 0..VDDL node leaving a VPWR-sourced PMOS half on.
#
# Device recognition: X cards (or M cards) whose model name contains "pfet" or
# "nfet"; terminals d g s b are the first four nodes.  `+` continuation lines
# are joined.  Net names compare case-insensitively (as netgen / ngspice do).

proc pgc_parse {txt} {
    # returns list of subckts: {name pins lowswing supplies devices}
    set lines {}
    foreach l [split $txt \n] {
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set subs {}; set cur ""
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> nm rest]} {
            set cur [dict create name $nm pins [string tolower $rest] low {} sup {} dev {}]
            continue
        }
        if {$cur eq ""} continue
        if {[regexp -nocase {^\.ends} $t]} { lappend subs $cur; set cur ""; continue }
        if {[regexp {^\*\.LOWSWING\s+(.*)$} $t -> ns]} {
            foreach n [string tolower $ns] { dict lappend cur low $n }
            continue
        }
        if {[regexp {^\*\.PININFO\s+(.*)$} $t -> ps]} {
            foreach p $ps {
                lassign [split [string tolower $p] :] n dir
                if {$dir eq "b" && $n ni {vpwr vgnd}} { dict lappend cur sup $n }
            }
            continue
        }
        if {[regexp {^[*$]} $t] || $t eq ""} continue
        if {[regexp -nocase {^[xm]} $t]} {
            set w [regexp -all -inline {\S+} $t]
            set model ""
            foreach x [lrange $w 1 end] { if {![string match *=* $x]} { set model [string tolower $x] } }
            if {[string match *pfet* $model]} { set k p } elseif {[string match *nfet* $model]} { set k n } else continue
            lassign [string tolower [lrange $w 1 4]] d g s b
            dict lappend cur dev [list [lindex $w 0] $k $d $g $s]
        }
    }
    return $subs
}

proc pgc_check_sub {sub} {
    set devs [dict get $sub dev]
    set vp vpwr; set gnd vgnd
    # PMOS channel graph; nets with a PMOS channel path to VPWR = H
    array set padj {}; array set cadj {}
    foreach dv $devs {
        lassign $dv nm k d g s
        lappend cadj($d) $s; lappend cadj($s) $d
        if {$k eq "p"} { lappend padj($d) $s; lappend padj($s) $d }
    }
    array set H [list $vp 1]
    set todo [list $vp]
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {![info exists padj($n)]} continue
        foreach m $padj($n) {
            if {$m eq $gnd || [info exists H($m)]} continue
            # a low supply ends the walk (a PMOS from VDDL does not make VDDL high)
            if {$m in [dict get $sub sup]} continue
            set H($m) 1; lappend todo $m
        }
    }
    # low-swing fixpoint
    array set L {}
    foreach n [dict get $sub low] { set L($n) "listed in *.LOWSWING" }
    foreach n [dict get $sub sup] { set L($n) "supply pin other than VPWR" }
    set changed 1
    while {$changed} {
        set changed 0
        foreach n [array names cadj] {
            if {[info exists L($n)] || [info exists H($n)] || $n eq $gnd || $n eq $vp} continue
            foreach m $cadj($n) {
                if {[info exists L($m)]} {
                    set L($n) "no PMOS path to VPWR, channel-connected to low-swing '$m'"
                    set changed 1; break
                }
            }
        }
    }
    set bad {}
    foreach dv $devs {
        lassign $dv nm k d g s
        if {$k ne "p"} continue
        if {![info exists H($d)] && ![info exists H($s)]} continue
        if {[info exists L($g)]} {
            lappend bad "[dict get $sub name]: PMOS $nm (source/drain on the VPWR side: $s/$d) has its gate on low-swing net '$g' ($L($g))"
        }
    }
    return $bad
}

# celllow: the cell's interface (cells/CELL/cell.tcl `lowswing` line), when
# known.  Its nets seed L too, and the CDL's *.LOWSWING must name exactly the
# same nets: a CDL that drops its *.LOWSWING line cannot pass unchecked.
proc lint_pmosgate {txt {celllow -}} {
    set bad {}
    set subs [pgc_parse $txt]
    if {$subs eq {}} { return [list "no .SUBCKT found"] }
    foreach sub $subs {
        if {$celllow ne "-"} {
            set want [lsort -unique [string tolower $celllow]]
            set have [lsort -unique [dict get $sub low]]
            if {$want ne $have} {
                lappend bad "[dict get $sub name]: *.LOWSWING {$have} differs from cell.tcl lowswing {$want}"
            }
            foreach n $want { if {$n ni [dict get $sub low]} { dict lappend sub low $n } }
        }
        lappend bad {*}[pgc_check_sub $sub]
    }
    return $bad
}
# the lowswing nets a cell.tcl declares (a cell folder's interface file)
proc pgc_celllow {celltcl} {
    set low {}
    foreach line [split [read [set ch [open $celltcl]]][close $ch] \n] {
        if {[lindex $line 0] eq "lowswing"} { set low [lrange $line 1 end] }
    }
    return $low
}

if {[info exists argv0] && [file tail $argv0] eq "pmos_gate_check.tcl"} {
    set file [lindex $argv 0]
    if {$file eq "" || ![file exists $file]} { puts stderr "usage: tclsh flow/pmos_gate_check.tcl FILE.cdl"; exit 2 }
    set f [open $file]; set txt [read $f]; close $f
    # the interface file beside the CDL, when there is one
    set ct [file join [file dirname $file] cell.tcl]
    set bad [lint_pmosgate $txt [expr {[file exists $ct] ? [pgc_celllow $ct] : "-"}]]
    if {$bad ne {}} { foreach b $bad { puts "FAIL: $b" }; exit 1 }
    set subs [pgc_parse $txt]
    set np 0; foreach s $subs { foreach d [dict get $s dev] { if {[lindex $d 1] eq "p"} { incr np } } }
    puts "PASS $file: $np PMOS seen, no VPWR-side PMOS gate on a low-swing net"
    exit 0
}

# Find internal nets of a cell in its Magic-extracted netlist (whose inner
# nets are unnamed) by matching it against the cell's CDL: parallel devices
# merged, then colour refinement (as netgen's matching) over both netlists at
# once.  A CDL net maps when its final class holds exactly one net on each side.
#   netmap::find CDL SUBCKT_CDL PEX SUBCKT_PEX NETS  -> dict cdlnet -> pexnet
namespace eval netmap {
    # devices of one .subckt: list {type w l d g s}; ports
    proc parse {file sub} {
        set f [open $file]; set t [read $f]; close $f
        set lines {}
        foreach l [split $t \n] {
            if {[string match "+*" $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
        }
        set in 0; set devs {}; set ports {}
        foreach l $lines {
            set l [string tolower [string trim $l]]
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $l -> nm rest]} {
                set in [expr {$nm eq [string tolower $sub]}]
                if {$in} { set ports [lmap x $rest {expr {[string first = $x] < 0 ? $x : [continue]}}] }
                continue
            }
            if {!$in} continue
            if {[string match .ends* $l]} break
            if {![string match x* $l]} continue
            set w [regexp -all -inline {\S+} $l]
            set model ""; set W ""; set L ""
            foreach x [lrange $w 5 end] {
                if {[regexp {^w=([0-9.e+-]+)} $x -> v]} { set W $v } elseif {[regexp {^l=([0-9.e+-]+)} $x -> v]} { set L $v } elseif {[string first = $x] < 0} { set model $x }
            }
            if {$model eq ""} { set model [lindex $w 5] }
            set ty [expr {[string match *pfet* $model] ? "p" : ([string match *nfet* $model] ? "n" : "")}]
            if {$ty eq ""} continue
            lassign [lrange $w 1 3] d g s
            lappend devs [list $ty $W $L $d $g $s]
        }
        # parallel fingers: same type, L, gate and {d,s} -> one device, W summed
        set m [dict create]
        foreach dv $devs {
            lassign $dv ty W L d g s
            set k [list $ty [format %.3f $L] $g [lsort [list $d $s]]]
            dict set m $k [expr {([dict exists $m $k] ? [dict get $m $k] : 0) + $W}]
        }
        set out {}
        dict for {k W} $m { lassign $k ty L g ds; lappend out [list $ty [format %.3f $W] $L [lindex $ds 0] $g [lindex $ds 1]] }
        return [list $ports $out]
    }
    proc find {cdl csub pex psub want} {
        lassign [parse $cdl $csub] cports cdev
        lassign [parse $pex $psub] pports pdev
        set sides [list a $cdev b $pdev]
        # initial colours: port nets by name, other nets alike; devices by type/W/L
        set col [dict create]
        foreach {sd devs} $sides {
            foreach dv $devs {
                lassign $dv ty W L d g s
                foreach n [list $d $g $s] {
                    dict set col $sd:n:$n [expr {$n in $cports && $n in $pports ? "P$n" : "n"}]
                }
            }
        }
        set ncls 0
        for {set it 0} {$it < 50} {incr it} {
            set sig [dict create]
            foreach {sd devs} $sides {
                set i 0
                foreach dv $devs {
                    lassign $dv ty W L d g s
                    dict set sig $sd:d:$i [list $ty $W $L [dict get $col $sd:n:$g] [lsort [list [dict get $col $sd:n:$d] [dict get $col $sd:n:$s]]]]
                    incr i
                }
            }
            set nsig [dict create]
            foreach {sd devs} $sides {
                set i 0
                foreach dv $devs {
                    lassign $dv ty W L d g s
                    set ds [dict get $sig $sd:d:$i]
                    dict lappend nsig $sd:n:$g [list g $ds]
                    dict lappend nsig $sd:n:$d [list sd $ds]
                    dict lappend nsig $sd:n:$s [list sd $ds]
                    incr i
                }
            }
            set new [dict create]
            dict for {k v} $nsig { dict set new $k [list [dict get $col $k] [lsort $v]] }
            # relabel jointly
            set ids [dict create]; set n 0
            foreach v [lsort -unique [dict values $new]] { dict set ids $v [incr n] }
            dict for {k v} $new { dict set col $k [dict get $ids $v] }
            if {$n == $ncls} break
            set ncls $n
        }
        set r [dict create]
        foreach w $want {
            set w [string tolower $w]
            if {![dict exists $col a:n:$w]} { error "netmap: no net $w in $cdl" }
            set c [dict get $col a:n:$w]
            set pa [lsearch -all -inline -glob [dict keys $col] a:n:*]
            set ca [lmap k $pa {expr {[dict get $col $k] == $c ? $k : [continue]}}]
            set pb [lmap k [dict keys $col] {expr {[string match b:n:* $k] && [dict get $col $k] == $c ? [string range $k 4 end] : [continue]}}]
            if {[llength $ca] != 1 || [llength $pb] != 1} { error "netmap: net $w not unique ([llength $ca] in the CDL, [llength $pb] in the extracted netlist)" }
            dict set r $w [lindex $pb 0]
        }
        return $r
    }
}

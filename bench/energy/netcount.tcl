# Transistor count of a SPICE subcircuit (tclsh, sourced by energy.tcl).
#   netcount FILE SUBCKT  -> {cards logical}
# cards:   leaf devices (sky130_fd_pr__* instances) after flattening, as
#          extracted (every finger one card);
# logical: after merging parallel devices, including parallel chains: the
#          pure diffusion nodes (neither a port nor a gate) are merged when
#          they are equivalent (same devices to the same nets, found by
#          partition refinement); then devices of one type, gate net and L
#          between the same two nets count once.
namespace eval netcount {
    variable subs
}
# read FILE and its .include files: subckt name -> {ports lines}
proc netcount::readnet {file} {
    variable subs
    set f [open $file]; set txt [read $f]; close $f
    set txt [regsub -all {\n\+} $txt " "]
    set cur ""
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".include"} {
            set p [string trim [lindex $w 1] {"'}]
            if {[file pathtype $p] ne "absolute"} { set p [file join [file dirname $file] $p] }
            readnet $p
        } elseif {$k eq ".subckt"} {
            set cur [lindex $w 1]
            set ports {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend ports $p } }
            dict set subs $cur [list $ports {}]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match -nocase x* $k]} {
            set e [dict get $subs $cur]
            dict set subs $cur [list [lindex $e 0] [concat [lindex $e 1] [list $w]]]
        }
    }
}
# flatten: list of {model d g s b L}
proc netcount::flat {sub map prefix} {
    variable subs
    lassign [dict get $subs $sub] ports lines
    set out {}
    foreach w $lines {
        set nodes {}; set params {}
        foreach t [lrange $w 1 end] { if {[string first = $t] >= 0} { lappend params $t } else { lappend nodes $t } }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set gn {}
        foreach n $nodes {
            if {[dict exists $map $n]} { lappend gn [dict get $map $n] } else { lappend gn $prefix$n }
        }
        if {[dict exists $subs $model]} {
            set m [dict create]
            foreach p [lindex [dict get $subs $model] 0] n $gn { dict set m $p $n }
            lappend out {*}[flat $model $m "$prefix[lindex $w 0]/"]
        } elseif {[string match sky130_fd_pr__* $model]} {
            set L ""
            foreach p $params { if {[regexp -nocase {^l=(.*)$} $p -> L]} break }
            lappend out [list $model {*}$gn $L]
        }
    }
    return $out
}
proc netcount::count {file top} {
    variable subs
    set subs [dict create]
    readnet $file
    if {![dict exists $subs $top]} { error "netcount: no subckt $top in $file" }
    set ports [lindex [dict get $subs $top] 0]
    set map [dict create]; foreach p $ports { dict set map $p $p }
    set devs [flat $top $map ""]
    # fixed nodes: ports and every gate net
    set fixed [dict create]
    foreach p $ports { dict set fixed $p 1 }
    foreach d $devs { dict set fixed [lindex $d 2] 1 }
    set cls [dict create]; set adj [dict create]
    foreach d $devs {
        lassign $d m dn g s b L
        foreach {n o} [list $dn $s $s $dn] {
            if {![dict exists $fixed $n]} { dict lappend adj $n [list $m $g $L $o] }
        }
    }
    foreach n [dict keys $adj] { dict set cls $n * }
    set nc 1
    while 1 {
        set new [dict create]; set ids [dict create]
        foreach n [lsort [dict keys $adj]] {
            set sig {}
            foreach a [dict get $adj $n] {
                lassign $a m g L o
                lappend sig [list $m $g $L [expr {[dict exists $cls $o] ? [dict get $cls $o] : $o}]]
            }
            set sig [list [dict get $cls $n] [lsort $sig]]
            if {![dict exists $ids $sig]} { dict set ids $sig "*[dict size $ids]" }
            dict set new $n [dict get $ids $sig]
        }
        set cls $new
        if {[dict size $ids] == $nc} break
        set nc [dict size $ids]
    }
    set logical [dict create]
    foreach d $devs {
        lassign $d m dn g s b L
        set a [expr {[dict exists $cls $dn] ? [dict get $cls $dn] : $dn}]
        set c [expr {[dict exists $cls $s] ? [dict get $cls $s] : $s}]
        dict set logical [list $m $g $L [lsort [list $a $c]]] 1
    }
    return [list [llength $devs] [dict size $logical]]
}

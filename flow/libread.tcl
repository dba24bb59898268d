# Small Liberty reader (tclsh): enough to find a cell/pin/arc table and
# interpolate it -- used on our .lib files and on the kit's hd .lib for
# comparisons.
namespace eval acro {
    # child groups {type name body} directly inside text; with TYPE/NAME,
    # stop at the first match
    proc lib_groups {text {want_type ""} {want_name "*"}} {
        set out {}
        set i 0
        while {[regexp -indices -start $i {([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*\{} $text m t a]} {
            set type [string range $text {*}$t]
            set name [string trim [string range $text {*}$a] "\" "]
            set j [expr {[lindex $m 1] + 1}]
            set depth 1
            while {$depth > 0} {
                set o [string first "\{" $text $j]; set c [string first "\}" $text $j]
                if {$c < 0} { error "unbalanced Liberty group $type ($name)" }
                if {$o >= 0 && $o < $c} { incr depth; set j [expr {$o+1}] } else { incr depth -1; set j [expr {$c+1}] }
            }
            set g [list $type $name [string range $text [expr {[lindex $m 1]+1}] [expr {$j-2}]]]
            if {$want_type ne ""} {
                if {$type eq $want_type && ($want_name eq "*" || $name eq $want_name)} { return [list $g] }
            } else {
                lappend out $g
            }
            set i $j
        }
        return $out
    }
    proc lib_find {text type name} {
        set g [lib_groups $text $type $name]
        return [expr {$g eq {} ? "" : [lindex $g 0 2]}]
    }
    proc lib_attr {text attr} {
        # simple attribute of this level only (ignores nested groups)
        set flat $text
        foreach g [lib_groups $text] { set flat [string map [list [lindex $g 2] ""] $flat] }
        if {[regexp "\\m$attr\\s*:\\s*\"?(\[^;\"\]*)\"?\\s*;" $flat -> v]} { return [string trim $v] }
        return ""
    }
    proc lib_numlist {s} {
        set s [string map {"\\\n" " " "\"" " " "," " "} $s]
        return [regexp -all -inline {[-+0-9.eE]+} $s]
    }
    variable libcache [dict create]
    proc lib_text {file} {
        variable libcache
        if {![dict exists $libcache $file]} {
            set ch [open $file]; dict set libcache $file [read $ch]; close $ch
        }
        return [dict get $libcache $file]
    }
    # the cell group of CELL (our short name, or a full kit name)
    variable cellcache [dict create]
    proc lib_cell {file cell} {
        variable cellcache
        set full [expr {[string match *__* $cell] ? $cell : "acrosync_hv__$cell"}]
        if {[dict exists $cellcache $file $full]} { return [dict get $cellcache $file $full] }
        set text [lib_text $file]
        # cut the text at the cell header, then take that one group
        set k [string first "cell (\"$full\")" $text]
        if {$k < 0} { set k [string first "cell ($full)" $text] }
        if {$k < 0} { error "no cell $full in $file" }
        set c [lib_find [string range $text $k [expr {$k + 2000000}]] cell $full]
        dict set cellcache $file $full $c
        return $c
    }
    # table values of an arc: pin OUT, related pin IN, table name (cell_rise ...)
    # (TT: only timing groups of that timing_type, e.g. setup_rising, hold_rising)
    proc lib_table {file cell out in tab {tt ""}} {
        set c [lib_cell $file $cell]
        set p [lib_find $c pin $out]
        foreach g [lib_groups $p] {
            lassign $g type name body
            if {$type ne "timing" && $type ne "internal_power"} continue
            if {[lib_attr $body related_pin] ne $in} continue
            if {$tt ne "" && [lib_attr $body timing_type] ne $tt} continue
            set t [lib_find $body $tab *]
            if {$t eq ""} continue
            set i2 {}
            regexp {index_1\s*\(([^)]*)\)} $t -> i1
            regexp {index_2\s*\(([^)]*)\)} $t -> i2
            regexp {values\s*\((.*)\)} $t -> vals
            return [list [lib_numlist $i1] [lib_numlist $i2] [lib_numlist $vals]]
        }
        error "no $tab[expr {$tt eq "" ? "" : " ($tt)"}] for $in->$out in $cell ($file)"
    }
    proc interp1 {idx x} {
        # segment k and fraction f (linear extrapolation at the ends)
        set n [llength $idx]
        set k 0
        while {$k < $n-2 && $x > [lindex $idx [expr {$k+1}]]} { incr k }
        set a [lindex $idx $k]; set b [lindex $idx [expr {$k+1}]]
        return [list $k [expr {($x - $a) / ($b - $a)}]]
    }
    # bilinear in (index_1, index_2): (slew, load) for delay tables; (constrained,
    # related) pin slews for our con_3x3 constraint tables
    proc lib_lookup {file cell out in tab slew load {tt ""}} {
        lassign [lib_table $file $cell $out $in $tab $tt] i1 i2 v
        if {$i2 eq {}} {
            # one-dimensional table (index_1 only)
            lassign [interp1 $i1 $slew] k1 f1
            return [expr {(1-$f1)*[lindex $v $k1] + $f1*[lindex $v [expr {$k1+1}]]}]
        }
        set n2 [llength $i2]
        lassign [interp1 $i1 $slew] k1 f1
        lassign [interp1 $i2 $load] k2 f2
        set v00 [lindex $v [expr {$k1*$n2 + $k2}]]
        set v01 [lindex $v [expr {$k1*$n2 + $k2 + 1}]]
        set v10 [lindex $v [expr {($k1+1)*$n2 + $k2}]]
        set v11 [lindex $v [expr {($k1+1)*$n2 + $k2 + 1}]]
        return [expr {(1-$f1)*((1-$f2)*$v00 + $f2*$v01) + $f1*((1-$f2)*$v10 + $f2*$v11)}]
    }
    # a simple attribute of a pin (min_pulse_width_high ...)
    proc lib_pin_attr {file cell pin attr} {
        return [lib_attr [lib_find [lib_cell $file $cell] pin $pin] $attr]
    }
    proc lib_pin_cap {file cell pin} {
        set p [lib_find [lib_cell $file $cell] pin $pin]
        return [lib_attr $p capacitance]
    }
}

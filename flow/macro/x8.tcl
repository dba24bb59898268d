# Magic batch: acrosync_x8, an 8-lane synchroniser bank tiled from the built
# cells by acro::macro::tile (below).  Every coordinate comes from
# tech/template.tcl / tech/rules.tcl and the built cells' .pins (sizes, pins)
# and .mag files (the lane cell's met1, to find free via1 landings).
#   ACRO_BUILD    build root: <cell>/acrosync_hv__<cell>.{mag,pins} (tap, fill_*)
#   ACRO_LANE     lane cell: sync2_1 (default) or sync3_1
#   ACRO_LANEDIR  folder of the lane cell's build (default ACRO_BUILD/<lane>);
#                 the damaged cases point it at a damaged build
#   ACRO_TOP      macro name (acrosync_x8)     ACRO_OUT  output folder
#   ACRO_DO       any of: drc gds lvs sim lef
# Writes in ACRO_OUT: TOP.mag, TOP.gds, TOP.magic_drc, TOP.lvs.spice
# (hierarchical, for netgen), TOP.pex.spice (flat, C to ground and coupling,
# cthresh 0, subckt TOP), TOP.lef, TOP.pins (size and pins, as a cell's).
#
# Floorplan (one lane per row, rows abutting, odd rows MX sharing rails):
#   row r:  tap | lane r | tap   (rows padded with fill_2/fill_1 to the widest)
#   CLK     one met2 spine over the lanes' CLK pins (all at one x), via1 on
#           each; low swing (0..VDDL) straight to the lanes' NMOS-only CLK gates
#   D[r]    met3 from the macro's left edge to a via1+via2 stack on lane r's D
#   Q[r]    met3 from a via1+via2 stack on lane r's Q to the right edge
#   VPWR/VGND  met2 straps at both ends, via1 on every rail of their net
#   VDDL    none: sync2_1/sync3_1 have no VDDL pin (internal level shifting)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech kit.tcl]
source [file join $root flow canon.tcl]

namespace eval acro::macro {
    proc rule {n} { return [::acro::rule $n] }
    proc t {n} { return [::acro::t $n] }
    proc fmt {x} { return [::acro::fmt $x] }
    proc rw {row cw} { set w 0.0; foreach c $row { set w [expr {$w + [dict get $cw $c]}] }; return $w }
    variable S {}   ;# shapes drawn: {layer net x0 y0 x1 y1}

    proc slurp {f} { set ch [open $f]; set t [read $ch]; close $ch; return $t }
    proc readpins {dir cell} {
        set f [file join $dir [t lib]__$cell.pins]
        if {![file exists $f]} { error "no built cell '$cell' ($f missing)" }
        set d [dict create pins {}]
        foreach line [split [string trim [slurp $f]] \n] {
            switch -- [lindex $line 0] {
                size { dict set d w [lindex $line 1] }
                pin  { dict set d pins [lindex $line 1] [lrange $line 2 end] }
            }
        }
        return $d
    }
    # the met1 of a built cell (metal1 and mcon paint), in um, from its .mag;
    # the .mag unit is the FIXED_BBOX width over the .pins width
    proc met1_rects {dir cell w} {
        set t [slurp [file join $dir [t lib]__$cell.mag]]
        if {![regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $t -> bx by]} { error "$cell.mag: no FIXED_BBOX" }
        set u [expr {$w / double($bx)}]
        set out {}; set layer ""
        foreach line [split $t \n] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {$layer in {metal1 viali} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                lappend out [list [expr {$a*$u}] [expr {$b*$u}] [expr {$c*$u}] [expr {$d*$u}]]
            }
        }
        return $out
    }
    # half sizes of the via pads (um)
    proc v1h {} { return [expr {[rule via_size]/2.0 + [rule m1_enc_via]}] }          ;# via1 as Magic draws it
    proc m1long {} { return [expr {[v1h] + [rule m1_enc_via_dir] - [rule m1_enc_via]}] }
    proc m2long {} { return [expr {[v1h] + [rule m2_enc_via_dir] - [rule m2_enc_via]}] }
    proc v2h {} { return [expr {[rule via2_size]/2.0 + [rule m2_enc_via2]}] }       ;# via2 as Magic draws it
    proc m2v2long {} { return [expr {[rule via2_size]/2.0 + [rule m2_enc_via2_dir]}] }
    proc m3h {} { return [expr {max([rule m3_width]/2.0, [rule via2_size]/2.0 + [rule m3_enc_via2])}] }

    # x of a via1 on a met1 pin (cell coordinates): the met1 pad (long along
    # the wire) inside the pin's wire, every other met1 shape met1.2 away.
    # from = left | right: the first free x scanning from that end.
    proc access_x {rects pin from} {
        lassign $pin - - - px0 py0 px1 py1
        set g [rule grid]; set sp [rule m1_space]
        set hx [m1long]; set hy [v1h]
        set yc [expr {($py0 + $py1)/2.0}]
        set n0 [expr {int(ceil(($px0 + $hx)/$g - 1e-9))}]
        set n1 [expr {int(floor(($px1 - $hx)/$g + 1e-9))}]
        if {$n1 < $n0} { error "pin wire [fmt $px0]..[fmt $px1] shorter than a via1 pad" }
        set ns [expr {$from eq "left" ? [list $n0 $n1 1] : [list $n1 $n0 -1]}]
        lassign $ns a b s
        for {set n $a} {$s > 0 ? $n <= $b : $n >= $b} {incr n $s} {
            set x [expr {$n*$g}]
            set ok 1
            foreach r $rects {
                lassign $r x0 y0 x1 y1
                # the pin's own wire (and its mcons)
                if {$x0 >= $px0 - 1e-6 && $x1 <= $px1 + 1e-6 && $y0 >= $py0 - 1e-6 && $y1 <= $py1 + 1e-6} continue
                if {$x0 < $x + $hx + $sp - 1e-6 && $x1 > $x - $hx - $sp + 1e-6 &&
                    $y0 < $yc + $hy + $sp - 1e-6 && $y1 > $yc - $hy - $sp + 1e-6} { set ok 0; break }
            }
            if {$ok} { return $x }
        }
        error "no free via1 landing on the pin at [fmt $px0]..[fmt $px1]"
    }

    proc shape {layer net x0 y0 x1 y1} {
        variable S
        ::acro::paint_rect $layer $x0 $y0 $x1 $y1
        lappend S [list $layer $net $x0 $y0 $x1 $y1]
    }
    proc snap {x} { set g [rule grid]; return [expr {round($x/$g)*$g}] }
    # pin y range of a cell pin in row r (odd rows mirrored about the row centre)
    proc row_y {r y0 y1} {
        set h [t row_h]
        if {$r % 2} { return [list [snap [expr {($r+1)*$h - $y1}]] [snap [expr {($r+1)*$h - $y0}]]] }
        return [list [snap [expr {$r*$h + $y0}]] [snap [expr {$r*$h + $y1}]]]
    }
    # shapes of different nets on one metal layer keep their spacing
    proc check_spacing {} {
        variable S
        set sp [dict create metal2 [rule m2_space] metal3 [rule m3_space]]
        foreach a $S {
            lassign $a la na ax0 ay0 ax1 ay1
            if {![dict exists $sp $la]} continue
            foreach b $S {
                lassign $b lb nb bx0 by0 bx1 by1
                if {$lb ne $la || $nb eq $na} continue
                set s [dict get $sp $la]
                if {$ax0 < $bx1 + $s - 1e-6 && $bx0 < $ax1 + $s - 1e-6 && $ay0 < $by1 + $s - 1e-6 && $by0 < $ay1 + $s - 1e-6} {
                    error "macro: $la of $na and $nb closer than [fmt $s]: $a / $b"
                }
            }
        }
    }

    # ------------------------------------------------------------ the tiler
    # top: macro name; lane: lane cell; lanedir: its build folder; nl: lanes
    proc tile {top lane lanedir build nl} {
        variable S
        set S {}
        set h [t row_h]
        units microns
        load $top
        # cells and widths
        set L [readpins $lanedir $lane]
        foreach p {D CLK Q} { if {![dict exists $L pins $p]} { error "lane cell $lane has no pin $p" } }
        if {[dict exists $L pins VDDL]} { error "lane cell $lane has a VDDL pin: this tiler has no VDDL strap" }
        set cw [dict create $lane [dict get $L w]]
        foreach c {tap fill_1 fill_2} { dict set cw $c [dict get [readpins [file join $build $c] $c] w] }
        set dirs [dict create $lane $lanedir tap [file join $build tap] fill_1 [file join $build fill_1] fill_2 [file join $build fill_2]]
        # rows: tap | lane | (fill) | tap, padded to the widest row
        set rows {}
        for {set r 0} {$r < $nl} {incr r} { lappend rows [list tap $lane tap] }
        set W 0.0
        foreach row $rows { set W [expr {max($W, [rw $row $cw])}] }
        set prow {}
        foreach row $rows {
            set gap [expr {$W - [rw $row $cw]}]
            set fill {}
            foreach f {fill_2 fill_1} {
                while {$gap >= [dict get $cw $f] - 1e-6} { lappend fill $f; set gap [expr {$gap - [dict get $cw $f]}] }
            }
            if {$gap > 1e-6} { error "row gap $gap is off the site grid" }
            lappend prow [concat [lrange $row 0 end-1] $fill [lindex $row end]]
        }
        # place
        set laneX {}
        set r 0
        foreach row $prow {
            set x 0.0
            set y [expr {$r * $h}]
            set i 0
            foreach c $row {
                addpath [dict get $dirs $c]
                box values {*}[::acro::um [snap $x] [snap $y] [snap $x] [snap $y]]
                if {$r % 2} { getcell [t lib]__$c v } else { getcell [t lib]__$c }
                if {$c eq $lane} { identify lane$r; dict set laneX $r [snap $x] } else { identify ${c}_${r}_$i }
                set x [expr {$x + [dict get $cw $c]}]
                incr i
            }
            incr r
        }
        set W [snap $W]
        set H [snap [expr {$nl * $h}]]
        # via1 landings on the lane's pins (cell x), one per pin for every row
        set m1 [met1_rects $lanedir $lane [dict get $L w]]
        set ax [dict create CLK [access_x $m1 [dict get $L pins CLK] left] \
                            D   [access_x $m1 [dict get $L pins D] left] \
                            Q   [access_x $m1 [dict get $L pins Q] right]]
        set v1 [v1h]; set l1 [m1long]; set l2 [m2long]; set v2 [v2h]; set l22 [m2v2long]; set m3 [m3h]
        # ---- CLK spine
        set xs ""
        set ylo ""; set yhi ""
        for {set r 0} {$r < $nl} {incr r} {
            set x [expr {[dict get $laneX $r] + [dict get $ax CLK]}]
            if {$xs ne "" && abs($x - $xs) > 1e-6} { error "lanes' CLK pins not on one x" }
            set xs $x
            lassign [dict get $L pins CLK] - - - - py0 - py1
            lassign [row_y $r $py0 $py1] y0 y1
            set yc [snap [expr {($y0+$y1)/2.0}]]
            shape metal1 CLK [expr {$x-$l1}] [expr {$yc-$v1}] [expr {$x+$l1}] [expr {$yc+$v1}]
            shape via1 CLK [expr {$x-$v1}] [expr {$yc-$v1}] [expr {$x+$v1}] [expr {$yc+$v1}]
            if {$yhi eq "" || $yc > $yhi} { set yhi $yc }
        }
        set spine [list [expr {$xs-$v1}] 0.0 [expr {$xs+$v1}] [expr {$yhi+$l2}]]
        shape metal2 CLK {*}$spine
        # ---- D and Q: via1 + met2 pad + via2, met3 to the macro edge
        set dpins {}; set qpins {}
        for {set r 0} {$r < $nl} {incr r} {
            foreach p {D Q} {
                set x [expr {[dict get $laneX $r] + [dict get $ax $p]}]
                lassign [dict get $L pins $p] - - - - py0 - py1
                lassign [row_y $r $py0 $py1] y0 y1
                set yc [snap [expr {($y0+$y1)/2.0}]]
                set net $p\[$r\]
                shape metal1 $net [expr {$x-$l1}] [expr {$yc-$v1}] [expr {$x+$l1}] [expr {$yc+$v1}]
                shape via1 $net [expr {$x-$v1}] [expr {$yc-$v1}] [expr {$x+$v1}] [expr {$yc+$v1}]
                set hx [expr {max($l2, $l22)}]; set hy [expr {max($v1, $v2)}]
                shape metal2 $net [expr {$x-$hx}] [expr {$yc-$hy}] [expr {$x+$hx}] [expr {$yc+$hy}]
                shape via2 $net [expr {$x-$v2}] [expr {$yc-$v2}] [expr {$x+$v2}] [expr {$yc+$v2}]
                if {$p eq "D"} { set r3 [list 0.0 [expr {$yc-$m3}] [expr {$x+$m3}] [expr {$yc+$m3}]]; lappend dpins $net $r3
                } else { set r3 [list [expr {$x-$m3}] [expr {$yc-$m3}] $W [expr {$yc+$m3}]]; lappend qpins $net $r3 }
                shape metal3 $net {*}$r3
            }
        }
        # ---- power straps: met2 at both ends, via1 on each rail of the net
        set T [readpins [file join $build tap] tap]
        set gy [expr {([lindex [dict get $T pins VGND] 4] + [lindex [dict get $T pins VGND] 6])/2.0}]
        set sw [expr {2*$v1}]; set s2 [rule m2_space]
        set straps {}
        set xl [expr {$s2/2.0}]
        set xr [expr {$W - $s2/2.0 - $sw}]
        dict set straps VGND [list $xl $xr]
        dict set straps VPWR [list [expr {$xl + $sw + $s2}] [expr {$xr - $sw - $s2}]]
        set ppins {}
        foreach net {VPWR VGND} {
            foreach x0 [dict get $straps $net] {
                set r2 [list $x0 [expr {-$l2}] [expr {$x0+$sw}] [expr {$H+$l2}]]
                shape metal2 $net {*}$r2
                lappend ppins $net $r2
                for {set k 0} {$k <= $nl} {incr k} {
                    # rail k (y = k*h): the bottom rail of row k (or top of row k-1)
                    set r [expr {min($k, $nl-1)}]
                    set bottom [expr {$k < $nl}]
                    set isg [expr {($r % 2 == 0) == $bottom}]
                    if {abs($gy) > 1e-6} { error "tap VGND pin is not on the row's bottom edge" }
                    if {($net eq "VGND") != $isg} continue
                    set y [snap [expr {$k*$h}]]
                    shape via1 $net $x0 [expr {$y-$v1}] [expr {$x0+$sw}] [expr {$y+$v1}]
                }
            }
        }
        check_spacing
        # ---- labels and ports: CLK, D[..], Q[..], VPWR, VGND
        set n 0
        set plist [list CLK [list input clock metal2 {*}$spine]]
        foreach {p r3} $dpins { lappend plist $p [list input signal metal3 {*}$r3] }
        foreach {p r3} $qpins { lappend plist $p [list output signal metal3 {*}$r3] }
        foreach {p r2} $ppins {
            if {[dict exists $plist $p]} continue
            lappend plist $p [list inout [expr {$p eq "VPWR" ? "power" : "ground"}] metal2 {*}$r2]
        }
        foreach {p d} $plist {
            lassign $d cl use layer x0 y0 x1 y1
            box values {*}[::acro::um $x0 $y0 $x1 $y1]
            label $p c $layer
            port $p make [incr n]
            port $p class $cl
            port $p use $use
        }
        box values {*}[::acro::um 0 0 $W $H]
        property FIXED_BBOX [box values]
        return [dict create w $W h $H pins $plist rows $prow access $ax]
    }
}

locking disable
if {[catch {
    set top  $env(ACRO_TOP)
    set out  $env(ACRO_OUT)
    set do   $env(ACRO_DO)
    set lane [expr {[info exists env(ACRO_LANE)] ? $env(ACRO_LANE) : "sync2_1"}]
    set lanedir [expr {[info exists env(ACRO_LANEDIR)] && $env(ACRO_LANEDIR) ne "" ? $env(ACRO_LANEDIR) : [file join $env(ACRO_BUILD) $lane]}]
    set M [acro::macro::tile $top $lane $lanedir $env(ACRO_BUILD) 8]
    select top cell
    set here [pwd]
    cd $out
    save $top
    cd $here
    # interface record, as a cell's .pins
    set f [open [file join $out $top.pins] w]
    puts $f "size [acro::fmt [dict get $M w]] [acro::fmt [dict get $M h]]"
    foreach {p d} [dict get $M pins] {
        lassign $d cl use layer x0 y0 x1 y1
        puts $f "pin $p $cl $use $layer [acro::fmt $x0] [acro::fmt $y0] [acro::fmt $x1] [acro::fmt $y1]"
    }
    puts $f "rows [dict get $M rows]"
    puts $f "access [dict get $M access]"
    close $f
    # extraction first: the drc(full) style or a GDS write before it loses the
    # MV NMOS devices in extraction (Magic 8.3)
    if {"lvs" in $do || "sim" in $do} {
        extract path $out
        extract all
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
    # GDS after extraction: writing it first loses the MV NMOS in extraction
    if {"gds" in $do} { gds write [file join $out $top.gds] }
    if {"lef" in $do} {
        property LEFclass BLOCK
        lef write [file join $out $top.lef] -toplayer
    }
} err]} {
    puts stderr "macro: $err\n$::errorInfo"
    exit 1
}
quit -noprompt

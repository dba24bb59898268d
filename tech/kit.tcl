# acrosync_hv -- the Magic layout kit.  Procs that paint and label; a cell's
# layout.tcl calls only these, with values from the rule table and template.
# Runs inside Magic (sky130A tech).  Units: micrometres (converted to the
# 0.005 um internal grid by acro::iu; off-grid values are an error, not a snap).
source [file join [file dirname [info script]] template.tcl]

namespace eval acro {
    variable C [dict create]   ;# the cell being built

    proc iu {x} {
        set g [rule grid]
        set n [expr {round($x / $g)}]
        if {abs($n * $g - $x) > 1e-6} { error "acro: coordinate $x is off the [rule grid] um grid" }
        return $n
    }
    # a coordinate list in Magic's um syntax, each value checked on the grid
    proc um {args} {
        set r {}
        foreach x $args { iu $x; lappend r [format %.3f $x] }
        return $r
    }
    # diffusion and tap rectangles are kept: the layers Magic generates from
    # them (implants) get mask hints at the cell edges (edge_hints)
    variable DIFFS {mvndiff mvpdiff mvnsubdiff mvpsubdiff}
    proc paint_rect {layer x0 y0 x1 y1} {
        variable C; variable DIFFS
        box values {*}[um $x0 $y0 $x1 $y1]
        paint $layer
        if {$layer in $DIFFS} { dict lappend C diffs [list $layer $x0 $y0 $x1 $y1] }
    }
    proc rect_c {layer xc yc hw hh} {
        paint_rect $layer [expr {$xc-$hw}] [expr {$yc-$hh}] [expr {$xc+$hw}] [expr {$yc+$hh}]
    }
    # a square contact/via cut centred at (xc,yc)
    proc cut {layer xc yc} {
        set h [expr {[rule licon_size] / 2.0}]
        rect_c $layer $xc $yc $h $h
    }
    proc note {key args} { variable C; dict set C $key {*}$args }

    # ---------------------------------------------------------------- cell
    # mode "split": NMOS and PMOS gates of a column may differ (see template)
    proc cell_begin {name {mode normal}} {
        variable C
        if {$mode ni {normal split}} { error "acro::cell_begin: mode '$mode' is not normal or split" }
        set C [dict create name [t lib]__$name short $name w 0 pins {} wires {} strips {} split [expr {$mode eq "split"}]]
        units microns
        load [dict get $C name]
        box values 0 0 0 0
    }
    # rails and nwell across the whole width (painted first: wells before diffusion)
    proc frame {w} {
        variable C
        dict set C w $w
        set rh [t rail_half]; set h [t row_h]
        paint_rect nwell 0 [t nwell_bot] $w [t nwell_top]
        paint_rect metal1 0 [expr {-$rh}] $w $rh
        paint_rect metal1 0 [expr {$h-$rh}] $w [expr {$h+$rh}]
    }
    proc width_for {span} {
        set sw [t site_w]
        return [expr {ceil(($span - 1e-9) / $sw) * $sw}]
    }
    # li strip up to the rail mcon of a supply (VGND bottom, VPWR top)
    proc rail_tie {x net} {
        set m [rule mcon_size]; set h [t row_h]
        set hw [expr {[rule li_width] / 2.0}]
        if {$net eq "VGND"} {
            set y [expr {[t rail_mcon_y0] + $m/2.0}]
        } else {
            set y [expr {$h - [t rail_mcon_y0] - $m/2.0}]
        }
        cut mcon $x $y
        return [list [expr {$y - $m/2.0}] [expr {$y + $m/2.0}]]
    }

    # ------------------------------------------------------- gate matrix
    # cols: list of columns, left to right, alternating diffusion and gate:
    #   {d NNET PNET}        diffusion column; NET = a net (contacted),
    #                        "-" (diffusion, no contact), "." (no diffusion)
    #   {t}                  a tap (ptap + ntap, as the tap cell) between two
    #                        diffusion columns: keeps long cells latch-up safe
    #   {g NET WN WP ?L?}    gate column; WN/WP 0 = no device on that side;
    #                        NET may be {NNET PNET} is not allowed (one poly).
    # Two consecutive d columns are a diffusion break (dd_pitch apart).
    proc gm {cols {minw 0}} {
        variable C
        set L0 [device nfet lmin]
        # x positions
        set x 0.0; set prev ""; set xs {}; set ci 0
        foreach c $cols {
            if {$prev eq ""} { lappend xs $x; set prev [lindex $c 0]; set pc $c; incr ci; continue }
            set k [lindex $c 0]
            set tsp [expr {[t cont_ext] + [t edge_margin] + [t tap_w]/2.0}]
            if {$prev eq ""} {
                if {$k ne "d"} { error "acro::gm: first column must be a diffusion column" }
            } elseif {$k eq "t" || $prev eq "t"} {
                if {($k eq "t" && $prev ne "d") || ($prev eq "t" && $k ne "d")} { error "acro::gm: a tap column {t} stands between two diffusion columns" }
                set x [expr {$x + $tsp}]
            } elseif {$k eq "d" && $prev eq "d"} {
                set x [expr {$x + [t dd_pitch]}]
            } elseif {$k eq "g"} {
                set L [expr {[llength $c] > 4 ? [lindex $c 4] : $L0}]
                set x [expr {$x + [gate_half_pitch $L] + [narrow_extra $cols [expr {$ci-1}] $ci]}]
            } elseif {$k eq "d"} {
                set L [expr {[llength $pc] > 4 ? [lindex $pc 4] : $L0}]
                set x [expr {$x + [gate_half_pitch $L] + [narrow_extra $cols $ci [expr {$ci-1}]]}]
            } else { error "acro::gm: two gate columns in a row" }
            lappend xs $x; set prev $k; set pc $c; incr ci
        }
        if {$prev ne "d"} { error "acro::gm: last column must be a diffusion column" }
        # side margins, from the extreme column to the cell edge: any
        # diffusion edge_margin from the edge; NMOS diffusion nmos_edge_margin
        # (hvntm.2/2 + hvntm.3), so the HVNTM Magic grows from it keeps hvntm.2
        # to whatever abuts (HVNTM cannot be hinted to the edge: a fill_1 is
        # narrower than hvntm.2)
        set ce [t cont_ext]
        lassign [ndiff_reach $cols $xs] rl rr
        set mL [expr {max($ce + [t edge_margin], [t nmos_edge_margin] + $rl)}]
        set mR [expr {max($ce + [t edge_margin], [t nmos_edge_margin] + $rr)}]
        set span [expr {$x + $mL + $mR}]
        set w [width_for [expr {max($span, $minw)}]]
        set g [rule grid]
        set q [t diff_quantum]
        set off [expr {$mL + floor(($w - $span) / 2.0 / $q + 1e-9) * $q}]
        set xs2 {}
        foreach x $xs { lappend xs2 [expr {round(($x + $off)/$g)*$g}] }
        frame $w
        dict set C cols $cols
        dict set C xs $xs2
        gm_paint $cols $xs2
        foreach c $cols x $xs2 {
            if {[lindex $c 0] eq "t"} { tap_paint [expr {$x - [t tap_w]/2.0}] }
        }
        return $w
    }
    # how far the NMOS diffusion of a gate matrix reaches past its first and
    # last columns (xs not yet offset), as gm_paint draws it: a contacted end
    # cont_ext past its column (or up to poly.4 short of a narrower gate
    # beyond it), an uncontacted end at its column.  Negative: it stops
    # inside; no NMOS at all: -inf on both sides.
    proc ndiff_reach {cols xs} {
        set L0 [device nfet lmin]; set ce [t cont_ext]
        set n [llength $cols]
        set lo Inf; set hi -Inf
        for {set i 0} {$i < $n} {incr i} {
            set c [lindex $cols $i]
            if {[lindex $c 0] ne "g" || [lindex $c 2] == 0} continue
            set W [lindex $c 2]
            foreach end {l r} k [list [expr {$i-1}] [expr {$i+1}]] j [list [expr {$i-2}] [expr {$i+2}]] {
                set xc [lindex $xs $k]; set sgn [expr {$end eq "l" ? -1 : 1}]
                set e $xc
                if {[lindex $cols $k 1] ne "-"} {
                    set e [expr {$xc + $sgn*$ce}]
                    if {$j >= 0 && $j < $n && [lindex $cols $j 0] eq "g"} {
                        set wo [lindex $cols $j 2]
                        set Lo [expr {[llength [lindex $cols $j]] > 4 ? [lindex $cols $j 4] : $L0}]
                        if {$wo > 0 && $wo < $W} {
                            set lim [expr {abs([lindex $xs $j] - $xc) - $Lo/2.0 - [rule poly_diff_space]}]
                            set e [expr {$xc + $sgn*max($ce, $lim)}]
                        }
                    }
                }
                set lo [expr {min($lo, $e)}]; set hi [expr {max($hi, $e)}]
            }
        }
        return [list [expr {[lindex $xs 0] - $lo}] [expr {$hi - [lindex $xs end]}]]
    }
    # extra distance between contacted column dc and gate gi when the gate
    # across the column is wider on some side: the wider diffusion must
    # overhang its gate (poly.7) and clear the narrower gate's poly (poly.4).
    proc narrow_extra {cols dc gi} {
        set og [expr {2*$dc - $gi}]
        if {$og < 0 || $og >= [llength $cols]} { return 0 }
        if {[lindex $cols $og 0] ne "g"} { return 0 }
        set q [t diff_quantum]
        set need [expr {ceil(([rule diff_ext_gate] + [rule poly_diff_space]
                        - [rule licon_size] - 2*[rule licon_gate_space]) / $q - 1e-9) * $q}]
        foreach si {1 2} {
            set net [lindex $cols $dc $si]
            if {$net eq "-" || $net eq "."} continue
            set a [lindex $cols $gi [expr {$si+1}]]; set b [lindex $cols $og [expr {$si+1}]]
            if {$a > 0 && $b > 0 && $a < $b} { return [expr {max(0.0, $need)}] }
        }
        return 0
    }
    proc side_y {side W} {
        if {$side eq "n"} {
            return [list [t ndiff_bot] [expr {[t ndiff_bot] + $W}]]
        }
        return [list [expr {[t pdiff_top] - $W}] [t pdiff_top]]
    }
    proc gm_paint {cols xs} {
        variable C
        set L0 [device nfet lmin]
        set n [llength $cols]
        set ce [t cont_ext]
        # 1. diffusion, one segment per device
        for {set i 0} {$i < $n} {incr i} {
            set c [lindex $cols $i]
            if {[lindex $c 0] ne "g"} continue
            set L [expr {[llength $c] > 4 ? [lindex $c 4] : $L0}]
            foreach side {n p} W [lrange $c 2 3] kind {nfet pfet} {
                if {$W == 0} continue
                if {$W < [device $kind wmin]} { error "acro::gm: $kind W=$W below [device $kind wmin] (difftap.2)" }
                if {$kind eq "nfet" && $W < [t wn_min] - 1e-9} { error "acro::gm: nfet W=$W below [t wn_min] (HVI would get grow-min tabs)" }
                set wmax [expr {[dict get $C split] ? [t w${side}_split_max] : [t w${side}_max]}]
                if {$W > $wmax + 1e-9} { error "acro::gm: $kind W=$W above the template's $wmax" }
                set si [expr {$side eq "n" ? 1 : 2}]
                set xl [lindex $xs [expr {$i-1}]]; set xr [lindex $xs [expr {$i+1}]]
                set nl [lindex $cols [expr {$i-1}] $si]; set nr [lindex $cols [expr {$i+1}] $si]
                if {$nl eq "." || $nr eq "."} { error "acro::gm: $kind at column $i lacks diffusion beside it" }
                lassign [side_y $side $W] y0 y1
                # contacted ends: full height reaches the contact enclosure
                # unless a narrower gate sits across the column, whose poly
                # the wider diffusion must clear (poly.4): then only the
                # narrower height reaches the contact.
                set parts [list [list $xl $xr $y0 $y1]]
                foreach end {l r} j [list [expr {$i-2}] [expr {$i+2}]] nn [list $nl $nr] {
                    if {$nn eq "-"} continue
                    set xc [expr {$end eq "l" ? $xl : $xr}]
                    set sgn [expr {$end eq "l" ? -1 : 1}]
                    set wo 0
                    if {$j >= 0 && $j < $n && [lindex $cols $j 0] eq "g"} {
                        set wo [lindex $cols $j [expr {$si + 1}]]
                        set Lo [expr {[llength [lindex $cols $j]] > 4 ? [lindex $cols $j 4] : $L0}]
                    }
                    if {$wo > 0 && $wo < $W} {
                        set dgo [expr {abs([lindex $xs $j] - $xc)}]
                        set lim [expr {$dgo - $Lo/2.0 - [rule poly_diff_space]}]
                        lappend parts [list $xc [expr {$xc + $sgn*$lim}] $y0 $y1]
                        lassign [side_y $side $wo] a0 a1
                        lappend parts [list $xc [expr {$xc + $sgn*$ce}] $a0 $a1]
                    } else {
                        lappend parts [list $xc [expr {$xc + $sgn*$ce}] $y0 $y1]
                    }
                }
                foreach pt $parts {
                    lassign $pt a b y0 y1
                    paint_rect [device $kind diff] [expr {min($a,$b)}] $y0 [expr {max($a,$b)}] $y1
                }
            }
        }
        # 2. poly gates and their contacts (pc in the N/P gap)
        set pext [rule poly_ext_gate]
        for {set i 0} {$i < $n} {incr i} {
            set c [lindex $cols $i]
            if {[lindex $c 0] ne "g"} continue
            lassign $c - net wn wp
            set L [expr {[llength $c] > 4 ? [lindex $c 4] : $L0}]
            set x [lindex $xs $i]
            set pe [rule poly_enc_licon_dir]; set le [rule li_enc_licon_dir]
            if {![dict get $C split]} {
                set rows [list [list $net [t pc_y0] [t pc_y1] $wn $wp g]]
            } elseif {[llength $net] == 2} {
                if {$wn == 0 || $wp == 0} { error "acro::gm: split gate {$net} at column $i needs both devices" }
                set rows [list [list [lindex $net 0] [t pcA_y0] [t pcA_y1] $wn 0 gn] \
                               [list [lindex $net 1] [t pcB_y0] [t pcB_y1] 0 $wp gp]]
            } elseif {$wn > 0} {
                set rows [list [list $net [t pcA_y0] [t pcA_y1] $wn $wp g]]
            } else {
                set rows [list [list $net [t pcB_y0] [t pcB_y1] $wn $wp g]]
            }
            foreach row $rows {
                lassign $row gnet c0 c1 rn rp key
                set y0 [expr {$c0 - $pe}]; set y1 [expr {$c1 + $pe}]
                if {$rn > 0} { set y0 [expr {[t ndiff_bot] - $pext}] }
                if {$rp > 0} { set y1 [expr {[t pdiff_top] + $pext}] }
                paint_rect poly [expr {$x - $L/2.0}] $y0 [expr {$x + $L/2.0}] $y1
                cut pc $x [expr {($c0 + $c1) / 2.0}]
                set ly0 [expr {$c0 - $le}]; set ly1 [expr {$c1 + $le}]
                if {$gnet eq "VGND" || $gnet eq "VPWR"} {
                    lassign [rail_tie $x $gnet] my0 my1
                    set ly0 [expr {min($ly0,$my0)}]; set ly1 [expr {max($ly1,$my1)}]
                }
                dict set C strips $i:$key [list $gnet $x $ly0 $ly1]
            }
        }
        # 3. diffusion contacts and li strips
        for {set i 0} {$i < $n} {incr i} {
            set c [lindex $cols $i]
            if {[lindex $c 0] ne "d"} continue
            set x [lindex $xs $i]
            set sp {}
            foreach side {n p} si {1 2} kind {nfet pfet} {
                set net [lindex $c $si]
                if {$net eq "-" || $net eq "."} continue
                # contact stack spans the narrowest device beside the column
                set W 1e9
                foreach j [list [expr {$i-1}] [expr {$i+1}]] {
                    if {$j < 0 || $j >= $n} continue
                    set gc [lindex $cols $j]
                    if {[lindex $gc 0] ne "g"} continue
                    set wj [lindex $gc [expr {$si + 1}]]
                    if {$wj > 0 && $wj < $W} { set W $wj }
                }
                if {$W == 1e9} { error "acro::gm: contact '$net' at column $i touches no $kind" }
                lassign [side_y $side $W] y0 y1
                set e [rule diff_enc_licon_dir]; set lc [rule licon_size]; set ls [rule licon_space]
                set nc [expr {int(floor(($y1 - $y0 - 2*$e + $ls) / ($lc + $ls) + 1e-9))}]
                set used [expr {$nc*$lc + ($nc-1)*$ls}]
                set g [rule grid]
                set cy0 [expr {round((($y0 + $y1 - $used)/2.0)/$g)*$g}]
                for {set k 0} {$k < $nc} {incr k} {
                    set yc [expr {$cy0 + $lc/2.0 + $k*($lc+$ls)}]
                    cut [device $kind cont] $x $yc
                }
                set ly0 [expr {$cy0 - [rule li_enc_licon_dir]}]
                set ly1 [expr {$cy0 + $used + [rule li_enc_licon_dir]}]
                if {($side eq "n" && $net eq "VGND") || ($side eq "p" && $net eq "VPWR")} {
                    lassign [rail_tie $x $net] my0 my1
                    set ly0 [expr {min($ly0,$my0)}]; set ly1 [expr {max($ly1,$my1)}]
                } elseif {$net eq "VGND" || $net eq "VPWR"} {
                    error "acro::gm: $net on the wrong side at column $i"
                }
                dict set sp $side [list $net $x $ly0 $ly1]
            }
            if {[dict exists $sp n] && [dict exists $sp p] &&
                [lindex [dict get $sp n] 0] eq [lindex [dict get $sp p] 0]} {
                lassign [dict get $sp n] net x a0 a1
                lassign [dict get $sp p] - - b0 b1
                dict set C strips $i:n [list $net $x $a0 $b1]
            } else {
                dict for {side s} $sp { dict set C strips $i:$side $s }
            }
        }
    }

    # -------------------------------------------------------------- wires
    # met1 wire of NET on a track, with mcons on every li strip of NET
    # (or only on the columns listed), li strips stretched to reach it.
    # REACH (a column index): the wire also runs on to that column, giving a
    # pin a stretch where the router can drop its via1.
    proc wire {net track {only {}} {reach {}}} {
        variable C
        set y [track_y $track]
        if {$track == 0 || $track == [t ntracks]-1} { error "acro::wire: track $track is under a rail" }
        set m2 [expr {[rule mcon_size]/2.0}]
        set xs {}
        dict for {key s} [dict get $C strips] {
            lassign $s snet x y0 y1
            set col [lindex [split $key :] 0]
            if {$snet ne $net} continue
            if {$only ne {} && $col ni $only} continue
            set y0 [expr {min($y0, $y-$m2)}]; set y1 [expr {max($y1, $y+$m2)}]
            dict set C strips $key [list $snet $x $y0 $y1]
            cut mcon $x $y
            lappend xs $x
            set cs [expr {[dict exists $C cuts] ? [dict get $C cuts] : {}}]
            dict lappend cs $net [list $x $y]
            dict set C cuts $cs
        }
        if {$xs eq {}} { error "acro::wire: net $net has no strip to connect" }
        set xs [lsort -real $xs]
        set hl [expr {max([t wire_min_len]/2.0, [rule mcon_size]/2.0 + [rule m1_enc_mcon_dir])}]
        set hl [expr {ceil($hl / [rule grid] - 1e-9) * [rule grid]}]
        set x0 [expr {[lindex $xs 0] - $hl}]; set x1 [expr {[lindex $xs end] + $hl}]
        if {$reach ne {}} {
            set xr [lindex [dict get $C xs] $reach]
            set x0 [expr {min($x0, $xr - $hl)}]; set x1 [expr {max($x1, $xr + $hl)}]
        }
        set hh [t wire_half_h]
        paint_rect metal1 $x0 [expr {$y-$hh}] $x1 [expr {$y+$hh}]
        set ws [dict get $C wires]
        dict lappend ws $net [list $x0 [expr {$y-$hh}] $x1 [expr {$y+$hh}]]
        dict set C wires $ws
    }
    # Assign a track to every net that has strips but no wire yet (rails and
    # nets already wired by acro::wire are left as they are, and block their
    # tracks), then wire them.  Constraints: wires of different nets on one
    # track keep met1.2 apart; in every column the stretched li strips keep
    # li.3 apart (a lower strip's net runs below an upper strip's net).
    # Depth-first search, most constrained net first; deterministic.
    # ACCESS: the cell's signal pins.  A block's router reaches a met1 pin with
    # a via1 whose met1 pad (via.1a + via.4a/via.5a) is taller than the wire,
    # so each pin keeps a stretch where both neighbouring tracks are free for
    # met1.2 beside the pad (never beside a rail: tracks 1 and ntracks-2 are
    # no pin tracks).
    proc autowire {{access {}}} {
        variable C
        variable AW
        set hl [expr {max([t wire_min_len]/2.0, [rule mcon_size]/2.0 + [rule m1_enc_mcon_dir])}]
        set hl [expr {ceil($hl / [rule grid] - 1e-9) * [rule grid]}]
        set m2 [expr {[rule mcon_size]/2.0}]
        set tr {}
        for {set k 1} {$k < [t ntracks]-1} {incr k} { lappend tr $k }
        set fixed [dict keys [dict get $C wires]]
        # nets to route and their spans; blocked (track span) of existing wires
        set span {}
        dict for {key s} [dict get $C strips] {
            lassign $s net x y0 y1
            if {$net in {VGND VPWR} || $net in $fixed} continue
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a,$x-$hl)}] [expr {max($b,$x+$hl)}]]
            } else { dict set span $net [list [expr {$x-$hl}] [expr {$x+$hl}]] }
        }
        set blocked {}
        dict for {net rs} [dict get $C wires] {
            foreach r $rs {
                lassign $r x0 y0 x1 y1
                set k [expr {round((($y0+$y1)/2.0 - [track_y 0]) / [t track_pitch])}]
                lappend blocked [list $k $x0 $x1]
            }
        }
        # per column: strips bottom to top
        set cols {}
        dict for {key s} [dict get $C strips] {
            lassign $s net x y0 y1
            dict lappend cols [format %.3f $x] [list $net $y0 $y1]
        }
        set pairs {}
        dict for {x ss} $cols {
            set ss [lsort -real -index 1 $ss]
            for {set i 0} {$i < [llength $ss]-1} {incr i} {
                lappend pairs [list {*}[lindex $ss $i] {*}[lindex $ss [expr {$i+1}]]]
            }
        }
        # candidate tracks per net, alone against fixed strips and wires
        # pins wired by hand keep their window too: {net {track x0 x1} ...}
        set fixacc {}
        foreach a $access {
            if {[dict exists $span $a] || ![dict exists $C wires $a]} continue
            foreach r [dict get $C wires $a] {
                lassign $r x0 y0 x1 y1
                dict lappend fixacc $a [list [expr {round((($y0+$y1)/2.0 - [track_y 0]) / [t track_pitch])}] $x0 $x1]
            }
        }
        set AW [dict create span $span pairs $pairs m2 $m2 asg {} blocked $blocked fixacc $fixacc \
            access [lmap a $access { expr {[dict exists $span $a] ? $a : [continue]} }]]
        set cand {}
        dict for {net sp} $span {
            set ok {}
            foreach k $tr {
                lassign $sp x0 x1
                set bad 0
                foreach b $blocked {
                    lassign $b bk bx0 bx1
                    if {$bk == $k && $x0 < $bx1 + [rule m1_space] && $bx0 < $x1 + [rule m1_space]} { set bad 1; break }
                }
                if {$net in $access && ($k == 1 || $k == [t ntracks]-2)} { set bad 1 }
                if {!$bad && [aw_fits $net $k]} { lappend ok $k }
            }
            if {$ok eq {}} { error "acro::autowire: net $net fits no track (its strips or a fixed wire block all)" }
            dict set cand $net $ok
        }
        set order [lsort -command [list ::acro::aw_cmp $cand $span] [dict keys $cand]]
        set n 0
        if {![aw_search $order $cand n]} { error "acro::autowire: no track assignment for [llength $order] nets: reorder the columns or wire some nets by hand" }
        foreach net $order { wire $net [dict get $AW asg $net] }
    }
    proc aw_cmp {cand span a b} {
        set d [expr {[llength [dict get $cand $a]] - [llength [dict get $cand $b]]}]
        if {$d != 0} { return $d }
        lassign [dict get $span $a] a0 a1; lassign [dict get $span $b] b0 b1
        if {($a1-$a0) > ($b1-$b0)} { return -1 } elseif {($a1-$a0) < ($b1-$b0)} { return 1 }
        return [string compare $a $b]
    }
    # does net on track k keep li.3 with the strips around it (given the
    # assignments so far)?
    proc aw_fits {net k} {
        variable AW
        set m2 [dict get $AW m2]; set asg [dict get $AW asg]
        dict set asg $net $k
        foreach p [dict get $AW pairs] {
            lassign $p na a0 a1 nb b0 b1
            if {$na ne $net && $nb ne $net} continue
            if {$na eq $nb} continue
            if {[dict exists $asg $na]} {
                set ya [track_y [dict get $asg $na]]
                set a0 [expr {min($a0, $ya-$m2)}]; set a1 [expr {max($a1, $ya+$m2)}]
            }
            if {[dict exists $asg $nb]} {
                set yb [track_y [dict get $asg $nb]]
                set b0 [expr {min($b0, $yb-$m2)}]; set b1 [expr {max($b1, $yb+$m2)}]
            }
            if {$b0 - $a1 < [rule li_space] - 1e-9} { return 0 }
        }
        return 1
    }
    proc aw_search {order cand nv} {
        variable AW
        upvar $nv n
        if {[incr n] > 200000} { error "acro::autowire: search too long: wire some nets by hand" }
        set todo {}
        foreach net $order { if {![dict exists $AW asg $net]} { lappend todo $net } }
        if {$todo eq {}} { return 1 }
        set net [lindex $todo 0]
        lassign [dict get $AW span $net] x0 x1
        foreach k [dict get $cand $net] {
            set bad 0
            dict for {o ko} [dict get $AW asg] {
                if {$ko != $k} continue
                lassign [dict get $AW span $o] o0 o1
                if {$x0 < $o1 + [rule m1_space] && $o0 < $x1 + [rule m1_space]} { set bad 1; break }
            }
            if {$bad || ![aw_fits $net $k]} continue
            dict set AW asg $net $k
            if {![aw_access]} { dict unset AW asg $net; continue }
            if {[aw_search $order $cand n]} { return 1 }
            dict unset AW asg $net
        }
        return 0
    }
    # does every assigned pin net still have a via1 access point (a pad inside
    # its wire on a met2 track, both neighbouring tracks free of met1 within
    # met1.2 of it)?
    proc aw_access {} {
        variable AW
        set asg [dict get $AW asg]
        set px [expr {[rule via_size]/2.0 + [rule m1_enc_via_dir]}]
        set clr [expr {$px + [rule m1_space]}]
        set todo {}
        foreach a [dict get $AW access] {
            if {[dict exists $asg $a]} { lappend todo [list $a [list [list [dict get $asg $a] {*}[dict get $AW span $a]]]] }
        }
        dict for {a ws} [dict get $AW fixacc] { lappend todo [list $a $ws] }
        foreach item $todo {
          lassign $item a ws
          set any 0
          foreach w $ws {
            lassign $w ka x0 x1
            if {$ka == 1 || $ka == [t ntracks]-2} continue
            set obs {}
            foreach b [dict get $AW blocked] {
                lassign $b bk bx0 bx1
                if {abs($bk - $ka) == 1} { lappend obs [list [expr {$bx0 - $clr}] [expr {$bx1 + $clr}]] }
            }
            dict for {o ko} $asg {
                if {abs($ko - $ka) != 1 || $o eq $a} continue
                lassign [dict get $AW span $o] o0 o1
                lappend obs [list [expr {$o0 - $clr}] [expr {$o1 + $clr}]]
            }
            # the router drops its via on a vertical (met2) track, x = site_w/2
            # + k site_w: one such x in [x0+px, x1-px] clear of the obstacles
            set sw [t site_w]
            set found 0
            for {set k [expr {int(ceil(($x0 + $px - $sw/2.0)/$sw - 1e-9))}]} {$k*$sw + $sw/2.0 <= $x1 - $px + 1e-9} {incr k} {
                set x [expr {$k*$sw + $sw/2.0}]
                set free 1
                foreach ob $obs { if {$x > [lindex $ob 0] + 1e-9 && $x < [lindex $ob 1] - 1e-9} { set free 0; break } }
                if {$free} { set found 1; break }
            }
            if {$found} { set any 1; break }
          }
          if {!$any} { return 0 }
        }
        return 1
    }
    # remove the k-th mcon placed for NET (used by the damaged test cases)
    proc erase_wire_cut {net k} {
        variable C
        lassign [lindex [dict get $C cuts $net] $k] x y
        set h [expr {[rule mcon_size]/2.0}]
        box values {*}[um [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]]
        erase mcon
    }
    # paint all li strips (after wires have stretched them), li.6 area kept
    proc strips_paint {} {
        variable C
        set hw [expr {[rule li_width]/2.0}]
        set minh [expr {[rule li_area_min] / [rule li_width]}]
        set done {}
        dict for {key s} [dict get $C strips] {
            lassign $s net x y0 y1
            if {$y1 - $y0 < $minh} {
                set g [rule grid]
                set d [expr {ceil((($minh - ($y1-$y0))/2.0)/$g - 1e-9)*$g}]
                set y0 [expr {$y0 - $d}]; set y1 [expr {$y1 + $d}]
            }
            # strips of different nets in one column must keep li.3 apart
            foreach o $done {
                lassign $o onet ox oy0 oy1 okey
                if {abs($ox - $x) < 1e-6 && $onet ne $net &&
                    $y0 < $oy1 + [rule li_space] - 1e-9 && $oy0 < $y1 + [rule li_space] - 1e-9} {
                    error "acro: li strips of $onet ($okey) and $net ($key) collide in one column: route them on other tracks"
                }
            }
            lappend done [list $net $x $y0 $y1 $key]
            paint_rect locali [expr {$x-$hw}] $y0 [expr {$x+$hw}] $y1
        }
    }

    # --------------------------------------------------------------- pins
    # pins are made in the order called: that order is the port order.
    proc pin {name class use} {
        variable C
        set w [dict get $C w]; set h [t row_h]; set rh [t rail_half]
        switch -- $name {
            VGND { set r [list 0 [expr {-$rh}] $w $rh] }
            VPWR { set r [list 0 [expr {$h-$rh}] $w [expr {$h+$rh}]] }
            default {
                if {![dict exists $C wires $name]} { error "acro::pin: pin $name has no met1 wire (call acro::wire first)" }
                set r [lindex [dict get $C wires $name] 0]
            }
        }
        lassign $r x0 y0 x1 y1
        box values {*}[um $x0 $y0 $x1 $y1]
        label $name c [t pin_layer]
        set idx [expr {[llength [dict get $C pins]] / 2 + 1}]
        port $name make $idx
        port $name class $class
        port $name use $use
        dict lappend C pins $name [list $class $use [t pin_layer] $x0 $y0 $x1 $y1]
    }

    # VDDL enters only here: a met2 pin on the VDDL strap track (never met1
    # rails), joined by via1 to the cell's VDDL met1 wire at column COL.
    proc vddl_pin {col} {
        variable C
        if {![dict exists $C wires VDDL]} { error "acro::vddl_pin: no VDDL wire (acro::wire VDDL [t vddl_track] first)" }
        set y [track_y [t vddl_track]]
        set hit 0
        foreach r [dict get $C wires VDDL] { if {abs(([lindex $r 1]+[lindex $r 3])/2.0 - $y) < 1e-6} { set hit 1 } }
        if {!$hit} { error "acro::vddl_pin: the VDDL wire must run on track [t vddl_track]" }
        set x [lindex [dict get $C xs] $col]
        set v [expr {[rule via_size]/2.0 + [rule m1_enc_via]}]
        set m1 [expr {$v + [rule m1_enc_via_dir] - [rule m1_enc_via]}]
        set m2 [expr {$v + [rule m2_enc_via_dir] - [rule m2_enc_via]}]
        rect_c metal1 $x $y $m1 $m1
        rect_c via1 $x $y $v $v
        rect_c metal2 $x $y $m2 $m2
        set w [dict get $C w]
        box values {*}[um [expr {$x-$m2}] [expr {$y-$m2}] [expr {$x+$m2}] [expr {$y+$m2}]]
        label VDDL c metal2
        set idx [expr {[llength [dict get $C pins]] / 2 + 1}]
        port VDDL make $idx
        port VDDL class inout
        port VDDL use power
        dict lappend C pins VDDL [list inout power metal2 [expr {$x-$m2}] [expr {$y-$m2}] [expr {$x+$m2}] [expr {$y+$m2}]]
    }

    # ------------------------------------------------- tap and fill cells
    proc tap_body {} {
        frame [t tap_w]
        tap_paint 0
    }
    # a tap cell's ptap/ntap with their li and rail mcons, left edge at x0
    # (also used inside a gate matrix: column {t})
    proc tap_paint {x0} {
        set w [t tap_w]; set h [t row_h]
        set lc [rule licon_size]; set te [t pdiff_edge]
        set xc [expr {$x0 + $w/2.0}]
        # ptap (bottom) / ntap (top): contact enclosure licon.7 in the long direction
        set px [t ptap_x_in]
        set py0 [t ndiff_bot]
        set py1 [expr {$py0 + [t ptap_h]}]
        paint_rect mvpsubdiff [expr {$x0+$px}] $py0 [expr {$x0+$w-$px}] $py1
        set nx [t ntap_x_in]
        set ny0 [expr {$h - $te - $lc - 2*[rule tap_enc_licon_dir]}]
        paint_rect mvnsubdiff [expr {$x0+$nx}] $ny0 [expr {$x0+$w-$nx}] [expr {$h-$te}]
        set pyc [expr {($py0 + $py1)/2.0}]
        set nyc [expr {($ny0 + $h - $te)/2.0}]
        cut mvpsubdiffcont $xc $pyc
        cut mvnsubdiffcont $xc $nyc
        # li over each tap contact (li.5 along x), joined to the rail mcon
        set hl [expr {$lc/2.0 + [rule li_enc_licon_dir]}]
        lassign [rail_tie $xc VGND] a0 a1
        paint_rect locali [expr {$xc-$hl}] $a0 [expr {$xc+$hl}] [expr {$pyc+$lc/2.0}]
        lassign [rail_tie $xc VPWR] b0 b1
        paint_rect locali [expr {$xc-$hl}] [expr {$nyc-$lc/2.0}] [expr {$xc+$hl}] $b1
    }
    proc fill_body {nsites} { frame [expr {$nsites * [t site_w]}] }

    # ------------------------------------------------- stream-level edges
    # Magic generates HVI, NSDM, PSDM and HVNTM from each cell's own paint.
    # A generated shape that ends just inside the cell edge (a diffusion
    # edge_margin in, grown by its enclosure) leaves a gap below the layer's
    # spacing to the same shape of the neighbour (hvi.2a, nsd.2/psd.2,
    # hvntm.2).  Magic fills such gaps in the parent when it writes a
    # hierarchy; a GDS merged by KLayout or def2stream has no such parent.
    # So each cell carries them to its own edge, as Magic mask hints
    # (MASKHINTS_<layer>, OR-ed into the generated layer):
    #   HVI         the whole cell width, from hvi_bot (hvi.2a/2 above the
    #               VGND edge, as the generated HVI) to the nwell top: HVI
    #               abuts in every orientation and covers every nwell it
    #               touches (nwell.9), fill cells included;
    #   NSDM PSDM   every shape Magic grows from a diffusion/tap that ends
    #               less than nsd.2/psd.2 from a vertical cell edge reaches
    #               that edge, over the grown height (shapes further in stay
    #               a full spacing from any neighbour's).
    # Not HVNTM: a fill_1 (one site, 0.48 um < hvntm.2) between two cells
    # whose HVNTM reached their edges would leave a gap that no context-free
    # fill can close (HVNTM in fill_1 would stand alone, below hvntm.1,
    # between two taps); Magic's own arrays bridge it in the parent only
    # while the cells' HVNTM stops short of the edge.  HVNTM is kept clear
    # instead: acro::gm keeps NMOS diffusion nmos_edge_margin (hvntm.2/2 +
    # hvntm.3) from the vertical cell edges.
    proc edge_hints {} {
        variable C
        set w [dict get $C w]
        set gen [list \
            NSDM  mvndiff    implant_enc_diff  implant_space \
            NSDM  mvnsubdiff implant_enc_tap   implant_space \
            PSDM  mvpdiff    implant_enc_diff  implant_space \
            PSDM  mvpsubdiff implant_enc_tap   implant_space]
        set h [dict create HVI [list [list 0 [t hvi_bot] $w [t nwell_top]]]]
        foreach {cif layer enc sp} $gen {
            set e [rule $enc]; set s [rule $sp]
            foreach r [expr {[dict exists $C diffs] ? [dict get $C diffs] : {}}] {
                lassign $r l x0 y0 x1 y1
                if {$l ne $layer} continue
                if {$x0 - $e < $s - 1e-9} { dict lappend h $cif [list 0 [expr {$y0-$e}] $x0 [expr {$y1+$e}]] }
                if {$w - $x1 - $e < $s - 1e-9} { dict lappend h $cif [list $x1 [expr {$y0-$e}] $w [expr {$y1+$e}]] }
            }
        }
        dict for {cif rs} $h {
            property MASKHINTS_$cif [um {*}[concat {*}$rs]]
        }
        return $h
    }
    # Magic (8.3.629) saves a mask-hint property as an empty line but reads
    # it back from "string MASKHINTS_<layer> x0 y0 x1 y1 ..." in the file's
    # units: write the values in, scaled as the file's FIXED_BBOX
    proc mag_hints {file h} {
        variable C
        set txt [read [set ch [open $file]]]; close $ch
        if {![regexp -line {^string FIXED_BBOX 0 0 (\S+) \S+$} $txt -> wf]} { error "acro: $file holds no FIXED_BBOX" }
        set k [expr {$wf / [dict get $C w]}]
        dict for {cif rs} $h {
            set v [lmap x [concat {*}$rs] { expr {round($x * $k)} }]
            set n [regsub -line "^string MASKHINTS_$cif\[ \t\]*\$" $txt "string MASKHINTS_$cif $v" txt]
            if {!$n && ![regexp -line "^string MASKHINTS_$cif " $txt]} { error "acro: $file lacks MASKHINTS_$cif" }
        }
        set ch [open $file w]; puts -nonewline $ch $txt; close $ch
    }

    # --------------------------------------------------------------- end
    proc cell_end {outdir} {
        variable C
        set w [dict get $C w]
        set name [dict get $C name]
        strips_paint
        box values {*}[um 0 0 $w [t row_h]]
        property FIXED_BBOX [box values]
        set hints [edge_hints]
        select top cell
        # save from inside the folder: a path given to `save` becomes part of
        # the cell's name (and the GDS structure name)
        set here [pwd]
        cd $outdir
        save $name
        mag_hints $name.mag $hints
        gds write $name.gds
        cd $here
        # interface record: size and pins (read by the check flow and views)
        set f [open [file join $outdir $name.pins] w]
        puts $f "size [fmt $w] [fmt [t row_h]]"
        foreach {p d} [dict get $C pins] {
            lassign $d cl use layer x0 y0 x1 y1
            puts $f "pin $p $cl $use $layer [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]"
        }
        close $f
    }
}

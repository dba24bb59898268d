# A small line-plot rasteriser writing an indexed-colour PNG (tclsh 8.6: zlib).
#   plot::lines FILE TITLE XLABEL YLABEL XTICKS SERIES
#     SERIES: list of {label {x y x y ...}}; XTICKS: x values to mark.
# Text is drawn with a built-in 5x7 bitmap font (capitals, digits, a few signs;
# lower case is drawn as capitals).  Same input -> same bytes.
namespace eval plot {
    variable W 600 H 380
    variable font
    # 7 rows of 5 pixels per glyph
    array set font {
        A {01110 10001 10001 11111 10001 10001 10001} B {11110 10001 10001 11110 10001 10001 11110}
        C {01110 10001 10000 10000 10000 10001 01110} D {11100 10010 10001 10001 10001 10010 11100}
        E {11111 10000 10000 11110 10000 10000 11111} F {11111 10000 10000 11110 10000 10000 10000}
        G {01110 10001 10000 10111 10001 10001 01111} H {10001 10001 10001 11111 10001 10001 10001}
        I {01110 00100 00100 00100 00100 00100 01110} J {00111 00010 00010 00010 00010 10010 01100}
        K {10001 10010 10100 11000 10100 10010 10001} L {10000 10000 10000 10000 10000 10000 11111}
        M {10001 11011 10101 10101 10001 10001 10001} N {10001 10001 11001 10101 10011 10001 10001}
        O {01110 10001 10001 10001 10001 10001 01110} P {11110 10001 10001 11110 10000 10000 10000}
        Q {01110 10001 10001 10001 10101 10010 01101} R {11110 10001 10001 11110 10100 10010 10001}
        S {01111 10000 10000 01110 00001 00001 11110} T {11111 00100 00100 00100 00100 00100 00100}
        U {10001 10001 10001 10001 10001 10001 01110} V {10001 10001 10001 10001 10001 01010 00100}
        W {10001 10001 10001 10101 10101 10101 01010} X {10001 10001 01010 00100 01010 10001 10001}
        Y {10001 10001 10001 01010 00100 00100 00100} Z {11111 00001 00010 00100 01000 10000 11111}
        0 {01110 10001 10011 10101 11001 10001 01110} 1 {00100 01100 00100 00100 00100 00100 01110}
        2 {01110 10001 00001 00010 00100 01000 11111} 3 {11111 00010 00100 00010 00001 10001 01110}
        4 {00010 00110 01010 10010 11111 00010 00010} 5 {11111 10000 11110 00001 00001 10001 01110}
        6 {00110 01000 10000 11110 10001 10001 01110} 7 {11111 00001 00010 00100 01000 01000 01000}
        8 {01110 10001 10001 01110 10001 10001 01110} 9 {01110 10001 10001 01111 00001 00010 01100}
        - {00000 00000 00000 11111 00000 00000 00000} _ {00000 00000 00000 00000 00000 00000 11111}
        . {00000 00000 00000 00000 00000 01100 01100} , {00000 00000 00000 00000 01100 00100 01000}
        ( {00010 00100 01000 01000 01000 00100 00010} ) {01000 00100 00010 00010 00010 00100 01000}
        % {11000 11001 00010 00100 01000 10011 00011} / {00000 00001 00010 00100 01000 10000 00000}
        : {00000 01100 01100 00000 01100 01100 00000} + {00000 00100 00100 11111 00100 00100 00000}
        = {00000 00000 11111 00000 11111 00000 00000} * {00000 10101 01110 11111 01110 10101 00000}
        " " {00000 00000 00000 00000 00000 00000 00000}
    }
    # palette: background, ink, grid, then one colour per series
    variable pal {255 255 255  0 0 0  215 215 215  0 90 200  220 40 30  0 150 60  150 60 190  230 140 0  90 90 90  0 170 190}
}
proc plot::clear {} {
    variable W; variable H; variable img
    set img [lrepeat $H [lrepeat $W 0]]
}
proc plot::px {x y c} {
    variable W; variable H; variable img
    if {$x < 0 || $y < 0 || $x >= $W || $y >= $H} return
    lset img $y $x $c
}
proc plot::rect {x0 y0 x1 y1 c} {
    for {set y $y0} {$y <= $y1} {incr y} { for {set x $x0} {$x <= $x1} {incr x} { px $x $y $c } }
}
# Bresenham, pen w x w pixels
proc plot::line {x0 y0 x1 y1 c {w 1}} {
    set dx [expr {abs($x1-$x0)}]; set dy [expr {-abs($y1-$y0)}]
    set sx [expr {$x0 < $x1 ? 1 : -1}]; set sy [expr {$y0 < $y1 ? 1 : -1}]
    set e [expr {$dx+$dy}]
    while 1 {
        rect $x0 $y0 [expr {$x0+$w-1}] [expr {$y0+$w-1}] $c
        if {$x0 == $x1 && $y0 == $y1} break
        set e2 [expr {2*$e}]
        if {$e2 >= $dy} { incr e $dy; incr x0 $sx }
        if {$e2 <= $dx} { incr e $dx; incr y0 $sy }
    }
}
proc plot::textwidth {s {k 1}} { expr {[string length $s]*6*$k} }
# text with its top-left corner at x,y; k = pixel scale; vertical: bottom-to-top
proc plot::text {x y s c {k 1} {vertical 0}} {
    variable font
    set s [string toupper $s]
    set i 0
    foreach ch [split $s ""] {
        if {![info exists font($ch)]} { set ch * }
        set r 0
        foreach row $font($ch) {
            for {set j 0} {$j < 5} {incr j} {
                if {[string index $row $j] eq "1"} {
                    set gx [expr {$i*6 + $j}]
                    for {set a 0} {$a < $k} {incr a} { for {set b 0} {$b < $k} {incr b} {
                        if {$vertical} {
                            px [expr {$x + $r*$k + $b}] [expr {$y - $gx*$k - $a}] $c
                        } else {
                            px [expr {$x + $gx*$k + $a}] [expr {$y + $r*$k + $b}] $c
                        }
                    } }
                }
            }
            incr r
        }
        incr i
    }
}
proc plot::chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}
proc plot::write {file} {
    variable W; variable H; variable img; variable pal
    set raw ""
    foreach row $img { append raw [binary format cc* 0 $row] }
    set png [binary format c8 {137 80 78 71 13 10 26 10}]
    append png [chunk IHDR [binary format IIccccc $W $H 8 3 0 0 0]]
    append png [chunk PLTE [binary format c* $pal]]
    append png [chunk IDAT [zlib compress $raw 9]]
    append png [chunk IEND ""]
    set f [open $file wb]; puts -nonewline $f $png; close $f
}
# a "nice" step for about n intervals over 0..max
proc plot::nicestep {max n} {
    set raw [expr {$max/double($n)}]
    set p [expr {10.0**floor(log10($raw))}]
    foreach m {1 2 2.5 5 10} { if {$m*$p >= $raw} { return [expr {$m*$p}] } }
}
proc plot::lines {file title xlabel ylabel xticks series} {
    variable W; variable H
    clear
    set L 64; set R [expr {$W-190}]; set Tp 34; set B [expr {$H-48}]
    set xmin [tcl::mathfunc::min {*}$xticks]; set xmax [tcl::mathfunc::max {*}$xticks]
    set ymax 0
    foreach s $series { foreach {x y} [lindex $s 1] { set ymax [expr {max($ymax,$y)}] } }
    set st [nicestep $ymax 6]
    set ytop [expr {ceil($ymax/$st)*$st}]; if {$ytop <= 0} { set ytop 1.0 }
    set X [list apply {{x xmin xmax L R} { expr {int(round($L + ($x-$xmin)*($R-$L)/double($xmax-$xmin)))} }}]
    set Y [list apply {{y ytop Tp B} { expr {int(round($B - $y*($B-$Tp)/double($ytop)))} }}]
    # grid and y ticks
    for {set v 0.0} {$v <= $ytop + 1e-9} {set v [expr {$v+$st}]} {
        set py [{*}$Y $v $ytop $Tp $B]
        if {$v > 0} { line $L $py $R $py 2 }
        set lab [expr {$st < 1 ? [format %.1f $v] : [format %.0f $v]}]
        text [expr {$L - 6 - [textwidth $lab]}] [expr {$py-3}] $lab 1
        line [expr {$L-3}] $py $L $py 1
    }
    foreach x $xticks {
        set px [{*}$X $x $xmin $xmax $L $R]
        if {$x != $xmin} { line $px $Tp $px $B 2 }
        line $px $B $px [expr {$B+3}] 1
        set lab "$x%"
        text [expr {$px - [textwidth $lab]/2}] [expr {$B+7}] $lab 1
    }
    line $L $Tp $L $B 1; line $L $B $R $B 1
    text [expr {($L+$R)/2 - [textwidth $xlabel]/2}] [expr {$B+24}] $xlabel 1
    text 8 [expr {($Tp+$B)/2 + [textwidth $ylabel]/2}] $ylabel 1 1 1
    text [expr {$W/2 - [textwidth $title]/2}] 10 $title 1
    # series
    set c 3; set ly [expr {$Tp+6}]
    foreach s $series {
        lassign $s label pts
        set prev {}
        foreach {x y} $pts {
            set px [{*}$X $x $xmin $xmax $L $R]; set py [{*}$Y $y $ytop $Tp $B]
            if {$prev ne {}} { line {*}$prev $px $py $c 2 }
            rect [expr {$px-2}] [expr {$py-2}] [expr {$px+3}] [expr {$py+3}] $c
            set prev [list $px $py]
        }
        line [expr {$R+14}] [expr {$ly+3}] [expr {$R+38}] [expr {$ly+3}] $c 2
        rect [expr {$R+24}] [expr {$ly+1}] [expr {$R+29}] [expr {$ly+6}] $c
        text [expr {$R+44}] $ly $label 1
        incr ly 16; incr c
    }
    write $file
}

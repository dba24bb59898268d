# Magic batch for the routed block.
#   ACRO_DO=merge  read our cells' built GDS (ACRO_GDS, a list), the technology
#                  LEF (vias) and the routed DEF; write the merged GDS.
#   ACRO_DO=check  read the merged GDS alone: drc(full) -> block.magic_drc,
#                  extraction -> block.lvs.spice (netgen input).
#   ACRO_DO=paint  (damaged cases) read the merged GDS, paint ACRO_PAINT
#                  {layer x0 y0 x1 y1} (um) into the top cell, write the damaged
#                  GDS and its drc(full) result.
#   ACRO_OUT output folder; ACRO_TECHLEF, ACRO_DEF, ACRO_GDSIN as named.
locking disable
if {[catch {
    set out $env(ACRO_OUT)
    cd $out
    if {$env(ACRO_DO) eq "merge"} {
        # each cell GDS holds one structure; the build names it after the
        # path Magic saved it under ("./acrosync_hv__inv_1"): take the
        # LEF macro name (the file's base name) so the DEF finds it
        foreach g $env(ACRO_GDS) {
            set before [cellname list allcells]
            gds read $g
            set want [file rootname [file tail $g]]
            foreach c [cellname list allcells] {
                if {$c in $before || $c eq "(UNNAMED)" || $c eq $want} continue
                if {[file tail $c] eq $want} { cellname rename $c $want }
            }
        }
        lef read $env(ACRO_TECHLEF)
        def read $env(ACRO_DEF)
        load block
        select top cell
        gds write [file join $out block.gds]
    } else {
        gds read $env(ACRO_GDSIN)
        # 'load' of a cell the GDS lacks makes a new empty one, clean in DRC
        if {"block" ni [cellname list allcells]} { error "no cell 'block' in $env(ACRO_GDSIN)" }
        load block
        select top cell
        # an empty cell's box is Magic's 0 0 1 1
        lassign [select bbox] x0 y0 x1 y1
        if {$x1 - $x0 <= 1 || $y1 - $y0 <= 1} { error "cell 'block' of $env(ACRO_GDSIN) is empty" }
        if {$env(ACRO_DO) eq "paint"} {
            lassign $env(ACRO_PAINT) layer x0 y0 x1 y1
            box values ${x0}um ${y0}um ${x1}um ${y1}um
            paint $layer
            select top cell
            gds write [file join $out block.gds]
        } else {
            # extract first: switching to the drc(full) style first loses
            # the MV NMOS devices in extraction (Magic 8.3.629)
            extract path $out
            extract all
            ext2spice lvs
            ext2spice -p $out -o [file join $out block.lvs.spice]
        }
        drc style drc(full)
        drc check
        drc catchup
        set n [drc list count total]
        # no count is no result: "count ?" reads as unreadable (FAIL), not 0
        if {![string is integer -strict $n]} { set n "? (drc list count total gave '$n')" }
        set f [open [file join $out block.magic_drc] w]
        puts $f "count $n"
        foreach {why boxes} [drc listall why] { puts $f "[llength $boxes] $why" }
        close $f
    }
} err]} {
    puts stderr "block magic: $err\n$::errorInfo"
    exit 1
}
quit -noprompt

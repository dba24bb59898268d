# The technology LEF a tool reads at run time: the kit's sky130_fd_sc_hd tech
# LEF (layers, vias, read where it lies) with our SITE from
# views/acrosync_hv.tlef added before its END LIBRARY.  Written under build/
# with a base name unlike ours (sky130_kit_acrosync_site.tlef).
#   tclsh flow/block/techlef.tcl KIT_TLEF OUR_TLEF OUT
lassign $argv kit ours out
set k [read [set ch [open $kit]]]; close $ch
set o [read [set ch [open $ours]]]; close $ch
if {![regexp {(?s)\nSITE (\S+).*?\nEND \1\n} $o site]} { puts stderr "techlef: no SITE in $ours"; exit 1 }
set e [string last "END LIBRARY" $k]
if {$e < 0} { puts stderr "techlef: no END LIBRARY in $kit"; exit 1 }
set txt "[string range $k 0 [expr {$e-1}]]\n# ---- our SITE, from [file tail $ours]\n[string trimleft $site \n]\nEND LIBRARY\n"
file mkdir [file dirname $out]
# rewrite only when the content changes (keeps make's time stamps quiet)
if {[file exists $out] && [read [set ch [open $out]]] eq $txt} { close $ch; exit 0 }
catch {close $ch}
set ch [open $out w]; puts -nonewline $ch $txt; close $ch

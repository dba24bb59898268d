# A copy of the ORFS 6_final.def with the buf_8 output driver resized to a
# buf_2 (what ORFS's remove_buffers / resizer did before the platform's
# keep.tcl): the row-cell check must fail (buf_8 missing).
check cells
def {{u_match acrosync_hv__buf_8} {u_match acrosync_hv__buf_2}}
expect FAIL

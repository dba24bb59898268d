# acrosync_hv -- characterisation choices (Liberty tables), stated once.
namespace eval acro {
    # NLDM index: input slew (20-80 %, ns) x output load (pF).  Slews span a
    # sharp on-row driver to a weak 3.3 V net; loads span one input pin of
    # ours (~1-3 fF) to 60 fF, with 30 fF (the brief's load) on the grid.
    variable slew_index {0.05 0.15 0.40 0.90 1.50}
    variable load_index {0.001 0.005 0.012 0.030 0.060}
    variable slew_lo 0.2
    variable slew_hi 0.8
    # the point datasheets and Verilog specify blocks quote
    variable quote_slew 0.15
    variable quote_load 0.012
    # the off-grid point re-simulated to check the tables (make test)
    variable check_slew 0.27
    variable check_load 0.020
}

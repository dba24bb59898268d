# The tap cell's GDS with its HVI (75/20) cut back 0.035 um from both vertical
# cell edges -- what Magic wrote before the edge mask hints (the HVI it grows
# around the ptap ends there).  Two taps side by side leave a 0.07 um HVI gap:
# the stream-level abutment check must fail with hvi.2a.
cells {tap fill_2}
damage {tap 75/20 0.035}
expect FAIL
rules {hvi.2a}

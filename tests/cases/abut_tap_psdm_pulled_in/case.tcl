# The tap cell's GDS with its PSDM (94/20) cut back 0.095 um from both
# vertical cell edges -- where Magic's PSDM around the ptap ends without the
# edge mask hint.  Two taps side by side leave a 0.19 um PSDM gap: the
# stream-level abutment check must fail with psdm.1 (nsd.2/psd.2 spacing).
cells {tap fill_2}
damage {tap 94/20 0.095}
expect FAIL
rules {psdm.1}

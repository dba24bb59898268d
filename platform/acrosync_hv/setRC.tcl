# Wire RC for estimates before extraction: the kit hd platform's per-layer
# values (same metal stack), read where ORFS keeps them.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

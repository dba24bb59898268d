# flow/sim.tcl writing its decks without `set num_threads=1`: the deck lint
# must find both .control blocks.
level 1
check decks
input flow/sim.tcl
map x {{".control" "set num_threads=1" } {".control" }}
expect {FAIL line *: a .control block without `set num_threads=1` at its start}

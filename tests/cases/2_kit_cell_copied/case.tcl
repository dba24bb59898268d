# A cell identical to a reference cell: our built inv_1 compared with a
# reference set holding that same GDS. The XOR check must report it equal,
# so a copied kit cell could not pass unseen.
level 2
view -
ours {$build/inv_1/acrosync_hv__inv_1.gds}
ref {$build/inv_1/acrosync_hv__inv_1.gds}
check xor
expect {FAIL ours 1 cells, kit 1 cells, * XORed (*), [1-9]* equal*}

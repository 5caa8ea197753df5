* Package: pads, bond wires and the die's supply wires

* A pad on every die pin, to the die's vss. cpad is what Magic extracts from the kit's bondpad
* (doc/notes/package.md). Lg, Ls and Ld hold their own bond wires, so rf_in, ls and tank have a pad
* and no wire here. wire scales every wire of the package, for the stability check with doubled wires.
* The board ground is node 0.
.subckt package board_vdd board_rf_out vdd vss rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en
+ wire=1 cpad=80.45f

* SUPPLY WIRES
* Two vdd bonds in parallel, and the exposed pad's downbonds on vss
lvdd board_vdd vdd_wire {0.5n*wire}
rvdd vdd_wire vdd {0.075*wire}
lvss 0 vss_wire {0.2n*wire}
rvss vss_wire vss {0.03*wire}

* OUTPUT WIRE
lout board_rf_out out_wire {1n*wire}
rout out_wire rf_out {0.15*wire}

* PADS
cpad_vdd vdd vss {cpad}
cpad_rf_in rf_in vss {cpad}
cpad_ls ls vss {cpad}
cpad_tank tank vss {cpad}
cpad_rf_out rf_out vss {cpad}
cpad_trim0 trim0 vss {cpad}
cpad_trim1 trim1 vss {cpad}
cpad_trim2 trim2 vss {cpad}
cpad_band band vss {cpad}
cpad_test_en test_en vss {cpad}
cpad_test_out test_out vss {cpad}
cpad_en en vss {cpad}
.ends package

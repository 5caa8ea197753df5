* isalna core, wired from its five blocks

.subckt isalna_core vdd vss rf_in ls tank rf_out trim0 trim1 trim2 test_en test_out
xlna vdd vss rf_in ls tank vg1 lna
xbias vdd vss vg1 vg4 bias
xbuffer vdd vss tank vg4 fo rf_out buffer
xbank vdd vss tank trim0 trim1 trim2 bank
xdetector vdd vss fo test_en test_out detector
xwires vss rf_in ls tank fo rf_out vg1 vg4 wire_loads
.ends isalna_core

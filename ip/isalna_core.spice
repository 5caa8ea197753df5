* isalna core, wired from its five blocks

.include lna.spice
.include bias.spice
.include buffer.spice
.include bank.spice
.include detector.spice

.subckt isalna_core vdd vss rf_in ls tank rf_out trim0 trim1 trim2 test_en test_out
xlna vdd vss rf_in ls tank vg1 lna
xbias vdd vss vg1 vg4 bias
xbuffer vdd vss tank vg4 fo rf_out buffer
xbank vdd vss tank trim0 trim1 trim2 bank
xdetector vdd vss fo test_en test_out detector
.ends isalna_core

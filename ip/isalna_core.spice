* isalna core, wired from its seven blocks

.include lna.spice
.include bias.spice
.include buffer.spice
.include bank.spice
.include bank_l2.spice
.include detector.spice
.include decap.spice

.subckt isalna_core vdd vss rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en
xlna vdd vss rf_in ls tank vg1 lna
xbias vdd vss en vg1 vg4 bias
xbuffer vdd vss tank vg4 fo rf_out buffer
xbank vdd vss tank trim0 trim1 trim2 bank
xbank_l2 vdd vss tank trim0 trim1 trim2 band bank_l2
xdetector vdd vss fo test_en en test_out detector
xdecap vdd vss en decap
.ends isalna_core

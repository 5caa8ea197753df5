# RF transistor model on M1, M2 and M3

The first circuit simulated every MOS with the plain PSP form. Its NF at tt read 1.63 dB and S21 17.23 dB.

## Cause
The plain form leaves out the gate resistance, the substrate and junction resistances and the non-quasi-static charge. At 1.575 GHz the gate resistance of M1 sits in series with the 50 ohm source and adds its thermal noise directly.

## Fix
M1, M2 and M3, whose gates carry the RF, now have rfmode=1. M4, the bank switches and the detector keep the plain form, because their gates sit at AC ground.

The rf bench at tt (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`, schematic with the first-cut bias) now reads NF 2.23 dB, S21 16.87 dB, S11 -23.1 dB and S22 -13.3 dB. The tank peak stays at 1.574 GHz on code 3, so the tank was not re-centred. The run took 83 s against 71 s before.

The four other corners, run the same way with the first-cut bias, kept the chosen code on the best-S21 code: code 1 at both slow corners and code 5 at fast_cold. The lowest S21 was 14.8 dB at slow_hot, the highest NF 2.98 dB at slow_hot, and the worst S22 -10.6 dB at fast_cold.

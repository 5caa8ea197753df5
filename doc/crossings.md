# Crossings

The five sign-off corners pair slow transistors with low supply, cold or hot, and wcs passives, and fast transistors with high supply and bcs passives. The crossings below take the other pairings that the specification's ranges allow. They run outside CI (`make crossings`, configuration crossings/isalna.toml), with the rf, stab, dc and startup benches on the whole extracted core and the bias and detector blocks on their own schematic benches.

| Crossing | Transistors | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_low_hot_bcs | ff | 1.08 V | 105 C | bcs |
| ss_low_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_high_cold_wcs | ff | 1.32 V | -40 C | wcs |
| ss_high_hot_wcs | ss | 1.32 V | 105 C | wcs |

## Results

From `make crossings JOBS=8` on the extracted core of commit 0b0b174 in its package (both banks, the decap and the power-down drawn, the kit's RF model on M1, M2 and M3, the package of board/package.spice and the lumped coils outside, and the tester's dwell of 35 ns), in 4 min 41 s on 8 cores. The rf bench runs band L1, and the dc bench both bands. The bias block and detector rows come from their own block benches on the schematic, with en tied to the supply. Every locked row was met at every crossing, and every block kept working.

| Figure | ff_low_hot_bcs | ss_low_cold_bcs | ff_high_cold_wcs | ss_high_hot_wcs | Limit |
|---|---|---|---|---|---|
| S21 after trim (dB) | 18.39 | 18.45 | 17.80 | 16.51 | at least 12 |
| CW gain after trim (dB) | 18.15 | 18.02 | 17.41 | 16.16 | at least 12 |
| NF (dB) | 1.90 | 1.29 | 1.45 | 2.27 | at most 4.0 |
| S11 max (dB) | -14.1 | -13.8 | -15.0 | -14.1 | at most -8 |
| S22 max (dB) | -12.6 | -12.7 | -14.5 | -17.5 | at most -8 |
| Peak error (%) | 0.63 | 0.15 | 0.23 | 0.56 | at most 3 |
| Chosen code (best-S21 code) | 4 (4) | 5 (5) | 2 (2) | 2 (2) | within 1 step |
| Spare codes beyond the best-S21 code | 3 | 2 | 2 | 2 | at least 1 |
| Detector contrast (mV) | 63.3 | 58.4 | 96.6 | 52.5 | at least 1 |
| Reading time constant in the circuit (ns) | 2.6 | 2.4 | 4.9 | 2.1 | |
| Reading settled to 1% of the dwell's reading (ns from the tone's start) | 18.0 | 18.1 | 24.2 | 24.9 | |
| DC power, band low and band high (mW) | 6.55, 6.55 | 4.74, 4.74 | 5.72, 5.72 | 6.22, 6.22 | at most 12 at tt |
| mu_min over 0.1 to 100 GHz | 1.002 at 100 GHz | 1.002 at 100 GHz | 1.002 at 100 GHz | 1.002 at 100 GHz | at least 1 |
| mu_min with every package wire doubled | 1.0005 at 100 GHz | 1.0005 at 100 GHz | 1.0005 at 100 GHz | 1.0005 at 100 GHz | |
| Least mu where S21 is above -20 dB | 1.72 at 0.35 GHz | 1.78 at 0.37 GHz | 2.04 at 0.35 GHz | 2.24 at 0.38 GHz | |
| Start-up current ratio, every ramp and the brown-out | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| M1 current, bias block bench (mA) | 2.78 | 1.85 | 1.82 | 2.09 | |
| gm1, bias block bench (mS) | 23.9 | 21.8 | 21.2 | 19.7 | |
| Bias block current (mA) | 0.52 | 0.36 | 0.32 | 0.38 | |
| Detector rise above rest at 25 mV (mV) | 8.7 | 14.1 | 14.4 | 11.5 | at least 5 |
| Detector time constant, block bench (ns) | 2.7 | 3.0 | 4.8 | 2.3 | at most 6 |

The trim picks code 4 or 5 where fast MIM meets a slow or low-supply device, and code 2 where slow MIM meets a fast device. The tank follows the MIM corner, as planned, and a spare code remains at each end.

At the two crossings with wcs passives the reading settles last, within 1% of the dwell's reading by 24.2 and 24.9 ns, at the start of the 10 ns reading. In the drawing before the package, 20 ns after the tone started the detector's gate and bias nodes still sat 0.8 to 0.9 mV above their final level and returned with a time constant near 5 ns (an 80 ns run of code 1 at these crossings, outside the bench, commit cd33bbc). A 30 ns dwell failed these two crossings then (doc/notes/run-cost-l2.md), so the dwell is 35 ns.

The detector readings rise at every step from 10 to 200 mV peak at all four crossings, so the law stays monotonic.

The bias block draws 0.52 mA at ff_low_hot_bcs, where bcs resistors and fast hot devices meet, which is 4% over the 0.5 mA allowed outside the cascode and buffer at typical. The budget is given at tt, where the block draws 0.38 mA (extracted core, `make currents`, commit e919076), so this is recorded and not counted as a failure. The lowest S21 and the highest NF are both at ss_high_hot_wcs, where slow hot devices meet wcs resistors, and both stay inside their limits by 4.5 dB and 1.7 dB. The least mu sits on the sweep's upper edge at every crossing, as at the five corners, where the rf_out wire leaves a nearly lossless output.

The crossings of commit cd33bbc on ideal pins, of e919076 before bank_l2, and those before the core was redrawn met every row as well. Their figures are in the history of this file.

# Crossings

The five sign-off corners pair slow transistors with low supply, cold or hot, and wcs passives, and fast transistors with high supply and bcs passives. The crossings below take the other pairings that the specification's ranges allow. They run outside CI (`make crossings`, configuration crossings/isalna.toml), with the rf, stab, dc and startup benches on the whole extracted core and the bias and detector blocks on their own schematic benches.

| Crossing | Transistors | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_low_hot_bcs | ff | 1.08 V | 105 C | bcs |
| ss_low_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_high_cold_wcs | ff | 1.32 V | -40 C | wcs |
| ss_high_hot_wcs | ss | 1.32 V | 105 C | wcs |

## Results

From `make crossings JOBS=8` on the extracted core of commit cd33bbc (both banks drawn, the kit's RF model on M1, M2 and M3, the lumped coils outside, and the tester's dwell of 35 ns), run on a scratch copy of its tree in 7 min 9 s on 8 cores. The rf bench runs band L1, and the dc bench both bands. The bias block and detector rows come from their own block benches on the schematic. Every locked row was met at every crossing, and every block kept working.

| Figure | ff_low_hot_bcs | ss_low_cold_bcs | ff_high_cold_wcs | ss_high_hot_wcs | Limit |
|---|---|---|---|---|---|
| S21 after trim (dB) | 18.44 | 18.37 | 17.79 | 16.94 | at least 12 |
| CW gain after trim (dB) | 18.17 | 18.13 | 17.58 | 16.75 | at least 12 |
| NF (dB) | 1.93 | 1.31 | 1.40 | 2.17 | at most 4.0 |
| S11 max (dB) | -12.6 | -12.4 | -17.0 | -16.9 | at most -8 |
| S22 max (dB) | -11.5 | -11.1 | -12.0 | -14.6 | at most -8 |
| Peak error (%) | 0.06 | 1.36 | 1.17 | 0.84 | at most 3 |
| Chosen code (best-S21 code) | 4 (4) | 4 (4) | 1 (1) | 1 (1) | within 1 step |
| Detector contrast (mV) | 27.3 | 40.5 | 53.3 | 40.8 | at least 1 |
| Reading time constant in the circuit (ns) | 2.3 | 2.3 | 5.5 | 4.7 | |
| Reading settled to 1% of the dwell's reading (ns from the tone's start) | 16.2 | 16.9 | 24.1 | 25.5 | |
| DC power, band low and band high (mW) | 6.54, 6.54 | 4.73, 4.73 | 5.70, 5.70 | 6.22, 6.22 | at most 12 at tt |
| mu_min over 0.1 to 100 GHz | 1.054 at 0.1 GHz | 1.054 at 0.1 GHz | 1.083 at 0.1 GHz | 1.094 at 0.1 GHz | at least 1 |
| Least mu where S21 is above -20 dB | 1.49 at 0.35 GHz | 1.52 at 0.35 GHz | 1.67 at 0.34 GHz | 1.85 at 0.36 GHz | |
| Start-up current ratio, every ramp and the brown-out | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| M1 current, bias block bench (mA) | 2.78 | 1.85 | 1.82 | 2.09 | |
| gm1, bias block bench (mS) | 23.9 | 21.8 | 21.2 | 19.7 | |
| Bias block current (mA) | 0.52 | 0.36 | 0.32 | 0.38 | |
| Detector rise above rest at 25 mV (mV) | 8.7 | 14.1 | 14.4 | 11.4 | at least 5 |
| Detector time constant, block bench (ns) | 2.7 | 3.0 | 4.8 | 2.3 | at most 6 |

The trim picks code 4 where fast MIM meets a slow or low-supply device, and code 1 where slow MIM meets a fast device. The tank follows the MIM corner, as planned.

At the two crossings with wcs passives the reading settles last. 20 ns after the tone starts, the detector's gate and bias nodes still sit 0.8 to 0.9 mV above their final level, and they return with a time constant near 5 ns, so the reading overshoots by 3 to 4% of its rise before it settles (an 80 ns run of code 1 at these crossings, outside the bench). It is within 1% of the dwell's reading by 24.1 and 25.5 ns, at the start of the 10 ns reading. A 30 ns dwell failed these two crossings (doc/notes/run-cost-l2.md), so the dwell is 35 ns.

The detector readings rise at every step from 10 to 200 mV peak at all four crossings, so the law stays monotonic.

The bias block draws 0.52 mA at ff_low_hot_bcs, where bcs resistors and fast hot devices meet, which is 4% over the 0.5 mA allowed outside the cascode and buffer at typical. The budget is given at tt, where the block draws 0.38 mA (extracted core, `make currents`), so this is recorded and not counted as a failure. The lowest S21 and the highest NF are both at ss_high_hot_wcs, where slow hot devices meet wcs resistors, and both stay inside their limits by 4.9 dB and 1.8 dB.

The crossings of commit e919076, before bank_l2, and those before the core was redrawn met every row as well. Their figures are in the history of this file.

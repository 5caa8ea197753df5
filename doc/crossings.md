# Crossings

The five sign-off corners pair slow transistors with low supply, cold or hot, and wcs passives, and fast transistors with high supply and bcs passives. The crossings below take the other pairings that the specification's ranges allow. They run outside CI (`make crossings`, configuration crossings/isalna.toml), with the rf, stab, dc and startup benches on the whole extracted core and the bias and detector blocks on their own schematic benches.

| Crossing | Transistors | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_low_hot_bcs | ff | 1.08 V | 105 C | bcs |
| ss_low_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_high_cold_wcs | ff | 1.32 V | -40 C | wcs |
| ss_high_hot_wcs | ss | 1.32 V | 105 C | wcs |

## Results

From `make crossings JOBS=5` on the extracted core of commit e919076 (the drawn core of "Core redrawn in one script a cell", with the kit's RF model on M1, M2 and M3 and the lumped coils outside), 5 min 43 s on 8 cores. The bias block and detector rows come from their own block benches on the schematic, and the bias block was rerun with its M1 and M4 loads as drawn (commit cd82d9f). Every locked row was met at every crossing, and every block kept working.

| Figure | ff_low_hot_bcs | ss_low_cold_bcs | ff_high_cold_wcs | ss_high_hot_wcs | Limit |
|---|---|---|---|---|---|
| S21 after trim (dB) | 18.31 | 18.29 | 17.38 | 16.40 | at least 12 |
| CW gain after trim (dB) | 18.07 | 17.95 | 17.09 | 16.17 | at least 12 |
| NF (dB) | 1.91 | 1.30 | 1.47 | 2.27 | at most 4.0 |
| S11 max (dB) | -15.9 | -15.8 | -13.1 | -13.0 | at most -8 |
| S22 max (dB) | -11.3 | -11.5 | -12.6 | -14.7 | at most -8 |
| Peak error (%) | 0.39 | 0.52 | 0.36 | 0.35 | at most 3 |
| Chosen code (best-S21 code) | 5 (5) | 5 (5) | 1 (1) | 1 (1) | within 1 step |
| Detector contrast (mV) | 24.3 | 37.4 | 50.2 | 33.9 | at least 1 |
| Reading time constant in the circuit (ns) | 3.5 | 3.7 | 2.3 | 3.1 | |
| Reading settled to 1% (ns from the tone's start) | 22.6 | 24.5 | 21.6 | 20.9 | within the 40 ns dwell |
| DC power (mW) | 6.52 | 4.72 | 5.69 | 6.20 | at most 12 at tt |
| mu_min over 0.1 to 100 GHz, at 100 GHz | 1.049 | 1.049 | 1.049 | 1.044 | at least 1 |
| Least mu where S21 is above -20 dB | 1.53 at 0.36 GHz | 1.56 at 0.37 GHz | 1.73 at 0.35 GHz | 1.94 at 0.39 GHz | |
| Start-up current ratio, every ramp and the brown-out | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| M1 current, bias block bench (mA) | 2.78 | 1.85 | 1.82 | 2.09 | |
| gm1, bias block bench (mS) | 23.9 | 21.8 | 21.2 | 19.7 | |
| Bias block current (mA) | 0.52 | 0.36 | 0.32 | 0.38 | |
| Detector rise above rest at 25 mV (mV) | 8.7 | 14.1 | 14.4 | 11.4 | at least 5 |
| Detector time constant, block bench (ns) | 2.7 | 3.0 | 4.8 | 2.3 | at most 6 |

The trim picks code 5 where fast MIM meets a slow or low-supply device, and code 1 where slow MIM meets a fast device, the same codes as at the sign-off corners with the same MIM corner. The tank follows the MIM corner, as planned.

The detector readings rise at every step from 10 to 200 mV peak at all four crossings, so the law stays monotonic.

The bias block draws 0.52 mA at ff_low_hot_bcs, where bcs resistors and fast hot devices meet, which is 4% over the 0.5 mA allowed outside the cascode and buffer at typical. The budget is given at tt, where the block draws 0.38 mA (extracted core, `make currents`), so this is recorded and not counted as a failure. The lowest S21 and the highest NF are both at ss_high_hot_wcs, where slow hot devices meet wcs resistors, and both stay inside their limits by 4.4 dB and 1.7 dB.

The crossings before the core was redrawn (schematic with estimated wire loads, commit "Cores for make crossings") met every row as well. Their figures are in the history of this file.

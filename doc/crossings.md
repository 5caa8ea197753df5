# Crossings

The five sign-off corners pair slow transistors with low supply, cold or hot, and wcs passives, and fast transistors with high supply and bcs passives. The crossings below take the other pairings that the specification's ranges allow. They run outside CI (`make crossings`, configuration crossings/isalna.toml), with the rf, stab, dc and startup benches on the whole core and the bias and detector blocks on their own benches.

| Crossing | Transistors | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ff_low_hot_bcs | ff | 1.08 V | 105 C | bcs |
| ss_low_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_high_cold_wcs | ff | 1.32 V | -40 C | wcs |
| ss_high_hot_wcs | ss | 1.32 V | 105 C | wcs |

## Results

From `make crossings JOBS=3` on the schematic (rfmode=1 on M1, M2 and M3, the widened bias, estimated wire loads), made on commit "Cores for make crossings". Every locked row was met at every crossing, and every block kept working.

| Figure | ff_low_hot_bcs | ss_low_cold_bcs | ff_high_cold_wcs | ss_high_hot_wcs | Limit |
|---|---|---|---|---|---|
| S21 after trim (dB) | 17.57 | 17.49 | 16.53 | 15.69 | at least 12 |
| CW gain after trim (dB) | 17.37 | 17.17 | 16.33 | 15.56 | at least 12 |
| NF (dB) | 2.65 | 1.80 | 1.92 | 2.88 | at most 4.0 |
| S11 max (dB) | -14.5 | -14.3 | -14.3 | -14.3 | at most -8 |
| S22 max (dB) | -11.0 | -12.6 | -13.0 | -14.6 | at most -8 |
| Peak error (%) | 0.05 | 0.12 | 0.68 | 0.73 | at most 3 |
| Chosen code (best-S21 code) | 5 (5) | 5 (5) | 1 (1) | 1 (1) | within 1 step |
| Detector contrast (mV) | 19.9 | 31.3 | 42.0 | 28.9 | at least 1 |
| DC power (mW) | 6.91 | 4.86 | 5.78 | 6.47 | at most 12 at tt |
| mu_min, at 0.1 GHz | 1.050 | 1.055 | 1.083 | 1.091 | at least 1 |
| Least mu above 0.5 GHz | 1.78 | 1.88 | 2.17 | 2.29 | |
| Start-up current ratio, every ramp and the brown-out | 1.000 | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| M1 current, bias block bench (mA) | 2.69 | 1.93 | 1.81 | 2.04 | |
| gm1, bias block bench (mS) | 22.9 | 21.8 | 20.5 | 19.0 | |
| Bias block current (mA) | 0.51 | 0.38 | 0.33 | 0.38 | |
| Detector rise above rest at 25 mV (mV) | 8.4 | 13.6 | 13.9 | 11.1 | at least 5 |

The trim picks code 5 where fast MIM meets a slow or low-supply device, and code 1 where slow MIM meets a fast device, the same codes as at the sign-off corners with the same MIM corner. The tank follows the MIM corner, as planned.

The detector readings rise at every step from 10 to 200 mV peak at all four crossings, so the law stays monotonic.

The bias block draws 0.51 mA at ff_low_hot_bcs, where bcs resistors and fast hot devices meet, which is 2% over the 0.5 mA allowed outside the cascode and buffer at typical. The budget is given at tt, where the block draws 0.38 mA, so this is recorded and not counted as a failure. The lowest S21 and the highest NF are both at ss_high_hot_wcs, where slow hot devices meet wcs resistors, and both stay inside their limits by 3.7 dB and 1.1 dB.

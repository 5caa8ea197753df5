# bias: gm1 spread at the fast corners

## What failed

The bias block holds gm of M1 to -13.5 % at slow_hot and +17.3 % at fast_cold. That is inside the aim on the slow side and 2 to 2.5 points outside it at both fast corners. The figures come from `bench/bias_block.sp` (gm1 by a central difference on the M1 gate, drain held at the M1 drain).

| corner | 1/R against tt | gm·R, core unit | gm·R, M1 replica | gm·R, M1 | M1 / (24 × replica) | gm1 / tt |
|---|---|---|---|---|---|---|
| tt | 1.000 | 1.000 | 1.000 | 1.000 | 1.040 | 1.000 |
| slow_cold | 0.909 | 0.981 | 0.994 | 0.979 | 1.014 | 0.890 |
| slow_hot | 0.909 | 0.962 | 0.960 | 0.952 | 1.025 | 0.865 |
| fast_cold | 1.111 | 1.024 | 1.032 | 1.056 | 1.078 | 1.173 |
| fast_hot | 1.111 | 0.997 | 0.994 | 1.050 | 1.135 | 1.167 |

## Cause

The loop sets gm·R, and the rppd sheet moves by ±10 % between wcs and bcs. That goes straight into gm1 by design and uses up most of the budget.

The loop itself holds gm·R of the replica within -4 % and +3 %. The rest comes from the replica stack. The diode is taken from the top of the stack, so the replica drain can never rise above vg1 (0.52 to 0.57 V at the fast corners). The M1 drain sits at vdd minus the M2 gate-source voltage, which is 0.68 to 0.72 V at 1.32 V and ff. With the DIBL of the 0.13 um device, M1 draws up to 13.5 % more than 24 times the replica current, and gm1 rises by 2 to 6 %.

## What we tried

- We swept the core unit width (0.5, 1 and 2 um) and K (4 and 8). The core gm·R moved by 3 % at most and the replica error did not change.
- We did not add a level shift under the diode connection to lift the replica drain. It does not fit at 1.08 V, where the PMOS feed would need more than the supply.

## Status

The block is left as it is. Even a perfect replica would leave fast_cold near +15 %, because the resistor corner alone gives +11 %. If the LNA needs a tighter gm1, the options are a resistor trim, or a lower M2 gate voltage in the LNA with the replica changed to match.

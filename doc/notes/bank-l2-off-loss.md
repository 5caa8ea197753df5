# Second bank lossy with band low

The first rf run with bank_l2 in the schematic (`signoff sim signoff/isalna.toml rf rf_l2 --corner tt --schematic`) read S21 at L1 0.7 dB below the same run without bank_l2, 16.57 against 17.28 dB. The L2 rows were met on the first cut (16.83 dB at f2).

## Cause
We drove bank_l2 alone from an AC source on the tank node in a small deck (tank to vdd, host pins through 1 kohm as in the benches). With band low it added 0.53 pF at a conductance of 0.51 mS at 1.2276 GHz, a Q near 8, against Ld's 4.3 mS. With band low the common node floats at vdd behind the weak pull-up and swings with the tank, so both the source and the drain of every unit switch swing. Their overlap capacitance couples that swing into the trim lines, and each trim line reaches AC ground only through the host's 1 kohm, a lossy path at 1.2 to 1.6 GHz. The band switch's gate, with 800 um of overlap on the common node, was a second such path through the band pin's 1 kohm (about 0.12 mS).

The same deck with the units removed read 0.011 mS, and a unit alone with its common node held at vdd read 0.001 mS, which placed the loss in the trim lines.

## Fix
Each trim line gets a 1 pF MIM to vss and the band line 2.7 pF inside bank_l2, so they sit at AC ground on chip. With band low bank_l2 now adds 0.58 pF at 0.03 mS. The L1 fixed MIMs went from 20.1 to 17.5 um a side, giving back that 0.58 pF, and on the schematic at tt both bands choose code 3 again (L1 S21 17.54 dB, L2 16.98 dB, `signoff sim ... rf rf_l2 --corner tt,slow_hot,fast_cold --schematic`).

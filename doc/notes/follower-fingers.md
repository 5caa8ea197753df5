# Follower fingers under the extracted RF model

signoff simulates an extracted rfmode transistor finger by finger, so the number of fingers drawn for M3 sets the cost of every bench that holds the buffer. M3 is drawn as 12 fingers of 10 um, with its gate contacted at both ends, and ip/buffer.spice now says ng=12 with the drawn junctions.

## Runs
Each row is one rf run at tt with no mismatch, in a scratch configuration that is not kept. The wall time is that of ngspice on one core of the shared machine. "Extracted" names the blocks that were taken from their drawn layout (the output cell of layout/isalna_core.tcl), and the other blocks were simulated as schematics. The reading is the detector's at the chosen code, which was code 3, the best-S21 code, in every run.

| M3 | Extracted | Wall time | S21 (dB) | S22 max (dB) | NF (dB) | Reading (mV) | Contrast (mV) |
|---|---|---|---|---|---|---|---|
| 30 x 4 um, as before | none | 2 min 01 s | 16.87 | -13.29 | 2.23 | 726.1 | 28.7 |
| 12 x 10 um | none | 2 min 01 s | 17.03 | -12.73 | 2.22 | 728.9 | 30.9 |
| 20 x 6 um | buffer | 9 min 03 s | 16.99 | -12.23 | 2.17 | 729.0 | 30.9 |
| 12 x 10 um | buffer | 6 min 30 s | 17.07 | -11.99 | 2.17 | 730.6 | 32.3 |
| 8 x 15 um | buffer | 5 min 16 s | 17.13 | -11.85 | 2.18 | 731.8 | 33.0 |
| 12 x 10 um | output cell (buffer and detector) | 7 min 18 s | 17.07 | -11.97 | 2.17 | 723.5 | 29.9 |

In the last run, which is the output cell extracted with the rest as schematics, the CW gain was 16.81 dB and S11 -23.0 dB. The readings for codes 0 to 7 were 675.7, 693.6, 716.4, 723.5, 703.8, 683.2, 668.6 and 660.0 mV.

## What the runs show
- Each extracted RF finger adds about 19 s to an rf run. The 8 fingers between 20 and 12 cost 2 min 33 s, and the 4 between 12 and 8 cost 1 min 14 s. M4's 40 plain fingers cost little: the 12-finger buffer run takes 4 min 29 s more than its schematic, and M3's fingers account for about 3 min 50 s of that.
- gm3 + gmb3 stays the same. An op on the decks of these runs gives 26.95 mS with 30 fingers of 4 um and 27.63 mS with 12 of 10 um, drawn or schematic, at 2.5 mA in each case.
- S22 gets worse as the fingers become fewer and wider, which points at the gate resistance of the wider fingers. The change is 0.24 dB from 20 fingers to 12 and 0.14 dB from 12 to 8. At 12 fingers, extraction costs another 0.74 dB against the schematic. Every run meets the -8 dB limit at tt, but the corners have not yet been run on the extracted cell.
- The drawn detector lowers the readings by 2 to 7 mV against the buffer-only run, and the contrast is 29.9 mV.

Twelve fingers keep S22 within 0.25 dB of twenty and save 2.5 min on every rf run. Eight fingers would save another 1.2 min for 0.14 dB more of S22.

## Limits of these figures
These runs still added the schematic's wire estimates for fo and rf_out (5.9 and 6.7 fF) on top of the extracted wiring. The wall times move with the other work on the machine.

Later change: for the run cost with the second band, M3 went to 6 fingers of 20 um (doc/notes/run-cost-l2.md, attempt 2).

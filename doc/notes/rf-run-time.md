# rf bench timed out on the extracted core

The first whole sign-off run on the extracted core (`signoff run signoff/isalna.toml`, eight runs at a time on 8 cores) ended with no value at slow_cold, because the rf command there had not finished after signoff's 30 minutes. The other rf runs took 21 to 24 minutes each, and slow_cold had finished its eight trim transients and the CW-gain transient when it was stopped.

## Cause
The extracted netlist holds 295 MOS fingers against about 60 instances in the schematic, and signoff gives each finger of M1, M2 and M3 the RF model (28 fingers). Every trim transient runs 120 ns at a 10 ps step with all of them. A single 120 ns transient at tt took 2 min 14 s on a loaded machine. A 20 ps step took 1 min 32 s but read the output amplitude 0.63 dB low, which would eat most of the 1 dB allowed between the CW gain and S21, so the step stays at 10 ps.

## Fix
The rf bench (and the two-tone bench, which runs the same core) gets `minutes = 60` in signoff/isalna.toml. The whole CI run then takes about an hour, against the 30 minutes aimed at. The way to shorten it is fewer fingers: the bank switches (84 fingers), the M4 sink (40) and the PMOS mirror (about 45) are plain devices drawn in narrow fingers, and each finger is simulated on its own.

## Cut
The core was redrawn with the plain devices in wide fingers (119 extracted MOS fingers against 295, 28 of them still RF fingers), and the detector now settles in 40 ns a code instead of 120 ns, so the eight trim transients shrank by three. One rf run at tt took 1 min 58 s on an otherwise idle machine (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`, commit 9bac09b), and the benches are back on signoff's default limit of 30 minutes.

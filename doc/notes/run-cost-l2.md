# Run cost over budget with the second band

The CI run of 5d3144d took 204.5 CPU minutes (32 min 6 s on 8 cores) against the plan's 150 for both bands. rf and rf_l2 took 121.5 of them, 4.5 to 5 CPU minutes a run with eight runs sharing the machine. Before bank_l2 was drawn the rf run took 1.8 CPU minutes in CI and 2.1 minutes on an idle machine.

## Cause
- The machine. The rf bench of a66ff1e (the L1 core before bank_l2, 2.1 CPU minutes on an idle machine when it was committed) took 3.1 CPU minutes at tt on this session's idle machine (`signoff sim signoff/isalna.toml rf --corner tt --samples 0 -j 1`, a clone of a66ff1e). The same work costs about 1.5 times the CPU time it did then, so most of the rise is not in the design.
- bank_l2. On the same idle machine the rf run of 5d3144d's drawing took 3.8 CPU minutes, 1.2 times a66ff1e's. bank_l2 added 23 plain fingers.
- Where the rf run goes. Timed analysis by analysis (a scratch copy of the session code that prints ngspice's rusage after each one): the nine transients (eight trim codes and the CW gain, 40 ns each at the 10 ps step) took 92% of the run, about 22 s each, at 4060 time points and three Newton iterations a point. The AC runs, the noise and the eight single-point AC runs took the rest. In a 20 ns transient of the extracted deck, 75% of the time was the device load and 17% the matrix factor. reltol 1e-3 or 3e-4 in place of 1e-4 left the iterations and the time within 3%, so the options are not a lever.
- The RF fingers. The 28 fingers in the kit's RF form (M1, M2 and M3) added 1120 of the deck's 1768 circuit equations, 40 a finger, and the same transient with them in the plain form took 31% less time. Each RF finger cost about 1.8 plain ones in the load, and its equations made the factor 6 times dearer.
- Start-up. The start-up bench took 150 s at tt, its transient starting from zero node voltages (`uic`, commit 9f37c76). The same five-board deck with the forced board's supply ramped in 10 ns and no `uic` took 109 s. The five boards in one deck, each a whole core, made one circuit of 8766 equations, and each board's fast edges set the step of all five.

## Attempt 1: start-up bench, one board a run
The deck now holds one board and runs it five times (the forced-on reference, the 10 ns edge with the brown-out, and the 1 us, 100 us and 10 ms ramps), with the supply of each run in series with the others at zero. Every run starts from the dead circuit, whose operating point ngspice finds with the release fault's floating node too, so `uic` is gone, and every current is read at the instant it was read before. At tt and slow_cold, on the fault-free core and with start_release_open, every ratio agreed with the five-board deck to five digits (1.000 and 1.000; 1.41567 and 1.05966 in the fault), and the run took 50 and 54 s against 150 (`signoff sim signoff/isalna.toml startup` on scratch copies of 7f6451d, extracted).

## Attempt 2: M3 in six fingers of 20 um
M3 went from 12 fingers of 10 um to 6 of 20 um, in the same place in the output cell. The gate resistance, about 13 ohm against 5 (by the model's rshg of 3 ohm a square and rgo of 40 ohm a finger), sits in series with a bootstrapped gate, a conductance of under 20 uS across the tank against Ld's 4.3 mS. At tt on the extracted core S21 rose 0.1 dB, NF by 0.006 dB, S22 went from -13.10 to -12.86 dB, and the rf run took 205 CPU seconds with four other runs on the machine, against 227 s for 7f6451d's drawing on an idle machine.

## Attempt 3: M1 and M2 in four fingers of 24 um (failed, reverted)
On the schematic at tt, M1 and M2 in 4 fingers of 24 um (same width, same drain sharing) gave 0.7 dB more S21 and 0.04 dB less NF than 8 of 12 um, and S11 1 dB higher. The array was redrawn as two units of M1 M2 M2 M1 fingers, 24 um tall, with the replica pair kept at one 12 um finger each at the row's end, and passed DRC and LVS after two fixes (TopMetal1 of the new tank stack under its 1.64 um width, and the replica's dummy gate losing its tie to the taller ring).

With attempts 2 and 3 the extracted core held 128 fingers, 14 of them RF, and the CI run of 4b36a2a took 23 min 55 s and 137.6 CPU minutes (rf 49.2, rf_l2 42.3, model 17.3), every row met and both configurations SIGNOFF PASS. But the same run read 2.33 mA in the cascode at tt against 1.96 mA before (dc bench, 6.15 mW against 5.69), over the plan's 2 mA share. The gain it had shown on the schematic came from that current, not from the finger ends.

Cause: the kit's PSP model gives a 24 um NMOS finger 19 to 27% more current per um than a 12 um finger at the same bias (0.55 and 0.45 V of gate drive, 0.6 V drain, a single-device deck at tt), so the 12 um replica no longer sets M1's current at 1:8. The bias block already counts its PMOS ratios in fingers of one width for the same reason (doc/notes/mirror-finger-width.md). A replica of one 24 um finger would need 0.5 mA in the replica branch for 2 mA in M1 at 1:4, and 26 of the 24 um PMOS fingers of xpvg1 in place of 13, which do not fit in the input cell's mirror row.

Fix: M1 and M2 went back to 8 fingers of 12 um (the drawing and schematic of 7f6451d), and the cascode reads 1.96 mA again at tt (`signoff sim signoff/isalna.toml dc --corner tt`, extracted). Attempts 1 and 2 stay.

## Attempt 4: a 35 ns dwell, a 30 ns CW-gain run and KLU for the rf transients
The dwell of 40 ns a code was five times the plan's ceiling of 6 ns on the filter time constant, plus the 10 ns reading. On the extracted core the time constant came out at 1.4 to 2.9 ns at the five corners.

A scratch run of rf and rf_l2 at the five corners and in the eight samples of 970e425 (`signoff sim signoff/isalna.toml rf rf_l2 -j 8`) kept its 40 ns records and also took each reading over the window that ends at 30 ns. Every one of the 26 runs chose the same code as at 40 ns, every reading was within 1.65 mV of the one at 40 ns (slow_cold L1, the reading still easing down from a small overshoot), and every contrast within 1.0 mV. The CW gain read over 20 to 30 ns was within 0.002 dB of that over 20 to 40 ns.

A 30 ns dwell (five times 4 ns plus 10 ns) then failed at two of the four crossings (`make crossings` on a scratch copy). At ff_high_cold_wcs and ss_high_hot_wcs the rf bench stopped with "the output has not settled within 0.01 of its step by the record's end". An 80 ns run of code 1 at those crossings showed why: 20 ns after the tone starts, the detector's gate and bias nodes still sit 0.8 to 0.9 mV above their final level and return with a time constant near 5 ns, so the reading overshoots by 3 to 4% of its rise and is still falling over the last 10 ns of a 30 ns dwell. The detector block alone gives 4.8 ns at ff_high_cold_wcs (detector sweep, schematic), against 3.7 ns at the slowest sign-off corner.

Fix: the dwell is five times 5 ns plus 10 ns, 35 ns a code, which covers the slowest crossing. The CW-gain transient is 30 ns long and read over its last 10 ns.

The rest came from the solver. ngspice's KLU solver ran one rf run at tt in 178 s against 195 s with the Sparse solver (the two runs side by side on the idle machine), with the same figures to every printed digit. ngspice refuses .noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so the rf bench now writes two copies of its deck: the trim, the CW gain and the AC runs use the one with KLU, and the noise runs on the Sparse copy. A noise analysis under KLU stops with an error, and tests/test_spice.py checks that the session raises on it.

With the three changes, a scratch run of rf and rf_l2 at every corner and sample (same command) met every row of the two benches. S21, NF, S11, S22 and the peak were the same to every printed digit as in the CI run of e48d549, every chosen code the same, every reading within 0.64 mV and every contrast within 0.39 mV. rf and rf_l2 took 42.3 and 42.8 CPU minutes against 55.7 and 55.7 in that CI run.

The model bench keeps its 40 ns levels. With 30 ns levels its model_detector figure rose from 0.28 to 0.67 at slow_cold (limit 1), since the model's reading rises about 2 ns slower than the transistors', and the law is better fitted on settled readings.

## Result
The CI run of ca61430 (attempts 1 and 2, M1 and M2 in 8 fingers of 12 um) met every row, caught all four faults and took 29 min 10 s and 169.9 CPU minutes, and a CI run of e48d549 (the same code) gave the same figures in 165.8. The extracted core holds 136 fingers, 22 of them RF.

With attempt 4 the CI run of cd33bbc (`.ci/run` on a clean clone, ../shared beside it, empty HOME) met every row, caught all four faults and took 22 min 2 s and 135.3 CPU minutes, against the plan's 150: rf 39.0, rf_l2 43.6, model 21.0. Every figure but the CW gain and the detector readings was the same to the last digit as in the run of e48d549. The CW gain moved by under 0.001 dB and the contrast by under 0.3 mV. One rf run at tt took 2.4 CPU minutes (142 s) on the idle machine, against the plan's 3. The crossings met every row with the 35 ns dwell (doc/crossings.md).

# The core in its package

The core was signed off on ideal pins. A chip gives every pin a bond pad and every supply a bond wire, so the core now runs in board/package.spice in every bench: an 80.45 fF pad on every pin, 1 nH and 0.15 ohm to rf_out, 0.5 nH on vdd and 0.2 nH on vss. Lg, Ls and Ld hold their own bond wires and keep their Q.

## Pad capacitance

The pad is the kit's bondpad PCell (library SG13_dev, cell bondpad) at 70 um, octagonal, with its metals stacked from Metal3 to TopMetal2, as a wire bond wants. `make pad-cap` draws it in KLayout (board/pad/bondpad.py), reads it into Magic and extracts it (board/pad/extract.tcl), which gives 80.45 fF to the substrate. The fixed bondpad cell in the kit's sg13g2_pr library, 80 um of TopMetal2 alone, extracts to 25.4 fF; we took the stacked pad.

## What the package did

Scratch runs of the extracted core of c64aff7 at tt in the package showed what had to change. The first of them had the first cut of the decap, which was wired as diodes (doc/notes/decap-terminals.md), and the later ones a 100 pF schematic decap:

- The pad and the 0.2 nH downbonds in series with the bank moved the best code from 3 to 1 at L1 and to 2 at L2. Cfix came down from 17.5 to 16.3 um a side and the L2 fixed MIMs from 27.7 to 27.4 um.
- The pad at rf_in turned the input into an L match. S11 rose from -21.4 to -16.2 dB at L1 and from -22.1 to -12.2 dB at L2, and NF from 1.64 to 1.78 dB. Cex came down from 19.5 to 18.5 um, Lg from 17 to 16.8 nH and the L2 Lg from 29 to 28.5 nH, which put NF back within 0.02 dB of the bare core.
- With the decap, the vss downbonds lowered the output resistance and S22 failed (doc/notes/output-termination.md). A 12 ohm back termination fixed it.
- The model needed the decap, the back termination and swings about vss (doc/notes/model-package.md).

## Bare against packaged, on the same commit

Both columns are the extracted core of commit 0b0b174, with its retune. The package column is the sign-off run of that commit. The bare column is `make bare-pins`, which applies tests/cases/bare_pins.patch to a copy of the same commit, so every wire of the package is 1 fH and every pad 1e-21 F, and runs the rf, rf_l2, stab and dc benches at the five corners. No mismatch samples ran on ideal pins. Each cell gives the value at tt, then the worst corner's.

| Row | Limit | Bare, tt | Bare, worst | Package, tt | Package, worst |
|---|---|---|---|---|---|
| function | at least 12 dB | 16.91 dB | 14.72 dB (slow_hot) | 17.76 dB | 14.94 dB (slow_hot) |
| s21 | at least 12 dB | 17.07 dB | 15.00 dB (slow_hot) | 18.02 dB | 14.99 dB (slow_hot) |
| nf | at most 4 dB | 1.63 dB | 2.18 dB (slow_hot) | 1.66 dB | 2.39 dB (slow_hot) |
| s11 | at most -8 dB | -13.06 dB | -8.79 dB (fast_hot) | -20.62 dB | -12.64 dB (slow_cold) |
| s22 | at most -8 dB | -18.12 dB | -14.80 dB (fast_hot) | -13.91 dB | -11.04 dB (fast_cold) |
| peak | at most 3% | 1.00% | 1.34% (fast_hot) | 0.59% | 1.89% (slow_hot) |
| trim_code | at most 1 | 0 | 0 | 0 | 1 (slow_hot) |
| spare_codes | at least 1 | 3 | 1 (fast_cold) | 3 | 2 (slow_cold) |
| detector_contrast | at least 1 mV | 53.4 mV | 24.1 mV (slow_hot) | 86.1 mV | 35.2 mV (slow_hot) |
| function_l2 | at least 12 dB | 16.10 dB | 13.94 dB (slow_hot) | 16.37 dB | 13.28 dB (slow_hot) |
| s21_l2 | at least 12 dB | 16.24 dB | 14.03 dB (slow_hot) | 16.53 dB | 13.36 dB (slow_hot) |
| nf_l2 | at most 4 dB | 1.67 dB | 2.17 dB (slow_hot) | 1.68 dB | 2.40 dB (slow_hot) |
| s11_l2 | at most -8 dB | -11.71 dB | -7.55 dB (fast_hot), missed | -19.88 dB | -10.80 dB (slow_hot) |
| s22_l2 | at most -8 dB | -15.14 dB | -12.80 dB (fast_cold) | -13.43 dB | -10.92 dB (fast_cold) |
| peak_l2 | at most 3% | 0.62% | 1.37% (slow_cold) | 0.61% | 1.60% (slow_cold) |
| spare_codes_l2 | at least 1 | 3 | 1 (fast_cold) | 3 | 1 (slow_cold) |
| detector_contrast_l2 | at least 1 mV | 46.5 mV | 28.1 mV (slow_hot) | 63.2 mV | 25.8 mV (slow_hot) |
| stability | at least 1 | 1.094 | 1.067 (fast_cold) | 1.002 | 1.002 (fast_hot) |
| dc_power | at most 12 mW | 5.711 mW | | 5.712 mW | |

- The retuned die centres the tank on code 4 at tt on ideal pins and on code 3 in the package, so the package is worth about one step of the bank, as planned.
- On ideal pins the retuned input misses s11_l2 at fast_hot, and the stretch row s11 at the worst corner in both bands. It was tuned with the pad in place, which is the part's real input.
- The package costs up to 0.23 dB of NF at slow_hot, from the pads at rf_in and ls and the supply wires.
- The least mu moves from the lower edge of the sweep (0.1 GHz, band high) to the upper edge (100 GHz), where the rf_out wire leaves a nearly lossless output. With every wire doubled it reads 1.0005 there. Where S21 is above -20 dB the least mu is 1.91 (bare) and 1.92 (package) at tt.

The rows the bare run does not hold (model, twotone, startup, pd and the mismatch rows) were run in the package alone.

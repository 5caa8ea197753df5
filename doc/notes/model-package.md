# Model in the package

The first fit of the model with the package in place gave a negative tank conductance (gtank -126 uS at tt), which the model refuses, and a follower with no Cgs (cgsf 0). With the fits moved to near-ideal wires (below) the fit ran, but the model's S21 stood 3.4 dB above the transistors' at L1 and 2.8 dB at L2, against the 1 dB row, until the model gained the back termination and the swings about vss.

## Cause

- The fit reads the tank, the follower and the gate against the board's ground. In the package the die's vss moves on its 0.2 nH downbonds and its vdd on the decap, so a current injected at the tank pin or rf_out returns partly through them, and what the fit takes for the tank and the follower carries the supply's own impedance.
- The model took the tank and the follower's swing about vdd. On ideal pins vdd and vss are both AC ground, but in the package the decap's voltage then enters both swings, while on the die the bank returns to vss.
- The model had no back termination and no decap.

## Fix

- The fits run with every wire of the package scaled by 1e-6 (FIT_WIRE in bench/model_fit.py), so the block quantities are the die's own. The package's pads sit outside the fit's ammeters. S21 and NF, of the transistors and of the model alike, are then taken with the wires at their full value.
- The model gains the decap (cdecap in series with rdecap, open with en low), fitted from the supply pin's impedance at f0, and rterm ahead of Cout, fitted from the coupling's impedance at f0.
- The tank current and the follower's drive are taken about a copy of vdd to vss that settles in 1 us (the node rail), so at RF they swing about vss, as the bank does, and at DC about vdd, where Ld shorts the tank.

In a scratch run of the extracted core of c64aff7 with the schematic decap and the back termination at tt, model_s21 then read 0.48 dB at L1 and 0.22 dB at L2, and model_nf 0.19 and 0.17 dB. The figures of the drawn core are in the datasheet.

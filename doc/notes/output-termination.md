# Output resistance in the package

With the decap in place, S22 failed in the package. The output resistance of the follower fell from about 33 ohm on ideal pins to 24 ohm at tt and 18 ohm at fast_cold, and S22 read -8.7 dB at tt and -6.5 dB at fast_cold against the -8 dB row.

## Cause

The follower draws its RF current from the die's vdd. Of the two ways back to the board, the 0.5 nH vdd wire (4.9 ohm at L1) and the decap in series with the 0.2 nH vss downbonds (about 2 + j1 ohm), most of it takes the second. The bank returns to the same vss, so the voltage across the vss downbonds appears in the tank at the follower's gate, and the feedback lowers the output resistance.

We checked this in scratch decks of the extracted core of c64aff7 with the schematic decap, the retuned input and Cfix, at tt, on L1:

| Case | Z22 at f0 (ohm) | S22 worst in band (dB) |
|---|---|---|
| Package with the decap | 23.5 - j2.2 | -8.67 |
| The same, vss downbonds removed | 32.5 + j0.2 | -13.07 |
| The same, vdd wire removed | 31.3 - j2.1 | -12.55 |
| Package, decap out of circuit (about 0.4 pF left) | | -12.96 |

A larger damping resistance in the decap (5 ohm) moved only a little of the current to the vdd wire, and Z22 rose to 26.2 ohm.

## Fix

The output resistance has to rise by 8 to 12 ohm. We compared two ways in the same scratch decks at fast_cold, where gm3 is highest:

| Change | Z22 at f0, fast_cold (ohm) | S22, fast_cold (dB) | S21 at tt (dB) |
|---|---|---|---|
| None | 18.3 - j5.9 | -6.52 | 18.95 |
| M3 at 60 um in place of 120 um | 26.3 - j5.4 | -9.79 | 17.89 |
| 12 ohm in series with Cout | 29.8 - j6.7 | -11.52 | 17.67 |

Both cost about the same gain, since the follower's gain into 50 ohm is set by the output resistance itself. The series resistor holds the resistance over the corners better, because it does not follow gm3, so we kept M3 and added a back termination: 12 ohm of rppd (28 by 1 um) between Cout and rf_out, drawn below Cout's right column.

On the drawn core in its package (`signoff sim signoff/isalna.toml rf rf_l2` on 03f294e, extracted, five corners), S22 is at worst -11.04 dB at L1 and -10.92 dB at L2, both at fast_cold, and S21 at worst 14.99 dB and 13.36 dB at slow_hot.

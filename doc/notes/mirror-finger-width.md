# Bias mirror ratio moved with the finger width

When the bias PMOS mirror went from 12 um fingers to wide ones, xpvg1 was first drawn as 324 um in 12 fingers of 27 um against xpdiode's two fingers of 24 um, the same 6.75:1 by total width. The cascode current fell from 2.00 to 1.63 mA at tt on the schematic (dc bench, `signoff sim ... dc --schematic`), with the follower current up by a similar share.

## Cause
We took the ratio to follow the total width once the fingers are wide. Rerunning with only the PMOS fingers put back (the constant-gm pair and the cascodes in their new form) brought the cascode current back to 1.94 mA, so the drop came from the mirror and not from the loop. With every PMOS finger at 24 um (xpvg1 312 um in 13 fingers, xpvg4 72 um in 3) the cascode read 1.91 mA, the 13:2 ratio's share of the old current. Fingers of 24 and 27 um at 2 um length do not mirror by their width in this model.

## Fix
Every mirror finger is 24 um, so each ratio is a count of equal fingers: 13:2 for vg1 and 3:2 for vg4. The degeneration resistor went from 32 to 31.2 um to bring M1 back to 1.98 mA at tt, and M4 went to 72 um in four fingers for the follower, which its 2.5 um replica no longer mirrors by width either (the wide fingers carry about 40 times the replica current). The extracted currents are in the datasheet.

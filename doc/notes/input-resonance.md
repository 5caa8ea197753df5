# Input resonance above the band

The first S11 sweep at tt had its minimum at 1.65 GHz, with -14 dB at the band edge.

## Cause
Lg was set from Ct alone. The 2.4 pF Cin in series and the gate wiring raise the loop's resonance.

## Fix
Lg was raised from 15.5 to 17 nH. S11 is now -23 dB over the band at tt, with the minimum near f0.

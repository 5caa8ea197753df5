# Bias block bench with stale loads

The first crossings on the redrawn core (`make crossings`) read M1 at 1.31 to 2.20 mA in the bias block bench, against 1.85 to 2.78 mA once rerun, and against 1.96 mA at tt in the extracted core (`make currents`).

## Cause
The bench loads the bias with its own copies of M1, M2 and M4. They were still the first cut's sizes: M1 and M2 in 24 fingers of 4 um, M4 in 40 fingers of 2.5 um. The replica is one 12 um finger, and 4 um fingers do not mirror it by width, as the bias mirror showed too (doc/notes/mirror-finger-width.md).

## Fix
The bench's M1, M2 and probe devices are 8 fingers of 12 um and its M4 is 72 um in four fingers, as drawn. The crossings record holds the rerun (doc/crossings.md).

# Bias loop starts without its kick

A planted fault that returned the start-up capacitor to vss, so that the supply ramp no longer lifts kick, left the startup row met. On the extracted core at tt and at slow_cold, every ramp (1 us, 100 us, 10 ms) and the brown-out brought the cascode current back to the forced-on value (`signoff sim signoff/isalna.toml startup --corner tt,slow_cold` on a patched copy).

## Cause
The constant-gm loop has a zero-current state only in the ideal. In the extracted core the PMOS mirror's gate capacitance and the junctions couple the ramp into pgate, and the loop leaves the dead state without the kick. So the start-up capacitor does not decide the start at these corners, and the fault made no slip that the row can see.

## Fix
The start-up circuit stays, because a slower leakage corner or another layout can lose that coupling. The planted fault now hits the part of the start-up that the row does see: the release device's source goes to kick instead of vss, in the schematic and the layout alike. kick then stays high after the ramp, the start-up keeps pulling the mirror gate down, and the cascode current settles 3.1 to 5.2 times the forced-on value at tt and fast_hot, so the row fails.

# Power-down current still falling after 14 us

The first pd bench brought the supply up in 10 ns with en low and averaged the supply current from 4 to 8 us. On the schematic at tt it read 0.42 uA, and the current was still falling: 1.04 uA at 1 us, 0.50 uA at 4 us and 0.31 uA at 14 us. The decap block on its own fell from 0.58 to 0.09 uA over the same time.

## Cause
After a fast ramp with en low, nodes that only leakage can charge are still moving. The decap's bottom plate creeps up on the gate leakage through its open return switch, which the standalone decap shows. In the core the likeliest node is the follower output: with M4 off, M3 (gate on the tank at vdd) charges fo and Cout on a subthreshold current that falls as fo rises. We did not probe fo. Neither is a supply current at rest.

## Fix
The en-edge run of the bench now starts from its operating point with the supply up and en low, which is the state after a long rest, and averages the current over the first microseconds. The forced-on reference run still ramps the supply, because it needs the ramp and the pull on the mirror gate. The reading then agreed within 0.01% between a window with test_en low (1 to 4 us) and one with test_en high (5 to 7 us), at 0.245 uA on the schematic at tt, decap included.

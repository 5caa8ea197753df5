# Decap first cut wired as diodes

The first cut of ip/decap.spice put each capacitor device's drain on vdd and its gate and source on the bottom plate, so the devices were diodes to the bottom plate and not gate capacitance. A small AC deck of the block alone read 0.42 pF and 6.7 ohm at 0.1 GHz in place of about 50 pF, and the model's fit of the supply pin found 1.1 pF.

The devices now have the gate on vdd and source and drain on the bottom plate. The block reads 99.3 pF and 2.13 ohm at 0.1 GHz at tt on the schematic (doc/notes/decap.md), and the core's supply bench shows the package resonance damped.

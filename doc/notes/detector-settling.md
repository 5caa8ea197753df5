# Detector settling set by its output follower

The detector's time constant had to come down from 20 ns to at most 6 ns at the slowest corner. Shrinking the filter capacitor from 0.52 to 0.10 pF only brought it to 6.8 ns at slow_hot, and a 0.05 pF capacitor to 6.4 ns (detector_sweep bench, schematic). A smaller source bypass (xcsd) and a wider test gate made it slower, not faster.

## Cause
A step run that saved every node (schematic, slow_hot, 0 to 63 mV at the tap) showed the filter node settling with 2.8 ns and the follower's output (buf) with 6.3 ns. The PMOS follower drives the tester's 1 pF through the test gate from a load current equal to the detector current, some 10 to 20 uA, and its 1/gm of a few kohm against that 1 pF was the slow pole. The filter capacitor had hidden it before.

## Fix
xmp3 went to twice the detector current (four fingers against xmp1's two), the filter capacitor to 6 um (0.05 pF on the node's own 0.1 pF) and xrbias to 15 kohm. The same step run gives 3.6 ns at slow_hot, and the detector sweep 1.6 to 3.7 ns over the five corners, with up to 144 uA in test mode. The tester's dwell is 40 ns a code (`isalna.trim`, 5 times 6 ns plus 10 ns).

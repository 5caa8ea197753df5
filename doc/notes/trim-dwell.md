# Trim dwell shorter than the detector settling at the slow corners

The tester dwell was first built on a 15 ns filter time constant (95 ns a code). The detector's time constant came out at 15.7 ns at tt and 19 to 20 ns at slow_cold and slow_hot, so at those corners a reading was taken before it had settled.

## Cause
The filter resistor has the output resistance of the mirror and the offset sink in parallel with it, and that resistance moves with the corner.

## Fix
`isalna.trim.FILTER_TAU_SECONDS` is the slowest corner's 20 ns, so the dwell is 120 ns a code. The readings of every code were taken the same way before, so the chosen code did not change, but the reading a voltmeter sees is now the settled one.

The detector was later made faster and the dwell is now 40 ns a code (doc/notes/detector-settling.md).

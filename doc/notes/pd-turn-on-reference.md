# Turn-on read against its own final value

The first pd bench took a settled current as one within the tolerance of its own value in the last microsecond before the next en edge. With the start-up capacitor's bottom plate left on vdd (tests/faults/start_cap_on_vdd.patch) the bias loop never started, yet turn_on_us read 0.045 us at tt on the extracted core, because the currents settled at once on their off-state values. Only the pd_startup row caught the fault.

## Cause
A settling time measured against the end of the same run says how fast the currents stop moving, not whether they reach the right value.

## Fix
The bench now takes the M1 and M4 currents of the forced-on reference run as the targets. A loop that settles anywhere else never enters the band, and turn_on_us then reads the whole window after the edge. With the fault it read the full 10 us at tt on the bench of that time.

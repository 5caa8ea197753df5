# .noise refused under a save list

The first rf bench deck carried `.save v(p1) v(p2) v(test_out)` to keep the trim transients small. Every .noise run then stopped with `no data saved for Noise analysis; analysis not run`, and the op prints of inner nodes came back empty.

## Cause
ngspice applies the save list to the noise analysis too, and its noise vectors are not on the list.

## Fix
The deck saves everything. The rf bench sets the save list with a `save` command before the transients and opens it with `save all` before the noise runs. The stab bench needs no list.

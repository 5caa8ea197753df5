# Power-down NMOS too far from a substrate tie

The first drawing of the en switches put their NMOS row in the open middle of the bias tie ring, at x 32 to 39 um and y 32 um in the input cell. DRC and LVS passed, but `make lub` failed: the enable inverter's NMOS lay 20.3 um from the nearest tie, against the 20 um limit.

## Cause
The bias ring encloses 57 by 47 um, and its middle is more than 20 um from every side. The cascode tie strip at x 18 um was the nearest tie. signoff's DRC, which runs the kit's LU.b, passed the row, as it passes any region with some part within 20 um of a tie.

## Fix
A substrate tie strip on Metal1 now runs just above the NMOS gate rows, at y 34.3 um, joined to the new vss line on Metal3. `make lub` reads 16.2 um again, the figure of the core before the change, and DRC and LVS are unchanged.

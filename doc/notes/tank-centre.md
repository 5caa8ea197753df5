# Tank off centre and bank too narrow

With a 0.14 pF unit the eight codes peaked from 1.649 to 1.466 GHz, and code 3 peaked at 1.563 GHz. The best code at tt was 2, and a 10% MIM corner (about 4.5% in frequency) would have pushed the best code onto an end code.

## Cause
The unit's open switch leaves its drain capacitance in series with the unit, so each step was 3.6% of the tank capacitance, not the 4.5% planned.

## Fix
The unit was raised to 0.19 pF (11.3 um square) with a 54 um switch to keep its Q near 50, and Cfix lowered to 2.5 pF. The codes now peak from 1.710 to 1.444 GHz in steps of about 2.5%, and code 3 peaks at 1.580 GHz at tt (schematic with wire estimates, before the bias and detector blocks were in).

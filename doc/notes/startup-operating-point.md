# Start-up fault without an operating point at slow_cold

The first CI run with bank_l2 drawn (commit e028208) met every row, but the planted fault start_release_open was not counted as caught. The faulted startup bench failed the row at tt, slow_hot and both fast corners (current ratios 2.8 to 6.2), and at slow_cold ngspice stopped with "Transient op failed, timestep too small" after gmin and source stepping, so that corner gave no value and the row read as an error rather than a miss.

## Cause
In the fault the release device has its source on kick, so kick has no DC path, only the start-up MIM to vdd and a gate. The deck's operating point holds five boards, one on a DC supply, and with the larger drawn core (bank_l2, its switch and the decoupling MIMs) ngspice no longer found it at slow_cold. The same deck without the fault converged at every corner. Raising itl1, gminsteps and srcsteps made even the fault-free deck fail at tt and slow_cold.

## Fix
The transient starts from zero node voltages (`uic`), as the four ramped boards do anyway. The forced board's supply then steps from 0 V and its 50 uA kick still forces the loop on. On the fault-free core the ratios stay 1.000 at tt and slow_cold with the same cascode currents (1.960 and 1.369 mA), and the faulted core now reads 1.060 at slow_cold, a miss (`signoff sim signoff/isalna.toml startup`, extracted, in scratch copies of the tree).

Later change: the start-up bench now runs one board at a time, five runs, each from the dead circuit with every supply at 0 V, so ngspice finds the operating point with the fault too and `uic` is gone. The ratios at tt and slow_cold, with and without the fault, are the same to five digits as with `uic` (doc/notes/run-cost-l2.md, attempt 1).

# Tank off centre on the extracted core

The first rf run at tt on the whole extracted core (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`) chose code 2, which was also the best-S21 code, with its peak at 1.592 GHz, 1.05% above f0. On the schematic the peak sat at 1.574 GHz on code 3.

## Cause
The drawn core holds less capacitance on the tank than the schematic estimated. M2 went from 24 fingers to 8 and M3 from 30 to 12, which cuts drain junction and overlap capacitance, and the schematic's wire estimate for the tank was dropped. The extracted bank alone adds about 100 fF of wiring, which does not make up the difference.

## Fix
The four fixed MIM units went from 20.47 um to 20.1 um a side, about 90 fF less. The next run at tt on the extracted core chose code 3, the best-S21 code, with its peak at 1.577 GHz (0.12% off f0), and the slow and fast corners chose codes 1 and 5, so a spare code remains at each end.

# Model detector readings compared at unequal amplitudes

The first model bench drove the model with the same source levels as the transistors and compared the detector readings. At tt the model's rise at 140 mV peak read 210.2 mV against 235.5 mV, 10.7% low, and the model_detector row gave 1.07 against its bound of 1. The other four corners passed (0.53 to 0.94).

## Cause
The model's S21 sits 0.25 dB under the transistors at tt, so at the same source level its tap swings about 3% less. The reading grows faster than the square of the amplitude near 140 mV, and the 3% became 7% of the rise. The row meant to judge the detector law was judging the gain error a second time, which model_s21 already bounds.

## Fix
The model bench now drives the model once at the transistors' levels, reads the model's own tap amplitude, scales each level by the ratio and drives it again, so both readings are taken at the same tap amplitude. At tt the model's taps came to 24.8, 61.6 and 126.3 mV against 24.8, 61.6 and 128.1 mV, and the row reads 0.64 (`signoff sim signoff/isalna.toml model --corner tt`). The law is still fitted at 40 and 100 mV only, so the readings at 25, 63 and 140 mV are not fit residuals.

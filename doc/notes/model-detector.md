# Model detector readings compared at unequal amplitudes

The first model bench drove the model with the same source levels as the transistors and compared the detector readings. At tt the model's rise at 140 mV peak read 210.2 mV against 235.5 mV, 10.7% low, and the model_detector row gave 1.07 against its bound of 1. The other four corners passed (0.53 to 0.94).

## Cause
The model's S21 sits 0.25 dB under the transistors at tt, so at the same source level its tap swings about 3% less. The reading grows faster than the square of the amplitude near 140 mV, and the 3% became 7% of the rise. The row meant to judge the detector law was judging the gain error a second time, which model_s21 already bounds.

## Fix
The model bench now drives the model once at the transistors' levels, reads the model's own tap amplitude, scales each level by the ratio and drives it again, so both readings are taken at the same tap amplitude. At tt the model's taps came to 24.8, 61.6 and 126.3 mV against 24.8, 61.6 and 128.1 mV, and the row reads 0.64 (`signoff sim signoff/isalna.toml model --corner tt`). The law is still fitted at 40 and 100 mV only, so the readings at 25, 63 and 140 mV are not fit residuals.

## Second miss, in CI at slow_cold
The CI run of commit "M4 in 38 fingers" failed the row at slow_cold with 6.66: the model's reading at the top level was 84.8 mV against 253.9 mV, at a model tap of 61.3 mV against 110.5 mV. The transistors compress at that corner, so the top level, sized for 140 mV from the small-signal gain, is about 6 dB above the single tones of the fit. There the fitted cubic of the model ran away: driven at the transistors' level, the model's tap reached 237 mV and its reading went to -17 kV, and one scaling step then overshot to 61 mV.

## Fix
The model's g2 and g3 terms now take a swing held under a limit, v / (1 + (v / vlim)^4)^(1/4), which leaves them unchanged to fifth order. The bench sets vlim to five times the swing at the top single tone. The two-tone at -35 dBm a tone peaks at about a fifth of it, and the model's IIP3 moved by 0.03 dB at tt and slow_cold (hand runs of the model on the fits of that CI run). The level matching now repeats the scaling, up to 12 times, until every model tap is within 0.5% of the transistors'. `signoff sim signoff/isalna.toml model twotone --corner tt,slow_cold` with both changes gave a model tap of 110.0 mV against 110.5 mV at the top level at slow_cold, a reading of 236.7 mV against 253.9 mV, and the row at 0.68 there and 0.45 at tt. The model's IIP3 read -14.51 dBm at tt and -16.53 dBm at slow_cold.

## Third miss, on the redrawn core at slow_cold
The first sign-off run of the compact core (`signoff run signoff/isalna.toml`, commit "Core redrawn in one script a cell") failed the row at slow_cold with 3.02: at the top level the model's rise was 191 mV against 274 mV, at the same tap amplitude of 115 mV. The law fitted at 40 and 100 mV gives about 258 mV there.

## Cause
The model's detector took the whole voltage at fo, DC included. The follower's second-order term rectifies, so fo shifts in DC with the square of the swing, and with the new sink (four wide fingers) that shift grew large enough at the top level to move the model's v^2 and v^4 terms. In the circuit the tap is AC-coupled through Cdet into its 15 kohm bias resistor, so the detector never sees that shift.

## Fix
The model's tap is now AC-coupled too: fo less its own low-pass with tau_ac of 2 ns, about Cdet into the bias resistor, far below the carrier. `signoff sim signoff/isalna.toml model --corner slow_cold,tt,fast_hot` then gave 0.19, 0.36 and 0.26, with the top rise at slow_cold 269.5 mV against 274.0 mV.

# isalna

isalna is a low-noise amplifier hard macro for the GNSS L1 band (1.57542 GHz), built from sg13_lv MOS devices of IHP SG13G2 on a 1.2 V supply (1.08 to 1.32 V, -40 to 105 C). A PCSNIM cascode takes the input match and the noise match from a small input device with a MIM across its gate and source. A constant-gm reference on rppd biases it, a source follower drives 50 ohm, and a 3-bit MIM bank trims the output tank. A square-law detector on the follower output lets a production tester centre the tank with a CW source and a voltmeter.

```
 RF in --Lg*--> rf_in --Cin--> g --[M1 + Cex(g-s), Ls* at source]--[M2 cascode]--> tank --[M3 follower, M4 sink]--> Cout --> rf_out --> 50 ohm
                                ^                                                 |   |                          |
                constant-gm rppd reference --Rg                     Ld* to vdd --+   +-- Cfix + bank (trim2..0)  +-- Cdet --> detector --RC--> gate --> test_out
                                                                                                                              (test_en)
 * lumped coil model outside the core (board/coils.spice)
```

## Results

All figures below come from one run, `signoff run signoff/isalna.toml` on the schematic (every block as transistors and kit passives, with estimated wire loads and lumped coils), made on the files committed with this README. The worst corner is taken over tt, slow_cold, slow_hot, fast_cold and fast_hot. The layout and the model are not built yet, so no figure is extracted or from the model.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| S21 at 1.57542 GHz after trim | at least 12 dB | 17.2 dB | 15.1 dB (slow_hot) | schematic |
| CW gain, -30 dBm, chosen code (function) | at least 12 dB | 17.0 dB | 15.0 dB (slow_hot) | schematic |
| NF at 1.57542 GHz, 290 K source | at most 4.0 dB | 1.63 dB | 2.28 dB (slow_hot) | schematic |
| S11, 1.565 to 1.586 GHz | at most -8 dB | -23.5 dB | -12.9 dB (slow_hot) | schematic |
| S22, 1.565 to 1.586 GHz | at most -8 dB | -12.7 dB | -10.2 dB (fast_cold) | schematic |
| S21 peak from 1.57542 GHz, chosen code | at most 3% | 0.10% | 0.90% (slow_cold) | schematic |
| Chosen code against best-S21 code | at most 1 step | 0 | 0 (every corner) | schematic |
| The same, 8 fixed-seed mismatch samples at tt | at most 1 step | 0 in every sample | | schematic |
| IIP3, tones at 1.574 and 1.576 GHz | at least -20 dBm | not built (model) | not built | model, pending |
| DC power, test mode off | at most 12 mW | 5.53 mW | | schematic |
| Stability, mu over 0.1 to 10 GHz and all codes | at least 1 | 1.069 | 1.048 (fast_cold) | schematic |
| Start-up, current ratio after a supply ramp | 0.95 to 1.05 | 1.000 | 1.000 (every corner) | schematic |
| Model S21 against the transistors | at most 1 dB | not built | not built | model, pending |
| NF, stretch | at most 3.0 dB at tt | 1.63 dB | | schematic |
| S11, stretch | at most -10 dB | -23.5 dB | -12.9 dB (slow_hot) | schematic |

The project adds three rows of its own. The CW gain from the transient must lie within 1 dB of S21 from AC at tt (0.25 dB). The chosen code's detector reading must stand at least 1 mV above the highest reading two or more codes away, at every corner (23.3 mV worst, at slow_hot) and in the mismatch samples (23.9 mV worst).

The trim chose code 3 at tt, code 1 at both slow corners and code 5 at both fast corners, so a spare code remains at each end. In the eight mismatch samples at tt, S21 ranged from 15.6 to 18.0 dB, which is mostly the bias mirror's mismatch. This spread will be worked on with the corners and mismatch.

A coherent two-tone run on the transistors at tt (`make twotone-tt`, which first picks the best-S21 code by AC, here code 3) gave an IIP3 of -13.6 dBm at -35 dBm a tone, from the schematic. The limit of -20 dBm binds on the model, which is not built yet.

![S21, S11, S22 and NF at tt](doc/plots/response_tt.png)

The plot is drawn by doc/plots/response.py from the tt folder of the same run.

## Run time

One rf run at tt (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`) takes 71 s on one core. The whole `signoff run signoff/isalna.toml` takes 3 min 10 s on 8 cores. A whole CI run (`.ci/run` on a clean clone with an empty HOME: installs, tests and the sign-off run) took 2 min 57 s on 8 cores, and ended SIGNOFF OPEN with iip3 and model_s21 open as not built.

## Pins of isalna_core

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | from the external Lg (17 nH, Q 30) |
| ls | inout | M1 source, to the external Ls (1.5 nH, Q 10) and ground |
| tank | inout | cascode drain, to the external Ld (3 nH, Q 10) and vdd |
| rf_out | output | 50 ohm, DC-blocked |
| trim0, trim1, trim2 | input | bank code (trim0 is the LSB), CMOS levels, held static |
| test_en | input | high powers the detector and connects it to test_out |
| test_out | output | detector DC level in test mode, high impedance otherwise |

A higher code adds capacitance and lowers the tank frequency by about 2.5% a step. Code 3 is centred at tt.

## Trim

The tester applies -30 dBm at 1.57542 GHz to rf_in from 50 ohm, raises test_en, and steps the eight codes. It waits `isalna.trim.STEP_SECONDS` (5 filter time constants plus 20 ns) on each code, averages the voltmeter over the last 10 ns, and keeps the code with the highest reading (`isalna.trim.search`, which takes the reading as a function). test_en then goes low and the code is held. The rf bench runs exactly this routine on the transistors at every corner, then measures the part on the chosen code.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: lna, bias, buffer, bank, detector, and isalna_core |
| board/ | lumped coils and the wire loads of the schematic |
| bench/ | benches: rf, stab (command benches in Python), dc, startup (decks), and block benches |
| isalna/ | measurement, trim and ngspice session code |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, notes on design failures, plots |

## Use

The project needs `signoff`, the machine's sign-off command, with ngspice 45 and the IHP SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | trims and measures the macro at tt with `signoff sim` and prints the rows |
| `make test` | runs the pytest tests |
| `make check` | the test command of CI: the tests, then `signoff run` on every configuration in signoff/ |
| `make plot` | reruns rf at tt and redraws doc/plots/response_tt.png |
| `make twotone-tt` | coherent two-tone IIP3 on the transistors at tt (outside CI) |
| `make detector-sweep` | detector readings from 10 to 200 mV peak at slow_cold and fast_hot (outside CI) |

Python needs numpy, scikit-rf, pytest and matplotlib (requirements.txt). `.ci/run` installs them and runs `make check`.

## Open items

signoff/pending lists what is not met or not built. The layout of the core, the Verilog-A model with its iip3 and model_s21 rows, the datasheet and the three planted faults are not built yet.

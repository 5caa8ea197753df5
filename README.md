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

The figures below come from the sign-off run of the CI run recorded under Run time (`signoff run signoff/isalna.toml` on a clean clone), on the extracted core: Magic's flat netlist of the drawn layout with its wiring capacitance, the kit's RF model on every finger of M1, M2 and M3, and the lumped coils of board/coils.spice outside. The worst corner is taken over tt, slow_cold, slow_hot, fast_cold and fast_hot. The mismatch column gives the range over the 8 fixed-seed samples at tt. No figure comes from the model yet.

| Row | Limit | tt | Worst corner | 8 mismatch samples at tt | Source |
|---|---|---|---|---|---|
| S21 at 1.57542 GHz after trim | at least 12 dB | 17.91 dB | 15.83 dB (slow_hot) | 17.37 to 18.80 dB | extracted |
| CW gain, -30 dBm, chosen code (function) | at least 12 dB | 17.63 dB | 15.64 dB (slow_hot) | | extracted |
| NF at 1.57542 GHz, 290 K source | at most 4.0 dB | 1.67 dB | 2.35 dB (slow_hot) | 1.57 to 1.72 dB | extracted |
| S11, 1.565 to 1.586 GHz | at most -8 dB | -21.6 dB | -12.1 dB (slow_cold) | -25.9 to -19.7 dB | extracted |
| S22, 1.565 to 1.586 GHz | at most -8 dB | -11.7 dB | -9.5 dB (fast_cold) | -12.6 to -10.5 dB | extracted |
| S21 peak from 1.57542 GHz, chosen code | at most 3% | 0.12% | 0.65% (slow_cold) | 0.10 to 0.13% | extracted |
| Chosen code against best-S21 code | at most 1 step | 0 | 0 (every corner) | 0 in every sample | extracted |
| IIP3, tones at 1.574 and 1.576 GHz | at least -20 dBm | not built (model) | not built | | model, pending |
| DC power, test mode off | at most 12 mW | 5.96 mW | | | extracted |
| Stability, least mu over 0.1 to 20 GHz, all codes, test mode off and on | at least 1 | 1.067 | 1.047 (fast_cold) | | extracted |
| Start-up, current ratio after every ramp and the brown-out | 0.95 to 1.05 | 1.000 | 1.000 (every corner) | | extracted |
| Model S21 against the transistors | at most 1 dB | not built | not built | | model, pending |
| NF, stretch | at most 3.0 dB at tt | 1.67 dB | | | extracted |
| S11, stretch | at most -10 dB | -21.6 dB | -12.1 dB (slow_cold) | | extracted |

The project adds rows of its own. The CW gain from the transient must lie within 1 dB of S21 from AC at tt (0.28 dB). The chosen code's detector reading must stand at least 1 mV above the highest reading two or more codes away, at every corner (25.8 mV worst, at slow_hot) and in the mismatch samples (30.1 mV worst). S21, NF, S11 and S22 hold their limits in every mismatch sample, and the DC power of the core alone, extracted, is at most 12 mW at tt in signoff/isalna_core.toml (5.96 mW, in the same CI run).

The trim chose code 3 at tt, code 1 at both slow corners and code 5 at both fast corners, so a spare code remains at each end. In the eight mismatch samples at tt it chose code 3, the best-S21 code, every time. The S21 spread over those samples is 17.37 to 18.80 dB on the extracted core, against 15.59 to 18.01 dB on the first cut's schematic, after the bias reference pair and the M1 replica were widened (doc/notes/bias-mismatch.md). On the extracted core NF reads 0.55 dB less than on the schematic at tt (1.67 dB against 2.21 dB), which comes with the lna as drawn (doc/notes/rf-fingers.md).

Stability is the Edwards-Sinsky mu from 0.1 to 20 GHz over all eight codes, with test mode off and on. Its least value falls on the sweep's lower edge at every corner (1.067 at tt, 1.047 at fast_cold, at 0.1 GHz), where the DC-blocked ports turn lossless and mu tends to 1 by its definition. The margin is therefore read as the least mu above 0.5 GHz: 1.52 at tt and 1.46 at slow_cold, the lowest. It falls on the sweep's upper edge, 20 GHz, and mu is still falling there, so the sweep does not show where the least value above 0.5 GHz lies.

The start-up row compares the cascode current after supply ramps of 10 ns, 1 us, 100 us and 10 ms, and after a brown-out to 0.4 V for 30 us with a 2 ms recovery, with a run whose reference is forced on. Every ramp and the brown-out gave a ratio of 1.000 at every corner.

A coherent two-tone run at tt on the first circuit's schematic, before the RF model and the layout (`make twotone-tt`), gave an IIP3 of -13.6 dBm. It was not rerun on the extracted core. The iip3 row binds on the model, which is not built yet.

![S21, S11, S22 and NF at tt](doc/plots/response_tt.png)

The plot is drawn by doc/plots/response.py from the tt folder of the same run.

## Layout

The core is drawn by layout/isalna_core.tcl, one Magic script that places the kit's devices and wires them, and `make layout` writes build/gds/isalna_core.gds from it. A short KLayout step (layout/add_extblock.py) adds the resistor marker (EXTBlock) that Magic leaves out of rppd in the GDS, without which no resistor is extracted. The signal runs left to right: rf_in, Cin and Cex into the M1 and M2 array, the tank band on TopMetal2 over the bank, then the follower and Cout to rf_out, with the detector beside the follower output.

![Layout of isalna_core](doc/plots/layout.png)

| Block | Layout |
|---|---|
| lna | M1 and M2 in one diffusion row, 8 fingers of 12 um each with drains merged, the 1:8 replica pair at the edge and dummies at both ends, in its own tie ring. Cin, Cex and the cascode filter beside it. The M1 source runs to the ls pin in a 14 um TopMetal2 strap about 70 um long. |
| bias | Constant-gm pair as a common-centroid row of 20 unit fingers with dummies, PMOS mirror in two rows of 12 um by 2 um fingers with the diode and unit in the middle, in its own tie ring |
| bank | Seven identical unit cells in the order 2 1 2 0 2 1 2 under the tank band, four fixed MIM units above it |
| buffer | M3 in 12 fingers of 10 um, M4 in 40 fingers, Cout as six MIM units |
| detector | Bias copy, detector device and offset sink interdigitated, PMOS mirror interdigitated. The buffer and the detector each sit in a tie ring |

signoff/isalna_core.toml reports zero errors in the kit's DRC deck and an LVS match, and an area of 91,200 um² (380 um by 240 um), against the plan's target of 0.06 mm². Below its units the bank cell is only its vss plane and the trim lines, which a later floorplan can take back.

The kit's deck already holds the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), and signoff runs that deck, so the project writes no check of its own for them. The kit's LU.b flags an N+ region only when no part of it lies within 20 um of a tie, so a long region whose far end is further away passes: signoff's DRC passed an N+ strip 60 um long tied at one end (`make lub-kit`). The project therefore measures LU.b itself. layout/check_lub.py reads the GDS and measures the largest distance from any part of N+ outside a well to a substrate tie, and `make check` fails above 20 um. On the core it reads 18.8 um. The pending list keeps this as a 'tool:' row.

## Run time

One rf run at tt on the extracted core took 18 min 30 s (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`, with four other jobs on the machine), against 83 s for the schematic with the RF model. In the CI run below, with eight runs sharing 8 cores, the rf runs took 21 to 24 minutes, and slow_cold took 31 min 20 s. The rf bench therefore has 60 minutes before signoff stops it (doc/notes/rf-run-time.md). Most of the time goes into the 295 MOS fingers of the extracted netlist, 28 of them with the RF model.

The whole CI run (`.ci/run` on a clean clone of commit "Drop the output cell's own EXTBlock hints", with ../shared beside it and an empty HOME: installs, tests, the LU.b check and the sign-off runs) took 57 min 8 s on 8 cores, against the 30 minutes aimed at. An earlier CI run, on the commit before it, took 54 min 22 s and gave the same figures. signoff/isalna.toml ended SIGNOFF OPEN with iip3 and model_s21 open as not built, and signoff/isalna_core.toml ended SIGNOFF PASS. Both planted faults were caught: the start-up that never releases failed the startup row, and the slip in the bank order failed LVS.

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
| layout/ | the Magic script of the core, the EXTBlock step and the LU.b check |
| board/ | lumped coils |
| bench/ | benches: rf, stab (command benches in Python), dc, startup (decks), and block benches |
| isalna/ | measurement, trim and ngspice session code |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | design review, crossings, detector sweep, notes on design failures, plots |

## Use

The project needs `signoff`, the machine's sign-off command, with ngspice 45, Magic, the klayout Python module (PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | draws the core, trims and measures it at tt with `signoff sim` and prints the rows |
| `make test` | runs the pytest tests |
| `make check` | the test command of CI: the tests, the LU.b check on the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | writes build/gds/isalna_core.gds |
| `make model` | compiles model/isalna.va with OpenVAF into build/model/isalna.osdi |
| `make plot` | reruns rf, codes and twotone at tt and redraws the plots in doc/plots |
| `make record RUN=folder` | writes doc/trim-run.md and doc/plots/readings.png from a whole sign-off run of isalna.toml |
| `make crossings` | the four crossings (doc/crossings.md), outside CI |
| `make twotone-transistor` | coherent two-tone IIP3 on the extracted transistors at tt and slow_cold, outside CI |
| `make detector-sweep` | detector readings from 10 to 200 mV peak at slow_cold and fast_hot (doc/detector-sweep.md), outside CI |
| `make lub-kit` | the kit's LU.b, as signoff runs it, on the two-shape case, outside CI |

Every target that runs Python installs requirements.txt first where an import fails (numpy, scikit-rf, pytest, matplotlib). `.ci/run` installs them too and runs `make check`.

## Open items

signoff/pending lists what is not met or not built: the Verilog-A model with its iip3 and model_s21 rows, the datasheet, and the planted fault that must move a figure of the model. It also holds the 'tool:' row for LU.b.

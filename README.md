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

The datasheet (doc/datasheet.md) gives the pins, the application circuit, the trim, every row with its typical value, its spread over the corners and the mismatch samples, the branch currents and the model. The short table below comes from the same run, the sign-off run in CI on commit a7db629. Transistor figures are from the extracted core (Magic's flat netlist of the drawn layout with its wiring capacitance, the kit's RF model on M1, M2 and M3, the lumped coils of board/coils.spice outside), and the worst corner is taken over tt, slow_cold, slow_hot, fast_cold and fast_hot.

| Row | Limit | tt | Worst corner | 8 mismatch samples at tt | Source |
|---|---|---|---|---|---|
| S21 at 1.57542 GHz after trim | at least 12 dB | 17.80 dB | 15.71 dB (slow_hot) | 17.5 to 18.8 dB | extracted |
| NF at 1.57542 GHz, 290 K source | at most 4.0 dB | 1.67 dB | 2.35 dB (slow_hot) | 1.57 to 1.71 dB | extracted |
| S11, 1.565 to 1.586 GHz | at most -8 dB | -21.6 dB | -12.0 dB (slow_cold) | -25.6 to -20.1 dB | extracted |
| S22, 1.565 to 1.586 GHz | at most -8 dB | -12.2 dB | -9.9 dB (fast_hot) | -13.2 to -10.3 dB | extracted |
| S21 peak from 1.57542 GHz, chosen code | at most 3% | 0.11% | 0.92% (slow_cold) | | extracted |
| Chosen code against best-S21 code | at most 1 step | 0 | 0 (every corner) | 0 in every sample | extracted |
| IIP3, tones at 1.574 and 1.576 GHz | at least -20 dBm | -14.51 dBm | -16.53 dBm (slow_cold) | | model |
| DC power, test mode off | at most 12 mW | 5.81 mW | | | extracted |
| Stability, least mu over 0.1 to 20 GHz | at least 1 | 1.069 | 1.049 (fast_cold) | | extracted |
| Start-up, current ratio after every ramp and the brown-out | 0.95 to 1.05 | 1.000 | 1.000 (every corner) | | extracted |
| Model S21 against the transistors | at most 1 dB | 0.26 dB | 0.26 dB (tt) | | model and extracted |

![S21, S11, S22 and NF at tt](doc/plots/response_tt.png)

The plot is drawn by doc/plots/response.py from the rf bench's tt folder of that run (`make record`).

## Layout

The core is drawn by layout/isalna_core.tcl, one Magic script that places the kit's devices and wires them, and `make layout` writes build/gds/isalna_core.gds from it. A short KLayout step (layout/add_extblock.py) adds the resistor marker (EXTBlock) that Magic leaves out of rppd in the GDS, without which no resistor is extracted. The signal runs left to right: rf_in, Cin and Cex into the M1 and M2 array, the tank band on TopMetal2 over the bank, then the follower and Cout to rf_out, with the detector beside the follower output.

![Layout of isalna_core](doc/plots/layout.png)

| Block | Layout |
|---|---|
| lna | M1 and M2 in one diffusion row, 8 fingers of 12 um each with drains merged, the 1:8 replica pair at the edge and dummies at both ends, in its own tie ring. Cin, Cex and the cascode filter beside it. The M1 source runs to the ls pin in a 14 um TopMetal2 strap about 70 um long. |
| bias | Constant-gm pair as a common-centroid row of 20 unit fingers with dummies, PMOS mirror in two rows of 12 um by 2 um fingers with the diode and unit in the middle, in its own tie ring |
| bank | Seven identical unit cells in the order 2 1 2 0 2 1 2 under the tank band, four fixed MIM units above it |
| buffer | M3 in 12 fingers of 10 um, M4 in 38 fingers, Cout as six MIM units |
| detector | Bias copy, detector device and offset sink interdigitated, PMOS mirror interdigitated. The buffer and the detector each sit in a tie ring |

signoff/isalna_core.toml reports zero errors in the kit's DRC deck and an LVS match, and an area of 91,200 um² (380 um by 240 um), against the plan's target of 0.06 mm². Below its units the bank cell is only its vss plane and the trim lines, which a later floorplan can take back.

The kit's deck already holds the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), and signoff runs that deck, so the project writes no check of its own for them. The kit's LU.b flags an N+ region only when no part of it lies within 20 um of a tie, so a long region whose far end is further away passes: signoff's DRC passed an N+ strip 60 um long tied at one end (`make lub-kit`). The project therefore measures LU.b itself. layout/check_lub.py reads the GDS and measures the largest distance from any part of N+ outside a well to a substrate tie, and `make check` fails above 20 um. On the core it reads 18.8 um. The pending list keeps this as a 'tool:' row.

## Run time

One rf run at tt on the extracted core took 18 min 30 s (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`, with four other jobs on the machine), against 83 s for the schematic with the RF model. In an earlier CI run, of commit "Drop the output cell's own EXTBlock hints", with eight runs sharing 8 cores, the rf runs took 21 to 24 minutes, and slow_cold took 31 min 20 s. The rf bench therefore has 60 minutes before signoff stops it (doc/notes/rf-run-time.md). Most of the time goes into the roughly 290 MOS fingers of the extracted netlist, 28 of them with the RF model.

The model and twotone benches each fit the model on the extracted core at their corner, which adds AC runs, three single-tone transients and, in the model bench, a 400 ns stepped detector transient. A model bench took about 11 minutes at tt with little else on the machine.

The whole CI run (`.ci/run` on a clean clone of commit a7db629, with ../shared beside it and an empty HOME: installs, tests, the model's compilation, the LU.b check and the sign-off runs) took 65 min 34 s on 8 cores, against the 30 minutes aimed at. signoff/isalna.toml and signoff/isalna_core.toml both ended SIGNOFF PASS, and all three planted faults were caught: the start-up that never releases failed the startup row, the starved follower sink failed the iip3 row on the model, and the slip in the bank order failed LVS. The CI run of the commit before it failed the model_detector row at slow_cold (doc/notes/model-detector.md). Commits after a7db629 change only the documents and the plots drawn from that run.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: lna, bias, buffer, bank, detector, and isalna_core |
| layout/ | the Magic script of the core, the EXTBlock step and the LU.b check |
| board/ | lumped coils |
| model/ | the Verilog-A model |
| bench/ | benches: rf, stab, model, twotone (command benches in Python), dc, startup (decks), and block and datasheet benches |
| isalna/ | measurement, model fit, trim and ngspice session code |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | datasheet, trim record, design review, crossings, detector sweep, notes on design failures, plots and their generators |

## Use

The project needs `signoff`, the machine's sign-off command, with ngspice 45, OpenVAF, Magic, the klayout Python module (PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | draws the core, trims and measures it at tt with `signoff sim` and prints the rows |
| `make test` | runs the pytest tests |
| `make check` | the test command of CI: the tests, the LU.b check on the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | writes build/gds/isalna_core.gds |
| `make model` | compiles model/isalna.va with OpenVAF into build/model/isalna.osdi |
| `make plot` | runs the codes bench at tt and redraws doc/plots/codes_tt.png and doc/plots/layout.png |
| `make record RUN=folder` | writes the trim record (doc/trim-run.md), the datasheet's rows table and the readings, response and two-tone plots from a whole sign-off run of isalna.toml |
| `make crossings` | the four crossings (doc/crossings.md), outside CI |
| `make twotone-transistor` | coherent two-tone IIP3 on the extracted transistors at tt and slow_cold, outside CI |
| `make currents` | branch currents at rest at the five corners, outside CI |
| `make detector-sweep` | detector readings from 10 to 200 mV peak at slow_cold and fast_hot (doc/detector-sweep.md), outside CI |
| `make lub-kit` | the kit's LU.b, as signoff runs it, on the two-shape case, outside CI |

Every target that runs Python installs requirements.txt first where an import fails (numpy, scipy, scikit-rf, pytest, matplotlib). `.ci/run` installs them too and runs `make check`.

## Open items

signoff/pending holds the 'tool:' row for LU.b.

# isalna

isalna is a low-noise amplifier hard macro for the GNSS L1 band (1.57542 GHz) and, with its band pin high, the L2 band (1.22760 GHz), built from sg13_lv MOS devices of IHP SG13G2 on a 1.2 V supply (1.08 to 1.32 V, -40 to 105 C). A PCSNIM cascode takes the input match and the noise match from a small input device with a MIM across its gate and source. A constant-gm reference on rppd biases it, a source follower drives 50 ohm, and a 3-bit MIM bank trims the output tank. A square-law detector on the follower output lets a production tester centre the tank with a CW source and a voltmeter.

The second band is a mode of the same core. The band pin closes an 800 um NMOS switch that returns a second bank (bank_l2, a fixed MIM and seven binary units on the same trim pins) to vss, which moves the tank from 3.35 pF to about 5.6 pF at code 3. The board takes a 29 nH Lg for L2 in place of the 17 nH one, so the input resonates at 1.2276 GHz with the same Ct. The switch is sized at slow_hot with code 7's capacitance through it, since its resistance appears across the tank as w C / Q. The trim and band lines are decoupled to vss on chip, because with band low the second bank's common node swings with the tank (doc/notes/bank-l2-off-loss.md). The tester centres the tank in either band with the same search, at its own frequency.

```
 RF in --Lg*--> rf_in --Cin--> g --[M1 + Cex(g-s), Ls* at source]--[M2 cascode]--> tank --[M3 follower, M4 sink]--> Cout --> rf_out --> 50 ohm
                                ^                                                 |   |                          |
                constant-gm rppd reference --Rg                     Ld* to vdd --+   +-- Cfix + bank (trim2..0)  +-- Cdet --> detector --RC--> gate --> test_out
                                                                                     +-- bank_l2 (trim2..0) --[band switch]-- vss      (test_en)
 * lumped coil model outside the core (board/coils.spice); Lg* has one value for each band
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the application circuit, the trim, every row with its typical value, its spread over the corners and the mismatch samples, the branch currents and the model. The short table below comes from the same run, the sign-off run in CI on commit a66ff1e. Transistor figures are from the extracted core (Magic's flat netlist of the drawn layout with its wiring capacitance, the kit's RF model on M1, M2 and M3, the lumped coils of board/coils.spice outside), and the worst corner is taken over tt, slow_cold, slow_hot, fast_cold and fast_hot.

| Row | Limit | tt | Worst corner | 8 mismatch samples at tt | Source |
|---|---|---|---|---|---|
| S21 at 1.57542 GHz after trim | at least 12 dB | 17.74 dB | 15.38 dB (slow_hot) | 17.2 to 18.7 dB | extracted |
| NF at 1.57542 GHz, 290 K source | at most 4.0 dB | 1.67 dB | 2.39 dB (slow_hot) | 1.57 to 1.74 dB | extracted |
| S11, 1.565 to 1.586 GHz | at most -8 dB | -21.6 dB | -11.9 dB (slow_hot) | -26.0 to -19.3 dB | extracted |
| S22, 1.565 to 1.586 GHz | at most -8 dB | -12.7 dB | -10.2 dB (fast_cold) | -13.9 to -11.3 dB | extracted |
| S21 peak from 1.57542 GHz, chosen code | at most 3% | 0.12% | 0.46% (fast_cold) | | extracted |
| Chosen code against best-S21 code | at most 1 step | 0 | 0 (every corner) | 0 in every sample | extracted |
| IIP3, tones at 1.574 and 1.576 GHz | at least -20 dBm | -14.46 dBm | -15.60 dBm (slow_cold) | | model |
| DC power, test mode off | at most 12 mW | 5.69 mW | | | extracted |
| Stability, least mu over 0.1 to 100 GHz | at least 1 | 1.048 | 1.042 (slow_hot, at 100 GHz) | | extracted |
| Stability margin, least mu where S21 is above -20 dB | | 1.68 at 0.37 GHz | 1.42 at 0.32 GHz (fast_hot) | | extracted |
| Start-up, current ratio after every ramp and the brown-out | 0.95 to 1.05 | 1.000 | 1.000 (every corner) | | extracted |
| Model S21 against the transistors | at most 1 dB | 0.27 dB | 0.29 dB (slow_hot) | | model and extracted |

The least mu over the whole sweep falls on one of its edges at every corner, where mu tends to 1 for reasons that are not margins (the datasheet's Results section), so the margin is read where the amplifier has gain.

![S21, S11, S22 and NF at tt](doc/plots/response_tt.png)

The plot is drawn by doc/plots/response.py from the rf bench's tt folder of that run (`make record`).

## Layout

The core is drawn by one Magic Tcl script a cell, as ip/ has one file a block: layout/procs.tcl holds the drawing procedures, layout/input.tcl draws the input cell (lna and bias), layout/bank.tcl the bank cell (both banks and the band switch), layout/output.tcl the output cell (buffer and detector), and layout/isalna_core.tcl places the three cells side by side, runs vg4 across the bank, labels the pins, gives each its LEF direction and use, blocks routing over the core and writes the GDS and the LEF view. `make layout` writes build/gds/isalna_core.gds and build/lef/isalna_core.lef. A short KLayout step (layout/add_extblock.py) adds the resistor marker (EXTBlock) that Magic leaves out of rppd in the GDS, without which no resistor is extracted. The signal runs left to right: rf_in, Cin and Cex into the M1 and M2 array, the tank band on TopMetal2 over the bank, then the follower and Cout to rf_out, with the detector below the follower.

![Layout of isalna_core](doc/plots/layout.png)

| Cell | Size | Layout |
|---|---|---|
| input | 80 x 200 um | M1 and M2 in one diffusion row, 8 fingers of 12 um each with drains merged, the 1:8 replica pair at the row's end and dummies at both ends, in its own tie ring. The M1 source runs about 59 um to the ls pin on TopMetal2. The constant-gm pair as x W W U W W x in 4 um fingers, the PMOS mirror as one row of 24 um fingers with the diode and unit mirror in the middle and the vg1 and vg4 fingers spread symmetrically about them. The eight decoupling MIMs sit over the bias devices |
| bank | 115.6 x 200 um | Three columns. The L1 bank: seven identical unit cells in the order 2 1 2 0 2 1 2 under the tank band, each switch in two 27 um fingers with its drain in the middle, and the four fixed MIM units below them. bank_l2: its seven units in the same order beside them, each switch one 27 um finger returned to a common node on Metal4, which runs down to the two fixed MIMs and over the band switch (8 upright fingers of 100 um, source straps to the vss planes on both sides). The trim and band decoupling MIMs, each with a via stack to its own line at the right edge |
| output | 76 x 200 um | M3 in 12 fingers of 10 um, M4 in 4 fingers of 18 um, Cout as six MIM units over the middle of the cell. The detector's bias copy, detector device and offset sink interdigitated as A B C C B A, its PMOS mirror as 3 1 2 3 3 2 1 3. The buffer and the detector each sit in a tie ring |

In the CI run of COMMIT, signoff/isalna_core.toml reported zero errors in the kit's DRC deck, an LVS match (124 devices, 12 ports), the LEF view passed and an area of 54,316 um² (271.6 um by 200 um), against the plan's 0.06 mm². The extracted core holds 142 MOS fingers (90 NMOS and 52 PMOS, counted in the extracted netlist of build/signoff/isalna_core/netlists), against the plan's 150. bank_l2 adds 23 of them (7 unit switches, 7 pull-ups, the 8 band-switch fingers and the band pull-up).

The LEF view gives each pin the direction and use of the datasheet's pin table (vdd POWER, vss GROUND, the RF pins and test_out ANALOG, the logic pins INPUT SIGNAL). Magic's `lef write -hide` alone obstructs only each layer's bounding box, so the core script paints Magic's obstruction layers over the whole core, leaving each pin open, before the pins are labelled. Every metal is then blocked over at least 99.8% of the core, the rest being Magic's clearance round the pins. tests/test_lef.py reads the LEF in OpenROAD with the kit's technology LEF and fails unless every pin has the direction and use of the pin table.

The kit's deck already holds the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), and signoff runs that deck, so the project writes no check of its own for them. The kit's LU.b flags an N+ region only when no part of it lies within 20 um of a tie, so a long region whose far end is further away passes: signoff's DRC passed an N+ strip 60 um long tied at one end (`make lub-kit`). The project therefore measures LU.b itself. layout/check_lub.py reads the GDS and measures the largest distance from any part of N+ outside a well to a substrate tie, and `make check` fails above 20 um. On the core it reads 16.2 um (`make check` in the same CI run). The pending list keeps this as a 'tool:' row.

## Run cost

Each extracted MOS finger is simulated on its own, so the drawing sets the run time. The plain devices are drawn in wide fingers, and the detector settles in 40 ns a code, so the trim's eight transients are a third of their earlier length.

- One rf run at tt on the extracted core took 2 min 8 s on an otherwise idle machine (`signoff sim signoff/isalna.toml rf --corner tt --samples 0`, commit a66ff1e), against 9.5 minutes before the redraw. The plan's budget is 3 minutes.
- The whole CI run (`.ci/run` on a clean clone of commit a66ff1e, with ../shared beside it and an empty HOME: installs, tests, layout, the model's compilation, the LU.b check and both sign-off runs) took 7 min 59 s on 8 cores and 50.3 CPU minutes (user 49.5 and system 0.8, as `times` prints at the end of .ci/run), against the plan's 90 CPU minutes for one band. On a 2-core machine that is about 25 minutes. A second CI run, of commit 08d99e1, whose code is that of a66ff1e and whose figures were the same to the last digit, took 9 min 4 s and 58.4 CPU minutes, the rf runs 30.6 of them: the same work cost 16% more CPU time in the second run on this machine, which the budget still holds.

CPU minutes by bench in that run, from `make cost` (doc/cpu_table.py). Command benches print their own CPU time, and the ngspice decks their run time, which is their CPU time with a core for each run.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| isalna | rf | 13 | 23.7 |
| isalna | model | 5 | 9.3 |
| isalna | fault start_release_open (startup at every corner) | 5 | 4.7 |
| isalna | startup | 5 | 4.2 |
| isalna | fault sink_mirror_slip (twotone at every corner) | 5 | 3.2 |
| isalna | twotone | 5 | 2.7 |
| isalna | stab | 5 | 1.2 |
| isalna | dc | 1 | 0.1 |
| isalna_core | dc | 1 | 0.1 |
| all | simulation | | 49.2 |

The rest, about 1 CPU minute, is the installs, the tests, Magic, DRC, LVS and extraction. The rf bench is still half of the cost, each run being the eight trim transients of 40 ns at a 10 ps step, the CW-gain transient, the AC runs and the noise. The model bench no longer dominates (1.8 minutes a run, against 8 to 11 before), and stab takes 11 to 16 s a run at every corner. The 8.3 minutes that stab took at slow_cold on the earlier drawing were not traced to a cause before the redraw, and they do not recur on this one, slow_cold included.

All three planted faults were caught in that run: the start-up that never releases failed the startup row at every corner, the starved follower sink failed the iip3 row on the model, and the slip in the bank order failed LVS. The sink fault is caught at fast_cold alone, at -20.19 dBm against the -20 dBm limit, since the other corners keep IIP3 above the limit with a third of the sink current.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: lna, bias, buffer, bank, bank_l2, detector, and isalna_core |
| layout/ | the Magic scripts, one a cell, with their drawing procedures and the core script, the EXTBlock step and the LU.b check |
| board/ | lumped coils, with a gate coil for each band |
| model/ | the Verilog-A model |
| bench/ | benches: rf (both bands, rf_l2 with --band l2), stab, model, twotone (command benches in Python), dc, startup (decks), and block and datasheet benches |
| isalna/ | measurement, model fit, trim and ngspice session code |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | datasheet, trim record, design review, crossings, detector sweep, notes on design failures, plots and their generators |

## Use

The project needs `signoff`, the machine's sign-off command, with ngspice 45, OpenVAF, Magic, OpenROAD (for the LEF test), the klayout Python module (PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | draws the core, trims and measures it in both bands at tt with `signoff sim` and prints the rows |
| `make test` | runs the pytest tests |
| `make check` | the test command of CI: the tests, the LU.b check on the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | writes build/gds/isalna_core.gds and the LEF view build/lef/isalna_core.lef |
| `make model` | compiles model/isalna.va with OpenVAF into build/model/isalna.osdi |
| `make plot` | runs the codes benches of both bands at tt and redraws doc/plots/codes_tt.png, doc/plots/codes_l2_tt.png and doc/plots/layout.png |
| `make record RUN=folder` | writes the trim record (doc/trim-run.md), the datasheet's rows table and the readings, response and two-tone plots from a whole sign-off run of isalna.toml |
| `make cost RUN=folder` | prints the CPU minutes by bench of a whole sign-off run of isalna.toml and of isalna_core.toml beside it |
| `make crossings` | the four crossings on the extracted core (doc/crossings.md), outside CI |
| `make twotone-transistor` | coherent two-tone IIP3 on the extracted transistors at tt and slow_cold, outside CI |
| `make currents` | branch currents at rest at the five corners, outside CI |
| `make detector-sweep` | detector readings from 10 to 200 mV peak, time constant, ripple and test-mode current at the five corners (doc/detector-sweep.md), outside CI |
| `make lub-kit` | the kit's LU.b, as signoff runs it, on the two-shape case, outside CI |

Every target that runs Python installs requirements.txt first where an import fails (numpy, scipy, scikit-rf, pytest, matplotlib). `.ci/run` installs them too and runs `make check`.

## Open items

signoff/pending holds only the 'tool:' row for LU.b.

# isalna

isalna is a low-noise amplifier hard macro for the GNSS L1 band (1.57542 GHz) and, with its band pin high, the L2 band (1.22760 GHz), built from sg13_lv MOS devices of IHP SG13G2 on a 1.2 V supply (1.08 to 1.32 V, -40 to 105 C). A PCSNIM cascode takes the input match and the noise match from a small input device with a MIM across its gate and source. A constant-gm reference on rppd biases it, a source follower drives 50 ohm through a back termination, and a 3-bit MIM bank trims the output tank. A square-law detector on the follower output lets a production tester centre the tank with a CW source and a voltmeter. The en pin powers the whole core down.

The core is characterised in its package. Every pin has a bond pad, rf_out a 1 nH bond wire, and the supply 0.5 nH to the board's vdd and 0.2 nH of downbonds to its ground (board/package.spice). A decap cell on the die holds 99 pF of MOS capacitance across vdd and vss, damped by the 2.2 ohm of its return switch, so the supply's resonance with the wires near 0.6 GHz is damped and the amplifier stays stable. With en low the switch opens, so the decap holds no voltage and draws almost no gate leakage.

The second band is a mode of the same core. The band pin closes an 800 um NMOS switch that returns a second bank (bank_l2, a fixed MIM and seven binary units on the same trim pins) to vss, which moves the tank from 3.35 pF to about 5.6 pF at code 3. The board takes a 28.5 nH Lg for L2 in place of the 16.8 nH one, so the input resonates at 1.2276 GHz with the same Ct. The switch is sized at slow_hot with code 7's capacitance through it, since its resistance appears across the tank as w C / Q. The trim and band lines are decoupled to vss on chip, because with band low the second bank's common node swings with the tank (doc/notes/bank-l2-off-loss.md). The tester centres the tank in either band with the same search, at its own frequency.

```
 RF in --Lg*--> rf_in --Cin--> g --[M1 + Cex(g-s), Ls* at source]--[M2 cascode]--> tank --[M3 follower, M4 sink]--> Cout --Rterm--> rf_out --1 nH--> 50 ohm
                                ^                                                 |   |                            |
             constant-gm rppd reference (en) --Rg                   Ld* to vdd --+   +-- Cfix + bank (trim2..0)    +-- Cdet --> detector --RC--> gate --> test_out
                                                                                     +-- bank_l2 (trim2..0) --[band switch]-- vss        (test_en and en)
 board vdd --0.5 nH--> vdd ==[decap 99 pF, return switch on en]== vss --0.2 nH--> board ground                a bond pad on every pin
 * lumped coil model outside the core (board/coils.spice), holding its own bond wire; Lg* has one value for each band
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the package and application circuit of each band, the trim, the power-down, every row with its typical value, its spread over the corners and the mismatch samples, the branch currents and the model. The short table below comes from the sign-off run of commit 0b0b174 (`signoff run signoff/isalna.toml`, whole, on that commit's tree with its layout built, SIGNOFF PASS), and every figure in it is taken in the package. Transistor figures are from the extracted core (Magic's flat netlist of the drawn layout with its wiring capacitance, the kit's RF model on M1, M2 and M3, the package and the lumped coils of board/coils.spice outside), and the worst corner is taken over tt, slow_cold, slow_hot, fast_cold and fast_hot. L1 is 1.57542 GHz with band low and the 16.8 nH Lg. L2 is 1.22760 GHz with band high and the 28.5 nH Lg, its rows (named with _l2) held to the L1 limits, with S11 and S22 over 1.2174 to 1.2378 GHz and the two tones at 1.2260 and 1.2280 GHz.

| Row | Limit | L1 tt | L1 worst corner | L1 mismatch | L2 tt | L2 worst corner | L2 mismatch | Source |
|---|---|---|---|---|---|---|---|---|
| CW gain after trim (function) | at least 12 dB | 17.76 dB | 14.94 dB (slow_hot) | | 16.37 dB | 13.28 dB (slow_hot) | | extracted |
| S21 after trim | at least 12 dB | 18.02 dB | 14.99 dB (slow_hot) | 17.7 to 18.8 dB | 16.53 dB | 13.36 dB (slow_hot) | 16.2 to 17.4 dB | extracted |
| NF, 290 K source | at most 4.0 dB | 1.66 dB | 2.39 dB (slow_hot) | 1.57 to 1.71 dB | 1.68 dB | 2.40 dB (slow_hot) | 1.60 to 1.73 dB | extracted |
| S11 over the band | at most -8 dB | -20.6 dB | -12.6 dB (slow_cold) | -23.2 to -19.1 dB | -19.9 dB | -10.8 dB (slow_hot) | -23.9 to -18.4 dB | extracted |
| S22 over the band | at most -8 dB | -13.9 dB | -11.0 dB (fast_cold) | -14.4 to -12.4 dB | -13.4 dB | -10.9 dB (fast_cold) | -13.8 to -12.3 dB | extracted |
| S21 peak from the carrier, chosen code | at most 3% | 0.59% | 1.89% (slow_hot) | | 0.61% | 1.60% (slow_cold) | | extracted |
| Chosen code against best-S21 code | at most 1 step | 0 | 1 (slow_hot) | 0 in every sample | 0 | 0 (every corner) | 0 in every sample | extracted |
| Spare codes beyond the best-S21 code | at least 1 | 3 | 2 (slow_cold) | | 3 | 1 (slow_cold) | | extracted |
| IIP3 | at least -20 dBm | -14.9 dBm | -15.6 dBm (slow_cold) | | -13.3 dBm | -14.1 dBm (fast_cold) | | model |
| Model S21 against the transistors | at most 1 dB | 0.48 dB | 0.54 dB (fast_cold) | | 0.23 dB | 0.27 dB (fast_cold) | | model and extracted |
| DC power, test mode off | at most 12 mW | 5.71 mW | | | 5.71 mW | | | extracted |
| Stability, least mu over 0.1 to 100 GHz, both bands | at least 1 | 1.002 | 1.002 (every corner, at 100 GHz) | | | | | extracted |
| Stability, least mu with every package wire doubled | | 1.0005 | 1.0005 (at 100 GHz) | | | | | extracted |
| Stability margin, least mu where S21 is above -20 dB | | 1.92 at 0.36 GHz | 1.58 at 0.32 GHz (fast_hot) | | | | | extracted |
| Start-up, current ratio after every ramp and the brown-out | 0.95 to 1.05 | 1.000 | 1.000 (every corner) | | | | | extracted |
| Current with en low | at most 1 uA at tt | 0.242 uA | 12.1 uA (fast_hot, no limit) | | | | | extracted |
| Turn-on after en rises | at most 2 us | 0.134 us | 0.191 us (slow_cold) | | | | | extracted |
| Start-up on en, current ratio after each rising edge | 0.95 to 1.05 | 1.000 | 1.000 (every corner) | | | | | extracted |

In the package the least mu falls on the sweep's upper edge at every corner, where the 1 nH rf_out wire leaves a nearly lossless output and mu tends to 1 / |S22|, so the margin is read where the amplifier has gain (the datasheet's Results section). The trim chose code 3 at tt in both bands, codes 1 and 2 at the slow corners and 4 or 5 at the fast ones, and the best-S21 code leaves a spare code at each end in both bands. At slow_hot in L1 it chose code 1 against a best-S21 code of 2, one step, within the row. With the L2 trim, S21 reads 15.83 dB at 1.20714 GHz (Galileo E5b, BeiDou B2I) and 16.46 dB at 1.246 GHz (GLONASS L2) at tt, and at least 12.54 and 13.62 dB over the corners (slow_hot), with no row. doc/notes/package.md puts every rf, stab and dc row of the bare core against the core in its package, on the same commit.

![S21, S11, S22 and NF at tt](doc/plots/response_tt.png)

The plot is drawn by doc/plots/response.py from the rf bench's tt folder of that run (`make record`).

## Layout

The core is drawn by one Magic Tcl script a cell, as ip/ has one file a block: layout/procs.tcl holds the drawing procedures, layout/input.tcl draws the input cell (lna and bias), layout/bank.tcl the bank cell (both banks and the band switch), layout/output.tcl the output cell (buffer and detector), layout/decap.tcl the decap cell, and layout/isalna_core.tcl places the four cells side by side, runs vg4 and en across the bank, carries rf_out over the decap to the right edge, labels the pins, gives each its LEF direction and use, blocks routing over the core and writes the GDS and the LEF view. `make layout` writes build/gds/isalna_core.gds and build/lef/isalna_core.lef. A short KLayout step (layout/add_extblock.py) adds the resistor marker (EXTBlock) that Magic leaves out of rppd in the GDS, without which no resistor is extracted. The signal runs left to right: rf_in, Cin and Cex into the M1 and M2 array, the tank band on TopMetal2 over the bank, then the follower, Cout and the back termination to rf_out, with the detector below the follower, and the decap at the right end.

![Layout of isalna_core](doc/plots/layout.png)

| Cell | Size | Layout |
|---|---|---|
| input | 80 x 200 um | M1 and M2 in one diffusion row, 8 fingers of 12 um each with drains merged, the 1:8 replica pair at the row's end and dummies at both ends, in its own tie ring. The M1 source runs about 59 um to the ls pin on TopMetal2. The constant-gm pair as x W W U W W x in 4 um fingers, the PMOS mirror as one row of 24 um fingers with the diode and unit mirror in the middle and the vg1 and vg4 fingers spread symmetrically about them. The eight decoupling MIMs sit over the bias devices. The en inverters and holds sit in the middle of the bias tie ring under a tie strip of their own, the PMOS in their own well |
| bank | 115.6 x 200 um | Three columns. The L1 bank: seven identical unit cells in the order 2 1 2 0 2 1 2 under the tank band, each switch in two 27 um fingers with its drain in the middle, and the four fixed MIM units below them. bank_l2: its seven units in the same order beside them, each switch one 27 um finger returned to a common node on Metal4, which runs down to the two fixed MIMs and over the band switch (8 upright fingers of 100 um, source straps to the vss planes on both sides). The trim and band decoupling MIMs, each with a via stack to its own line at the right edge |
| output | 76 x 200 um | M3 in 6 fingers of 20 um, M4 in 4 fingers of 18 um, Cout as six MIM units over the middle of the cell, the 12 ohm back termination (rppd, 28 by 1 um) below its right column, and rf_out up the cell's right edge on TopMetal2. The detector's bias copy, detector device and offset sink interdigitated as A B C C B A, its PMOS mirror as 3 1 2 3 3 2 1 3, and its enable gate (a NAND of test_en and en). The buffer and the detector each sit in a tie ring |
| decap | 63.2 x 200 um | The return switch (two fingers of 125 um) at the left edge and two halves of five 157.5 by 5 um gate fingers, between substrate tie columns. Each gate contacted at both ends and lifted to a vdd plane over its half, the bottom plate on Metal2, Metal4 and Metal5 strips to the vss rail, no plane wider than 29.4 um. The top metals are clear for rf_out |

`signoff run signoff/isalna_core.toml` on commit 03f294e, whose layout 0b0b174 keeps, reported zero errors in the kit's DRC deck, an LVS match (140 devices, 13 ports), the LEF view passed and an area of 66,956 um² (334.8 um by 200 um), against the plan's 0.07 mm² with the decap. The extracted core holds 160 MOS fingers (103 NMOS and 57 PMOS, counted in the extracted netlist of build/signoff/isalna_core/netlists), against the plan's 160, 22 of them in the kit's RF form (M1 8, M2 8, M3 6). bank_l2 has 23 of them, the decap 12 and the power-down 12.

The LEF view gives each pin the direction and use of the datasheet's pin table (vdd POWER, vss GROUND, the RF pins and test_out ANALOG, the logic pins, en among them, INPUT SIGNAL). Magic's `lef write -hide` alone obstructs only each layer's bounding box, so the core script paints Magic's obstruction layers over the whole core, leaving each pin open, before the pins are labelled. In the CI run of f7ad852, signoff's lef check found no piece of metal outside a PIN or an OBS shape. The blocked share of each metal was last measured on the core before the decap (at least 99.8%) and not on the present one. tests/test_lef.py reads the LEF in OpenROAD with the kit's technology LEF and fails unless every pin has the direction and use of the pin table.

The kit's deck already holds the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), and signoff runs that deck, so the project writes no check of its own for them. The kit's LU.b flags an N+ region only when no part of it lies within 20 um of a tie, so a long region whose far end is further away passes: signoff's DRC passed an N+ strip 60 um long tied at one end (`make lub-kit`). The project therefore measures LU.b itself. layout/check_lub.py reads the GDS and measures the largest distance from any part of N+ outside a well to a substrate tie, and `make check` fails above 20 um. On the core it reads 16.2 um (`make lub` on commit 03f294e). The pending list keeps this as a 'tool:' row.

## Run cost

Each extracted MOS finger is simulated on its own, so the drawing sets the run time. The plain devices are drawn in wide fingers, the decap in ten fingers of 157.5 um and its switch in two, and the tester dwells 35 ns a code.

- One rf run at tt on the extracted core in its package took 1.5 CPU minutes (89 s) on an idle machine (`signoff sim signoff/isalna.toml rf --corner tt --samples 0 -j 1` on commit 0b0b174's layout), against the plan's 3.
- The whole CI run (`.ci/run` on a clean clone of commit f7ad852, with ../shared beside it and an empty HOME: installs, tests, layout, the model's compilation, the LU.b check and both sign-off runs, each ending SIGNOFF PASS) took 11 min 51 s on 8 cores and 77.1 CPU minutes (user 75.7 and system 1.4, as `times` prints at the end of .ci/run), against the plan's 150 CPU minutes. Its figures are those of the sign-off run of 0b0b174 to the last digit (spec/values.csv compared), since f7ad852 changes only documents, the pending list, a Makefile comment and one layout procedure whose GDS is the same.

The package, the decap, en and the back termination added 24 MOS fingers and the pd bench with its fault, and the stab bench now sweeps every code twice, the second time with the package's wires doubled. The rf bench still runs its transients and AC sweeps under ngspice's KLU solver, which stopped at the vdd wire while the core had no decap and runs with it, and its noise on a copy of the deck with the Sparse solver, because ngspice refuses .noise under KLU.

CPU minutes by bench in the CI run of f7ad852, from `make cost` (doc/cpu_table.py). Command benches print their own CPU time, and the ngspice decks their run time, which is their CPU time with a core for each run.

| Configuration | Bench | Runs | CPU minutes |
|---|---|---|---|
| isalna | rf | 13 | 21.3 |
| isalna | rf_l2 | 13 | 18.4 |
| isalna | model | 5 | 8.9 |
| isalna | stab | 5 | 5.5 |
| isalna | twotone | 5 | 4.2 |
| isalna | pd | 5 | 3.9 |
| isalna | fault start_cap_on_vdd (pd) | 5 | 3.8 |
| isalna | fault sink_mirror_slip (twotone) | 5 | 3.4 |
| isalna | startup | 5 | 2.1 |
| isalna | fault start_release_open (startup) | 5 | 2.0 |
| isalna | fault band_common_short (rf) | 1 | 1.5 |
| isalna | dc | 2 | 0.3 |
| isalna_core | dc | 1 | 0.1 |
| all | simulation | | 75.3 |

The rf and rf_l2 benches are over half the cost, each run being the eight trim transients of 35 ns at a 10 ps step and the CW-gain transient, the AC runs and the noise. With eight runs sharing the machine each took 1.4 to 1.7 CPU minutes.

The four circuit faults were caught in the sign-off run of 0b0b174 and again in the CI run: the start-up that never releases failed the startup row at four corners (up to 2.58 at slow_hot), the starved follower sink failed the iip3 row on the model at three corners (-21.76 dBm at fast_cold), the second bank's common node tied to vss failed function_tt at 5.25 dB, the start-up capacitor's bottom plate left on vdd (tests/faults/start_cap_on_vdd.patch, schematic and layout alike) failed pd_startup at every corner, the loop never starting after an en edge. The slip in the bank order failed LVS in the core's run of 03f294e and in the CI run.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block: lna, bias, buffer, bank, bank_l2, detector, decap, and isalna_core |
| layout/ | the Magic scripts, one a cell, with their drawing procedures and the core script, the EXTBlock step and the LU.b check |
| board/ | lumped coils, with a gate coil for each band, the package, and the scripts that extract the bond pad's capacitance (board/pad/) |
| model/ | the Verilog-A model |
| bench/ | benches: rf (both bands, rf_l2 with --band l2), stab, model, twotone (command benches in Python), dc, startup, pd (decks), and block and datasheet benches (supply, pd_cw and others) |
| isalna/ | measurement, model fit, trim and ngspice session code |
| tests/ | pytest tests, with their inputs in tests/cases/ (the bare-pins patch among them) and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, run outside CI |
| doc/ | datasheet, trim record, design review, crossings, detector sweep, notes on design failures, plots and their generators |

## Use

The project needs `signoff`, the machine's sign-off command, with ngspice 45, OpenVAF, Magic, OpenROAD (for the LEF test), the klayout Python module (PYTHON_EXE) and the IHP SG13G2 PDK under PDK_ROOT. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make sim` | draws the core, trims and measures it in its package in both bands at tt with `signoff sim` and prints the rows |
| `make test` | runs the pytest tests |
| `make check` | the test command of CI: the tests, the LU.b check on the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | writes build/gds/isalna_core.gds and the LEF view build/lef/isalna_core.lef |
| `make model` | compiles model/isalna.va with OpenVAF into build/model/isalna.osdi |
| `make plot` | runs the codes benches of both bands at tt and redraws doc/plots/codes_tt.png, doc/plots/codes_l2_tt.png and doc/plots/layout.png |
| `make record RUN=folder` | writes the trim record (doc/trim-run.md), the datasheet's rows table and the readings, response and two-tone plots from a whole sign-off run of isalna.toml |
| `make cost RUN=folder` | prints the CPU minutes by bench of a whole sign-off run of isalna.toml and of isalna_core.toml beside it |
| `make crossings` | the four crossings on the extracted core in its package (doc/crossings.md), outside CI |
| `make supply` | the die's supply impedance through the package at tt, slow_hot and fast_cold, outside CI |
| `make pd-cw` | a CW transient through the turn-on at tt, outside CI |
| `make bare-pins` | the rf, rf_l2, stab and dc benches at the five corners on a copy of the committed tree whose package is made negligible, for doc/notes/package.md, outside CI |
| `make pad-cap` | Magic's capacitance of the kit's 70 um bondpad, the package's pad, outside CI |
| `make twotone-transistor` | coherent two-tone IIP3 on the extracted transistors at tt and slow_cold, outside CI |
| `make currents` | branch currents at rest at the five corners, outside CI |
| `make detector-sweep` | detector readings from 10 to 200 mV peak, time constant, ripple and test-mode current at the five corners (doc/detector-sweep.md), outside CI |
| `make lub-kit` | the kit's LU.b, as signoff runs it, on the two-shape case, outside CI |

Every target that runs Python installs requirements.txt first where an import fails (numpy, scipy, scikit-rf, pytest, matplotlib). `.ci/run` installs them too and runs `make check`.

## Open items

signoff/pending holds the 'tool:' row for LU.b and the pin protection, which is not built yet: the protection of every pin for 2 kV HBM, the rail clamp, the product cell isalna, the esd bench with its rows and the tester program on instruments.


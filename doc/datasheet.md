# isalna datasheet

isalna is a low-noise amplifier hard macro for the GNSS L1 band at 1.57542 GHz and, with its band pin high, the GPS L2 band at 1.22760 GHz, drawn in sg13_lv MOS devices of IHP SG13G2 for a 1.2 V supply. It takes a 50 ohm antenna feed through an external gate coil and drives 50 ohm from a source follower. A 3-bit capacitor bank trims the output tank, and a detector lets a production tester find the right code with a CW source and a voltmeter. The en pin powers it down. Every figure is taken with the core in its package: a bond pad on every pin, a bond wire to rf_out, and the supply and ground wires, against which 99 pF of decoupling on the die holds the supply. The core is 334.8 um by 200 um.

Every figure below names its source. "Extracted" means the transistors of Magic's flat netlist of the drawn core with its wiring capacitance, simulated in ngspice with the kit's RF model on M1, M2 and M3, inside the package of board/package.spice and with the lumped coils of board/coils.spice outside. "Model" means the Verilog-A model of model/isalna.va, fitted at the same corner and run in the same package. Unless a row says otherwise, figures come from the sign-off run of commit 0b0b174 (`signoff run signoff/isalna.toml`, whole, on that commit's tree with its layout built). That run met every row, caught all four planted faults and ended SIGNOFF PASS. The CI run of commit f7ad852 (`.ci/run` on a clean clone, both configurations SIGNOFF PASS) gave the same figures to the last digit.

## Block diagram

```
 antenna --Lg--> rf_in --Cin--+--> M1 gate (Cex to source) --> M2 cascode --> tank --+--> M3 follower --> fo --Cout--Rterm--> rf_out --1 nH--> 50 ohm
                              |        |                                       |    |         |                              |
                   rppd gate bias     ls --Ls--> ground                   Ld to vdd  |      M4 sink                         Cdet
                   from the constant-gm                                              |                                       |
                   reference (vg1, en)                          Cfix + bank (trim2..0)                  detector --> RC filter --> test gate --> test_out
                                                                                                                   (test_en and en)
 board vdd --0.5 nH--> vdd ==[decap, 99 pF, switched by en]== vss --0.2 nH--> board ground        a bond pad on every pin
```

M1 and M2 form the PCSNIM cascode. The MIM across M1's gate and source (Cex) sets the input capacitance, so a small device meets the 50 ohm input match and the noise match together with Ls. A constant-gm reference on rppd biases M1 through a 1:8 replica and M4 through a single narrow replica finger. The tank is Ld on the board against a fixed MIM and seven switched MIM units in binary groups. The detector taps the follower output, so enabling it leaves the tank untouched. A 12 ohm back termination in series with Cout holds the output resistance in the package (doc/notes/output-termination.md). The decap returns to vss through a switch that en closes, so with en low it holds no voltage.

## Pins

| Pin | Direction | LEF use | Function |
|---|---|---|---|
| vdd | inout | power | supply, 1.08 to 1.32 V |
| vss | inout | ground | ground |
| rf_in | input | analog | RF input, from the source through the band's Lg |
| ls | inout | analog | M1 source, to Ls and ground |
| tank | inout | analog | cascode drain, to Ld and vdd |
| rf_out | output | analog | 50 ohm output, DC-blocked on chip |
| trim0 | input | signal | bank code LSB, CMOS level, static |
| trim1 | input | signal | bank code, CMOS level, static |
| trim2 | input | signal | bank code MSB, CMOS level, static |
| band | input | signal | low for L1 (1.57542 GHz), high for L2 (1.22760 GHz), CMOS level, static |
| test_en | input | signal | high powers the detector and connects it to test_out |
| test_out | output | analog | detector DC level in test mode, high impedance otherwise |
| en | input | signal | high powers the amplifier, low powers it down (bias, detector and decap off, test_out high impedance), CMOS level |

A higher code adds capacitance and lowers the tank frequency by about 2.5% a step, in either band. Code 3 is centred at tt in both bands. With band high an 800 um NMOS switch returns bank_l2 (a fixed MIM and seven binary units on the same trim pins) to vss, which moves the tank from about 3.35 pF to 5.6 pF at code 3. With band low bank_l2 stays in series with the open switch and adds about 0.58 pF, which the L1 fixed MIM gives back. The trim lines and the band line are decoupled to vss on chip (1 pF and 2.7 pF), so the host's drive impedance does not load the tank.

The LEF view (build/lef/isalna_core.lef, written by `make layout`) gives the pins on their own metal at the core's edge, each with the direction and use of the table above: vdd and vss as the Metal3 rails along the top and bottom edges, rf_in and ls on TopMetal2 at the left edge, rf_out on TopMetal2 at the right edge, tank on TopMetal2 at the top edge, and trim0 to trim2, band, test_en, test_out and en on Metal2 at the bottom edge. Routing is blocked over the whole core on every metal, pins excepted, so no top-level wire runs over the RF nets. tests/test_lef.py reads the view in OpenROAD with the kit's technology LEF and checks every pin against this table.

## Application circuit

| Part | Value | Where |
|---|---|---|
| Lg, L1 | 16.8 nH, Q 30 | 50 ohm source to rf_in, band low |
| Lg, L2 | 28.5 nH, Q 30 | 50 ohm source to rf_in, band high |
| Ls | 1.5 nH, Q 10 | ls to ground |
| Ld | 3 nH, Q 10 | vdd to tank |
| Load | 50 ohm | rf_out, no blocking capacitor needed |
| Host pins | CMOS levels | trim0 to trim2, band, test_en and en, driven through 1 kohm in every bench |
| Tester | 10 Mohm, 1 pF | test_out |

The coils are modelled as an inductance with a fixed series resistance of w L / Q at the band's own carrier, which holds near it. Each coil's value holds its own bond wire. The two Lg were retuned with the package in place, where the pad at rf_in turns the input into an L match, and the L2 Lg still puts the input's resonance at 1.2276 GHz with the same Ct, so Rin = gm1 Ls / Ct does not move with the band. Ls and Ld are the same parts in both bands.

## Package

The core is characterised in the package of board/package.spice, which every bench uses, the block benches on the core's own blocks excepted.

| Part | Value | Where |
|---|---|---|
| Bond pad | 80.45 fF to the die's vss | every pin. Magic's extraction of the kit's 70 um bondpad PCell, metals stacked from Metal3 to TopMetal2 (`make pad-cap`) |
| rf_out wire | 1 nH, 0.15 ohm | rf_out to the board's 50 ohm |
| vdd wires | 0.5 nH, 0.075 ohm | two bonds from the board's supply |
| vss downbonds | 0.2 nH, 0.03 ohm | the exposed pad's downbonds to the board's ground |
| rf_in, ls, tank | no wire | their wires are part of Lg, Ls and Ld, which keep their Q |

The supply wires resonate with the decap near 0.6 GHz, and the switch's on-resistance, 2.2 ohm at tt, damps that resonance. `make supply` gives the die's supply impedance: at tt it peaks at 4.45 ohm at 0.68 GHz and reads 3.2 ohm at f2 and 2.9 ohm at f0 (doc/notes/decap.md, extracted). The channel and gate poly of the decap add an estimated 2.6 ohm that the model used here does not show, so the real supply is more damped than simulated. With every wire of the package doubled, the stab bench still reads mu above 1 at every corner (Results). The bare core against the core in its package, row by row, is in doc/notes/package.md.

## Power-down

With en low the constant-gm loop is held off (its PMOS gates to vdd, vg1 and vg4 to vss), the detector is off whatever test_en is, test_out is disconnected and the decap's return switch is open. The trim, band and test_en pins keep their states. When en rises, the start-up capacitor's bottom plate, driven from en through two inverters, kicks the loop, so it starts on every en edge with the supply up and still on the supply ramp with en tied high.

| Corner | Current with en low (uA) | Decap block alone (uA) | Turn-on (us) | Current ratio after each en edge |
|---|---|---|---|---|
| tt | 0.242 | 0.033 | 0.134 | 1.000 |
| slow_cold | 0.0005 | 0.00003 | 0.191 | 1.000 |
| slow_hot | 0.767 | 0.073 | 0.178 | 1.000 |
| fast_cold | 0.061 | 0.009 | 0.173 | 1.000 |
| fast_hot | 12.1 | 2.49 | 0.176 | 1.000 |

The figures come from the pd bench (bench/pd.sp, extracted, in the package). The current with en low is the die's whole supply current at rest, decap included, and its row binds at tt, where GNSS LNAs quote it. Off-state leakage grows about twenty times at 105 C, so fast_hot draws 12.1 uA. The decap column is a separate instance of the schematic decap block with en low, for its share. Turn-on runs from en rising, with the supply up, until the M1 and M4 currents stay within 7% of their forced-on values, which is worth 0.5 dB of S21 (found by AC at tt with both currents moved by 5%). It is the later of two rising edges, after a fall. The current ratio is the cascode current 3 to 4 us after each rising edge over the current with the reference forced on.

A CW transient at tt (`make pd-cw`, extracted, outside CI, on the drawing before the back termination and the retune, commit 792c505) read S21 within 0.5 dB of its final value in every window from 150 ns after en rises, in line with the bias-only turn-on at tt. It was not rerun on the present core.

## Operating range

| Corner | Devices | vdd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_cold | slow | 1.08 V | -40 C | worst case |
| slow_hot | slow | 1.08 V | 105 C | worst case |
| fast_cold | fast | 1.32 V | -40 C | best case |
| fast_hot | fast | 1.32 V | 105 C | best case |

Every row is judged at these five corners. The mismatch run draws 8 fixed-seed samples of the kit's MOS mismatch at tt. Four crossings were run outside CI on the extracted core and are recorded in doc/crossings.md: fast devices at 1.08 V and 105 C and slow devices at 1.08 V and -40 C, both with best-case passives, and fast devices at 1.32 V and -40 C and slow devices at 1.32 V and 105 C, both with worst-case passives.

## Trim and test mode

The tester sets the band, applies -30 dBm at the band's carrier (1.57542 or 1.22760 GHz) to rf_in from 50 ohm through that band's Lg, and raises test_en, then waits for the detector to wake before the first code. It sets each code in turn, waits 35 ns, and takes as the reading the mean of test_out over the last whole carrier periods of that dwell (16 periods, 10.16 ns, at L1; 12 periods, 9.78 ns, at L2). It keeps the code with the highest reading, then drops test_en and holds the code on the trim pins. The eight codes take 280 ns of settling and reading in all once the detector is on. The benches start every code with test mode already on, so that time excludes the detector's wake, and a sequence that raises test_en with the first code reads the first codes low at the slow corners. The routine is `isalna.trim.search`, and the rf and rf_l2 benches run it on the extracted transistors at every corner and in every mismatch sample before they measure the part.

The dwell is five times a 5 ns time constant plus 10 ns. The detector block alone settles with 1.6 to 3.7 ns over the corners (doc/detector-sweep.md, schematic) and with up to 4.8 ns at the crossings (doc/crossings.md, on ideal pins). In the circuit the tone also rings up the input network and the tank, and on the chosen code the reading settles to within 1% of the dwell's reading 14 to 24 ns after the tone's start in either band, with a time constant of 1.6 to 3.4 ns (rf and rf_l2 benches, extracted).

| Corner | L1 chosen code | L1 time constant (ns) | L1 settled to 1% (ns) | L2 chosen code | L2 time constant (ns) | L2 settled to 1% (ns) |
|---|---|---|---|---|---|---|
| tt | 3 | 2.0 | 22.4 | 3 | 2.3 | 17.3 |
| slow_cold | 2 | 2.4 | 18.4 | 1 | 2.6 | 19.8 |
| slow_hot | 1 | 3.0 | 21.3 | 1 | 3.4 | 23.5 |
| fast_cold | 5 | 1.6 | 19.0 | 5 | 1.9 | 14.5 |
| fast_hot | 4 | 1.9 | 14.4 | 5 | 2.1 | 15.7 |

The readings, their ripple at the carrier and at twice it, and the contrast of every corner and sample are in doc/trim-run.md.

The detector passes the carrier itself to test_out, 0.6 to 2.0 mV peak on the chosen code at the corners and in the samples of both bands (rf and rf_l2 benches, extracted), so a reading over a part period would carry part of it. The mean over whole periods removes it, and the rf bench prints the ripple at the carrier and at twice it beside every reading.

With test_en low, or en low, the detector is switched off and test_out floats. In test mode the detector draws a further 72 uA at tt (the model bench's fit, extracted), and 110 uA at fast_hot in `make currents` on the drawing of commit e919076, which was not rerun. The reading sits about 680 mV with no RF and rises about with the square of the tap amplitude, at tt by 12.2 mV at 25.3 mV peak, 72.0 mV at 63.2 mV and 282.3 mV at 134.3 mV (model bench, extracted). The contrast between codes is larger in the package than on ideal pins, 86 mV against 53 mV at tt on the same die (doc/notes/package.md).

The trim run on the extracted transistors at every corner and in the mismatch samples is recorded in doc/trim-run.md (`make record`), with the chosen code, the best-S21 code, the eight readings and the contrast. The chosen code equals the best-S21 code in every corner and sample of that run but one, L1 at slow_hot, where it chose code 1 against 2, one step, which the trim_code row allows.

![Detector reading against code, L1](plots/readings.png)

![Detector reading against code, L2](plots/readings_l2.png)

## Results

<!-- rows table, written by doc/rows_table.py -->
| Row | Figure | Limit | L1 at tt | L1 worst corner | L1 mismatch at tt | L2 at tt | L2 worst corner | L2 mismatch at tt | Source |
|---|---|---|---|---|---|---|---|---|---|
| function_tt, function_l2_tt | CW gain at 1.57542 GHz, -30 dBm, whole circuit in transient on the detector's chosen code | at least 12 dB | 17.8 dB |  |  | 16.4 dB |  |  | extracted |
| function, function_l2 | CW gain at 1.57542 GHz, -30 dBm, whole circuit in transient on the detector's chosen code | at least 12 dB | 17.8 dB | 14.9 dB (slow_hot) |  | 16.4 dB | 13.3 dB (slow_hot) |  | extracted |
| s21, s21_l2 | S21 at 1.57542 GHz on the detector's chosen code | at least 12 dB | 18.0 dB | 15.0 dB (slow_hot) | 17.7 to 18.8 dB | 16.5 dB | 13.4 dB (slow_hot) | 16.2 to 17.4 dB | extracted |
| nf, nf_l2 | NF at 1.57542 GHz from .noise with a 290 K source, chosen code | at most 4 dB | 1.66 dB | 2.39 dB (slow_hot) | 1.57 to 1.71 dB | 1.68 dB | 2.40 dB (slow_hot) | 1.60 to 1.73 dB | extracted |
| s11, s11_l2 | worst S11 from 1.565 to 1.586 GHz, chosen code | at most -8 dB | -20.6 dB | -12.6 dB (slow_cold) | -23.2 to -19.1 dB | -19.9 dB | -10.8 dB (slow_hot) | -23.9 to -18.4 dB | extracted |
| s22, s22_l2 | worst S22 from 1.565 to 1.586 GHz, chosen code | at most -8 dB | -13.9 dB | -11.0 dB (fast_cold) | -14.4 to -12.4 dB | -13.4 dB | -10.9 dB (fast_cold) | -13.8 to -12.3 dB | extracted |
| peak, peak_l2 | distance of the S21 peak from 1.57542 GHz on the chosen code | at most 3 % | 0.585 % | 1.89 % (slow_hot) |  | 0.613 % | 1.60 % (slow_cold) |  | extracted |
| trim_code, trim_code_l2 | detector's chosen code against the best-S21 code | at most 1 codes | 0 codes | 1.00 codes (slow_hot) | 0 to 0 codes | 0 codes | 0 codes (every corner) | 0 to 0 codes | extracted |
| iip3, iip3_l2 | IIP3 from a coherent two-tone FFT at 1.574 and 1.576 GHz, on the model fitted at this corner | at least -20 dBm | -14.9 dBm | -15.6 dBm (slow_cold) |  | -13.3 dBm | -14.1 dBm (fast_cold) |  | model |
| dc_power, dc_power_l2 | DC power, test mode off | at most 12 mW | 5.71 mW |  |  | 5.71 mW |  |  | extracted |
| stability | Edwards-Sinsky mu, least over 0.1 to 10 GHz and all eight codes | at least 1 | 1.00 | 1.00 (fast_hot) |  |  |  |  | extracted |
| startup | cascode current after a supply ramp from 0 V, over the current with the self-biased reference forced on | at least 0.95, at most 1.05 | 1.00 | 1.00 (every corner) |  |  |  |  | extracted |
| model_s21, model_s21_l2 | model S21 at 1.57542 GHz against the transistors at the same corner | at most 1 dB | 0.476 dB | 0.539 dB (fast_cold) |  | 0.226 dB | 0.272 dB (fast_cold) |  | model and extracted |
| nf_stretch, nf_l2_stretch | NF at 1.57542 GHz, stretch | at most 3 dB | 1.66 dB |  |  | 1.68 dB |  |  | extracted |
| s11_stretch, s11_l2_stretch | worst S11 over the band at the worst corner, stretch | at most -10 dB | -20.6 dB | -12.6 dB (slow_cold) |  | -19.9 dB | -10.8 dB (slow_hot) |  | extracted |
| gain_agreement, gain_agreement_l2 | CW gain from the transient against S21 from AC, on the chosen code | at most 1 dB | 0.261 dB |  |  | 0.161 dB |  |  | extracted |
| model_nf, model_nf_l2 | model NF at 1.57542 GHz against the transistors on the best-S21 code | at most 0.5 dB | 0.191 dB | 0.302 dB (slow_hot) |  | 0.170 dB | 0.346 dB (slow_hot) |  | model and extracted |
| model_detector | worst model detector reading rise at 25, 63 and 140 mV peak against the transistors, over the larger of 10% and 2 mV | at most 1 | 0.434 | 0.472 (slow_cold) |  |  |  |  | model and extracted |
| detector_contrast, detector_contrast_l2 | chosen code's detector reading over the highest reading two or more codes away | at least 1 mV | 86.1 mV | 35.2 mV (slow_hot) | 80.0 to 98.9 mV | 63.2 mV | 25.8 mV (slow_hot) | 58.5 to 71.8 mV | extracted |
| spare_codes, spare_codes_l2 | codes left beyond the best-S21 code at the nearer end of the bank, so the trim has room at every corner | at least 1 codes | 3.00 codes | 2.00 codes (slow_cold) |  | 3.00 codes | 1.00 codes (slow_cold) |  | extracted |
| pd_current | die supply current with en low at rest, test_en low, from a transient, with the decap's own share printed beside it | at most 1 uA | 0.242 uA |  |  |  |  |  | extracted |
| turn_on | from en rising with the supply up until the M1 and M4 currents stay within 7% (0.5 dB of S21) of the forced-on currents, bias-only transient at a 1 ns step, the later of two edges | at most 2 us | 0.134 us | 0.191 us (slow_cold) |  |  |  |  | extracted |
| pd_startup | cascode current after each rising en edge with the supply up, over the current with the reference forced on, the ratio furthest from 1 | at least 0.95, at most 1.05 | 1.00 | 1.00 (every corner) |  |  |  |  | extracted |

L1 is 1.57542 GHz with band low, and L2 is 1.22760 GHz with band high and the L2 board's Lg. Each L2 figure is that of the row named with _l2, under the L1 row's limit, with S11 and S22 taken over 1.2174 to 1.2378 GHz. The worst corner is the one nearest the limit, and the mismatch columns give the range over the 8 fixed-seed samples at tt.
<!-- end of rows table -->

gain_agreement, detector_contrast, model_nf, model_detector, spare_codes and the power-down rows are the project's own. gain_agreement holds the CW gain from the transient within 1 dB of S21 from AC. detector_contrast asks that the chosen code's reading stand at least 1 mV above the highest reading two or more codes away, at every corner and in every mismatch sample. model_nf and model_detector hold the model's NF and detector readings to the transistors at every corner. spare_codes asks that the best-S21 code leave at least one code beyond it at the nearer end of the bank, at every corner, so the trim keeps room in the package. pd_current, turn_on and pd_startup are described under Power-down.

The best-S21 code is 3 at tt in both bands, 2 at the slow corners at L1 and 1 at L2, and 4 or 5 at the fast corners, so a spare code remains at each end in both bands. The trim chose code 3 in all eight mismatch samples of both bands. dc_power_l2 holds the DC power with band high at tt to the same 12 mW. On the L2 trim at tt, S21 reads 15.83 dB at 1.20714 GHz (Galileo E5b, BeiDou B2I) and 16.46 dB at 1.246 GHz (GLONASS L2), and at least 12.54 and 13.62 dB at the worst corner (slow_hot), with no row.

Stability is the Edwards-Sinsky mu from 0.1 to 100 GHz, wider than the row's 10 GHz, over all eight codes with test mode off and on, in both bands. In the package its least value falls on the upper edge of the sweep at every corner, 1.002 at 100 GHz, and with every wire of the package doubled 1.0005 there. Neither edge is a margin. Above about 10 GHz S21 falls under -40 dB and mu tends to 1 / |S22|, and at the output the 1 nH wire leaves a nearly lossless reactance, whose 0.15 ohm holds |S22| just under 1. Below about 0.5 GHz the DC-blocked ports turn lossless. The margin is therefore read where the amplifier has gain, as the least mu where S21 is above -20 dB.

| Corner | Least mu, 0.1 to 100 GHz | Wires doubled | Least mu where S21 is above -20 dB | Code, test mode and band there |
|---|---|---|---|---|
| tt | 1.0021 at 100 GHz | 1.0005 at 100 GHz | 1.92 at 0.36 GHz | 5, test mode on, band high |
| slow_cold | 1.0021 at 100 GHz | 1.0005 at 100 GHz | 2.32 at 0.40 GHz | 2, test mode on, band high |
| slow_hot | 1.0021 at 100 GHz | 1.0005 at 100 GHz | 2.48 at 0.42 GHz | 4, test mode on, band high |
| fast_cold | 1.0020 at 100 GHz | 1.0005 at 100 GHz | 1.60 at 0.33 GHz | 4, test mode on, band high |
| fast_hot | 1.0020 at 100 GHz | 1.0005 at 100 GHz | 1.58 at 0.32 GHz | 3, test mode on, band high |

Without a decap, the extracted core of c64aff7 with only the vdd and vss wires read mu 0.48 at 8.1 GHz at tt in a scratch run (P1 in doc/design_review.rst).

The start-up row (band low, en tied to the supply through 1 kohm) compares the cascode current after supply ramps of 10 ns, 1 us, 100 us and 10 ms, and after a brown-out to 0.4 V for 30 us with a 2 ms recovery, with a run whose reference is forced on. Every case gave 1.000 at every corner. The bench runs one board five times (the forced reference, the 10 ns ramp with the brown-out after it, and the 1 us, 100 us and 10 ms ramps), each from the dead circuit with every supply at 0 V, and reads the current at 10.39 ms, the 10 ns ramp also at 0.99 ms before its brown-out (doc/notes/run-cost-l2.md).

## Supply currents

The cascode and M4 currents at rest, with the reference forced on, from the pd bench of the run named above (extracted, in the package):

| Corner | Cascode (mA) | M4 (mA) |
|---|---|---|
| tt | 1.961 | 2.413 |
| slow_cold | 1.370 | 1.835 |
| slow_hot | 1.733 | 2.013 |
| fast_cold | 2.201 | 2.792 |
| fast_hot | 3.155 | 3.347 |

The DC power at tt is 5.71 mW with test mode off, decap leakage included, in either band. The full branch table below is from `make currents` (`signoff sim signoff/isalna.toml currents` at the five corners, extracted, on ideal pins, on the layout of commit e919076, before bank_l2, the decap and en). It was not rerun on the present core, whose cascode and M4 currents above agree with it within 0.01 mA. The follower current is summed over the extracted M3 fingers, and the bias column is what remains of the vdd pin.

| Corner | Cascode (mA) | Follower (mA) | Bias (mA) | Total (mA) | Detector in test mode (uA) |
|---|---|---|---|---|---|
| tt | 1.96 | 2.40 | 0.38 | 4.74 | 72 |
| slow_cold | 1.37 | 1.82 | 0.28 | 3.47 | 43 |
| slow_hot | 1.73 | 2.00 | 0.34 | 4.08 | 53 |
| fast_cold | 2.20 | 2.78 | 0.41 | 5.39 | 96 |
| fast_hot | 3.15 | 3.34 | 0.58 | 7.06 | 110 |

The budget is 2 mA in the cascode, 2.5 mA in the buffer and 0.5 mA elsewhere, and at tt the nominal die is within each share, and with mismatch at tt some samples exceed the cascode and follower shares. The currents rise with the fast devices and the supply, because the constant-gm reference holds gm and not current.

## Area

signoff/isalna_core.toml reports 66,956 um² (334.8 um by 200 um) for the drawn core, against 0.07 mm², with zero DRC errors in the kit's deck, an LVS match and the LEF view passed (`signoff run signoff/isalna_core.toml` on commit 03f294e, whose layout 0b0b174 keeps). The extracted core holds 160 MOS fingers (103 NMOS, 57 PMOS), against 160: 22 of them the RF fingers of M1, M2 and M3 (8, 8 and 6), 12 the decap's and 12 the power-down's, counted in the extracted netlist of the same run.

![Layout of isalna_core](plots/layout.png)

From left to right: the input cell (Cin, Cex and the M1 and M2 array at the top, the bias with its decoupling and the en switches below), the bank cell (the L1 units under the tank band with the fixed part below them, the bank_l2 units and fixed MIMs beside them, the band switch in eight upright fingers and the trim and band decoupling MIMs), the output cell (the follower and Cout with the back termination below it, the detector below them) and the decap cell (the return switch at its left edge and two halves of five 157.5 by 5 um fingers between tie columns). rf_out crosses the decap cell on TopMetal2 to the right edge, and en runs on Metal4 under the output and bank cells to the bias and to the decap. Every N+ region lies within 16.2 um of a substrate tie (layout/check_lub.py, limit 20 um).

## Response on every code

![S21, S11, S22 and NF on every code at tt, L1](plots/codes_tt.png)

![S21, S11, S22 and NF on every code at tt, L2](plots/codes_l2_tt.png)

The eight codes at tt, extracted, in the package, test mode off, band low and band high (`make plot`, benches codes and codes_l2, on commit 0b0b174). Code 3 peaks near the carrier in both bands, and each step moves the peak by about 2.5%.

## Model

model/isalna.va is one Verilog-A module that OpenVAF compiles (`make model`) and ngspice runs through OSDI. Its pins are those of the core, in the same order, so it can stand in for the core in a receiver's bench with the package and the coils outside, as on the board. trim0 to trim2, band, test_en and en are read as logic levels with a smooth threshold at half the supply and draw no current.

| Part | Model |
|---|---|
| Input | Cin in series, then the gate node with Rb and Cp to ground, Rg and Ct to the ls pin |
| M1 | a current gm v + g2 v² + g3 v³ from tank to ls, v across Ct, so the current returns through the board's Ls. The g2 and g3 terms take v held under vlim, five times the swing of the top fitting tone |
| Tank | G and C from tank to vss, each linear in the code read from the trim pins, driven by the tank's swing about vss at RF and about vdd at DC, where Ld shorts the tank. With band high, bank_l2 as a capacitance in series with its switches' resistance, both linear in the code, so the switch loss grows with C² |
| Follower | a current gmf u + g2f u² + g3f u³ into fo (u held under vlimf in the same way), u from tank to fo, with Cgs across it, G and C from fo to ground, and Cout behind the back termination to rf_out |
| Noise | a series voltage at rf_in and a shunt current after it, correlated in phase and in quadrature, one set for each band at its own carrier |
| Detector | the first-order filtered mean of c2 v² + c4 v⁴, v being fo AC-coupled with 2 ns, plus the rest level, switched by test_en |
| Supply | the DC current of the cascode through the tank pin, and the rest at vdd, with the detector's share in test mode, and the decap as a capacitance in series with its switch between vdd and vss |
| Power-down | en low removes both devices' currents, the supply current, the detector and the decap's switch |

The model bench (bench/model.py) fits every value at its own corner on the extracted core, through the core's own nets, and never from the chain's S21. The fits run with every wire of the package scaled by 1e-6, so they see the die's own block quantities, with the pads outside the fit's ammeters. S21 and NF, of the transistors and of the model alike, are then taken in the package (doc/notes/model-package.md).

- The gate network and gm from 1 A driven into rf_in with the tank held at AC ground, over 1.10 to 1.75 GHz so that one set serves both bands, fitted to the voltages at rf_in, the gate and ls and to the current into the tank pin.
- The tank from a current injected at the tank pin, for each code at f0, less the follower's own part, and with band high and the L2 board for each code at f2, which gives bank_l2 and its switch loss. Ld's own conductance at f2 comes from the same injection.
- The follower from a current injected at rf_out with the tank held, and from the tank drive. The back termination and Cout come from the coupling's impedance at f0.
- The decap from the supply pin's impedance at f0.
- The noise at each band's carrier from the core alone behind five noiseless source impedances (about 0, 50 and 150 ohm, 50 - j50 and 20 + j40 ohm), with silent coils.
- g2 and g3 of M1 and of the follower from single tones at -38, -34 and -30 dBm on the best-S21 code, reading the first three harmonics at the gate, ls, tank, fo and rf_out with the real loads.
- The detector law at 40 and 100 mV peak from a stepped tone with test mode on, 40 ns a level, longer than the tester's dwell so that the law is fitted on settled readings, and its rest level from the operating point. The filter time constant is the 63% rise time of the transistors' reading on the largest step, which includes the ring-up of the input and the tank, so the model's own reading, which rings up too, rises about 2 ns slower (model_tau_ns against tau_ns in the bench's log).

The bench then finds the best-S21 code on the transistors by AC, drives the model's trim pins to it and compares. The detector readings are compared at 25, 63 and 140 mV peak with the model driven to the transistors' tap amplitude, so the model's gain error is counted once, in model_s21. The twotone bench (bench/twotone.py) makes the same fit without the detector and noise, which a two-tone with test mode off does not use, and runs the model's coherent two-tone at 1.574 and 1.576 GHz, -35 dBm a tone.

The model against the transistors at each corner, in the package, from the model and twotone benches of the run named above, first at L1. The detector ratio is the worst reading error at 25, 63 and 140 mV peak over its allowance, the larger of 10% and 2 mV.

| Corner | Best-S21 code | S21, extracted | S21, model | Model error | NF, extracted | NF, model | Detector ratio | Model IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 18.02 dB | 17.55 dB | 0.48 dB | 1.66 dB | 1.85 dB | 0.43 | -14.90 dBm |
| slow_cold | 2 | 16.25 dB | 15.75 dB | 0.50 dB | 1.57 dB | 1.80 dB | 0.47 | -15.62 dBm |
| slow_hot | 2 | 15.14 dB | 14.62 dB | 0.52 dB | 2.41 dB | 2.71 dB | 0.23 | -13.40 dBm |
| fast_cold | 5 | 19.88 dB | 19.34 dB | 0.54 dB | 1.21 dB | 1.28 dB | 0.46 | -15.52 dBm |
| fast_hot | 4 | 19.62 dB | 19.14 dB | 0.48 dB | 1.80 dB | 1.90 dB | 0.28 | -13.64 dBm |

The same at 1.2276 GHz with band high and the L2 board, on the best-S21 code at L2, with the two tones at 1.2260 and 1.2280 GHz.

| Corner | Best-S21 code | S21, extracted | S21, model | Model error | NF, extracted | NF, model | Model IIP3 |
|---|---|---|---|---|---|---|---|
| tt | 3 | 16.53 dB | 16.31 dB | 0.23 dB | 1.68 dB | 1.85 dB | -13.30 dBm |
| slow_cold | 1 | 14.48 dB | 14.33 dB | 0.14 dB | 1.56 dB | 1.82 dB | -14.00 dBm |
| slow_hot | 1 | 13.36 dB | 13.23 dB | 0.13 dB | 2.40 dB | 2.75 dB | -12.11 dBm |
| fast_cold | 5 | 18.54 dB | 18.26 dB | 0.27 dB | 1.25 dB | 1.31 dB | -14.05 dBm |
| fast_hot | 5 | 18.06 dB | 17.86 dB | 0.20 dB | 1.87 dB | 1.93 dB | -12.22 dBm |

In the package the model reads S21 about 0.5 dB low at L1 and its NF up to 0.35 dB high, against 0.3 dB and 0.02 dB on ideal pins. Part of the S21 offset is the model's supply, one series RC at the vdd pin fitted at f0, where on the die the decap, the bank and the follower return their currents by paths of their own. The NF difference was not traced further. Both stay within their rows.

With band high the tank's own conductance at f2 rises from 0.33 mS on code 0 to 0.87 mS on code 7 at tt, the band switch's loss growing with the capacitance through it, against 4.28 mS for Ld (model bench, extracted). The model's bank reads within 2% of that on every code.

The detector readings, as rises above the rest level, at the transistors' tap amplitude:

| Corner | Rise at 25 mV, extracted / model | at 63 mV | at 140 mV |
|---|---|---|---|
| tt | 12.2 / 11.9 mV (tap 25.3 mV) | 72.0 / 72.1 mV (tap 63.2 mV) | 282.3 / 270.1 mV (tap 134.3 mV) |
| slow_cold | 16.2 / 15.8 mV (tap 25.0 mV) | 92.2 / 92.9 mV (tap 62.1 mV) | 314.4 / 299.6 mV (tap 126.4 mV) |
| slow_hot | 10.6 / 10.3 mV (tap 24.9 mV) | 63.4 / 62.8 mV (tap 62.1 mV) | 244.4 / 238.7 mV (tap 128.6 mV) |
| fast_cold | 12.7 / 12.5 mV (tap 25.2 mV) | 75.7 / 75.7 mV (tap 63.2 mV) | 303.0 / 288.9 mV (tap 136.1 mV) |
| fast_hot | 9.5 / 9.4 mV (tap 25.3 mV) | 57.9 / 57.7 mV (tap 63.5 mV) | 243.4 / 236.6 mV (tap 137.5 mV) |

At slow_cold the transistors compress, and the level sized for 140 mV reaches 126.4 mV at the tap.

![Model two-tone spectrum at tt](plots/twotone_tt.png)

The transistors' own two-tone was last run on the drawing before bank_l2 (`make twotone-transistor`, extracted, on ideal pins, outside CI, commit cd82d9f) and gave -14.60 dBm at tt and -15.53 dBm at slow_cold, then within 0.14 dB of the model. It was not rerun on the present core in its package. On the schematic with bank_l2 the model read 0.52 dB (tt) and 0.76 dB (slow_cold) below the transistors at L1, and 0.71 and 1.14 dB below at L2, because its nonlinear terms are fitted at f1 alone. The model's IIP3 is therefore conservative in both bands.

The fitted values at tt, from the model bench of the run named above:

| Quantity | Name | Value at tt |
|---|---|---|
| Cin | cin | 2.410 pF |
| Rb | rb | 1.2e12 ohm, no shunt seen at the gate |
| Cp | cp | 126.3 fF |
| Rg | rg | 14.92 ohm |
| Ct | ct | 0.5452 pF |
| gm | gm | 20.14 mS |
| g2 | g2 | 57.28 mA/V² |
| g3 | g3 | 4.249 mA/V³ |
| vlim | vlim | 144.6 mV |
| Cascode current | id0 | 1.960 mA |
| Tank C, code 0 | ctank | 2.672 pF |
| Tank C per code | dctank | 160.5 fF |
| Tank G, code 0 | gtank | 142.8 uS |
| Tank G per code | dgtank | 34.10 uS |
| gmf | gmf | 25.42 mS |
| g2f | g2f | 66.67 mA/V² |
| g3f | g3f | -8.233 mA/V³ |
| vlimf | vlimf | 361.7 mV |
| Cgs of the follower | cgsf | 24.80 fF |
| fo to ground, G | gfo | 4.578 mS |
| fo to ground, C | cfo | 168.5 fF |
| Back termination | rterm | 11.50 ohm |
| Cout | cout | 7.420 pF |
| Decap | cdecap, rdecap | 66.93 pF, 1.892 ohm |
| Detector rest level | vrest | 680.2 mV |
| c2 | c2 | 38.11 V/V² |
| c4 | c4 | -607.7 V/V⁴ |
| Reading rise time, 63% | tau | 6.88 ns |
| vdd pin current | idd | 2.799 mA |
| Extra in test mode | iddtest | 71.55 uA |
| Series noise voltage | sv | 1.076 nV/√Hz |
| Shunt noise current | ire, iim, iun | 6.56 pA/√Hz |
| Correlation | | 0.98 at 88 degrees |

The decap's 66.9 pF is the series form of the whole supply pin's impedance at f0, which the decap dominates. The block alone reads 99.3 pF at 0.1 GHz (doc/notes/decap.md).

## Plots

| Plot | Generator | Run |
|---|---|---|
| plots/codes_tt.png, plots/codes_l2_tt.png | doc/plots/codes.py | `make plot`, benches codes and codes_l2 at tt, commit 0b0b174 |
| plots/readings.png, plots/readings_l2.png | doc/plots/readings.py | `make record` from the run named above |
| plots/response_tt.png, plots/response_l2_tt.png | doc/plots/response.py | `make record` from the run named above (benches rf and rf_l2 at tt) |
| plots/twotone_tt.png, plots/twotone_l2_tt.png | doc/plots/twotone.py | `make record` from the run named above (bench twotone at tt) |
| plots/layout.png | doc/plots/layout.py | `make plot`, from build/gds/isalna_core.gds |

The rows table above is written by doc/rows_table.py and the trim record by doc/trim_run.py, both by `make record` from the run named above.

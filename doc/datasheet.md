# isalna datasheet

isalna is a low-noise amplifier hard macro for the GNSS L1 band at 1.57542 GHz and, with its band pin high, the GPS L2 band at 1.22760 GHz, drawn in sg13_lv MOS devices of IHP SG13G2 for a 1.2 V supply. It takes a 50 ohm antenna feed through an external gate coil and drives 50 ohm from a source follower. A 3-bit capacitor bank trims the output tank, and a detector lets a production tester find the right code with a CW source and a voltmeter. The core is 271.6 um by 200 um.

Every figure below names its source. "Extracted" means the transistors of Magic's flat netlist of the drawn core with its wiring capacitance, simulated in ngspice with the kit's RF model on M1, M2 and M3 and the lumped coils of board/coils.spice outside. "Model" means the Verilog-A model of model/isalna.va, fitted at the same corner. Unless a row says otherwise, figures come from the sign-off run in CI on commit cd33bbc (`.ci/run` on a clean clone, which runs `signoff run` whole on signoff/isalna.toml and signoff/isalna_core.toml). That run met every row, caught all four planted faults and ended SIGNOFF PASS on both configurations.

## Block diagram

```
 antenna --Lg--> rf_in --Cin--+--> M1 gate (Cex to source) --> M2 cascode --> tank --+--> M3 follower --> fo --Cout--> rf_out --> 50 ohm
                              |        |                                       |    |         |                 |
                   rppd gate bias     ls --Ls--> ground                   Ld to vdd  |      M4 sink            Cdet
                   from the constant-gm                                              |                          |
                   reference (vg1)                              Cfix + bank (trim2..0)                 detector --> RC filter --> test gate --> test_out
                                                                                                              (test_en)
```

M1 and M2 form the PCSNIM cascode. The MIM across M1's gate and source (Cex) sets the input capacitance, so a small device meets the 50 ohm input match and the noise match together with Ls. A constant-gm reference on rppd biases M1 through a 1:8 replica and M4 through a single narrow replica finger. The tank is Ld on the board against a fixed MIM and seven switched MIM units in binary groups. The detector taps the follower output, so enabling it leaves the tank untouched.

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

The LEF view (build/lef/isalna_core.lef, written by `make layout`) gives the pins on their own metal at the core's edge, each with the direction and use of the table above: vdd and vss as the Metal3 rails along the top and bottom edges, rf_in and ls on TopMetal2 at the left edge, rf_out on TopMetal2 at the right edge, tank on TopMetal2 at the top edge, and trim0 to trim2, band, test_en and test_out on Metal2 at the bottom edge. Routing is blocked over the whole core on every metal, pins excepted, so no top-level wire runs over the RF nets. tests/test_lef.py reads the view in OpenROAD with the kit's technology LEF and checks every pin against this table.

## Application circuit

| Part | Value | Where |
|---|---|---|
| Lg, L1 | 17 nH, Q 30 | 50 ohm source to rf_in, band low |
| Lg, L2 | 29 nH, Q 30 | 50 ohm source to rf_in, band high |
| Ls | 1.5 nH, Q 10 | ls to ground |
| Ld | 3 nH, Q 10 | vdd to tank |
| Load | 50 ohm | rf_out, no blocking capacitor needed |
| Host pins | CMOS levels | trim0 to trim2, band and test_en, driven through 1 kohm in every bench |
| Tester | 10 Mohm, 1 pF | test_out |

The coils are modelled as an inductance with a fixed series resistance of w L / Q at the band's own carrier, which holds near it. The L2 Lg scales Lg + Ls by (f1/f2)², so the input resonates at 1.2276 GHz with the same Ct, and Rin = gm1 Ls / Ct does not move with the band. Ls and Ld are the same parts in both bands.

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

The tester sets the band, applies -30 dBm at the band's carrier (1.57542 or 1.22760 GHz) to rf_in from 50 ohm through that band's Lg, and raises test_en. It sets each code in turn, waits 35 ns, and takes as the reading the mean of test_out over the last whole carrier periods of that dwell (16 periods, 10.16 ns, at L1; 12 periods, 9.78 ns, at L2). It keeps the code with the highest reading, then drops test_en and holds the code on the trim pins. The eight codes take 280 ns of settling and reading in all. The routine is `isalna.trim.search`, and the rf and rf_l2 benches run it on the extracted transistors at every corner and in every mismatch sample before they measure the part.

The dwell is five times a 5 ns time constant plus 10 ns. The detector block alone settles with 1.6 to 3.7 ns over the corners (doc/detector-sweep.md, schematic) and with up to 4.8 ns at the crossings (doc/crossings.md). In the circuit the tone also rings up the input network and the tank, and on the chosen code the reading settles to within 1% of the dwell's reading 19 to 25 ns after the tone's start in either band, with a time constant of 1.4 to 3.1 ns (rf and rf_l2 benches, extracted). The four crossings, where the reading settles by 25.5 ns at the latest, are in doc/crossings.md.

| Corner | L1 chosen code | L1 time constant (ns) | L1 settled to 1% (ns) | L2 chosen code | L2 time constant (ns) | L2 settled to 1% (ns) |
|---|---|---|---|---|---|---|
| tt | 3 | 1.8 | 23.2 | 3 | 2.1 | 23.4 |
| slow_cold | 1 | 2.2 | 24.8 | 1 | 2.4 | 23.9 |
| slow_hot | 1 | 2.8 | 20.0 | 1 | 3.1 | 21.7 |
| fast_cold | 4 | 1.4 | 19.5 | 5 | 1.7 | 19.7 |
| fast_hot | 4 | 1.7 | 19.7 | 5 | 1.9 | 19.8 |

The readings, their ripple at the carrier and at twice it, and the contrast of every corner and sample are in doc/trim-run.md.

The detector passes the carrier itself to test_out, 0.2 to 1.1 mV peak on the chosen code at the corners and in the samples of both bands (rf and rf_l2 benches, extracted), so a reading over a part period would carry part of it. The mean over whole periods removes it, and the rf bench prints the ripple at the carrier and at twice it beside every reading.

With test_en low the detector is switched off and test_out floats. In test mode the detector draws a further 72 uA at tt and up to 110 uA at fast_hot (`make currents`, extracted). The reading sits about 680 mV with no RF and rises about with the square of the tap amplitude: in the CI run of a66ff1e, before bank_l2, at tt by 10.7 mV at 24.7 mV peak, 63.4 mV at 61.4 mV and 242.7 mV at 126.2 mV (model bench, extracted).

The trim run on the extracted transistors at every corner and in the mismatch samples is recorded in doc/trim-run.md (`make record`), with the chosen code, the best-S21 code, the eight readings and the contrast. The chosen code equals the best-S21 code in every corner and sample of that run but one, L1 at fast_cold, where it chose code 4 against 5, one step, which the trim_code row allows.

![Detector reading against code, L1](plots/readings.png)

![Detector reading against code, L2](plots/readings_l2.png)

## Results

<!-- rows table, written by doc/rows_table.py -->
| Row | Figure | Limit | L1 at tt | L1 worst corner | L1 mismatch at tt | L2 at tt | L2 worst corner | L2 mismatch at tt | Source |
|---|---|---|---|---|---|---|---|---|---|
| function_tt, function_l2_tt | CW gain at 1.57542 GHz, -30 dBm, whole circuit in transient on the detector's chosen code | at least 12 dB | 17.7 dB |  |  | 17.1 dB |  |  | extracted |
| function, function_l2 | CW gain at 1.57542 GHz, -30 dBm, whole circuit in transient on the detector's chosen code | at least 12 dB | 17.7 dB | 15.8 dB (slow_hot) |  | 17.1 dB | 14.7 dB (slow_hot) |  | extracted |
| s21, s21_l2 | S21 at 1.57542 GHz on the detector's chosen code | at least 12 dB | 18.0 dB | 16.0 dB (slow_hot) | 17.8 to 18.6 dB | 17.3 dB | 14.8 dB (slow_hot) | 17.0 to 17.8 dB | extracted |
| nf, nf_l2 | NF at 1.57542 GHz from .noise with a 290 K source, chosen code | at most 4 dB | 1.64 dB | 2.27 dB (slow_hot) | 1.58 to 1.66 dB | 1.65 dB | 2.25 dB (slow_hot) | 1.60 to 1.67 dB | extracted |
| s11, s11_l2 | worst S11 from 1.565 to 1.586 GHz, chosen code | at most -8 dB | -21.4 dB | -12.2 dB (fast_hot) | -21.9 to -20.8 dB | -22.1 dB | -11.1 dB (fast_hot) | -22.2 to -21.6 dB | extracted |
| s22, s22_l2 | worst S22 from 1.565 to 1.586 GHz, chosen code | at most -8 dB | -12.9 dB | -9.58 dB (fast_cold) | -13.3 to -12.1 dB | -11.2 dB | -9.13 dB (fast_cold) | -11.5 to -10.6 dB | extracted |
| peak, peak_l2 | distance of the S21 peak from 1.57542 GHz on the chosen code | at most 3 % | 0.291 % | 1.67 % (fast_cold) |  | 0.328 % | 1.01 % (slow_cold) |  | extracted |
| trim_code, trim_code_l2 | detector's chosen code against the best-S21 code | at most 1 codes | 0 codes | 1.00 codes (fast_cold) | 0 to 0 codes | 0 codes | 0 codes (every corner) | 0 to 0 codes | extracted |
| iip3, iip3_l2 | IIP3 from a coherent two-tone FFT at 1.574 and 1.576 GHz, on the model fitted at this corner | at least -20 dBm | -14.5 dBm | -16.2 dBm (slow_cold) |  | -13.8 dBm | -15.1 dBm (slow_cold) |  | model |
| dc_power, dc_power_l2 | DC power, test mode off | at most 12 mW | 5.71 mW |  |  | 5.71 mW |  |  | extracted |
| stability | Edwards-Sinsky mu, least over 0.1 to 10 GHz and all eight codes | at least 1 | 1.07 | 1.05 (fast_cold) |  |  |  |  | extracted |
| startup | cascode current after a supply ramp from 0 V, over the current with the self-biased reference forced on | at least 0.95, at most 1.05 | 1.00 | 1.00 (every corner) |  |  |  |  | extracted |
| model_s21, model_s21_l2 | model S21 at 1.57542 GHz against the transistors at the same corner | at most 1 dB | 0.258 dB | 0.278 dB (slow_hot) |  | 0.0966 dB | 0.161 dB (slow_hot) |  | model and extracted |
| nf_stretch, nf_l2_stretch | NF at 1.57542 GHz, stretch | at most 3 dB | 1.64 dB |  |  | 1.65 dB |  |  | extracted |
| s11_stretch, s11_l2_stretch | worst S11 over the band at the worst corner, stretch | at most -10 dB | -21.4 dB | -12.2 dB (fast_hot) |  | -22.1 dB | -11.1 dB (fast_hot) |  | extracted |
| gain_agreement, gain_agreement_l2 | CW gain from the transient against S21 from AC, on the chosen code | at most 1 dB | 0.346 dB |  |  | 0.213 dB |  |  | extracted |
| model_nf, model_nf_l2 | model NF at 1.57542 GHz against the transistors on the best-S21 code | at most 0.5 dB | 0.000171 dB | 0.0158 dB (fast_hot) |  | 0.00542 dB | 0.0165 dB (fast_hot) |  | model and extracted |
| model_detector | worst model detector reading rise at 25, 63 and 140 mV peak against the transistors, over the larger of 10% and 2 mV | at most 1 | 0.356 | 0.356 (tt) |  |  |  |  | model and extracted |
| detector_contrast, detector_contrast_l2 | chosen code's detector reading over the highest reading two or more codes away | at least 1 mV | 30.1 mV | 30.1 mV (tt) | 28.0 to 34.1 mV | 39.4 mV | 23.2 mV (slow_hot) | 36.7 to 44.5 mV | extracted |

L1 is 1.57542 GHz with band low, and L2 is 1.22760 GHz with band high and the L2 board's Lg. Each L2 figure is that of the row named with _l2, under the L1 row's limit, with S11 and S22 taken over 1.2174 to 1.2378 GHz. The worst corner is the one nearest the limit, and the mismatch columns give the range over the 8 fixed-seed samples at tt.
<!-- end of rows table -->

gain_agreement, detector_contrast, model_nf and model_detector are the project's own rows. gain_agreement holds the CW gain from the transient within 1 dB of S21 from AC. detector_contrast asks that the chosen code's reading stand at least 1 mV above the highest reading two or more codes away, at every corner and in every mismatch sample. model_nf and model_detector hold the model's NF and detector readings to the transistors at every corner.

The trim chose code 3 at tt in both bands, code 1 at both slow corners, and codes 4 (L1) and 5 (L2) at the fast corners, so a spare code remains at each end in both bands. It chose code 3 in all eight mismatch samples of both bands. dc_power_l2 holds the DC power with band high at tt to the same 12 mW. On the L2 trim at tt, S21 reads 16.75 dB at 1.20714 GHz (Galileo E5b, BeiDou B2I) and 17.10 dB at 1.246 GHz (GLONASS L2), and at least 14.14 and 14.91 dB at the worst corner (slow_hot), with no row.

Stability is the Edwards-Sinsky mu from 0.1 to 100 GHz, wider than the row's 10 GHz, over all eight codes with test mode off and on, in both bands. Its least value falls on the lower edge of the sweep at every corner, with band high, 1.049 at fast_cold the lowest. Neither edge is a margin. Below about 0.5 GHz the DC-blocked ports turn lossless, and above about 10 GHz S21 falls under -40 dB and mu tends to 1 / |S22| as the output turns reactive. The margin is therefore read where the amplifier has gain, as the least mu where S21 is above -20 dB.

| Corner | Least mu, 0.1 to 100 GHz | Least mu where S21 is above -20 dB | Code, test mode and band there |
|---|---|---|---|
| tt | 1.069 at 0.1 GHz | 1.61 at 0.35 GHz | 7, test mode on, band high |
| slow_cold | 1.092 at 0.1 GHz | 1.86 at 0.37 GHz | 7, test mode on, band high |
| slow_hot | 1.101 at 0.1 GHz | 2.04 at 0.40 GHz | 3, test mode on, band high |
| fast_cold | 1.049 at 0.1 GHz | 1.40 at 0.32 GHz | 7, test mode on, band high |
| fast_hot | 1.050 at 0.1 GHz | 1.40 at 0.32 GHz | 7, test mode on, band high |

The start-up row (band low) compares the cascode current after supply ramps of 10 ns, 1 us, 100 us and 10 ms, and after a brown-out to 0.4 V for 30 us with a 2 ms recovery, with a run whose reference is forced on. Every case gave 1.000 at every corner. The bench runs one board five times (the forced reference, the 10 ns ramp with the brown-out after it, and the 1 us, 100 us and 10 ms ramps), each from the dead circuit with every supply at 0 V, and reads the current at 10.39 ms, the 10 ns ramp also at 0.99 ms before its brown-out (doc/notes/run-cost-l2.md).

## Supply currents

Branch currents at rest on code 3 with test mode off, from `make currents` (`signoff sim signoff/isalna.toml currents` at the five corners, extracted, on the layout of commit e919076, before bank_l2). They were not rerun on the present core; bank_l2 draws leakage only, and the DC power at tt is 5.71 mW in the CI run named above, against 5.69 mW in that of 5d3144d. The follower current is summed over the extracted M3 fingers, and the bias column is what remains of the vdd pin.

| Corner | Cascode (mA) | Follower (mA) | Bias (mA) | Total (mA) | Detector in test mode (uA) |
|---|---|---|---|---|---|
| tt | 1.96 | 2.40 | 0.38 | 4.74 | 72 |
| slow_cold | 1.37 | 1.82 | 0.28 | 3.47 | 43 |
| slow_hot | 1.73 | 2.00 | 0.34 | 4.08 | 53 |
| fast_cold | 2.20 | 2.78 | 0.41 | 5.39 | 96 |
| fast_hot | 3.15 | 3.34 | 0.58 | 7.06 | 110 |

The budget is 2 mA in the cascode, 2.5 mA in the buffer and 0.5 mA elsewhere, and at tt every branch is within its share. The currents rise with the fast devices and the supply, because the constant-gm reference holds gm and not current.

## Area

signoff/isalna_core.toml reports 54,316 um² (271.6 um by 200 um) for the drawn core, with zero DRC errors in the kit's deck, an LVS match and the LEF view passed (same CI run). The extracted core holds 136 MOS fingers (84 NMOS, 52 PMOS), 22 of them the RF fingers of M1, M2 and M3 (8, 8 and 6), counted in the extracted netlist of the same run.

![Layout of isalna_core](plots/layout.png)

From left to right: the input cell (Cin, Cex and the M1 and M2 array at the top, the bias with its decoupling below), the bank cell (the L1 units under the tank band with the fixed part below them, the bank_l2 units and fixed MIMs beside them, the band switch in eight upright fingers and the trim and band decoupling MIMs) and the output cell (the follower and Cout, the detector below them). Every N+ region lies within 16.2 um of a substrate tie (layout/check_lub.py, limit 20 um).

## Response on every code

![S21, S11, S22 and NF on every code at tt, L1](plots/codes_tt.png)

![S21, S11, S22 and NF on every code at tt, L2](plots/codes_l2_tt.png)

The eight codes at tt, extracted, test mode off, band low and band high (`make plot`, benches codes and codes_l2, on the drawing of commit ca61430). Code 3 peaks near the carrier in both bands, and each step moves the peak by about 2.5%.

## Model

model/isalna.va is one Verilog-A module that OpenVAF compiles (`make model`) and ngspice runs through OSDI. Its pins are those of the core, in the same order, so it can stand in for the core in a receiver's bench with the coils outside, as on the board. trim0 to trim2, band and test_en are read as logic levels with a smooth threshold at half the supply and draw no current.

| Part | Model |
|---|---|
| Input | Cin in series, then the gate node with Rb and Cp to ground, Rg and Ct to the ls pin |
| M1 | a current gm v + g2 v² + g3 v³ from tank to ls, v across Ct, so the current returns through the board's Ls. The g2 and g3 terms take v held under vlim, five times the swing of the top fitting tone |
| Tank | G and C from tank to vdd, each linear in the code read from the trim pins. With band high, bank_l2 as a capacitance in series with its switches' resistance, both linear in the code, so the switch loss grows with C² |
| Follower | a current gmf u + g2f u² + g3f u³ into fo (u held under vlimf in the same way), u from tank to fo, with Cgs across it, G and C from fo to ground, and Cout to rf_out |
| Noise | a series voltage at rf_in and a shunt current after it, correlated in phase and in quadrature, one set for each band at its own carrier |
| Detector | the first-order filtered mean of c2 v² + c4 v⁴, v being fo AC-coupled with 2 ns, plus the rest level, switched by test_en |
| Supply | the DC current of the cascode through the tank pin, and the rest at vdd, with the detector's share in test mode |

The model bench (bench/model.py) fits every value at its own corner on the extracted core, through the core's own nets, and never from the chain's S21.

- The gate network and gm from 1 A driven into rf_in with the tank held at AC ground, over 1.10 to 1.75 GHz so that one set serves both bands, fitted to the voltages at rf_in, the gate and ls and to the current into the tank pin.
- The tank from a current injected at the tank pin, for each code at f0, less the follower's own part, and with band high and the L2 board for each code at f2, which gives bank_l2 and its switch loss. Ld's own conductance at f2 comes from the same injection.
- The follower from a current injected at rf_out with the tank held, and from the tank drive.
- The noise at each band's carrier from the core alone behind five noiseless source impedances (about 0, 50 and 150 ohm, 50 - j50 and 20 + j40 ohm), with silent coils.
- g2 and g3 of M1 and of the follower from single tones at -38, -34 and -30 dBm on the best-S21 code, reading the first three harmonics at the gate, ls, tank, fo and rf_out with the real loads.
- The detector law at 40 and 100 mV peak from a stepped tone with test mode on, 40 ns a level, longer than the tester's dwell so that the law is fitted on settled readings, and its rest level from the operating point. The filter time constant is the 63% rise time of the transistors' reading on the largest step, which includes the ring-up of the input and the tank, so the model's own reading, which rings up too, rises about 2 ns slower (model_tau_ns against tau_ns in the bench's log).

The bench then finds the best-S21 code on the transistors by AC, drives the model's trim pins to it and compares. The detector readings are compared at 25, 63 and 140 mV peak with the model driven to the transistors' tap amplitude, so the model's gain error is counted once, in model_s21. The twotone bench (bench/twotone.py) makes the same fit without the detector and noise, which a two-tone with test mode off does not use, and runs the model's coherent two-tone at 1.574 and 1.576 GHz, -35 dBm a tone.

The model against the transistors at each corner, from the model and twotone benches of the same CI run, first at L1. The detector ratio is the worst reading error at 25, 63 and 140 mV peak over its allowance, the larger of 10% and 2 mV.

| Corner | Best-S21 code | S21, extracted | S21, model | Model error | NF, extracted | NF, model | Detector ratio | Model IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 18.02 dB | 17.77 dB | 0.26 dB | 1.64 dB | 1.64 dB | 0.36 | -14.52 dBm |
| slow_cold | 1 | 16.74 dB | 16.51 dB | 0.22 dB | 1.49 dB | 1.50 dB | 0.28 | -16.15 dBm |
| slow_hot | 1 | 16.00 dB | 15.72 dB | 0.28 dB | 2.27 dB | 2.28 dB | 0.12 | -14.06 dBm |
| fast_cold | 5 | 19.47 dB | 19.32 dB | 0.16 dB | 1.24 dB | 1.23 dB | 0.33 | -14.99 dBm |
| fast_hot | 4 | 19.48 dB | 19.38 dB | 0.11 dB | 1.84 dB | 1.83 dB | 0.25 | -13.70 dBm |

The same at 1.2276 GHz with band high and the L2 board, on the best-S21 code at L2, with the two tones at 1.2260 and 1.2280 GHz.

| Corner | Best-S21 code | S21, extracted | S21, model | Model error | NF, extracted | NF, model | Model IIP3 |
|---|---|---|---|---|---|---|---|
| tt | 3 | 17.28 dB | 17.18 dB | 0.10 dB | 1.65 dB | 1.64 dB | -13.84 dBm |
| slow_cold | 1 | 15.74 dB | 15.62 dB | 0.12 dB | 1.47 dB | 1.47 dB | -15.11 dBm |
| slow_hot | 1 | 14.83 dB | 14.67 dB | 0.16 dB | 2.25 dB | 2.25 dB | -12.94 dBm |
| fast_cold | 5 | 18.82 dB | 18.80 dB | 0.02 dB | 1.28 dB | 1.27 dB | -14.49 dBm |
| fast_hot | 5 | 18.58 dB | 18.60 dB | 0.02 dB | 1.91 dB | 1.89 dB | -13.28 dBm |

With band high the tank's own conductance at f2 rises from 0.32 mS on code 0 to 0.86 mS on code 7 at tt, the band switch's loss growing with the capacitance through it, against 4.28 mS for Ld (model bench, extracted). The model's bank reads within 2% of that on every code.

The detector readings, as rises above the rest level, at the transistors' tap amplitude, from the CI run of a66ff1e, before bank_l2 (not re-tabled for the present core, whose model_detector row is in the rows table).

| Corner | Rise at 25 mV, extracted / model | at 63 mV | at 140 mV |
|---|---|---|---|
| tt | 10.7 / 10.4 mV (tap 24.7 mV) | 63.4 / 63.0 mV (tap 61.4 mV) | 242.7 / 234.0 mV (tap 126.2 mV) |
| slow_cold | 14.8 / 14.4 mV (tap 24.8 mV) | 83.8 / 84.1 mV (tap 60.9 mV) | 274.0 / 269.5 mV (tap 115.2 mV) |
| slow_hot | 9.7 / 9.4 mV (tap 24.8 mV) | 57.8 / 57.0 mV (tap 61.1 mV) | 211.8 / 207.6 mV (tap 119.6 mV) |
| fast_cold | 11.3 / 11.1 mV (tap 24.9 mV) | 67.6 / 67.4 mV (tap 62.1 mV) | 266.9 / 258.4 mV (tap 130.7 mV) |
| fast_hot | 8.4 / 8.2 mV (tap 24.9 mV) | 51.3 / 50.8 mV (tap 62.2 mV) | 215.4 / 209.8 mV (tap 133.4 mV) |

At slow_cold the transistors compress, and the level sized for 140 mV reaches 115.2 mV at the tap.

![Model two-tone spectrum at tt](plots/twotone_tt.png)

The transistors' own two-tone was last run on the drawing before bank_l2 (`make twotone-transistor`, extracted, outside CI, commit cd82d9f) and gave -14.60 dBm at tt and -15.53 dBm at slow_cold, then within 0.14 dB of the model. It was not rerun on the present core. On the schematic with bank_l2 the model read 0.52 dB (tt) and 0.76 dB (slow_cold) below the transistors at L1, and 0.71 and 1.14 dB below at L2, because its nonlinear terms are fitted at f1 alone. The model's IIP3 is therefore conservative in both bands.

The fitted values at tt, from the CI run of the drawing before bank_l2 (commit a66ff1e). They were not re-tabled for the present core, whose fit the model bench prints in its log at every corner:

| Quantity | Name | Value at tt |
|---|---|---|
| Cin | cin | 2.444 pF |
| Rb | rb | 1.4e11 ohm, no shunt seen at the gate |
| Cp | cp | 184.9 fF |
| Rg | rg | 15.14 ohm |
| Ct | ct | 0.5951 pF |
| gm | gm | 20.37 mS |
| g2 | g2 | 55.07 mA/V² |
| g3 | g3 | -26.26 mA/V³ |
| vlim | vlim | 137.4 mV |
| Cascode current | id0 | 1.960 mA |
| Tank C, code 0 | ctank | 2.907 pF |
| Tank C per code | dctank | 153.3 fF |
| Tank G, code 0 | gtank | 265.9 uS |
| Tank G per code | dgtank | 12.95 uS |
| gmf | gmf | 24.89 mS |
| g2f | g2f | 67.41 mA/V² |
| g3f | g3f | 5.886 mA/V³ |
| vlimf | vlimf | 400.2 mV |
| Cgs of the follower | cgsf | 52.01 fF |
| fo to ground, G | gfo | 4.660 mS |
| fo to ground, C | cfo | 251.7 fF |
| Cout | cout | 7.474 pF |
| Detector rest level | vrest | 680.2 mV |
| c2 | c2 | 35.23 V/V² |
| c4 | c4 | -492.4 V/V⁴ |
| Reading rise time, 63% | tau | 7.99 ns |
| vdd pin current | idd | 2.783 mA |
| Extra in test mode | iddtest | 71.55 uA |
| Series noise voltage | sv | 1.085 nV/√Hz |
| Shunt noise current | ire, iim, iun | 6.48 pA/√Hz |
| Correlation | | 0.98 at 88 degrees |

## Plots

| Plot | Generator | Run |
|---|---|---|
| plots/codes_tt.png, plots/codes_l2_tt.png | doc/plots/codes.py | `make plot`, benches codes and codes_l2 at tt, drawing of commit ca61430 |
| plots/readings.png, plots/readings_l2.png | doc/plots/readings.py | `make record` from the CI run named above |
| plots/response_tt.png, plots/response_l2_tt.png | doc/plots/response.py | `make record` from the CI run named above (benches rf and rf_l2 at tt) |
| plots/twotone_tt.png, plots/twotone_l2_tt.png | doc/plots/twotone.py | `make record` from the CI run named above (bench twotone at tt) |
| plots/layout.png | doc/plots/layout.py | `make plot`, from build/gds/isalna_core.gds |

The rows table above is written by doc/rows_table.py and the trim record by doc/trim_run.py, both by `make record` from the CI run named above.

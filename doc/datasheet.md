# isalna datasheet

isalna is a low-noise amplifier hard macro for the GNSS L1 band at 1.57542 GHz, drawn in sg13_lv MOS devices of IHP SG13G2 for a 1.2 V supply. It takes a 50 ohm antenna feed through an external gate coil and drives 50 ohm from a source follower. A 3-bit capacitor bank trims the output tank, and a detector lets a production tester find the right code with a CW source and a voltmeter. The core is 380 um by 240 um and draws 5.81 mW at typical.

Every figure below names its source. "Extracted" means the transistors of Magic's flat netlist of the drawn core with its wiring capacitance, simulated in ngspice with the kit's RF model on M1, M2 and M3 and the lumped coils of board/coils.spice outside. "Model" means the Verilog-A model of model/isalna.va, fitted at the same corner. Unless a row says otherwise, figures come from the sign-off run in CI on commit a7db629 (`signoff run signoff/isalna.toml`, whole, on a clean clone).

## Block diagram

```
 antenna --Lg--> rf_in --Cin--+--> M1 gate (Cex to source) --> M2 cascode --> tank --+--> M3 follower --> fo --Cout--> rf_out --> 50 ohm
                              |        |                                       |    |         |                 |
                   rppd gate bias     ls --Ls--> ground                   Ld to vdd  |      M4 sink            Cdet
                   from the constant-gm                                              |                          |
                   reference (vg1)                              Cfix + bank (trim2..0)                 detector --> RC filter --> test gate --> test_out
                                                                                                              (test_en)
```

M1 and M2 form the PCSNIM cascode. The MIM across M1's gate and source (Cex) sets the input capacitance, so a small device meets the 50 ohm input match and the noise match together with Ls. A constant-gm reference on rppd biases M1 through a 1:8 replica and M4 through a 1:38 replica. The tank is Ld on the board against a fixed MIM and seven switched MIM units in binary groups. The detector taps the follower output, so enabling it leaves the tank untouched.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | RF input, from the source through Lg |
| ls | inout | M1 source, to Ls and ground |
| tank | inout | cascode drain, to Ld and vdd |
| rf_out | output | 50 ohm output, DC-blocked on chip |
| trim0, trim1, trim2 | input | bank code, trim0 the LSB, CMOS levels, static |
| test_en | input | high powers the detector and connects it to test_out |
| test_out | output | detector DC level in test mode, high impedance otherwise |

A higher code adds capacitance and lowers the tank frequency by about 2.5% a step. Code 3 is centred at tt.

## Application circuit

| Part | Value | Where |
|---|---|---|
| Lg | 17 nH, Q 30 | 50 ohm source to rf_in |
| Ls | 1.5 nH, Q 10 | ls to ground |
| Ld | 3 nH, Q 10 | vdd to tank |
| Load | 50 ohm | rf_out, no blocking capacitor needed |
| Host pins | CMOS levels | trim0 to trim2 and test_en, driven through 1 kohm in every bench |
| Tester | 10 Mohm, 1 pF | test_out |

The coils are modelled as an inductance with a fixed series resistance of w0 L / Q, which holds near f0.

## Operating range

| Corner | Devices | vdd | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_cold | slow | 1.08 V | -40 C | worst case |
| slow_hot | slow | 1.08 V | 105 C | worst case |
| fast_cold | fast | 1.32 V | -40 C | best case |
| fast_hot | fast | 1.32 V | 105 C | best case |

Every row is judged at these five corners. The mismatch run draws 8 fixed-seed samples of the kit's MOS mismatch at tt. Four crossings were run outside CI on the schematic and are recorded in doc/crossings.md: fast devices at 1.08 V and 105 C and slow devices at 1.08 V and -40 C, both with best-case passives, and fast devices at 1.32 V and -40 C and slow devices at 1.32 V and 105 C, both with worst-case passives.

## Trim and test mode

The tester applies -30 dBm at 1.57542 GHz to rf_in from 50 ohm and raises test_en. It sets each code in turn, waits 120 ns (five filter time constants at the slowest corner plus 20 ns), averages test_out over the last 10 ns, and keeps the code with the highest reading. It then drops test_en and holds the code on the trim pins. The routine is `isalna.trim.search`, and the rf bench runs it on the extracted transistors at every corner and in every mismatch sample before it measures the part.

With test_en low the detector is switched off and test_out floats. In test mode the detector draws a further 56 uA at tt. The reading sits about 640 mV with no RF and rises about with the square of the tap amplitude: at tt by 10.1 mV at 24.8 mV peak, 60.4 mV at 61.5 mV and 232.9 mV at 126.8 mV (model bench, extracted).

The trim run on the extracted transistors at every corner and in the mismatch samples is recorded in doc/trim-run.md (`make record`), with the chosen code, the best-S21 code, the eight readings and the contrast. The chosen code equals the best-S21 code in every corner and sample of that run.

![Detector reading against code](plots/readings.png)

## Results

<!-- rows table, written by doc/rows_table.py -->
| Row | Figure | Limit | tt | Least over corners | Greatest over corners | 8 mismatch samples at tt | Source |
|---|---|---|---|---|---|---|---|
| function_tt | CW gain at 1.57542 GHz, -30 dBm, whole circuit in transient on the detector's chosen code | at least 12 dB | 17.5 dB |  |  |  | extracted |
| function | CW gain at 1.57542 GHz, -30 dBm, whole circuit in transient on the detector's chosen code | at least 12 dB | 17.5 dB | 15.5 dB | 19.2 dB |  | extracted |
| s21 | S21 at 1.57542 GHz on the detector's chosen code | at least 12 dB | 17.8 dB | 15.7 dB | 19.5 dB | 17.5 dB to 18.8 dB | extracted |
| nf | NF at 1.57542 GHz from .noise with a 290 K source, chosen code | at most 4 dB | 1.67 dB | 1.22 dB | 2.35 dB | 1.57 dB to 1.71 dB | extracted |
| s11 | worst S11 from 1.565 to 1.586 GHz, chosen code | at most -8 dB | -21.6 dB | -21.6 dB | -12.0 dB | -25.6 dB to -20.1 dB | extracted |
| s22 | worst S22 from 1.565 to 1.586 GHz, chosen code | at most -8 dB | -12.2 dB | -14.6 dB | -9.88 dB | -13.2 dB to -10.3 dB | extracted |
| peak | distance of the S21 peak from 1.57542 GHz on the chosen code | at most 3 % | 0.111 % | 0.111 % | 0.916 % |  | extracted |
| trim_code | detector's chosen code against the best-S21 code | at most 1 codes | 0 codes | 0 codes | 0 codes | 0 codes to 0 codes | extracted |
| iip3 | IIP3 from a coherent two-tone FFT at 1.574 and 1.576 GHz, on the model fitted at this corner | at least -20 dBm | -14.5 dBm | -16.5 dBm | -12.9 dBm |  | model |
| dc_power | DC power, test mode off | at most 12 mW | 5.81 mW |  |  |  | extracted |
| stability | Edwards-Sinsky mu, least over 0.1 to 10 GHz and all eight codes | at least 1 | 1.07 | 1.05 | 1.10 |  | extracted |
| startup | cascode current after a supply ramp from 0 V, over the current with the self-biased reference forced on | at least 0.95, at most 1.05 | 1.00 | 1.00 | 1.00 |  | extracted |
| model_s21 | model S21 at 1.57542 GHz against the transistors at the same corner | at most 1 dB | 0.257 dB | 0.0289 dB | 0.257 dB |  | model and extracted |
| nf_stretch | NF at 1.57542 GHz, stretch | at most 3 dB | 1.67 dB |  |  |  | extracted |
| s11_stretch | worst S11 over the band at the worst corner, stretch | at most -10 dB | -21.6 dB | -21.6 dB | -12.0 dB |  | extracted |
| gain_agreement | CW gain from the transient against S21 from AC, on the chosen code | at most 1 dB | 0.301 dB |  |  |  | extracted |
| model_nf | model NF at 1.57542 GHz against the transistors on the best-S21 code | at most 0.5 dB | 0.00353 dB | 0.00353 dB | 0.0163 dB |  | model and extracted |
| model_detector | worst model detector reading rise at 25, 63 and 140 mV peak against the transistors, over the larger of 10% and 2 mV | at most 1 | 0.454 | 0.164 | 0.679 |  | model and extracted |
| detector_contrast | chosen code's detector reading over the highest reading two or more codes away | at least 1 mV | 32.8 mV | 25.1 mV | 47.5 mV | 31.3 mV to 40.2 mV | extracted |
<!-- end of rows table -->

gain_agreement, detector_contrast, model_nf and model_detector are the project's own rows. gain_agreement holds the CW gain from the transient within 1 dB of S21 from AC. detector_contrast asks that the chosen code's reading stand at least 1 mV above the highest reading two or more codes away, at every corner and in every mismatch sample. model_nf and model_detector hold the model's NF and detector readings to the transistors at every corner.

The trim chose code 3 at tt, code 1 at both slow corners and code 5 at both fast corners, each the best-S21 code, so a spare code remains at each end. It chose code 3 in all eight mismatch samples.

Stability is the Edwards-Sinsky mu from 0.1 to 20 GHz over all eight codes, with test mode off and on. Its least value falls on the sweep's lower edge at every corner (1.069 at tt, 1.049 at fast_cold, at 0.1 GHz), where the DC-blocked ports turn lossless and mu tends to 1 by its definition. The least mu above 0.5 GHz is the margin, 1.52 at tt and 1.46 at slow_cold, the lowest. It falls on the upper edge, 20 GHz, where mu is still falling, so the sweep does not show where the least value above 0.5 GHz lies.

The start-up row compares the cascode current after supply ramps of 10 ns, 1 us, 100 us and 10 ms, and after a brown-out to 0.4 V for 30 us with a 2 ms recovery, with a run whose reference is forced on. Every case gave 1.000 at every corner.

## Supply currents

Branch currents at rest on code 3 with test mode off, from `make currents` (`signoff sim signoff/isalna.toml currents` at the five corners, extracted, on the layout of the CI run). The follower current is summed over the extracted M3 fingers, and the bias column is what remains of the vdd pin.

| Corner | Cascode (mA) | Follower (mA) | Bias (mA) | Total (mA) | Detector in test mode (uA) |
|---|---|---|---|---|---|
| tt | 2.00 | 2.45 | 0.39 | 4.84 | 56 |
| slow_cold | 1.43 | 1.66 | 0.29 | 3.38 | 34 |
| slow_hot | 1.83 | 2.17 | 0.37 | 4.37 | 41 |
| fast_cold | 2.26 | 2.82 | 0.43 | 5.51 | 75 |
| fast_hot | 2.93 | 3.48 | 0.53 | 6.94 | 86 |

The budget is 2 mA in the cascode, 2.5 mA in the buffer and 0.5 mA elsewhere, and at tt every branch is within its share. The currents rise with the fast devices and the supply, because the constant-gm reference holds gm and not current.

## Area

signoff/isalna_core.toml reports 91,200 um² (380 um by 240 um) for the drawn core, with zero DRC errors in the kit's deck and an LVS match (same CI run).

![Layout of isalna_core](plots/layout.png)

## Response on every code

![S21, S11, S22 and NF on every code at tt](plots/codes_tt.png)

The eight codes at tt, extracted, test mode off (`make plot`, bench codes). Code 3 peaks at f0, and each step moves the peak by about 2.5%. Codes 0 and 7 sit 4 and 6 dB under the peak at f0.

## Model

model/isalna.va is one Verilog-A module that OpenVAF compiles (`make model`) and ngspice runs through OSDI. Its pins are those of the core without the trim pins; the code is a parameter. The coils stay outside, as on the board.

| Part | Model |
|---|---|
| Input | Cin in series, then the gate node with Rb and Cp to ground, Rg and Ct to the ls pin |
| M1 | a current gm v + g2 v² + g3 v³ from tank to ls, v across Ct, so the current returns through the board's Ls. The g2 and g3 terms take v held under vlim, five times the swing of the top fitting tone |
| Tank | G and C from tank to vdd, each linear in the code |
| Follower | a current gmf u + g2f u² + g3f u³ into fo (u held under vlimf in the same way), u from tank to fo, with Cgs across it, G and C from fo to ground, and Cout to rf_out |
| Noise | a series voltage at rf_in and a shunt current after it, correlated in phase and in quadrature at f0 |
| Detector | the first-order filtered mean of c2 v² + c4 v⁴ at fo, plus the rest level, switched by test_en |
| Supply | the DC current of the cascode through the tank pin, and the rest at vdd, with the detector's share in test mode |

The model bench (bench/model.py) fits every value at its own corner on the extracted core, through the core's own nets, and never from the chain's S21.

- The gate network and gm from 1 A driven into rf_in with the tank held at AC ground, over 1.40 to 1.75 GHz, fitted to the voltages at rf_in, the gate and ls and to the current into the tank pin.
- The tank from a current injected at the tank pin, for each code at f0, less the follower's own part.
- The follower from a current injected at rf_out with the tank held, and from the tank drive.
- The noise from the core alone behind five noiseless source impedances (about 0, 50 and 150 ohm, 50 - j50 and 20 + j40 ohm), with silent coils.
- g2 and g3 of M1 and of the follower from single tones at -38, -34 and -30 dBm on the best-S21 code, reading the first three harmonics at the gate, ls, tank, fo and rf_out with the real loads. The top level keeps the follower's peak current under its 2.45 mA.
- The detector law at 40 and 100 mV peak from a stepped tone with test mode on, and its rest level from the operating point.

The bench then finds the best-S21 code on the transistors by AC, runs the model there and compares. The detector readings are compared at 25, 63 and 140 mV peak with the model driven to the transistors' tap amplitude, so the model's gain error is counted once, in model_s21. The twotone bench (bench/twotone.py) makes the same fit without the detector and noise, which a two-tone with test mode off does not use, and runs the model's coherent two-tone at 1.574 and 1.576 GHz, -35 dBm a tone.

The model against the transistors at each corner, from the model and twotone benches of the same CI run. The detector ratio is the worst reading error at 25, 63 and 140 mV peak over its allowance, the larger of 10% and 2 mV.

| Corner | Best-S21 code | S21, extracted | S21, model | Model error | NF, extracted | NF, model | Detector ratio | Model IIP3 |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 17.80 dB | 17.54 dB | -0.26 dB | 1.67 dB | 1.66 dB | 0.45 | -14.51 dBm |
| slow_cold | 1 | 15.99 dB | 15.77 dB | -0.22 dB | 1.56 dB | 1.56 dB | 0.68 | -16.53 dBm |
| slow_hot | 1 | 15.71 dB | 15.46 dB | -0.25 dB | 2.35 dB | 2.36 dB | 0.16 | -13.48 dBm |
| fast_cold | 5 | 19.47 dB | 19.44 dB | -0.03 dB | 1.22 dB | 1.21 dB | 0.45 | -15.48 dBm |
| fast_hot | 5 | 19.12 dB | 19.04 dB | -0.09 dB | 1.86 dB | 1.84 dB | 0.49 | -12.90 dBm |

The detector readings, as rises above the rest level, at the transistors' tap amplitude. At slow_cold the transistors compress, and the level sized for 140 mV reaches 110.5 mV.

| Corner | Rise at 25 mV, extracted / model | at 63 mV | at 140 mV |
|---|---|---|---|
| tt | 10.1 / 10.5 mV (tap 24.8 mV) | 60.4 / 60.3 mV (tap 61.5 mV) | 232.9 / 222.4 mV (tap 126.8 mV) |
| slow_cold | 14.0 / 14.0 mV (tap 25.2 mV) | 80.0 / 80.9 mV (tap 61.4 mV) | 253.9 / 236.7 mV (tap 110.5 mV) |
| slow_hot | 9.0 / 9.3 mV (tap 24.9 mV) | 54.7 / 54.3 mV (tap 61.5 mV) | 207.8 / 211.2 mV (tap 122.8 mV) |
| fast_cold | 10.8 / 11.5 mV (tap 24.9 mV) | 64.6 / 64.7 mV (tap 62.2 mV) | 255.5 / 244.1 mV (tap 130.9 mV) |
| fast_hot | 8.1 / 9.1 mV (tap 24.9 mV) | 49.3 / 49.5 mV (tap 62.4 mV) | 207.5 / 202.4 mV (tap 134.0 mV) |

![Model two-tone spectrum at tt](plots/twotone_tt.png)

The transistors' own two-tone, at the same tones and level on the same code (`make twotone-transistor`, extracted, outside CI), gave -14.60 dBm at tt and -16.39 dBm at slow_cold. The model reads -14.51 dBm and -16.53 dBm there, 0.09 dB above and 0.14 dB below the transistors. The transistor runs come from commit 553d850, whose core and benches are those of the CI run.

The fitted values at tt, from the same run:

| Quantity | Name | Value at tt |
|---|---|---|
| Cin | cin | 2.441 pF |
| Rb | rb | 1.3e11 ohm, no shunt seen at the gate |
| Cp | cp | 184.4 fF |
| Rg | rg | 15.15 ohm |
| Ct | ct | 0.5988 pF |
| gm | gm | 20.66 mS |
| g2 | g2 | 51.81 mA/V² |
| g3 | g3 | -34.39 mA/V³ |
| vlim | vlim | 136.5 mV |
| Cascode current | id0 | 1.997 mA |
| Tank C, code 0 | ctank | 2.883 pF |
| Tank C per code | dctank | 156 fF |
| Tank G, code 0 | gtank | 248.8 uS |
| Tank G per code | dgtank | 19.95 uS |
| gmf | gmf | 25.25 mS |
| g2f | g2f | 67.92 mA/V² |
| g3f | g3f | 4.523 mA/V³ |
| vlimf | vlimf | 403.1 mV |
| Cgs of the follower | cgsf | 51.25 fF |
| fo to ground, G | gfo | 4.897 mS |
| fo to ground, C | cfo | 276.9 fF |
| Cout | cout | 7.469 pF |
| Detector rest level | vrest | 640.8 mV |
| c2 | c2 | 33.38 V/V² |
| c4 | c4 | -460.6 V/V⁴ |
| Filter time constant | tau | 17.74 ns |
| vdd pin current | idd | 2.844 mA |
| Extra in test mode | iddtest | 55.89 uA |
| Series noise voltage | sv | 1.081 nV/√Hz |
| Shunt noise current | ire, iim, iun | 6.47 pA/√Hz |
| Correlation | | 0.98 at 88 degrees |

## Plots

| Plot | Generator | Run |
|---|---|---|
| plots/codes_tt.png | doc/plots/codes.py | `make plot`, bench codes at tt on the same layout |
| plots/readings.png | doc/plots/readings.py | `make record` from the CI run named above |
| plots/twotone_tt.png | doc/plots/twotone.py | `make record` from the CI run named above (bench twotone at tt) |
| plots/layout.png | doc/plots/layout.py | `make plot`, from build/gds/isalna_core.gds |

The rows table above is written by doc/rows_table.py and the trim record by doc/trim_run.py, both by `make record` from the CI run named above.

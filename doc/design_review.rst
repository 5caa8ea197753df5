Design review
=============

The plan of isalna was reviewed before any design work by readers who had only the requirements and the plan. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added two cases (R1 and R2). After the first circuit, the changed plan (RF model, mismatch, layout and model) was read again, which gave F10 to F14, and reading the first circuit's netlists and runs gave C1 to C4. The plan for the run cost, the compact core and the second band was read a third time, which gave F15 to F18, and reading the compact core's views as an integrator would gave C5. The plan for the package, the power-down pin and the pin protection was read a fourth time, with scratch runs of the landed core in a package, which gave P1 to P8. P1, P2 and P6 to P8 are built and covered below. P3 to P5 belong to the pin protection, which is not built yet. The table keeps each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - A supply-fed rppd reference moves the bias 0.6 to 1.5 times nominal over the corners, so at slow_cold Rin drops under 25 ohm, Zout nears 100 ohm and S21 falls under 12 dB.
     - high
     - The bias is a constant-gm loop on rppd with a start-up circuit that draws nothing once the loop runs. The M1 replica has an M2 replica stacked on it.
     - Rows function, s21, s11 and s22 at all five corners, and startup at all five corners (signoff run of signoff/isalna.toml).
   * - F2
     - Reading S21 as tank gain times follower gain drops the factor 2 of S21 = 2 Vout / E and undersizes the tank by 6 dB.
     - high
     - Gain budget taken from the source EMF.
     - rf bench prints s21_db from AC, cw_gain_db from the transient and their gap, gain_gap_db. Project row gain_agreement holds the gap to 1 dB at tt.
   * - F3
     - .noise holds the source resistor at the corner temperature and counts the load's noise, so NF reads wrong by more than its margin.
     - high
     - Source resistor at 290 K, load noiseless, at every corner. The NF code rejects a noise factor below 1.
     - tests/test_spice.py runs a matched 3 dB pad at 105 C and reads 3.62 dB, and tests/test_measure.py fails a noise factor below 1. The 290 K source uses dtemp, because ngspice offsets a resistor's own temp from tnom (doc/notes/source-temperature.md).
   * - F4
     - The clipping rule for the follower made the linearity margin unknown.
     - medium
     - Linearity budget from the square-law follower and the tank swing.
     - The iip3 row runs the model's two-tone at every corner (bench/twotone.py). make twotone-transistor runs the coherent two-tone on the extracted transistors at tt and slow_cold, recorded in the datasheet beside the model's figure.
   * - F5
     - A signed error passes a lone maximum when it is negative.
     - medium
     - Benches print magnitudes, and the signed value under another name.
     - tests/test_measure.py: S21 3 dB under a reference gives 3 dB, a peak 4% below f0 gives 4%.
   * - F6
     - The drawn core had no locked limits for DRC, LVS and extraction.
     - medium
     - The lock gets the limits of isalna_core before the layout work.
     - signoff/isalna_core.toml includes the core's locked limits (kind, kit and the five corners) and adds one row of its own, core_power. Every locked row stays in signoff/isalna.toml and runs there on the extracted core.
   * - F7
     - A fault reruns its row at every corner, and the model, two-tone, trim and mismatch runs together overrun CI.
     - medium
     - Separate command benches, short transients, one ngspice session in the rf bench.
     - The README records one rf run at tt and the whole CI run.
   * - F8
     - A bank with a 3% unit cannot reach both ends of the tank's spread.
     - low
     - Unit raised to 5.5% of the tank capacitance (a 2.4% frequency step), code 3 centred at tt.
     - rf bench prints code and best_code at every corner. A chosen code of 0 or 7 is a design failure to note.
   * - F9
     - A compressing or dead detector picks the wrong code.
     - medium
     - Detector monotonic over 25 to 140 mV peak, at least 5 mV above rest at 25 mV.
     - rf bench prints all eight readings. bench/detector_sweep.sp sweeps 10 to 200 mV (make detector-sweep at slow_cold and fast_hot).
   * - R1
     - The trim compares readings at full precision, so a nearly dead detector whose readings differ by microvolts still passes trim_code and peak. A voltmeter would not tell them apart.
     - medium
     - The rf bench prints reading_contrast_mv, the chosen reading over the highest reading two or more codes away.
     - Project rows detector_contrast (every corner) and detector_contrast_mismatch (8 samples at tt), each at least 1 mV.
   * - R2
     - The model and two-tone benches name no code, so they would run the centre code, about 2 dB off the trimmed gain at a MIM corner, and report IIP3 about 2 dB better.
     - medium
     - Each bench first finds the best-S21 code by AC on the transistors at its corner and prints it.
     - bench/model.py, bench/twotone.py and bench/twotone_transistor.py find the best-S21 code by AC on the extracted core, print it as best_code, and run there.
   * - F10
     - signoff simulates an extracted RF transistor finger by finger with rfmode=1 on every device of its gate net, and one rfmode finger costs about three plain ones. Drawn in 2 to 4 um fingers, M1, M2 and M3 would make the extracted rf run 5 to 11 times longer and push CI past 30 minutes.
     - high
     - rfmode=1 on M1, M2 and M3 only. M1 and M2 are 8 fingers of 12 um and M3 6 fingers of 20 um (12 of 10 um until the second band's run cost, doc/notes/run-cost-l2.md), gates contacted at both ends. Faults aim at startup and LVS, never at rf.
     - The lna and the output cell were each timed extracted before the floorplan was fixed (doc/notes/rf-fingers.md, doc/notes/follower-fingers.md). The README records the extracted rf run and the whole CI run.
   * - F11
     - A model whose third-order terms come from DC sweeps misses the tank and the 50 ohm load, so a fault that halves M4's current moves the transistors' IIP3 and not the model's.
     - high
     - Terms fitted at f0 from a single-tone transient with the real loads, Ls inside the model.
     - bench/twotone.py fits g2 and g3 of M1 and of the follower from single tones at -38, -34 and -30 dBm on the extracted core, reading the gate, ls, tank, fo and rf_out, and runs the model's two-tone for the iip3 row at every corner. The fault tests/faults/sink_mirror_slip.patch starves the follower sink and must fail that row. make twotone-transistor records the transistors' two-tone at tt and slow_cold beside the model.
   * - F12
     - A model fitted to the chain's S21 makes model_s21 a residual that cannot fail, and one fitted to the schematic misses the extracted tank.
     - high
     - The model bench fits block quantities on the extracted core and never the chain's S21.
     - bench/model.py fits the gate network and transconductance from a current driven into rf_in with the tank held, the tank for every code from a current injected at the tank pin, the follower from a current injected at rf_out, and the noise from five noiseless source impedances, all on the extracted core. model_s21 compares the model with the transistors at every corner, and model_nf does the same for NF.
   * - F13
     - A 3-sigma gm1 spread under 5% needs about 1 mA in the replica, twice what the bias may draw.
     - medium
     - The constant-gm pair went to 4 and 16 fingers of 1 um at four times the current, and the M1 replica to 1:8 (one 12 um finger), the most that 0.5 mA allows at M1's length (doc/notes/bias-mismatch.md).
     - Project rows s21_mismatch, nf_mismatch, s11_mismatch and s22_mismatch in the 8-sample run at tt. The README prints the S21 spread.
   * - F14
     - A detector law written as a polynomial of the amplitude needs an envelope, which OpenVAF cannot form, and applying it to v(t) reads half the output.
     - low
     - The model's detector is the filtered mean of even powers of v(t).
     - bench/model.py fits c2 and c4 at 40 and 100 mV peak and compares the model's readings with the transistors' at 25, 63 and 140 mV peak (row model_detector, at every corner).
   * - F15
     - The band switch was first sized at tt, with 0.5 dB of loss in the budget. Its series resistance appears across the tank as w C / Q, and with code 7's 3.1 pF through it that is 0.8 mS against Ld's 4.3 mS at f2, 1.4 dB of S21 at tt. At slow_hot its resistance is about 1.7 times higher (1.4 to 2.3 dB), so S21 at L2 would fall to about 13.3 to 14.2 dB there and the detector's tap at the slow corners to about 20 mV.
     - medium
     - The band switch is sized at slow_hot with code 7's capacitance through it, 800 um of sg13_lv NMOS in 8 fingers (about 0.8 ohm at tt and 1.4 ohm at slow_hot). With band low it adds about 0.5 pF to the L1 tank, which Cfix gives back. The L2 gain budget carries 0.7 dB for the switch at tt and 1.4 dB at slow_hot.
     - Project rows s21_l2 and detector_contrast_l2 at every corner, and s21_l2_mismatch and detector_contrast_l2_mismatch in the 8-sample run at tt. The model bench prints the tank conductance at f2 for every code with band high (gtank_l2_code0_ms to gtank_l2_code7_ms) beside Ld's own (gld_l2_ms).
   * - F16
     - The run-cost budget did not add up. With a second band CI would hold 26 rf runs, about 104 CPU minutes at a 4 minute rf run, against 120 for everything, while the rest already took 76 CPU minutes.
     - medium
     - Plain devices in wide fingers (293 extracted MOS fingers down to 119) and a detector that settles in 40 ns a code instead of 120 ns. With both bands the tester's dwell came down to 35 ns, on a time constant of at most 5 ns (4.8 ns in the detector block at the slowest crossing). The budget is 90 CPU minutes for one band and 150 for two, with one rf run at tt under 3 minutes.
     - The README's table of CPU minutes by bench (doc/cpu_table.py, from the CI run) and the CPU time that .ci/run prints at its end.
   * - F17
     - An L2 two-tone at 1.2266 and 1.2286 GHz is not coherent on the 500 ns record that serves 1.574 and 1.576 GHz. The tones fall between bins, the lower one leaks about -14 dBc into the IM3 bin, and IIP3 would read near -33 dBm and fail iip3_l2.
     - medium
     - The L2 tones are 1.2260 and 1.2280 GHz (613 and 614 times 2 MHz), so the 500 ns record holds whole cycles of both tones and their products, as at L1. They sit 0.6 MHz below f2 on average, inside the band.
     - Project row iip3_l2 (iip3_l2_dbm from the twotone bench) at every corner. tests/test_measure.py holds a known answer for a cubic with a set IIP3 at the L2 tones, and a case where tones that are not whole cycles of the record are refused.
   * - F18
     - A single-ended square-law detector passes the carrier itself to its output. With a fast filter the ripple is several mV, and a reading over a part period carries part of it, enough to move the chosen code.
     - low
     - The reading is the mean over 16 whole carrier periods at the end of the dwell (isalna.measure.detector_reading), and the ripple at the carrier and at twice it is printed beside every reading.
     - The rf bench prints readingN_ripple_f0_mv and readingN_ripple_2f0_mv beside each of the eight readings, at every corner and in every sample. tests/test_measure.py holds a known answer with ripple at both frequencies and a case where a part-period mean reads wrong.
   * - C1
     - The RF path was simulated without the kit's RF model. NF read 1.63 dB at tt, and 2.23 dB with rfmode=1 on M1, M2 and M3.
     - high
     - rfmode=1 on M1, M2 and M3 (doc/notes/rf-model.md).
     - Every rf row at every corner and in the mismatch run, on the extracted core.
   * - C2
     - mu_min sat on the sweep's lower edge, 0.1 GHz, equal for all codes, because the DC-blocked ports turn lossless there and mu tends to 1. The row printed an asymptote and not a margin.
     - medium
     - The stab bench sweeps 0.1 to 100 GHz for every code with test_en low and high, and prints mu_min with its frequency, code and test mode. Above 10 GHz S21 falls under -40 dB and mu tends to 1 / abs(S22) as the output turns reactive, so the margin is the least mu where S21 is above -20 dB, printed with its frequency, code and test mode.
     - stability row at every corner. The README gives both figures.
   * - C3
     - The start-up is kicked by the supply ramp alone, and the bench stopped at 100 us ramps.
     - medium
     - The start-up bench adds a 10 ms ramp and a brown-out from the supply to 0.4 V for 30 us, back up over 2 ms, and the row takes the ratio furthest from 1.
     - startup row at every corner and at the four crossings (doc/crossings.md). A planted fault puts the start-up release device's source on kick, so the start-up never lets go, and must fail that row. A first try, the start-up capacitor returned to vss, was not caught, because the loop started without the kick at tt and slow_cold (doc/notes/start-up-kick.md).
   * - C4
     - On a fresh machine `make sim` stopped at a missing scikit-rf.
     - low
     - make sim, make test and every target that runs Python install requirements.txt first where an import fails.
     - make setup, run on this machine when scikit-rf and matplotlib were missing, installed them before the first bench. .ci/run installs them too.
   * - C5
     - OpenROAD, reading the core's LEF with the kit's technology LEF, took every pin as an input signal, vdd and vss included, because no pin carried a direction or a use. A top-level power grid would leave the supplies unconnected, and a router could run wires over the RF nets, since the obstructions followed the drawn shapes only. signoff's lef check judges size, pins on their own nets and covered metal, and passed it.
     - medium
     - Each pin gets the direction and use of the pin table before the LEF view is written (vdd power, vss ground, the RF pins analog, the logic pins input signal, test_out output analog), and routing is blocked over the core on every metal that it uses.
     - tests/test_lef.py reads the LEF in OpenROAD with the kit's technology LEF and checks every pin against the datasheet's pin table.
   * - P1
     - The extracted core at tt with 0.5 nH on vdd and 0.2 nH on vss read mu 0.48 at 8.1 GHz, and the rf transient stopped at the vdd wire, because the core had no decoupling from vdd to vss.
     - high
     - A decap cell beside the output cell: 99 pF of sg13_lv NMOS gate capacitance, returned to vss through an NMOS switch whose 2.2 ohm at tt damps the supply's resonance with the wires near 0.6 GHz (doc/notes/decap.md). Every bench drives the core through board/package.spice.
     - The stability row at every corner in the package, 1.002 at worst, with mu_min_wires_doubled printed beside it, 1.0005 at worst. bench/supply.sp (`make supply`) gives the die's supply impedance, 4.45 ohm at its peak at tt. The rf transient runs under KLU in the package at every corner and sample.
   * - P2
     - With the pads and the rf_out wire the trim moved from code 3 to 2, S11 rose from -21.4 to -12.8 dB and NF from 1.64 to 1.77 dB.
     - medium
     - Cfix and the L2 fixed MIMs give back the pads and the vss wire, and Cex and each band's Lg are retuned with the pad in place. In the package the follower's output resistance fell to 24 ohm and S22 failed, so a 12 ohm back termination follows Cout (doc/notes/output-termination.md).
     - Every rf and rf_l2 row in the package at five corners and in the eight samples, and the project rows spare_codes and spare_codes_l2 at every corner. doc/notes/package.md puts the bare core against the core in its package on the same commit (`make bare-pins`).
   * - P6
     - The start-up was kicked only by the supply ramp through its capacitor to vdd, so with vdd steady a rising en would leave the loop in its zero-current state.
     - high
     - The start-up capacitor's bottom plate is driven from en through two inverters, and the kick node is held low while en is low (doc/notes/power-down.md).
     - The pd bench's current ratio after each rising en edge at every corner (row pd_startup), and the start-up bench with en tied to the supply at every corner. The planted fault tests/faults/start_cap_on_vdd.patch leaves the plate on vdd and fails pd_startup at every corner.
   * - P7
     - Reading turn-on as S21 within 0.5 dB needs a CW transient of at least 2.5 us at a 10 ps step, about 20 CPU minutes a corner.
     - medium
     - Turn-on is read from a bias-only transient at a 1 ns step, settled when the M1 and M4 currents are within 7% of their forced-on values, the change worth 0.5 dB of S21 found by AC at tt.
     - Row turn_on at every corner (pd bench, 0.19 us at worst). A CW run of the turn-on at tt (`make pd-cw`, outside CI) read S21 within 0.5 dB from 150 ns after en rose, on the drawing before the back termination and the retune.
   * - P8
     - A 100 pF thin-oxide NMOS decap left on the supply in power-down draws about 3.1 uA through its gate at 27 C, against the 1 uA row.
     - medium
     - The decap returns to vss through the NMOS switch on en, so with en low it holds little voltage and draws 33 nA at tt.
     - Row pd_current at tt, 0.242 uA for the whole die, with every corner printed and the schematic decap block's own share beside it (pd bench).

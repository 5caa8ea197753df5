Design review
=============

The plan of isalna was reviewed before any design work by readers who had only the requirements and the plan. They worked concrete cases through it and reported the faults they could show. A second reading of the plan added two cases (R1 and R2). The table keeps each finding with the test or run that covers it. A finding whose test is not built yet says which later work covers it.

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
     - make twotone-tt runs a coherent two-tone on the transistors at tt, recorded in the README. The iip3 row on the model at every corner comes with the model.
   * - F5
     - A signed error passes a lone maximum when it is negative.
     - medium
     - Benches print magnitudes, and the signed value under another name.
     - tests/test_measure.py: S21 3 dB under a reference gives 3 dB, a peak 4% below f0 gives 4%.
   * - F6
     - The drawn core had no locked limits for DRC, LVS and extraction.
     - medium
     - The lock gets the limits of isalna_core before the layout work.
     - Not built yet: signoff/isalna_core.toml comes with the layout.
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
     - bench/twotone_transistor.py does this now. The model benches are not built yet and carry the rule in their pending row.

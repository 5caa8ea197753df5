# Detector sweep

`make detector-sweep` drives the detector block alone (schematic, test mode on) with a 1.57542 GHz tone of 10 to 200 mV peak at its tap, through 20 ohm from a source at the follower's DC level, and reads test_out into the tester's 10 Mohm and 1 pF. Each reading is the mean of test_out over the last 16 carrier periods (10.16 ns) of a 200 ns run, as the tester's aperture takes it.

The record below is from `signoff sim signoff/isalna.toml detector_sweep --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`, run on the schematic of commit e919076.

| Tap amplitude (mV peak) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 0 | 680.0 | 668.0 | 624.6 | 713.9 | 671.6 |
| 10 | 681.9 | 670.6 | 626.3 | 715.9 | 673.0 |
| 25 | 691.8 | 684.1 | 635.3 | 726.2 | 680.8 |
| 40 | 709.7 | 708.0 | 651.4 | 744.9 | 694.9 |
| 63 | 750.6 | 760.6 | 688.8 | 788.1 | 728.1 |
| 100 | 842.8 | 872.6 | 773.7 | 886.0 | 805.9 |
| 140 | 966.3 | 1000.3 | 885.8 | 1018.3 | 915.3 |
| 200 | 1133.9 | 1079.5 | 1027.3 | 1219.0 | 1101.0 |

Readings are in mV. The reading rises with amplitude at every step at every corner, so the law is monotonic from 10 to 200 mV. Above rest, 25 mV peak gives 9.2 mV at fast_hot and 16.1 mV at slow_cold, against the 5 mV that the trim needs (design review, F9). The slope flattens above 140 mV at slow_cold, where the reading nears the top of the follower's range, which is outside the 25 to 140 mV that the rf bench drives at -30 dBm.

| Corner | Time constant (ns) | Settled to 1% (ns) | Ripple at 63 mV, peak over the tap amplitude (dB) | Test-mode current at rest (uA) | at 140 mV (uA) |
|---|---|---|---|---|---|
| tt | 2.4 | 21.0 | -45.8 | 72 | 105 |
| slow_cold | 2.9 | 21.2 | -48.6 | 43 | 68 |
| slow_hot | 3.7 | 23.2 | -50.1 | 53 | 79 |
| fast_cold | 1.6 | 18.4 | -41.8 | 96 | 137 |
| fast_hot | 1.9 | 21.0 | -42.7 | 110 | 144 |

The time constant is read on a step from 0 to 63 mV, from the slope between 30% and 3% of the step left, and the settling on steps both ways. The slowest corner, slow_hot, gives 3.7 ns, and the slowest crossing, ff_high_cold_wcs, 4.8 ns (doc/crossings.md), against the 5 ns that the tester's dwell of 35 ns a code is built on (5 time constants plus 10 ns). The ripple is the peak of what the carrier leaves on test_out over the 16 periods, 0.5 to 0.8 mV at 63 mV; the mean over whole periods removes it from the reading. The rf bench prints the ripple at the carrier and at twice it beside every reading, on the extracted core.

In the circuit the tone reaches the detector through the input network and the tank, which ring up first. On the extracted core the chosen code's reading settles to within 1% of the dwell's reading 19 to 25 ns after the tone's start at the five corners in either band, with a time constant of 1.4 to 3.1 ns, and the carrier leaves 0.2 to 1.1 mV at f0 and under 0.17 mV at twice it on that reading at the corners and in the samples (the rf and rf_l2 benches' reading_settle_ns, reading_tau_ns and ripple figures in the CI run of commit cd33bbc, tabled in the datasheet).

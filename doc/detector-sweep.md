# Detector sweep

`make detector-sweep` drives the detector block alone (schematic, test mode on) with a 1.57542 GHz tone of 10 to 200 mV peak at its tap, through 20 ohm from a source at the follower's DC level, and reads test_out into the tester's 10 Mohm and 1 pF.

The record below is from `signoff sim signoff/isalna.toml detector_sweep --corner slow_cold,fast_hot`, run on the schematic. The detector has a bias of its own, so the change to the main bias in the same landing does not reach it.

| Tap amplitude (mV peak) | slow_cold reading (mV) | fast_hot reading (mV) |
|---|---|---|
| 0 | 639.6 | 620.0 |
| 10 | 642.2 | 621.4 |
| 25 | 655.2 | 628.9 |
| 40 | 678.2 | 642.6 |
| 63 | 728.9 | 674.6 |
| 100 | 837.4 | 749.8 |
| 140 | 971.6 | 855.9 |
| 200 | 1078.7 | 1043.7 |

The reading rises with amplitude at every step at both corners, so the law is monotonic from 10 to 200 mV. Above rest, 25 mV peak gives 15.6 mV at slow_cold and 8.9 mV at fast_hot, against the 5 mV that the trim needs (design review, F9). The slope flattens above 140 mV at slow_cold, where the reading nears the top of the follower's range, which is outside the 25 to 140 mV that the rf bench drives at -30 dBm.

The same run gives a filter time constant of 20.0 ns at slow_cold and 12.9 ns at fast_hot, a ripple at 63 mV 52 dB and 46 dB below the reading, and 34 uA and 86 uA drawn in test mode at rest.

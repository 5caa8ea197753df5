# CW gain 0.8 dB under S21

The first rf run gave cw_gain_db 16.3 dB against s21_db 17.1 dB at tt. At -50 dBm the gap was still 0.6 dB, so it was not compression.

## Cause
The single-bin DFT took every whole period of the record, including the first nanoseconds while the input network and the tank were still ringing up.

## Fix
`measure.cw_gain_db` takes `t_start`, and the bench reads the last 20 ns of a 40 ns run. The gap is now 0.25 dB at -30 dBm, which is the follower's compression. The gap is held to 1 dB at tt by the project row gain_agreement.

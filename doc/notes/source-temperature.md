# NF read high with the source resistor at temp=16.85

NF at tt came out about 0.2 dB above the value expected from the input network. The source resistor of the rf bench carried `temp=16.85` to hold it at 290 K.

## Cause
ngspice 45 takes a resistor's own `temp` as an offset from tnom (27 C), not as an absolute temperature. With `temp=16.85` the resistor sat at 317 K, which adds about 0.09 to the noise factor. A 50 ohm resistor alone read 0.936 nV/rtHz, which is 4kTR at 317 K.

## Fix
The bench reads the corner temperature from the signoff header and sets `dtemp = 16.85 - T` on the source resistor, which reads 0.895 nV/rtHz (290 K) at every corner. `dtemp={16.85-temper}` cannot be used, because it changed the circuit's gain, so the value is written into the deck as a number. The hot-pad test in tests/test_spice.py uses the same form.

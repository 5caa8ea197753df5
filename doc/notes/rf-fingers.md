# M1 and M2 fingers under the extracted RF model

signoff simulates an extracted RF transistor finger by finger and gives rfmode=1 to every device on the gate net of an rfmode device. M1 and M2 are drawn in one array, so their finger count sets the cost of every rf run on the drawn core.

## Choice

M1 and M2 have 8 fingers of 12 um each (w=96u ng=8), and their gates are contacted at both ends, as the kit's model assumes (ngcon=2). The M1 and M2 replicas are one 12 um finger each, 1:8. The lna then carries 16 RF fingers, against 32 for 16 fingers of 6 um and 48 for the first cut's 24 fingers of 4 um.

## Runs

Each run was one rf run at tt with no mismatch, in a scratch configuration that took the lna from its extracted layout (drawn alone by an option of the single layout script of that time, since removed) and bias, buffer, bank and detector from their schematics. All three ran with the first-cut bias (1:24 replica) and the 40 um Cin already split into four 20 um units. The trim chose code 3 in every run, which was also the best-S21 code. The scratch configuration is not kept.

| lna | RF fingers | wall time | NF | S21 | S11 max | S22 max |
|---|---|---|---|---|---|---|
| extracted, 16 x 6 um | 32 | 8 min 39 s | 1.70 dB | 17.43 dB | -17.9 dB | -13.3 dB |
| extracted, 8 x 12 um (kept) | 16 | 5 min 12 s | 1.61 dB | 18.22 dB | -23.9 dB | -13.2 dB |
| schematic, w=96u ng=8 | 2 | 2 min 46 s | 1.96 dB | 18.11 dB | -23.3 dB | -13.3 dB |

The machine was shared with four to six other jobs, and each run is single-threaded. The schematic run took 83 s on a quieter machine, so the times are best read as ratios: the extracted 8 x 12 um array costs about 1.9 times the schematic run, and 16 x 6 um about 3.1 times.

## Reading

By the model's own terms (rshg 3 ohm per square, rgo 40 ohm per finger, contacts at both ends), the gate resistance of M1 is about 8 ohm with 8 fingers and 3 ohm with 16. That difference does not show: the 16-finger array reads 0.09 dB more NF, 0.8 dB less S21 and a 6 dB worse S11, so its input match has moved. The runs do not separate how much of that comes from the wider array's extracted capacitance and how much from the finger-by-finger model.

The extracted 8 x 12 um lna reads 0.35 dB less NF than its own schematic. The whole extracted core reads less NF than the schematic too (README), so the input was not retuned.

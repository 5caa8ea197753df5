# S21 spread from the bias reference in mismatch

In the eight fixed-seed mismatch samples at tt, the first cut's S21 ran from 15.59 to 18.01 dB. Sample 5 read S21 15.59 dB, NF 1.81 dB and S11 -18.3 dB.

## Cause
The constant-gm pair (1 um and 4 um at 0.13 um) and the M1 replica (4 um, 1:24) are small, and their threshold offsets go straight into the M1 current. In the pair, an offset adds to the drop on the degeneration resistor, which is only about half of the unit's overdrive, so a few millivolts move the current by several percent. The kit gives about 3.9 mV um for sigma(Vt), so the 1 um unit alone has about 11 mV.

## Fix
The pair and the replica got the area that the 0.5 mA outside the cascode and the buffer allows, at M1's length:

- Unit and wide devices four times wider (4 and 16 fingers of 1 um) at four times the current (35.6 uA a branch), so the current density and gm/Id are unchanged. The degeneration resistor went to 4 um wide and 32 um long, trimmed for 2.0 mA in M1.
- The PMOS mirror keeps its 12 um by 2 um finger at 8.9 uA. The diode and unit mirror went to four fingers each, and the M1 mirror to 27 fingers (240 uA).
- The M1 replica went from 1:24 to 1:8 (12 um in three fingers), with the M2 replica at the same width.
- The cascode bias branch stays at 8.9 uA, because the cascode devices grew with their branches and keep their current density.

The bias now draws about 0.38 mA at tt (dc bench, schematic), against 0.18 mA before. The combined offset of the pair dropped from about 12 mV to about 6 mV.

The same eight samples (`signoff sim signoff/isalna.toml rf --corner tt`, schematic with rfmode=1 on M1, M2 and M3) now give S21 from 15.90 to 17.57 dB (sigma 0.50 dB), NF 2.16 to 2.33 dB, S11 -26.2 to -20.3 dB and S22 -15.9 to -11.9 dB. The nominal run reads S21 17.02 dB and NF 2.21 dB. The chosen code was the best-S21 code in every sample.

# bias: supply sensitivity and cascode bias of the constant-gm core

## Uncascoded core

The first core was a plain beta multiplier. It had a 1u/0.13u diode, a 4u/0.13u K=4 device over a 5 kohm rppd, and a PMOS mirror. Over the corners gm1 went from 0.78 times its tt value at slow_cold to 1.26 times at fast_hot, and at tt alone the M1 current moved by -13 % and +14 % for a supply step of ±0.12 V.

The wide device has its drain on pgate, which follows vdd. A few millivolts of DIBL on a 0.13 um device are large next to the 90 mV drop on the resistor, and the loop amplifies the error into the current. When we moved the core NMOS to L=0.5u and the PMOS to L=1u, only about a third of the sensitivity went away.

Fix: both core devices are cascoded from one gate (cascode_bias), and the unit diode is taken from the top of its stack. Both drains then sit at nearly the same voltage, whatever the supply. The PMOS mirror uses L=2u. The core current now moves by about ±2 % over 1.08 to 1.32 V, and most of what remains in M1 is its own drain voltage.

## Cascode gate from a plain diode

The cascode gate first came from a diode-connected 0.5u/4u NMOS fed with 8.9 uA. That gate moved from 0.78 V at slow_cold to 1.06 V at fast_hot. At fast_hot xcasc_unit was 0.26 V into triode, and both cascodes were in triode at the ff, 105 C, 1.08 V crossing.

Fix: the diode now copies the finger density of xcasc_unit and sits on a 31 kohm rppd (xcascode_res). The unit drain is one resistor drop (0.27 V at tt) above ground and stays between 0.22 and 0.33 V over the corners. xcasc_wide has twice the width of xcasc_unit, which gives xwide about 35 mV more Vds.

Least Vds minus Vdsat (PSP vdss) over the five corners and three crossings:

| device | margin | corner |
|---|---|---|
| xunit | 0.06 V | slow_cold |
| xwide | 0.05 V | slow_cold |
| xcasc_unit | 0.05 V | fast_hot |
| xcasc_wide | 0.07 V | slow_hot |
| xcascode_ref | 0.13 V | fast_hot |
| PMOS mirror | 0.21 V | slow_hot |
| xm1_replica, xm4_replica | 0.21 V | slow_hot, ff 105 C 1.08 V |

xm2_replica is in triode by construction (its diode connection is at its drain), except at slow_cold.

## Start-up of the cascoded loop

Once the core was cascoded, a testbench kick into ngate no longer started the loop, because the cascode gate is also dead in the dead state. The block start-up (xstart) and the testbench kick in `bench/bias_startup.sp` both pull pgate down instead, and that turns on every PMOS, including the one that feeds the cascode bias.

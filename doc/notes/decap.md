# Supply decap

The decap holds 99 pF of sg13_lv NMOS gate capacitance between vdd and a bottom plate, which an NMOS switch on en returns to vss. With the package's 0.5 nH vdd wire and 0.2 nH vss wire the supply resonates near 0.6 GHz, and the switch's on-resistance damps that resonance. With en low the switch is off, the bottom plate floats up, and the gate leakage of the thin oxide falls about a hundredfold.

| Device | Size | Extracted fingers | Reason |
|---|---|---|---|
| xcap_a, xcap_b | 5 fingers each of 157.5 by 5 um, gate on vdd, source and drain on the bottom plate | 10 | 7,875 um² for about 100 pF at 12.7 fF/um². Ten fingers is what the budget leaves after the switch |
| xswitch | 2 fingers of 125 by 0.13 um, drain in the middle | 2 | 2.2 ohm at tt, near sqrt(L/C) = 2.7 ohm for 0.7 nH and 99 pF |

The extracted core must stay within 160 MOS fingers with the decap and the power-down logic, which leaves 12 for the decap and its switch. Every extracted finger is simulated on its own, so the gate capacitance is drawn as few large fingers.

## Series resistance of the gate capacitance

The PSP model without rfmode treats the channel charge as lumped, so it shows neither the resistance of the inversion channel nor that of the gate poly. We estimated both by hand.

- The channel's sheet resistance at Vgs = 1.2 V is 2.77 kohm/sq at tt, from an operating point of a 10 um by 5 um device with 10 mV on its drain. The same deck gives 4.66 kohm/sq at slow_hot and 1.76 kohm/sq at fast_cold.
- The kit's interconnect technology data give the gate poly (GatPoly) 7 ohm/sq.
- A finger of width W and length L, contacted on both sides of the channel and at both ends of the gate, presents a twelfth of each line's end-to-end resistance. With n fingers in parallel, R = (Rch L / W + Rpoly W / L) / (12 n).

For ten fingers and 7,875 um² at tt:

| L (um) | W (um) | Channel (ohm) | Gate poly (ohm) | Sum (ohm) | Width of two halves (um) |
|---|---|---|---|---|---|
| 4 | 196.9 | 0.47 | 2.87 | 3.34 | 44.4 |
| 5 | 157.5 | 0.73 | 1.84 | 2.57 | 54.4 |
| 6.3 | 125.0 | 1.16 | 1.16 | 2.32 | 67.4 |
| 8 | 98.4 | 1.88 | 0.72 | 2.59 | 84.4 |

The sum is least where the two lines are equal, at 6.3 um, but two halves of five such fingers are 67.4 um wide before the tie columns and the switch, over the 65 um that the cell may take. We therefore took 5 um, the longest length that fits, which costs 0.25 ohm over the least. The series resistance is about 2.6 ohm at tt and about 3.1 ohm at slow_hot, where only the channel's rise is counted and not the poly's temperature coefficient. The gate contacts add about 0.05 ohm.

The lumped estimate holds near the resonance. From the strip to the middle of the channel the time constant is 0.22 ns, and from a gate contact to the middle of a finger 0.55 ns, so omega tau is 0.8 and 2.1 at 0.6 GHz. At L1 it is 2.2 and 5.5, and there the middle of each finger begins to drop out, which neither the model nor this estimate covers.

We also tried the kit's RF form of the model on one half (rfmode=1, AC at tt in a scratch deck). Its capacitance falls from 49.7 pF at 0.1 GHz to 44.9 pF at L1 and 22.2 pF at 8 GHz, from its non-quasi-static channel. Its series resistance is 42.7 ohm, set by a gate resistance offset of 40 ohm fitted for small RF transistors, so we did not use that figure.

## Damping

The switch's on-resistance, from an operating point with 10 mV across it, is 2.16 ohm at tt, 3.04 ohm at slow_hot and 1.78 ohm at fast_cold. This is the only damping that simulation shows. The decap's own 2.6 ohm adds to it, so the real damping at tt is about 4.7 ohm against a characteristic impedance of 2.7 ohm, a Q near 0.6. We kept the switch at 250 um so that the simulated supply is damped on its own, and accepted that the real supply is overdamped.

A lumped model by hand (0.7 nH and 0.105 ohm of wire, 99.3 pF in series with the damping) shows what the overdamping costs. With the switch alone it comes within 0.35 ohm of the supply bench below.

| Damping | 0.6 GHz (ohm) | 1.2276 GHz (ohm) | 1.57542 GHz (ohm) | Peak |
|---|---|---|---|---|
| 2.13 ohm, the switch alone | 4.04 | 2.89 | 2.59 | 4.11 ohm at 0.65 GHz |
| 4.7 ohm, the switch and the decap | 2.97 | 4.17 | 4.37 | none, rising towards 4.7 ohm |

The fall of the block's resistance in the schematic, from 2.13 ohm at 0.1 GHz to 0.97 ohm at 8 GHz, fits about 10 pF from the bottom plate to the substrate. That is the depletion layer under the channel, and it bypasses the switch at high frequency.

## Block figures

Each figure is from a small deck of the decap alone, with vdd at the corner's supply and en on vdd. The schematic row takes the subcircuit of ip/decap.spice. The extracted rows take the decap's devices and the wiring capacitances on its bottom plate from the extracted core netlist of `signoff run signoff/isalna_core.toml` on commit e17f0ad. Capacitance and resistance come from the impedance at 0.1 GHz.

| Corner | Source | Capacitance (pF) | Resistance (ohm) | Supply current, en high (uA) |
|---|---|---|---|---|
| tt | schematic | 99.3 | 2.13 | 3.36 |
| tt | extracted | 99.8 | 2.13 | 3.35 |
| slow_hot | extracted | 94.3 | 2.97 | 0.82 |
| fast_cold | extracted | 105.0 | 1.77 | 11.7 |

With en low the schematic block draws 33 nA at tt and 27 C, and 0.56 uA at tt and 105 C. The bottom plate then floats to 0.71 V at 27 C and 0.41 V at 105 C, where the gate leakage through the decap equals the switch's off-state leakage, so the decap still holds 0.5 to 0.8 V but leaks little.

## Layout

The cell isalna_decap is 63.2 by 200 um and sits right of the output cell. From the left edge it holds a tie column, the switch, a tie column, the first half, a tie column, the second half and a last tie column.

- The switch's two sources are strapped along their length to the tie columns beside them. The left tie rises on metal2 and metal3 to the vss rail, and the right one reaches metal3 through holes in the bottom plate every 6 um.
- Each gate is contacted at both ends. The gate bars are widened away from the strips and lifted to a metal3 plane over each half, which joins the vdd rail.
- The bottom plate is metal2 over every strip, one plate for each half and the switch drain, joined by bridges over the middle tie column.
- Metal4 and metal5 strips over the cell carry the switch current down to the vss rail. The kit asks for slits in metal wider than 30 um, so no plane is wider than 29.4 um.
- en enters on a metal4 stub at the left edge, y 14 to 15 um, which runs to the switch's gate bar, and reaches it from the en pin on Metal4 under the output cell.
- The top metals are left clear, and the core carries rf_out across the cell on TopMetal2 at y 115.61 to 125.61 um to its new right edge.

Every N+ region in the cell lies within 14.1 um of a tie (layout/check_lub.py on the cell alone). On the whole core `make lub` reads 16.2 um as before, set elsewhere.

`signoff run signoff/isalna_core.toml` on commit e17f0ad ends SIGNOFF PASS: zero DRC errors, an LVS match (119 devices on each side after merging), the LEF check, core_power at 5.71 mW and the planted bank-order fault caught. The core is 334.8 by 200 um, 66,956 um² against 0.07 mm². Its extracted netlist holds 148 MOS fingers (96 NMOS and 52 PMOS), 12 of them the decap's, against 160.

## Supply impedance

bench/supply.sp puts the core in its package with en high through 1 kohm, injects one ampere of AC between the die's vdd and vss, and prints the magnitude of the voltage across them. `make supply` runs it at tt, slow_hot and fast_cold. Every row is from `signoff sim signoff/isalna.toml supply` on commit e17f0ad, on the extracted core unless it says schematic. The en low row is the same run with `--at enable=0`.

| Corner | Source | 0.1 GHz (ohm) | 0.6 GHz (ohm) | 1.2276 GHz (ohm) | 1.57542 GHz (ohm) | 8 GHz (ohm) | Peak (ohm) | Peak at (GHz) | Supply (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | 0.46 | 4.28 | 3.22 | 2.87 | 1.40 | 4.45 | 0.684 | 4.76 |
| slow_hot | extracted | 0.46 | 3.79 | 4.19 | 3.99 | 1.49 | 4.50 | 0.891 | 4.09 |
| fast_cold | extracted | 0.47 | 4.58 | 2.76 | 2.28 | 1.31 | 4.61 | 0.631 | 5.42 |
| tt | schematic | 0.46 | 4.21 | 3.22 | 2.80 | 1.59 | 4.38 | 0.684 | 4.80 |
| tt, en low | extracted | 0.45 | 2.94 | 9.64 | 14.0 | 2.14 | 980 | 1.950 | 4.76 |

- The package resonance is damped at every corner. The impedance peaks at 4.4 to 4.6 ohm, 1.7 times the characteristic impedance, and stays under 4.2 ohm in both bands.
- At slow_hot the switch's 3.0 ohm overdamps the resonance, so the peak moves up to 0.89 GHz and flattens into the higher resistance.
- With en low the decap is out, and the core's own capacitance resonates with the wires at 1.95 GHz, undamped, at 980 ohm.
- The supply current shows that each AC run was linearised with the core running, at the dc bench's 4.76 mA at tt.

## Open points

- The decap's own series resistance is an estimate by hand and is not in any simulation. By the lumped model it leaves the real supply overdamped, with about 1.8 ohm more at L1 than the simulation shows.
- Every row of signoff/isalna.toml has since run with the decap drawn, in the sign-off run of commit 0b0b174 (the datasheet).

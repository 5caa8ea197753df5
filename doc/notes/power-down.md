# Power-down on en

The en pin (high on) holds every block off when low. In the bias, en drives two small inverters, en_b and drive. With en low:

- xhold_pgate ties pgate to vdd, so every PMOS of the constant-gm mirror is off.
- xhold_vg1 and xhold_vg4 pull vg1 and vg4 to vss, so M1, M4 and their replicas are off.
- xhold_kick holds the start-up's kick node at vss.

drive is now the bottom plate of the start-up capacitor xcap_start (0.94 pF), which was tied to vdd. When en rises, en_b falls one gate ahead of drive, so the holds let go first, and then drive's edge lifts kick to nearly the full supply. xstart pulls pgate down, the loop starts, and xstart_off discharges kick once ngate is up. With en tied to the supply, drive follows the supply ramp as the old plate did, so the start-up bench sees the same kick.

In the detector, en_b is now the NAND of test_en and en, and active is its inverse. active gates the transmission gate's NMOS and the mirror pull-up in place of test_en, so the detector stays off and test_out stays disconnected with en low whatever test_en is. The old test_en inverter is drawn as the active inverter.

## Devices

| Block | Device | W/L (um) | Reason |
|---|---|---|---|
| bias | xenable_n, xenable_p | 1/0.13, 1/0.13 | en_b drives five small gates |
| bias | xdrive_n, xdrive_p | 1/0.13, 2/0.13 | swings the 0.94 pF plate in a few ns, the rising edge is the kick |
| bias | xhold_pgate | 1/0.13 PMOS | outruns the 36 uA loop current, so the mirror turns off |
| bias | xhold_vg1, xhold_vg4 | 1/0.13 | discharge the 2.9 pF on each line in well under 1 us |
| bias | xhold_kick | 1/0.13 | holds a leaking node, drawn in the row of 1 um holds |
| detector | xnand_test, xnand_en | 1/0.13 each, in series | twice the inverter's width for the stack |
| detector | xnand_test_p, xnand_en_p | 1/0.13 each, in parallel | drive switch gates only |
| detector | xactive_n, xactive_p | 0.5/0.13, 1/0.13 | the former test_en inverter, now driving xtn and xpu |

The bias devices sit in the open middle of the bias tie ring, the NMOS in two rows under a new substrate tie strip and the PMOS in a well of their own. en reaches the core's bottom edge on Metal2 after test_out, runs west on Metal4 at y 8.6 to 9.2 um under the output and bank cells to the bias, north on Metal4 to the detector's enable gate, and east on Metal4 at y 14 to 15 um to the decap cell's edge.

With the decap drawn beside it, the extracted core holds 160 MOS fingers (103 NMOS, 57 PMOS), the budget exactly, 12 of them these. signoff/isalna_core.toml gave zero DRC errors and an LVS match on commit 03f294e, and `make lub` reads 16.2 um.


## Testbench

bench/pd.sp runs the extracted core in its package twice at each corner. A forced-on run ramps the supply with en high and pulls the mirror gate for 10 ns, as the start-up bench does. The en run starts from its operating point with the supply up and en low, takes the supply current from 0.5 to 2 us, raises test_en from 2 to 3.5 us, and then raises en at 4 us, drops it at 8 us and raises it again at 10 us, at a 1 ns step.

- pd_current_ua is the die's supply current with en and test_en low, the drawn decap included. Beside it, decap_current_ua is a separate instance of the schematic decap block on the same supply with en at vss, for the decap's own share.
- turn_on_us is the later of the two rising edges, each measured until the M1 current (in the Ls return) and the M4 current stay within 7% of the forced-on currents. M4's extracted fingers have no fixed names, so a copy of M4 on the bench takes their gate, drain and source voltages.
- current_ratio is the cascode current over the last microsecond before the next edge, 3 to 4 us after each rising edge, over the forced-on current, the one furthest from 1.

The 7% comes from an AC run on the extracted core at tt in its package, on code 3, with DC currents pulled into vg1 and vg4 so that both the M1 and M4 currents moved by 5% (run ac_sensitivity, a scratch deck on the netlist of the tt pd run).

| Currents | M1 change | M4 change | S21 change at f0 |
|---|---|---|---|
| up | +5.00% | +4.99% | +0.32 dB |
| down | -5.01% | -5.04% | -0.34 dB |

So 0.5 dB of S21 is worth 5% times 0.5 / 0.34, 7.2% of both currents, and the bench takes 7%. The scratch deck drives the die as the pd bench does with en high, adds `iinj1 0 xdut.vg1 dc {inj1}` and `iinj4 0 xdut.vg4 dc {inj4}`, finds the injections for 5% from the slopes at 10 uA and 2 uA, and reads S21 as 2 v(p2) for a 1 V EMF from `ac lin 1 1.57542g 1.57542g`.

## Results

The datasheet's Power-down section gives the figures of the sign-off run of commit 0b0b174, with the decap drawn and the core retuned in its package. The table below is the first cut's, before the decap was drawn.

From `signoff sim signoff/isalna.toml pd` on the extracted core, run ext6 of the bench as committed with this note, with xdecap taken out of the schematic so that LVS names the nets. The decap column is the schematic decap alone. Each corner took 45 to 54 CPU seconds.

| Corner | pd_current_ua | decap_current_ua | test_en high (uA) | turn_on_us | current_ratio | Cascode (mA) | M4 (mA) |
|---|---|---|---|---|---|---|---|
| tt | 0.209 | 0.035 | 0.209 | 0.135 | 1.000 | 1.961 | 2.413 |
| slow_cold | 0.0005 | 0.00004 | 0.0005 | 0.194 | 1.000 | 1.370 | 1.835 |
| slow_hot | 0.694 | 0.108 | 0.694 | 0.181 | 1.000 | 1.733 | 2.013 |
| fast_cold | 0.052 | 0.007 | 0.052 | 0.172 | 1.000 | 2.201 | 2.792 |
| fast_hot | 9.66 | 2.96 | 9.66 | 0.176 | 1.000 | 3.155 | 3.347 |

The pd_current row binds at tt, where the die and the decap together draw about 0.245 uA against 1 uA. At fast_hot the two together come to about 12.6 uA. In the scratch merge with the decap drawn, the extracted die read 0.242 uA at tt and 12.1 uA at fast_hot, with turn_on_us 0.135 and 0.176 us and current_ratio 1.000 (run merged_pd). The start-up bench, with en tied to the supply through 1 kohm, read a current ratio of 1.000 after every ramp and the brown-out at all five corners on the same netlist (run startup_all).

With the planted fault tests/faults/start_cap_on_vdd.patch applied to a scratch copy, the loop never started after either en edge at any corner (run fault6). current_ratio read 3.1e-6 at tt and at most 1.1e-3 (fast_hot), and turn_on_us read the whole 4 us window at every corner.

## CW turn-on at tt

bench/pd_cw.sp (`make pd-cw`, outside CI) applies -30 dBm at 1.57542 GHz through 50 ohm and the board's Lg (17 nH at that commit) from the operating point with en low, raises en at 100 ns, and reads S21 over windows of 16 carrier periods at a 10 ps step, on code 3. On the extracted core (run pd_cw_tt of commit 792c505, 5.6 CPU minutes):

| Window start after en rises | S21 (dB) |
|---|---|
| before the edge | -54.6 |
| 10 ns | -51.6 |
| 50 ns | 6.5 |
| 100 ns | 14.20 |
| 150 ns | 14.87 |
| 200 ns | 14.86 |
| 300 ns | 14.76 |
| 600 ns | 14.72 |
| 1080 ns | 14.72 |

Every window from 150 ns on lies within 0.5 dB of the last one, and the window at 100 ns is 0.52 dB low, which agrees with the 0.12 to 0.13 us that the bias-only run gives for either edge at tt.

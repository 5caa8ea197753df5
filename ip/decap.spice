* Supply decoupling

.subckt decap vdd vss en

* GATE CAPACITANCE
* Thin-oxide NMOS in inversion, gate on vdd, source and drain on the bottom plate. The bottom
* plate returns through xswitch, so with en low it holds no voltage and draws no gate leakage.
* Ten fingers of 157.5 by 5 um, 99 pF at tt. The channel (2.8 kohm/sq) and the gate poly
* (7 ohm/sq) put about 2.6 ohm in series, which this model does not show. Their sum is least
* at 6.3 um (2.3 ohm); 5 um is the longest length that fits ten fingers in the cell.
xcap_a bottom vdd bottom vss sg13_lv_nmos w=787.5u l=5u ng=5
+ as=173.25p ad=173.25p ps=947.2u pd=947.2u
xcap_b bottom vdd bottom vss sg13_lv_nmos w=787.5u l=5u ng=5
+ as=173.25p ad=173.25p ps=947.2u pd=947.2u

* RETURN SWITCH
* Its on-resistance, 2.2 ohm at tt and 3.0 ohm at slow_hot, is the damping that simulation
* sees. With the decap's own resistance the real supply is overdamped, which is the safe side.
xswitch bottom en vss vss sg13_lv_nmos w=250u l=0.13u ng=2
+ as=85p ad=47.5p ps=501.36u pd=250.76u                ; two fingers of 125 um, drain in the middle
.ends decap

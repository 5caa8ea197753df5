* Supply decoupling

.subckt decap vdd vss en

* GATE CAPACITANCE
* Thin-oxide NMOS in inversion, gate on vdd. Its bottom plate returns through xswitch, so with en
* low it holds no voltage and draws no gate leakage.
xcap1 bottom vdd bottom vss sg13_lv_nmos w=400u l=5u ng=4
+ as=20p ad=20p ps=201u pd=201u                      ; first cut, to be drawn
xcap2 bottom vdd bottom vss sg13_lv_nmos w=400u l=5u ng=4
+ as=20p ad=20p ps=201u pd=201u
xcap3 bottom vdd bottom vss sg13_lv_nmos w=400u l=5u ng=4
+ as=20p ad=20p ps=201u pd=201u
xcap4 bottom vdd bottom vss sg13_lv_nmos w=400u l=5u ng=4
+ as=20p ad=20p ps=201u pd=201u

* RETURN SWITCH
* Its on-resistance damps the supply's resonance with the package wires.
xswitch bottom en vss vss sg13_lv_nmos w=256u l=0.13u ng=4
+ as=40p ad=40p ps=300u pd=300u
.ends decap

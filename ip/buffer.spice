* Source-follower 50 ohm buffer

.subckt buffer vdd vss tank vg4 fo rf_out

* FOLLOWER
* The gate sits on the tank at vdd, so the source settles near vdd - Vgs3 and leaves M4 its headroom.
* Six fingers of 20 um: the extracted RF model is simulated finger by finger, each costing several
* plain ones, and the gate resistance of 13 ohm (the model's rshg and rgo, 5 ohm with twelve
* fingers) sits in series with a bootstrapped gate. The drawn drain takes both ends.
xm3 vdd tank fo vss sg13_lv_nmos w=120u l=0.13u ng=6 rfmode=1
+ as=22.8p ad=28.8p ps=122.3u pd=122.1u              ; gm3 + gmb3 near 28 mS at 2.45 mA, Zout about 36 ohm

* CURRENT SINK
xm4 fo vg4 vss vss sg13_lv_nmos w=72u l=0.3u ng=4
+ as=19.08p ad=13.68p ps=110.12u pd=73.52u           ; 2.4 mA at tt from the bias replica, Vdsat under 0.15 V

* OUTPUT COUPLING
xcout1 fo term cap_cmim w=28.58u l=28.58u             ; six units of 7.4 pF together, 14 ohm of reactance at f0
xcout2 fo term cap_cmim w=28.58u l=28.58u
xcout3 fo term cap_cmim w=28.58u l=28.58u
xcout4 fo term cap_cmim w=28.58u l=28.58u
xcout5 fo term cap_cmim w=28.58u l=28.58u
xcout6 fo term cap_cmim w=28.58u l=28.58u

* BACK TERMINATION
* In the package the output current returns through the decap and the vss downbonds, which the bank
* shares, and the bounce in the tank pulls the output resistance down to 24 ohm at tt and 18 ohm at
* fast_cold. The series resistor puts it back near 35 ohm.
xrterm term rf_out vss rppd w=28u l=1u b=0            ; 12 ohm, short and wide, under Cout
.ends buffer

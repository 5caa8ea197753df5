* Source-follower 50 ohm buffer

.subckt buffer vdd vss tank vg4 fo rf_out

* FOLLOWER
* The gate sits on the tank at vdd, so the source settles near vdd - Vgs3 and leaves M4 its headroom.
xm3 vdd tank fo vss sg13_lv_nmos w=120u l=0.13u ng=30 rfmode=1
+ as=24p ad=22.8p ps=140u pd=131.4u                  ; gm3 + gmb3 near 29 mS at 2.5 mA, Zout about 35 ohm

* CURRENT SINK
xm4 fo vg4 vss vss sg13_lv_nmos w=100u l=0.3u ng=40
+ as=19.75p ad=19p ps=120.8u pd=115.2u               ; 2.5 mA, 1:40 mirror of the bias replica, Vdsat under 0.15 V

* OUTPUT COUPLING
xcout fo rf_out cap_cmim w=70u l=70u                  ; 7.4 pF, 14 ohm of reactance at f0
.ends buffer

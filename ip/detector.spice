.subckt detector vdd vss sense test_en test_out

* ENABLE INVERTER
xinvn en_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvp en_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS REPLICA
xpen ref_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrref ref_top bias vss rppd w=0.5u l=145u b=0
xmb bias bias vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xcb bias vss cap_cmim w=18u l=18u
xpd bias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RF TAP
xcdet sense gate cap_cmim w=9.6u l=9.6u
xrbias bias gate vss rppd w=0.5u l=58u b=0

* DETECTOR
xmd mirror gate vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmp1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 filt mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpu mirror test_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FILTER
xrl filt vss vss rppd w=1u l=85u b=0
xcf filt vss cap_cmim w=22u l=22u

* OUTPUT FOLLOWER
xsw load_top en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsf load_top buf vss rppd w=0.5u l=40u b=0
xsf vss filt buf buf sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* TEST GATE
xtn test_out test_en buf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtp test_out en_b buf vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends detector

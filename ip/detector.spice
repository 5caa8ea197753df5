.subckt detector vdd vss sense test_en en test_out

* ENABLE GATE
* en_b is low only with test_en and en both high, so the detector stays off in power-down.
xnand_test en_b test_en enable_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ; twice the inverter's width, two in series
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_en enable_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_test_p en_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives switch gates only
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnand_en_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xactive_n active en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives xtn and xpu
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xactive_p active en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BIAS REPLICA
xpen ref_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 25 mV drop at tt
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrref ref_top bias vss rppd w=0.5u l=120u b=0 ; 62k, about 12 uA at tt
xmb bias bias src_bias vss sg13_lv_nmos w=16u l=0.13u ng=2 ; copy of xmd
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrsb src_bias vss vss rppd w=0.5u l=5u b=0 ; 2.6k, same as xrsd
xcb bias vss cap_cmim w=18u l=18u ; 0.49p, holds bias against RF through xrbias
xpd bias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeps xmd off in standby
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RF TAP
xcdet sense gate cap_cmim w=9.6u l=9.6u ; 140f, 0.88 of the sense swing reaches the gate
xrbias bias gate vss rppd w=0.5u l=29u b=0 ; 15k, 20x the reactance of xcdet at f0

* DETECTOR
* The RF sees a grounded source through xcsd, the rectified current sees xrsd.
* The DC feedback keeps the response near linear at large amplitude.
xmd mirror gate src_det vss sg13_lv_nmos w=16u l=0.13u ng=2 ; near weak inversion at 12 uA, short L for speed
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrsd src_det vss vss rppd w=0.5u l=5u b=0 ; 2.6k degeneration
xcsd1 src_det vss cap_cmim w=22.63u l=22.63u ; two units of 1.5p together, 70 ohm at 1.575 GHz
xcsd2 src_det vss cap_cmim w=22.63u l=22.63u
xmp1 mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; long L for matching to xmp2, one finger a unit
+ as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmp2 filt mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2
+ as=2.72p ad=2.72p ps=17.36u pd=17.36u
xpu mirror active vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; mirror off in standby
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OFFSET REMOVAL
* Sinks most of the quiescent mirror current, so the filter node keeps its range for the signal.
xmsub filt bias src_sub vss sg13_lv_nmos w=16u l=0.13u ng=2 ; copy of xmb
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrss src_sub vss vss rppd w=0.5u l=5u b=0 ; same as xrsb

* FILTER
xrl filt vss vss rppd w=1u l=170u b=0 ; 44k
xcf filt vss cap_cmim w=6u l=6u ; 54f, with the node's own 0.1p and xrl the filter pole is near 2 ns

* OUTPUT FOLLOWER
* The load current follows the detector current, so the follower shift adds to the reading.
* Its output pole into the tester's 1 pF set the settling, so it runs at twice the detector current.
xmp3 buf mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; 2:1 with xmp1, same fingers
+ as=5.44p ad=5.44p ps=34.72u pd=34.72u
xsf vss filt buf buf sg13_lv_pmos w=16u l=0.2u ng=2 ; own well, wide for low Vsg and headroom
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u

* TEST GATE
xtn test_out active buf vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 4k at slow_cold into the 1p tester load
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtp test_out en_b buf vdd sg13_lv_pmos w=8u l=0.13u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends detector

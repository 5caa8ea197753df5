* PCSNIM cascode input stage

.subckt lna vdd vss rf_in ls tank vg1

* INPUT COUPLING AND GATE BIAS
xcin0 rf_in g cap_cmim w=20u l=20u                   ; four 0.6 pF units make 2.4 pF in series with Ct, so Lg stays under 16 nH
xcin1 rf_in g cap_cmim w=20u l=20u                   ; repeated unit, each under the 30 um MIM limit
xcin2 rf_in g cap_cmim w=20u l=20u                   ; repeated unit
xcin3 rf_in g cap_cmim w=20u l=20u                   ; repeated unit
xrg g vg1 vss rppd w=0.5u l=19u b=0                   ; 10 kohm, adds under 0.1 dB of noise at the gate

* INPUT DEVICE
* Cex sets Ct = Cgs + Cex near 0.6 pF, so a small M1 meets Rin = gm1 Ls / Ct = 50 ohm and the noise match together.
xm1 d1 g ls vss sg13_lv_nmos w=96u l=0.13u ng=8 rfmode=1
+ as=18.24p ad=18.24p ps=99.04u pd=99.04u            ; 2.0 mA at gm/Id near 10, eight 12 um fingers keep the extracted RF model cheap
xcex g ls cap_cmim w=18.5u l=18.5u                    ; 0.51 pF, dominates Ct so the input tracks the MIM corner

* CASCODE
xm2 tank vcas d1 vss sg13_lv_nmos w=96u l=0.13u ng=8 rfmode=1
+ as=18.24p ad=18.24p ps=99.04u pd=99.04u            ; same fingers as M1, shares its drain diffusion in layout
xrcas vdd vcas vss rppd w=0.5u l=3.8u b=0             ; 2 kohm, with the MIM below filters supply noise off the cascode gate
xccas vcas vss cap_cmim w=25u l=25u                   ; 0.94 pF

.ends lna

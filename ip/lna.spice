* PCSNIM cascode input stage

.subckt lna vdd vss rf_in ls tank vg1

* INPUT COUPLING AND GATE BIAS
xcin rf_in g cap_cmim w=40u l=40u                    ; 2.4 pF, in series with Ct, so Lg stays under 16 nH
xrg g vg1 vss rppd w=0.5u l=19u b=0                   ; 10 kohm, adds under 0.1 dB of noise at the gate

* INPUT DEVICE
* Cex sets Ct = Cgs + Cex near 0.6 pF, so a small M1 meets Rin = gm1 Ls / Ct = 50 ohm and the noise match together.
xm1 d1 g ls vss sg13_lv_nmos w=96u l=0.13u ng=24 rfmode=1
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u            ; 2.0 mA at gm/Id near 10, 4 um fingers for low gate resistance
xcex g ls cap_cmim w=19.5u l=19.5u                    ; 0.57 pF, dominates Ct so the input tracks the MIM corner

* CASCODE
xm2 tank vcas d1 vss sg13_lv_nmos w=96u l=0.13u ng=24 rfmode=1
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u            ; same fingers as M1, shares its drain diffusion in layout
xrcas vdd vcas vss rppd w=0.5u l=3.8u b=0             ; 2 kohm, with the MIM below filters supply noise off the cascode gate
xccas vcas vss cap_cmim w=25u l=25u                   ; 0.94 pF

.ends lna

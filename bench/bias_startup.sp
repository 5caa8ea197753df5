bias start-up testbench, supply ramps against a forced-on reference
.include ../ip/bias.spice

* RAMPED INSTANCES
* Each instance and its M1/M2 load ramp from 0 V, in 1 us, 10 ns and 100 us.
vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
xramp vdd_ramp 0 vdd_ramp vg1_ramp vg4_ramp bias
xgate_ramp vg1_ramp g1_ramp 0 rppd w=0.5u l=19u b=0
xm1_ramp m1_ramp g1_ramp 0 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm2_ramp m2_ramp vdd_ramp m1_ramp 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm4_ramp vg4_ramp_drain vg4_ramp 0 0 sg13_lv_nmos w=100u l=0.3u ng=40
+ as=19.75p ad=19p ps=120.8u pd=115.2u
vsink_ramp vg4_ramp_drain 0 0.55

vdd_fast vdd_fast 0 pwl(0 0 10n {vdd})
xfast vdd_fast 0 vdd_fast vg1_fast vg4_fast bias
xgate_fast vg1_fast g1_fast 0 rppd w=0.5u l=19u b=0
xm1_fast m1_fast g1_fast 0 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm2_fast m2_fast vdd_fast m1_fast 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm4_fast vg4_fast_drain vg4_fast 0 0 sg13_lv_nmos w=100u l=0.3u ng=40
+ as=19.75p ad=19p ps=120.8u pd=115.2u
vsink_fast vg4_fast_drain 0 0.55

vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
xslow vdd_slow 0 vdd_slow vg1_slow vg4_slow bias
xgate_slow vg1_slow g1_slow 0 rppd w=0.5u l=19u b=0
xm1_slow m1_slow g1_slow 0 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm2_slow m2_slow vdd_slow m1_slow 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm4_slow vg4_slow_drain vg4_slow 0 0 sg13_lv_nmos w=100u l=0.3u ng=40
+ as=19.75p ad=19p ps=120.8u pd=115.2u
vsink_slow vg4_slow_drain 0 0.55

* FORCED-ON REFERENCE
* This instance has a DC supply, so its own start-up never fires and the operating
* point may sit in the dead state. A 50 uA pull on its pgate for the first 10 ns
* forces the loop on. The source belongs to the testbench and reaches the loop by
* the hierarchical node name. A 1 ns pulse moves the 4 pF on pgate by only 12 mV.
vdd_forced vdd_forced 0 {vdd}
xforced vdd_forced 0 vdd_forced vg1_forced vg4_forced bias
ikick xforced.pgate 0 pulse(0 50u 0 1n 1n 10n 1)
xgate_forced vg1_forced g1_forced 0 rppd w=0.5u l=19u b=0
xm1_forced m1_forced g1_forced 0 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm2_forced m2_forced vdd_forced m1_forced 0 sg13_lv_nmos w=96u l=0.13u ng=24
+ as=19.44p ad=18.24p ps=113.7u pd=105.1u
xm4_forced vg4_forced_drain vg4_forced 0 0 sg13_lv_nmos w=100u l=0.3u ng=40
+ as=19.75p ad=19p ps=120.8u pd=115.2u
vsink_forced vg4_forced_drain 0 0.55

* M1/M2 current, measured in the M2 drain
vsense_ramp vdd_ramp m2_ramp 0
vsense_fast vdd_fast m2_fast 0
vsense_slow vdd_slow m2_slow 0
vsense_forced vdd_forced m2_forced 0

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 104u
meas tran i_ramp find i(vsense_ramp) at=103.9u
meas tran i_fast find i(vsense_fast) at=103.9u
meas tran i_slow find i(vsense_slow) at=103.9u
meas tran i_forced find i(vsense_forced) at=103.9u
let current_ratio = i_ramp/i_forced
let current_ratio_10ns = i_fast/i_forced
let current_ratio_100us = i_slow/i_forced
let i_m1_forced_ma = i_forced*1e3
echo "current_ratio = $&current_ratio"
echo "current_ratio_10ns = $&current_ratio_10ns"
echo "current_ratio_100us = $&current_ratio_100us"
echo "i_m1_forced_ma = $&i_m1_forced_ma"
.endc
.end

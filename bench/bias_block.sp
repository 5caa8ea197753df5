bias block testbench, M1 and M4 loads
.include ../ip/bias.spice

* SUPPLIES
* The block supply ramps in 1 us, so the currents below come through the block's own start-up.
vdd vdd 0 pwl(0 0 1u {vdd})
vlna lna_vdd 0 {vdd}
vsink sink_drain 0 0.55

xbias vdd 0 vdd vg1 vg4 bias

* M1 LOAD
xgate_res vg1 g1 0 rppd w=0.5u l=19u b=0
xm1 m1_drain g1 0 0 sg13_lv_nmos w=96u l=0.13u ng=8
+ as=18.24p ad=18.24p ps=99.04u pd=99.04u
xm2 lna_vdd lna_vdd m1_drain 0 sg13_lv_nmos w=96u l=0.13u ng=8
+ as=18.24p ad=18.24p ps=99.04u pd=99.04u

* GM PROBES
* Two more M1 devices with their gates 2 mV above and below g1 and their drains
* forced to the M1 drain give gm1 by a central difference, so gm1 comes from the
* same transient as the currents.
vprobe_up g1_up g1 2m
vprobe_down g1_down g1 -2m
eprobe_up up_drain 0 m1_drain 0 1
eprobe_down down_drain 0 m1_drain 0 1
xm1_up up_drain g1_up 0 0 sg13_lv_nmos w=96u l=0.13u ng=8
+ as=18.24p ad=18.24p ps=99.04u pd=99.04u
xm1_down down_drain g1_down 0 0 sg13_lv_nmos w=96u l=0.13u ng=8
+ as=18.24p ad=18.24p ps=99.04u pd=99.04u

* M4 LOAD
xm4 sink_drain vg4 0 0 sg13_lv_nmos w=72u l=0.3u ng=4
+ as=19.08p ad=13.68p ps=110.12u pd=73.52u

.control
set num_threads=1
option method=gear reltol=1e-4
tran 2n 4u
meas tran i_m1 find i(vlna) at=3.99u
meas tran i_up find i(eprobe_up) at=3.99u
meas tran i_down find i(eprobe_down) at=3.99u
meas tran i_m4 find i(vsink) at=3.99u
meas tran i_bias find i(vdd) at=3.99u
let i_m1_ma = -i_m1*1e3
let i_m4_ma = -i_m4*1e3
let gm1_ms = (i_down - i_up)/4e-3*1e3
let i_bias_ma = -i_bias*1e3
echo "i_m1_ma = $&i_m1_ma"
echo "i_m4_ma = $&i_m4_ma"
echo "gm1_ms = $&gm1_ms"
echo "i_bias_ma = $&i_bias_ma"
.endc
.end

.subckt bias vdd vss vg1 vg4

* CONSTANT-GM CORE
xunit unit_drain ngate vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ; M1 length, four 1 um fingers for Vt matching at 35.6 uA
+ as=1.06p ad=0.76p ps=8.12u pd=5.52u
xwide wide_drain ngate degen vss sg13_lv_nmos w=16u l=0.13u ng=16 ; K=4, sixteen unit fingers
+ as=3.34p ad=3.04p ps=24.68u pd=22.08u
xdegen degen vss vss rppd w=4u l=32u b=0 ; 8 squares, trimmed for 2.0 mA in M1

* core cascodes
xcasc_unit ngate cascode_bias unit_drain vss sg13_lv_nmos w=32u l=0.5u ng=8 ; weak inversion, low Vdsat
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xcasc_wide pgate cascode_bias wide_drain vss sg13_lv_nmos w=64u l=0.5u ng=16 ; double width, gives xwide 35 mV more Vds
+ as=13.36p ad=12.16p ps=78.68u pd=70.08u

* PMOS mirror, 12u/2u fingers of 8.9 uA
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=4 ; L=2u so the ratio barely moves with vdd
+ as=12.72p ad=9.12p ps=74.12u pd=49.52u
xpunit ngate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=4 ; 1:1 with xpdiode
+ as=12.72p ad=9.12p ps=74.12u pd=49.52u

* CASCODE BIAS
* The drop on xcascode_res keeps unit_drain between 0.22 and 0.33 V over the corners.
* A plain diode here moved by 0.3 V and put the cascodes in triode at fast_hot.
xpcascode cascode_bias pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ; one finger, 8.9 uA
+ as=4.08p ad=4.08p ps=24.68u pd=24.68u
xcascode_ref cascode_bias cascode_bias cascode_ref vss sg13_lv_nmos w=4u l=0.5u ng=1 ; same finger density as xcasc_unit
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode_res cascode_ref vss vss rppd w=0.5u l=60u b=0 ; 31k, 0.27 V at 8.9 uA

* VG1 REPLICA
xpvg1 vg1 pgate vdd vdd sg13_lv_pmos w=324u l=2u ng=27 ; 27 fingers, 240 uA for 2.0 mA in M1
+ as=63.36p ad=63.36p ps=346.56u pd=346.56u
* The diode is taken from the top of the stack, so replica_mid can never rise above
* vg1. It sits 20 to 240 mV under the M1 drain (worst at fast_hot), and M1 then draws
* 1.4 to 13.5 % more than 24 times the replica current.
xm2_replica vg1 vdd replica_mid vss sg13_lv_nmos w=12u l=0.13u ng=3 ; three M2 fingers
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
xm1_replica replica_mid vg1 vss vss sg13_lv_nmos w=12u l=0.13u ng=3 ; three M1 fingers, 1:8, the widest the bias current allows
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
xcap_vg1 vg1 vss cap_cmim w=44u l=44u ; 2.9 pF

* VG4 REPLICA
xpvg4 vg4 pgate vdd vdd sg13_lv_pmos w=84u l=2u ng=7 ; 7 fingers, 62 uA for 2.5 mA in M4
+ as=17.76p ad=17.76p ps=98.96u pd=98.96u
xm4_replica vg4 vg4 vss vss sg13_lv_nmos w=2.5u l=0.3u ng=1 ; one M4 finger, 1:40
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcap_vg4 vg4 vss cap_cmim w=44u l=44u ; 2.9 pF

* START-UP
* The supply ramp couples kick high through xcap_start, so xstart pulls pgate down.
* Once ngate rises, xstart_off holds kick at vss and the start-up draws only leakage.
xstart pgate kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; starts the loop at slow_cold, 20 nA leakage at fast_hot
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_off kick ngate vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; only has to discharge kick
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap_start kick vdd cap_cmim w=25u l=25u ; 0.94 pF, still couples a 100 us ramp, bottom plate on vdd
.ends

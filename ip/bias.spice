.subckt bias vdd vss en vg1 vg4

* CONSTANT-GM CORE
xunit unit_drain ngate vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ; M1 length, one 4 um finger at 35.6 uA
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwide wide_drain ngate degen vss sg13_lv_nmos w=16u l=0.13u ng=4 ; K=4, four unit fingers around xunit
+ as=5.44p ad=5.44p ps=34.72u pd=34.72u
xdegen degen vss vss rppd w=4u l=31.2u b=0 ; 7.8 squares, trimmed for 2.0 mA in M1

* core cascodes
xcasc_unit ngate cascode_bias unit_drain vss sg13_lv_nmos w=32u l=0.5u ng=1 ; weak inversion, low Vdsat
+ as=10.88p ad=10.88p ps=64.68u pd=64.68u
xcasc_wide pgate cascode_bias wide_drain vss sg13_lv_nmos w=64u l=0.5u ng=2 ; double width, gives xwide 35 mV more Vds
+ as=21.76p ad=21.76p ps=129.36u pd=129.36u

* PMOS mirror
* Every finger is 24 um. Fingers of 24 and 27 um at L=2u mirrored 16% apart in the PSP model, so ratios are counted in fingers.
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=2 ; L=2u so the ratio barely moves with vdd
+ as=16.32p ad=16.32p ps=97.36u pd=97.36u
xpunit ngate pgate vdd vdd sg13_lv_pmos w=48u l=2u ng=2 ; 1:1 with xpdiode
+ as=16.32p ad=16.32p ps=97.36u pd=97.36u

* CASCODE BIAS
* The drop on xcascode_res keeps unit_drain between 0.22 and 0.33 V over the corners.
* A plain diode here moved by 0.3 V and put the cascodes in triode at fast_hot.
xpcascode cascode_bias pgate vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ; one finger, 8.9 uA
+ as=4.08p ad=4.08p ps=24.68u pd=24.68u
xcascode_ref cascode_bias cascode_bias cascode_ref vss sg13_lv_nmos w=4u l=0.5u ng=1 ; same finger density as xcasc_unit
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode_res cascode_ref vss vss rppd w=0.5u l=60u b=0 ; 31k, 0.27 V at 8.9 uA

* VG1 REPLICA
xpvg1 vg1 pgate vdd vdd sg13_lv_pmos w=312u l=2u ng=13 ; 13:2, 250 uA for 2.0 mA in M1
+ as=106.08p ad=106.08p ps=632.84u pd=632.84u
* The diode is taken from the top of the stack, so replica_mid can never rise above
* vg1. It sits 20 to 240 mV under the M1 drain (worst at fast_hot), and M1 then draws
* a little more than 8 times the replica current (1.4 to 13.5 % with the first cut).
xm2_replica vg1 vdd replica_mid vss sg13_lv_nmos w=12u l=0.13u ng=1 ; one M2 finger
+ as=2.28p ad=2.28p ps=12.38u pd=12.38u
xm1_replica replica_mid vg1 vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ; one M1 finger, 1:8, the widest the bias current allows
+ as=2.28p ad=2.28p ps=12.38u pd=12.38u
xcap_vg1_0 vg1 vss cap_cmim w=22u l=22u ; four 0.73 pF units make 2.9 pF, each under the 30 um MIM limit
xcap_vg1_1 vg1 vss cap_cmim w=22u l=22u ; repeated unit
xcap_vg1_2 vg1 vss cap_cmim w=22u l=22u ; repeated unit
xcap_vg1_3 vg1 vss cap_cmim w=22u l=22u ; repeated unit

* VG4 REPLICA
xpvg4 vg4 pgate vdd vdd sg13_lv_pmos w=72u l=2u ng=3 ; 3:2, 58 uA at tt
+ as=24.48p ad=24.48p ps=146.04u pd=146.04u
xm4_replica vg4 vg4 vss vss sg13_lv_nmos w=2.5u l=0.3u ng=1 ; narrow finger, M4 carries about 40 times its current
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcap_vg4_0 vg4 vss cap_cmim w=22u l=22u ; four 0.73 pF units make 2.9 pF, each under the 30 um MIM limit
xcap_vg4_1 vg4 vss cap_cmim w=22u l=22u ; repeated unit
xcap_vg4_2 vg4 vss cap_cmim w=22u l=22u ; repeated unit
xcap_vg4_3 vg4 vss cap_cmim w=22u l=22u ; repeated unit

* START-UP
* The rising edge of drive couples kick high through xcap_start, so xstart pulls pgate down. drive
* follows en, and with en tied high it follows the supply ramp as the plate on vdd did.
* Once ngate rises, xstart_off holds kick at vss and the start-up draws only leakage.
xstart pgate kick vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; starts the loop at slow_cold, 20 nA leakage at fast_hot
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_off kick ngate vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; only has to discharge kick
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcap_start kick drive cap_cmim w=25u l=25u ; 0.94 pF, still couples a 100 us ramp, bottom plate on drive

* POWER-DOWN
* en_b falls one gate ahead of drive's rise, so the kick hold lets go before the kick arrives.
* drive's fall couples kick below vss, and xhold_kick, already on, returns it.
xenable_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives five small gates
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenable_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_n drive en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; swings the 0.94 pF plate in a few ns
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive_p drive en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; the rising edge is the kick
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold_pgate pgate drive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; outruns the 36 uA loop, so the mirror turns off
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_vg1 vg1 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 2.9 pF to vss in under 1 us, M1 off
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_vg4 vg4 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; same for M4
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_kick kick en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; only holds a leaking node, drawn in the row of 1 um holds
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

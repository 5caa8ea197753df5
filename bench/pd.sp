isalna power-down bench, en low at rest, then en edges with the supply up
.include ../board/coils.spice
.include ../board/package.spice
.include ../ip/decap.spice

.param run=1

* SETTLING TOLERANCE
* With the M1 and M4 currents both 5% up, S21 at f0 on code 3 rose by 0.32 dB, and with both 5% down
* it fell by 0.34 dB (AC on the extracted core at tt in its package, vg1 and vg4 pulled by a DC
* current, run ac_sensitivity in the note Power-down on en). 0.5 dB is then worth 7.2% of the two
* currents together, taken as 7%.
.csparam tolerance=0.07

* SUPPLY
* Run 0 ramps up in 10 ns for the forced-on reference. Run 1 starts from its operating point with
* en low, the state after a long rest: from a ramp, the follower output creeps up on M3's
* subthreshold current and the rest current falls as 1/t for tens of us.
vdd vdd 0 pwl(0 {vdd*run} 10n {vdd})

* PORTS, TERMINATED
r1 p1 0 50
xlg p1 rf_in coil_lg
r2 p2 0 50

* BOARD COILS, CASCODE CURRENT SENSED IN LS
xls ls ls_return coil_ls
vcascode ls_return 0 0
xld vdd tank coil_ld

* HOST PINS, CODE 3, BAND LOW
* Run 1: en low at rest, test_en high from 2 to 3.5 us to show the detector off in test mode too,
* en up at 4 us, down at 8 us and up again at 10 us. Run 0: en high from the start.
vtrim0 trim0_host 0 {vdd}
rtrim0 trim0_host trim0 1k
vtrim1 trim1_host 0 {vdd}
rtrim1 trim1_host trim1 1k
vtrim2 trim2_host 0 0
rtrim2 trim2_host trim2 1k
vband band_host 0 0
rband band_host band 1k
vtest test_host 0 pwl(0 0 2u 0 2.001u {vdd*run} 3.5u {vdd*run} 3.501u 0)
rtest test_host test_en 1k
ven en_host 0 pwl(0 {vdd*(run==0)} 4u {vdd*(run==0)} 4.001u {vdd} 8u {vdd} 8.001u {vdd*(run==0)}
+ 10u {vdd*(run==0)} 10.001u {vdd})
ren en_host en 1k
rmeter test_out 0 10meg
cmeter test_out 0 1p

* DIE IN ITS PACKAGE
xpackage vdd p2 vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en package
xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core

* FORCED-ON REFERENCE
* A 50 uA pull on the mirror gate from 10 to 20 ns in run 0, as in the start-up bench.
ikick xdut.xbias_pgate 0 pulse(0 {50u*(run==0)} 10n 1n 1n 10n 1)

* M4 CURRENT
* The extracted M4 fingers have no fixed names, so a copy of M4 on the bench takes the gate, drain
* and source voltages of the real one and carries its current.
emeter_gate meter_gate 0 xdut.vg4 0 1
emeter_drain meter_drain 0 xdut.fo 0 1
emeter_source meter_source 0 vss_die 0 1
vmeter meter_drain meter_sense 0
xmeter meter_sense meter_gate meter_source meter_source sg13_lv_nmos w=72u l=0.3u ng=4
+ as=19.08p ad=13.68p ps=110.12u pd=73.52u

* DECAP ALONE
* The schematic decap block on a supply of its own, en low, for its share of the power-down current.
vdecap decap_supply 0 pwl(0 {vdd*run} 10n {vdd})
xdecap_alone decap_supply 0 0 decap

.control
set num_threads=1
save i(vcascode) i(vmeter) i(vdd) i(vdecap)

* FORCED-ON REFERENCE
alterparam run=0
reset
tran 10n 14u 0 10n
meas tran forced avg i(vcascode) from=13u to=14u
meas tran forced_m4 avg i(vmeter) from=13u to=14u
set forced = $&forced
set forced_m4 = $&forced_m4

* EN EDGES
alterparam run=1
reset
tran 1n 14u 0 1n
meas tran rest avg i(vdd) from=0.5u to=2u
meas tran rest_test avg i(vdd) from=2.5u to=3.5u
meas tran decap avg i(vdecap) from=0.5u to=2u
let pd_current_ua = -rest*1e6
let pd_current_test_ua = -rest_test*1e6
let decap_current_ua = -decap*1e6
echo "pd_current_ua = $&pd_current_ua"
echo "pd_current_test_ua = $&pd_current_test_ua"
echo "decap_current_ua = $&decap_current_ua"

* SETTLING AFTER EACH RISING EDGE
* Errors are taken against the forced-on currents, so a loop that settles anywhere else never
* settles. An error is masked to zero outside its window, so its last fall through the tolerance
* is where it settled; one that never settles falls at the window's end.
let window_first = (time gt 4u) * (time lt 8u)
let window_second = (time gt 10u) * (time lt 14u)
let m1_error_first = window_first*abs(i(vcascode)/$forced - 1)
let m4_error_first = window_first*abs(i(vmeter)/$forced_m4 - 1)
let m1_error_second = window_second*abs(i(vcascode)/$forced - 1)
let m4_error_second = window_second*abs(i(vmeter)/$forced_m4 - 1)
meas tran m1_settled_first when m1_error_first=$&tolerance fall=last
meas tran m4_settled_first when m4_error_first=$&tolerance fall=last
meas tran m1_settled_second when m1_error_second=$&tolerance fall=last
meas tran m4_settled_second when m4_error_second=$&tolerance fall=last
let turn_on_first_us = (m1_settled_first - 4u)*1e6
if m4_settled_first gt m1_settled_first
  let turn_on_first_us = (m4_settled_first - 4u)*1e6
end
let turn_on_second_us = (m1_settled_second - 10u)*1e6
if m4_settled_second gt m1_settled_second
  let turn_on_second_us = (m4_settled_second - 10u)*1e6
end
let turn_on_us = turn_on_first_us
if turn_on_second_us gt turn_on_us
  let turn_on_us = turn_on_second_us
end
echo "turn_on_first_us = $&turn_on_first_us"
echo "turn_on_second_us = $&turn_on_second_us"
echo "turn_on_us = $&turn_on_us"

* CURRENT RATIOS
* Read over the last 1 us before the next edge
meas tran m1_first avg i(vcascode) from=7u to=8u
meas tran m1_second avg i(vcascode) from=13u to=14u
meas tran m4_second avg i(vmeter) from=13u to=14u
let cascode_ma = m1_second*1e3
let m4_ma = m4_second*1e3
let forced_ma = $forced*1e3
echo "i_cascode_ma = $&cascode_ma"
echo "i_m4_ma = $&m4_ma"
echo "i_cascode_forced_ma = $&forced_ma"
let ratio_first = m1_first/$forced
let ratio_second = m1_second/$forced
echo "current_ratio_first = $&ratio_first"
echo "current_ratio_second = $&ratio_second"
let current_ratio = ratio_first
if abs(ratio_second - 1) gt abs(current_ratio - 1)
  let current_ratio = ratio_second
end
echo "current_ratio = $&current_ratio"
rusage totalcputime
.endc
.end

isalna start-up bench, supply ramps against a forced-on reference
.include ../board/coils.spice

* ONE MACRO ON ITS BOARD
* Ports terminated, code 3, test mode off, cascode current sensed in the Ls return.
.subckt board supply
r1 p1 0 50
xlg p1 rf_in coil_lg
r2 rf_out 0 50
xls ls ls_return coil_ls
vcascode ls_return 0 0
xld supply tank coil_ld
rtrim0 supply trim0 1k
rtrim1 supply trim1 1k
rtrim2 0 trim2 1k
rband 0 band 1k
rtest 0 test_en 1k
rmeter test_out 0 10meg
xdut supply 0 rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out isalna_core
.ends board

* SUPPLY RAMPS FROM 0 V
* The 10 ns ramp is the brown-out board's first edge, read before the brown-out.
vramp supply_ramp 0 pwl(0 0 1u {vdd})
xramp supply_ramp board
vslow supply_slow 0 pwl(0 0 100u {vdd})
xslow supply_slow board
vcreep supply_creep 0 pwl(0 0 10m {vdd})
xcreep supply_creep board

* BROWN-OUT
* Up in 10 ns, down to 0.4 V for 30 us from 1 ms, back up over 2 ms.
vbrown supply_brown 0 pwl(0 0 10n {vdd} 1m {vdd} 1.001m 0.4 1.031m 0.4 3.031m {vdd})
xbrown supply_brown board

* FORCED-ON REFERENCE
* The transient starts from zero node voltages (uic): with a start-up node left floating, as in
* the planted release fault, ngspice found no operating point at slow_cold. The DC supply then
* steps from 0 V, and a 50 uA pull on the mirror gate during the first 10 ns forces the loop on. The source is the testbench's and reaches the loop by its node name in the
* extracted netlist.
vforced supply_forced 0 {vdd}
xforced supply_forced board
ikick xforced.xdut.xbias_pgate 0 pulse(0 50u 0 1n 1n 10n 1)

.control
set num_threads=1
save i(v.xramp.vcascode) i(v.xslow.vcascode) i(v.xcreep.vcascode) i(v.xbrown.vcascode) i(v.xforced.vcascode)
tran 10n 10.4m 0 10u uic
meas tran forced find i(v.xforced.vcascode) at=10.39m
let cascode_ma = forced*1e3
echo "i_cascode_forced_ma = $&cascode_ma"
meas tran fast find i(v.xbrown.vcascode) at=0.99m
let ratio_fast = fast/forced
echo "current_ratio_fast = $&ratio_fast"
meas tran ramp find i(v.xramp.vcascode) at=10.39m
let ratio_ramp = ramp/forced
echo "current_ratio_ramp = $&ratio_ramp"
meas tran slow find i(v.xslow.vcascode) at=10.39m
let ratio_slow = slow/forced
echo "current_ratio_slow = $&ratio_slow"
meas tran creep find i(v.xcreep.vcascode) at=10.39m
let ratio_creep = creep/forced
echo "current_ratio_creep = $&ratio_creep"
meas tran brown find i(v.xbrown.vcascode) at=10.39m
let ratio_brown = brown/forced
echo "current_ratio_brown = $&ratio_brown"

* The row takes the ratio furthest from 1.
let current_ratio = ratio_fast
if abs(ratio_ramp - 1) > abs(current_ratio - 1)
  let current_ratio = ratio_ramp
end
if abs(ratio_slow - 1) > abs(current_ratio - 1)
  let current_ratio = ratio_slow
end
if abs(ratio_creep - 1) > abs(current_ratio - 1)
  let current_ratio = ratio_creep
end
if abs(ratio_brown - 1) > abs(current_ratio - 1)
  let current_ratio = ratio_brown
end
echo "current_ratio = $&current_ratio"
rusage totalcputime
.endc
.end

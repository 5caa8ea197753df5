isalna start-up bench, supply ramps against a forced-on reference
.include ../board/coils.spice
.include ../board/package.spice

* ONE MACRO ON ITS BOARD
* In its package, ports terminated, code 3, test mode off, en tied to the supply, cascode current
* sensed in the Ls return.
r1 p1 0 50
xlg p1 rf_in coil_lg
r2 p2 0 50
xls ls ls_return coil_ls
vcascode ls_return 0 0
xld supply tank coil_ld
rtrim0 supply trim0 1k
rtrim1 supply trim1 1k
rtrim2 0 trim2 1k
rband 0 band 1k
rtest 0 test_en 1k
ren supply en 1k
rmeter test_out 0 10meg
xpackage supply p2 vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en package
xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core

* SUPPLY
* One board, run once for each supply. The five supplies are in series and only the run's own is
* non-zero, so every run starts from the dead circuit (all supplies at 0 V), whose operating point
* ngspice finds with a start-up node left floating too (the planted release fault). A supply at
* zero still marks its corners as breakpoints, which costs a few time points.
.param run=0
* run 0, forced-on reference: up in 10 ns, and a 50 uA pull on the mirror gate from 10 to 20 ns
* forces the loop on. The source is the testbench's and reaches the loop by its node name in the
* extracted netlist.
vforced s1 0 pwl(0 0 10n {vdd*(run==0)})
ikick xdut.xbias_pgate 0 pulse(0 {50u*(run==0)} 10n 1n 1n 10n 1)
* run 1, up in 10 ns (read at 0.99 ms), then a brown-out to 0.4 V for 30 us from 1 ms, back up over 2 ms
vbrown s2 s1 pwl(0 0 10n {vdd*(run==1)} 1m {vdd*(run==1)} 1.001m {0.4*(run==1)} 1.031m {0.4*(run==1)} 3.031m {vdd*(run==1)})
* runs 2 to 4, ramps over 1 us, 100 us and 10 ms
vramp s3 s2 pwl(0 0 1u {vdd*(run==2)})
vslow s4 s3 pwl(0 0 100u {vdd*(run==3)})
vcreep supply s4 pwl(0 0 10m {vdd*(run==4)})

.control
set num_threads=1
save i(vcascode)
* Every run is read at 10.39 ms, as when the five boards ran side by side, the brown-out run at 0.99 ms
* too. Each reading is kept in a variable, since each run makes a plot of its own.
tran 10n 10.4m 0 10u
meas tran forced find i(vcascode) at=10.39m
set forced = $&forced
let cascode_ma = $forced*1e3
echo "i_cascode_forced_ma = $&cascode_ma"

alterparam run=1
reset
tran 10n 10.4m 0 10u
meas tran fast find i(vcascode) at=0.99m
meas tran brown find i(vcascode) at=10.39m
set fast = $&fast
set brown = $&brown

alterparam run=2
reset
tran 10n 10.4m 0 10u
meas tran ramp find i(vcascode) at=10.39m
set ramp = $&ramp

alterparam run=3
reset
tran 10n 10.4m 0 10u
meas tran slow find i(vcascode) at=10.39m
set slow = $&slow

alterparam run=4
reset
tran 10n 10.4m 0 10u
meas tran creep find i(vcascode) at=10.39m
set creep = $&creep

let ratio_fast = $fast/$forced
let ratio_ramp = $ramp/$forced
let ratio_slow = $slow/$forced
let ratio_creep = $creep/$forced
let ratio_brown = $brown/$forced
echo "current_ratio_fast = $&ratio_fast"
echo "current_ratio_ramp = $&ratio_ramp"
echo "current_ratio_slow = $&ratio_slow"
echo "current_ratio_creep = $&ratio_creep"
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

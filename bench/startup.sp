isalna start-up bench, supply ramps against a forced-on reference
.include ../ip/isalna_core.spice
.include ../board/coils.spice
.include ../board/wires.spice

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
rtest 0 test_en 1k
rmeter test_out 0 10meg
xdut supply 0 rf_in ls tank rf_out trim0 trim1 trim2 test_en test_out isalna_core
.ends board

* SUPPLY RAMPS FROM 0 V
vramp supply_ramp 0 pwl(0 0 1u {vdd})
xramp supply_ramp board
vfast supply_fast 0 pwl(0 0 10n {vdd})
xfast supply_fast board
vslow supply_slow 0 pwl(0 0 100u {vdd})
xslow supply_slow board

* FORCED-ON REFERENCE
* A DC supply never fires the start-up, so a 50 uA pull on the mirror gate during the first
* 10 ns forces the loop on. The source is the testbench's and reaches the loop by its node name.
vforced supply_forced 0 {vdd}
xforced supply_forced board
ikick xforced.xdut.xbias.pgate 0 pulse(0 50u 0 1n 1n 10n 1)

.control
set num_threads=1
tran 5n 104u
meas tran ramp find i(v.xramp.vcascode) at=103.9u
meas tran fast find i(v.xfast.vcascode) at=103.9u
meas tran slow find i(v.xslow.vcascode) at=103.9u
meas tran forced find i(v.xforced.vcascode) at=103.9u
let ratio_ramp = ramp/forced
let ratio_fast = fast/forced
let ratio_slow = slow/forced
let cascode_ma = forced*1e3
echo "current_ratio = $&ratio_ramp"
echo "current_ratio = $&ratio_fast"
echo "current_ratio = $&ratio_slow"
echo "i_cascode_forced_ma = $&cascode_ma"
.endc
.end

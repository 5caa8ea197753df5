isalna supply impedance: die vdd to vss through the package, decap switched in by en
.include ../board/coils.spice
.include ../board/package.spice

* SUPPLY
vdd vdd 0 {vdd}

* PORTS, TERMINATED
r1 p1 0 50
xlg p1 rf_in coil_lg
r2 p2 0 50

* BOARD COILS
xls ls 0 coil_ls
xld vdd tank coil_ld

* HOST PINS, CODE 3, TEST MODE OFF, BAND FROM ITS PARAMETER, EN FROM ITS PARAMETER
.param band=0 enable=1
vtrim0 trim0_host 0 {vdd}
rtrim0 trim0_host trim0 1k
vtrim1 trim1_host 0 {vdd}
rtrim1 trim1_host trim1 1k
vtrim2 trim2_host 0 0
rtrim2 trim2_host trim2 1k
vband band_host 0 {vdd*band}
rband band_host band 1k
vtest test_host 0 0
rtest test_host test_en 1k
ven en_host 0 {vdd*enable}
ren en_host en 1k
rmeter test_out 0 10meg
cmeter test_out 0 1p

* DIE IN ITS PACKAGE
xpackage vdd p2 vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en package
xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core

* PROBE
* One ampere of AC between the die's supply pins, so the voltage across them reads in ohms.
iprobe vss_die vdd_die dc 0 ac 1
ez z 0 vdd_die vss_die 1

.control
set num_threads=1

* OPERATING POINT
* The AC run is linearised here. A core left in its zero-current state would show as a supply
* current far below the dc bench's 4.8 mA at tt.
op
let supply_ma = -i(vdd)*1e3
echo "supply_ma = $&supply_ma"

* IMPEDANCE
ac dec 200 1e8 1e10
let zmag = mag(v(z))
let hz = real(frequency)
meas ac z_0g1_ohm find zmag at=1e8
meas ac z_0g6_ohm find zmag at=0.6e9
meas ac z_l2_ohm find zmag at=1.2276e9
meas ac z_l1_ohm find zmag at=1.57542e9
meas ac z_8g_ohm find zmag at=8e9
let z_peak_ohm = vecmax(zmag)
let z_peak_ghz = vecmax((zmag ge z_peak_ohm)*hz)/1e9
echo "z_peak_ohm = $&z_peak_ohm"
echo "z_peak_ghz = $&z_peak_ghz"
.endc
.end

isalna dc bench, at rest with test mode off
.include ../board/coils.spice
.include ../board/package.spice

* SUPPLY
vdd vdd 0 {vdd}

* PORTS, TERMINATED
r1 p1 0 50
xlg p1 rf_in coil_lg
r2 p2 0 50

* BOARD COILS, CASCODE CURRENT SENSED IN LS
xls ls ls_return coil_ls
vcascode ls_return 0 0
xld vdd tank coil_ld

* HOST PINS, CODE 3, TEST MODE OFF, ENABLED, BAND FROM ITS PARAMETER
.param band=0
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
ven en_host 0 {vdd}
ren en_host en 1k
rmeter test_out 0 10meg
cmeter test_out 0 1p

* DIE IN ITS PACKAGE
xpackage vdd p2 vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en package
xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core

* Idle current is taken from a transient, since a failed operating point would pass unseen.
.tran 0.1n 300n
.meas tran supply avg i(vdd) from=200n to=300n
.meas tran cascode avg i(vcascode) from=200n to=300n
.meas tran band_pin_v avg v(band) from=200n to=300n
.meas tran power_mw param='-supply*vdd*1e3'
.meas tran i_cascode_ma param='cascode*1e3'
.meas tran i_core_pin_ma param='(-supply-cascode)*1e3'
.end

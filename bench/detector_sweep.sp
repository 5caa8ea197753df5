detector sweep: readings against RF amplitude, settling, supply current
.include ../ip/detector.spice

.param amp=0 step_amp=0 en={vdd}
.param sense_dc={0.46*vdd}
.param f_rf=1.57542e9
.param t_step={189/f_rf}

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
ven test_en 0 {en}

* RF SOURCE
* The second sine starts on a whole period, so the sum stays one coherent tone.
vrf rf_a 0 sin({sense_dc} {amp} {f_rf})
vstep rf_b rf_a sin(0 {step_amp} {f_rf} {t_step})
rsrc rf_b sense 20

xdet vdd 0 sense test_en vdd test_out detector

* TESTER LOAD
rtest test_out 0 10meg
ctest test_out 0 1p

.control
set num_threads=1
option method=gear reltol=1e-4

* READINGS
* Vectors die with their plot at each reset, so results are kept in shell variables.
set amps = ( 0 10 25 40 63 100 140 200 22.5 27.5 36 44 56.7 69.3 126 154 )
set names = ( 0 10 25 40 63 100 140 200 a b c d e f g h )
let k = 1
foreach mv $amps
  let a = $mv/1000
  alterparam amp=$&a
  reset
  tran 5p 200n 0 5p
  * The reading spans the last 16 carrier periods, as the tester's aperture does.
  meas tran reading avg v(test_out) from=189.844n to=200n
  let reading_mv = reading*1000
  set tag = $names[$&k]
  set r_$tag = "$&reading_mv"
  if $mv = 63
    meas tran ripple pp v(test_out) from=189.844n to=200n
    let ripple_db = 20*log10(ripple/2/a)
    set ripple_63 = "$&ripple_db"
  end
  meas tran isupply avg i(vdd) from=189.844n to=200n
  let isupply_ua = -isupply*1e6
  set i_$tag = "$&isupply_ua"
  let k = k + 1
end
echo "read_0mv = $r_0"
echo "read_10mv = $r_10"
echo "read_25mv = $r_25"
echo "read_40mv = $r_40"
echo "read_63mv = $r_63"
echo "read_100mv = $r_100"
echo "read_140mv = $r_140"
echo "read_200mv = $r_200"
let rise = $r_25 - $r_0
echo "rise_25mv = $&rise"

* SLOPES
let s25 = ($r_b - $r_a)/5
let s40 = ($r_d - $r_c)/8
let s63 = ($r_f - $r_e)/12.6
let s140 = ($r_h - $r_g)/28
let d40 = $r_d - $r_40
echo "slope_25mv = $&s25"
echo "slope_40mv = $&s40"
echo "slope_63mv = $&s63"
echo "slope_140mv = $&s140"
echo "delta_40mv_10pct = $&d40"
echo "ripple_63mv_db = $ripple_63"

* SETTLING
* Steps between 0 and 63 mV, both ways. Settling ends at the last sample outside the 1% band.
* The filter time constant is taken from the up step, between 30% and 3% left to go.
set settle_worst = 0
set tau = 0
foreach dir 1 -1
  if $dir > 0
    alterparam amp=0
    alterparam step_amp=0.063
  else
    alterparam amp=0.063
    alterparam step_amp=-0.063
  end
  reset
  tran 5p 320n 0 5p
  meas tran before avg v(test_out) from=90n to=119n
  meas tran after avg v(test_out) from=290n to=320n
  let step_size = abs(after - before)
  let left = abs(v(test_out) - after)
  let t_out = vecmax((left gt 0.01*step_size)*time)
  let settle = (t_out - 189/1.57542e9)*1e9
  if $dir > 0
    let t_30 = vecmax((left gt 0.3*step_size)*time)
    let t_3 = vecmax((left gt 0.03*step_size)*time)
    let tau_ns = (t_3 - t_30)/ln(10)*1e9
    set tau = "$&tau_ns"
  end
  if settle > $settle_worst
    set settle_worst = "$&settle"
  end
end
let limit = 5*$tau + 10
echo "tau_ns = $tau"
echo "settle_ns = $settle_worst"
echo "settle_limit_ns = $&limit"

* STANDBY CURRENT
alterparam amp=0
alterparam step_amp=0
alterparam en=0
reset
tran 50p 100n 0 50p
meas tran ioff avg i(vdd) from=80n to=100n
let i_off = -ioff*1e6
echo "i_test_ua = $i_0"
echo "i_test_140mv_ua = $i_140"
echo "i_off_ua = $&i_off"
.endc
.end

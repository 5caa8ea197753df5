isalna power-down bench, CW gain through the turn-on after en rises
.include ../board/coils.spice
.include ../board/package.spice

* -30 dBm available from 50 ohm is 20 mV of EMF. Each window is 16 carrier periods (10.156 ns).
.param f0=1.57542e9 emf=0.02
.csparam f0=1.57542e9 emf=0.02 period=6.3475e-10

* SUPPLY
vdd vdd 0 {vdd}

* PORT 1, TONE THROUGH THE BOARD'S LG
v1 e1 0 dc 0 sin(0 {emf} {f0})
r1 e1 p1 50
xlg p1 rf_in coil_lg

* PORT 2
r2 p2 0 50

* BOARD COILS
xls ls 0 coil_ls
xld vdd tank coil_ld

* HOST PINS, CODE 3, TEST MODE OFF, BAND LOW
* en starts low from the operating point and rises at 100 ns.
vtrim0 trim0_host 0 {vdd}
rtrim0 trim0_host trim0 1k
vtrim1 trim1_host 0 {vdd}
rtrim1 trim1_host trim1 1k
vtrim2 trim2_host 0 0
rtrim2 trim2_host trim2 1k
vband band_host 0 0
rband band_host band 1k
vtest test_host 0 0
rtest test_host test_en 1k
ven en_host 0 pwl(0 0 100n 0 101n {vdd})
ren en_host en 1k
rmeter test_out 0 10meg
cmeter test_out 0 1p

* DIE IN ITS PACKAGE
xpackage vdd p2 vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en package
xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core

.control
set num_threads=1
save v(p2)
tran 5p 1.2u 0 10p

* S21 IN WINDOWS
* The fundamental of v(p2) from its in-phase and quadrature parts over whole periods, S21 = 2 Vout / EMF.
* Window names are the time from en rising to the window's start.
let in_phase = v(p2)*cos(2*pi*f0*time)
let quadrature = v(p2)*sin(2*pi*f0*time)
let span = 16*period
set starts = ( 50n 110n 150n 200n 250n 300n 400n 500n 700n 900n 1.18u )
set names = ( s21_before_db s21_10ns_db s21_50ns_db s21_100ns_db s21_150ns_db s21_200ns_db s21_300ns_db s21_400ns_db s21_600ns_db s21_800ns_db s21_final_db )
set gains = ( )
let k = 1
foreach start $starts
  let stop = $start + span
  meas tran i_part integ in_phase from=$start to=$&stop
  meas tran q_part integ quadrature from=$start to=$&stop
  let s21 = db(4*sqrt(i_part^2 + q_part^2)/(span*emf))
  set name = $names[$&k]
  echo $name = $&s21
  set gains = ( $gains $&s21 )
  let k = k + 1
end

* TURN-ON IN CW GAIN
* The last window after en rises whose S21 lies more than 0.5 dB from the final window's
set after = ( 0 10 50 100 150 200 300 400 600 800 )
let unsettled = 0
let k = 2
while k lt 11
  let gap = abs($gains[$&k] - $gains[11])
  if gap gt 0.5
    let unsettled = $after[$&k]
  end
  let k = k + 1
end
echo cw_unsettled_after_ns = $&unsettled
rusage totalcputime
.endc
.end

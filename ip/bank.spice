* Output tank capacitor bank

* One bank unit. The pull-up holds the open switch's drain at vdd, so its junction stays reverse-biased under the tank swing.
.subckt bank_unit vdd vss tank trim
xcu tank sw cap_cmim w=11.3u l=11.3u                  ; 0.19 pF, 5.5% of the tank capacitance, a 2.4% step
xms sw trim vss vss sg13_lv_nmos w=54u l=0.13u ng=2
+ as=18.36p ad=10.26p ps=109.36u pd=54.76u           ; 12 ohm on, keeps the unit's Q near 50, drain shared by both fingers
xmp sw trim vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u              ; about 1 Mohm, weak enough not to load the tank
.ends bank_unit

.subckt bank vdd vss tank trim0 trim1 trim2

* FIXED PART
* One MIM is at most 30 um a side, so the fixed part is four equal squares.
xcfix1 tank vss cap_cmim w=16.3u l=16.3u              ; 1.6 pF in all, centres code 3 on the extracted tank in its package with bank_l2 off
xcfix2 tank vss cap_cmim w=16.3u l=16.3u              ; a quarter of the fixed part
xcfix3 tank vss cap_cmim w=16.3u l=16.3u              ; a quarter of the fixed part
xcfix4 tank vss cap_cmim w=16.3u l=16.3u              ; a quarter of the fixed part

* BINARY UNITS
xu0 vdd vss tank trim0 bank_unit
xu1a vdd vss tank trim1 bank_unit
xu1b vdd vss tank trim1 bank_unit
xu2a vdd vss tank trim2 bank_unit
xu2b vdd vss tank trim2 bank_unit
xu2c vdd vss tank trim2 bank_unit
xu2d vdd vss tank trim2 bank_unit
.ends bank

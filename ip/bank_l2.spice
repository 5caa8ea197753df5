* Second output bank for the 1.2 GHz band

* One unit. Its switch returns to the common node, not to vss, so the band switch carries every unit.
.subckt bank_l2_unit vdd vss tank common trim
xcu tank sw cap_cmim w=9.8u l=9.8u                    ; 0.15 pF, 0.12 pF a step after the open switch, with the L1 unit 2.5% at f2
xms sw trim common vss sg13_lv_nmos w=27u l=0.13u ng=1
+ as=9.18p ad=9.18p ps=54.68u pd=54.68u              ; one L1 finger, 24 ohm on, Q near 70 at f2
xmp sw trim vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u              ; as the L1 pull-up
.ends bank_l2_unit

.subckt bank_l2 vdd vss tank trim0 trim1 trim2 band

* FIXED PART
xcfix1 tank common cap_cmim w=27.4u l=27.4u           ; 2.25 pF with xcfix2, puts code 3 on f2 in the package
xcfix2 tank common cap_cmim w=27.4u l=27.4u           ; second half, each under the 30 um MIM limit

* BINARY UNITS
xu0 vdd vss tank common trim0 bank_l2_unit
xu1a vdd vss tank common trim1 bank_l2_unit
xu1b vdd vss tank common trim1 bank_l2_unit
xu2a vdd vss tank common trim2 bank_l2_unit
xu2b vdd vss tank common trim2 bank_l2_unit
xu2c vdd vss tank common trim2 bank_l2_unit
xu2d vdd vss tank common trim2 bank_l2_unit

* TRIM LINE DECOUPLING
* With band low the common node swings with the tank, and each unit switch's overlap would tie it to
* its trim pin's 1 kohm, a loss of 0.5 mS across the tank. The trim lines are held at AC ground on chip.
xctrim0 trim0 vss cap_cmim w=26u l=26u                ; 1 pF, 130 ohm at f2
xctrim1 trim1 vss cap_cmim w=26u l=26u                ; 1 pF
xctrim2 trim2 vss cap_cmim w=26u l=26u                ; 1 pF

* BAND SWITCH
* Sized at slow_hot with code 7's 3.1 pF through it, where its resistance appears across the tank as w C / Q.
xmband common band vss vss sg13_lv_nmos w=800u l=0.13u ng=8
+ as=182p ad=152p ps=1003.64u pd=803.04u             ; 0.8 ohm at tt, 1.4 ohm at slow_hot, common node on the four inner strips
* The switch's gate-drain overlap would tie the common node to the band pin's 1 kohm, a loss across
* the tank with band low, so the gate is held at AC ground on chip.
xcband1 band vss cap_cmim w=30u l=30u                 ; 2.7 pF with xcband2, 40 ohm at f2
xcband2 band vss cap_cmim w=30u l=30u                 ; second half
xmpband common band vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u              ; holds the common node at vdd with band low, against the off switch's leakage
.ends bank_l2

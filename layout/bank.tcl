set ::bank_fixed_side 16.3      ;# L1 fixed MIM side, sets the extracted tank in its package on code 3
set ::bank_l2_fixed_side 27.4   ;# bank_l2 fixed MIM side, puts code 3 on f2 in the package
set ::bank_l2_unit_side 9.8     ;# bank_l2 unit MIM side
set ::bank_l2_trim_side 26      ;# trim line decoupling MIM side
set ::bank_l2_band_side 30      ;# band gate decoupling MIM side

# Unit geometry shared by both cells
set ::bank_pitch 13.2           ;# unit row height
set ::bank_switch_x 4.6         ;# switch lower left after rotation, y within the unit
set ::bank_switch_y 2.0
set ::bank_centre_x 18.47       ;# switch, unit MIM and tank spine centre
set ::bank_l2_switch_y 3.0      ;# bank_l2 unit switch, raised to make room for its common strip

# Pull-up and its well column, one unit pitch high, shared by the units of both banks.
# The pull-up's drain rises on metal2 to the switched node at sw_top.
proc draw_unit_pullup {pullup_x pullup_y sw_top well_bottom well_top} {
    # PULL-UP
    # Its end contacts sit close to the gate strips, so each leaves along the device axis first.
    rect m1 [expr {$pullup_x + 0.38}] [expr {$pullup_y - 0.05}] [expr {$pullup_x + 0.54}] [expr {$pullup_y + 0.4}]
    rect m1 [expr {$pullup_x + 0.16}] [expr {$pullup_y - 0.75}] [expr {$pullup_x + 0.76}] [expr {$pullup_y - 0.05}]
    rect m2 [expr {$pullup_x + 0.16}] [expr {$pullup_y - 0.75}] [expr {$pullup_x + 0.76}] $sw_top
    rect via1 [expr {$pullup_x + 0.2}] [expr {$pullup_y - 0.7}] [expr {$pullup_x + 0.72}] [expr {$pullup_y - 0.1}]
    rect m1 [expr {$pullup_x + 0.38}] [expr {$pullup_y + 10.96}] [expr {$pullup_x + 0.54}] [expr {$pullup_y + 11.41}]
    rect m1 [expr {$pullup_x + 0.16}] [expr {$pullup_y + 11.41}] [expr {$pullup_x + 1.9}] [expr {$pullup_y + 12.11}]

    # WELL COLUMN
    # Drawn one pitch high from the pull-up's foot, so the units stack into one well and one vdd trunk.
    rect nwell $pullup_x $well_bottom [expr {$pullup_x + 2.15}] $well_top
    rect m1 [expr {$pullup_x + 1.3}] $well_bottom [expr {$pullup_x + 1.9}] $well_top
    rect nsd [expr {$pullup_x + 1.3}] [expr {$well_bottom + 0.3}] [expr {$pullup_x + 1.9}] [expr {$well_top - 0.3}]
    rect nsc [expr {$pullup_x + 1.4}] [expr {$well_bottom + 0.5}] [expr {$pullup_x + 1.8}] [expr {$well_top - 0.5}]
    rect m3 [expr {$pullup_x + 1.0}] $well_bottom [expr {$pullup_x + 2.15}] $well_top
    rect {via1 via2} [expr {$pullup_x + 1.35}] [expr {$well_bottom + 0.3}] [expr {$pullup_x + 1.85}] [expr {$well_top - 0.3}]
}

proc draw_bank_unit {{cell isalna_bank_unit}} {
    global bank_pitch bank_switch_x bank_switch_y bank_centre_x
    load $cell
    box values 0 0 0 0
    set switch_x $bank_switch_x
    set switch_y $bank_switch_y
    set centre $bank_centre_x
    set pullup_x [expr {$switch_x + 27.95}]
    set pullup_y [expr {$switch_y + 0.27}]
    set well_bottom 2.0
    set well_top [expr {$well_bottom + $bank_pitch}]

    # DEVICES
    device cap_cmim unit_cap [expr {$centre - 6.25}] 0.35 {w 11.3 l 11.3}
    # The generator calls the shared middle strip the source, so viasrc puts its vias on sw.
    device sg13_lv_nmos switch $switch_x $switch_y {w 27 l 0.13 nf 2 viasrc 100 viadrn 0 viagate 0 conn_gates 1}
    select cell switch
    rotate 90
    device sg13_lv_pmos pullup $pullup_x $pullup_y {w 0.15 l 10 nf 1 viasrc 0 viadrn 0 viagate 0}
    select cell pullup
    rotate 90
    select clear

    # VSS PLANE
    # The slot keeps 0.65 um round the sw strip, over the 0.6 um wide-metal space.
    rect m3 2.0 0 [expr {$pullup_x + 0.35}] $bank_pitch
    box values [expr {$centre - 6.75}]um [expr {$switch_y - 0.55}]um [expr {$centre + 6.75}]um [expr {$switch_y + 1.87}]um
    erase m3

    # SUBSTRATE TIES
    # Each outer source strip is strapped along its length to the tie beside it.
    foreach {bottom top strap_bottom strap_top} [list \
            [expr {$switch_y - 1.5}] [expr {$switch_y - 0.7}] [expr {$switch_y - 0.7}] [expr {$switch_y + 0.26}] \
            [expr {$switch_y + 2.02}] [expr {$switch_y + 2.82}] [expr {$switch_y + 1.06}] [expr {$switch_y + 2.02}]] {
        rect m1 [expr {$switch_x + 0.44}] $strap_bottom [expr {$switch_x + 27.3}] $strap_top
        rect {psd m1} [expr {$switch_x + 0.6}] $bottom [expr {$switch_x + 27.1}] $top
        rect psc [expr {$switch_x + 0.8}] [expr {$bottom + 0.2}] [expr {$switch_x + 26.9}] [expr {$top - 0.2}]
        rect {via1 via2} [expr {$switch_x + 0.7}] [expr {$bottom + 0.1}] [expr {$switch_x + 27.0}] [expr {$top - 0.1}]
    }

    # SWITCHED NODE
    rect m2 [expr {$switch_x + 0.4}] [expr {$switch_y + 0.1}] [expr {$pullup_x + 0.76}] [expr {$switch_y + 1.22}]
    rect {m3 m4} [expr {$centre - 6.1}] [expr {$switch_y + 0.1}] [expr {$centre + 6.1}] [expr {$switch_y + 1.22}]
    rect {via2 via3 via4} [expr {$centre - 6.0}] [expr {$switch_y + 0.2}] [expr {$centre + 6.0}] [expr {$switch_y + 1.12}]

    # GATE
    # The wire crosses all three trim lines; the bank cell drops the via on its own line.
    rect m1 2.0 [expr {$switch_y + 0.15}] [expr {$switch_x + 0.23}] [expr {$switch_y + 1.17}]
    # The pull-up gate takes trim through the switch's poly from the far end; it draws no current.
    rect m1 [expr {$switch_x + 27.51}] [expr {$switch_y + 0.97}] [expr {$pullup_x + 0.235}] [expr {$switch_y + 1.17}]

    draw_unit_pullup $pullup_x $pullup_y [expr {$switch_y + 1.22}] $well_bottom $well_top

    # TANK
    rect via6 [expr {$centre - 5.45}] 1.15 [expr {$centre + 5.45}] 12.05
}

proc draw_bank_l2_unit {{cell isalna_bank_l2_unit}} {
    global bank_pitch bank_switch_x bank_l2_switch_y bank_centre_x bank_l2_unit_side
    load $cell
    box values 0 0 0 0
    set switch_x $bank_switch_x
    set switch_y $bank_l2_switch_y
    set centre $bank_centre_x
    set pullup_x [expr {$switch_x + 27.95}]
    set pullup_y [expr {$switch_y + 0.27}]
    set well_bottom $switch_y
    set well_top [expr {$well_bottom + $bank_pitch}]
    set side $bank_l2_unit_side
    set plate [expr {$side + 1.2}]

    # DEVICES
    # One finger: the lower strip is the common node, the upper one sw.
    device cap_cmim unit_cap [expr {$centre - $plate / 2}] 0.35 [list w $side l $side]
    device sg13_lv_nmos switch $switch_x $switch_y {w 27 l 0.13 nf 1 viasrc 100 viadrn 100 viagate 0}
    select cell switch
    rotate 90
    device sg13_lv_pmos pullup $pullup_x $pullup_y {w 0.15 l 10 nf 1 viasrc 0 viadrn 0 viagate 0}
    select cell pullup
    rotate 90
    select clear

    # VSS PLANE
    # The slot keeps 0.6 um round the common strip and the sw pad, the wide-metal space.
    rect m3 2.0 0 [expr {$pullup_x + 0.35}] $bank_pitch
    box values 4.4um [expr {$switch_y - 1.35}]um [expr {$pullup_x - 0.45}]um [expr {$switch_y + 2.1}]um
    erase m3

    # SUBSTRATE TIES
    foreach bottom [list [expr {$switch_y - 2.3}] [expr {$switch_y + 2.25}]] {
        set top [expr {$bottom + 0.8}]
        rect {psd m1} [expr {$switch_x + 0.6}] $bottom [expr {$switch_x + 27.1}] $top
        rect psc [expr {$switch_x + 0.8}] [expr {$bottom + 0.2}] [expr {$switch_x + 26.9}] [expr {$top - 0.2}]
        rect {via1 via2} [expr {$switch_x + 0.7}] [expr {$bottom + 0.1}] [expr {$switch_x + 27.0}] [expr {$top - 0.1}]
    }

    # COMMON NODE
    # The strip runs on metal2 to metal4 along the whole finger and joins two metal4 trunks
    # that carry every unit down to the fixed MIMs and the band switch.
    set x1 [expr {$switch_x + 0.4}]
    set x2 [expr {$switch_x + 27.34}]
    set y1 [expr {$switch_y - 0.75}]
    set y2 [expr {$switch_y + 0.25}]
    rect {m2 m4} $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 [expr {$x2 - 0.55}] $y2
    rect {via2 via3} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.65}] [expr {$y2 - 0.1}]
    rect m4 $x1 0 [expr {$x1 + 6.6}] $bank_pitch
    rect m4 [expr {$centre + 6.73}] 0 $x2 $bank_pitch

    # SWITCHED NODE
    set y1 [expr {$switch_y + 0.56}]
    set y2 [expr {$switch_y + 1.5}]
    rect m2 $x1 $y1 [expr {$pullup_x + 0.76}] $y2
    rect {m3 m4} [expr {$centre - 6.1}] $y1 [expr {$centre + 6.1}] $y2
    rect {via2 via3} [expr {$centre - 6.0}] [expr {$y1 + 0.1}] [expr {$centre + 6.0}] [expr {$y2 - 0.1}]
    rect via4 [expr {$centre - 3.5}] [expr {$y1 + 0.1}] [expr {$centre + 3.5}] [expr {$y2 - 0.1}]

    # GATE
    rect m1 2.0 [expr {$switch_y - 0.1}] [expr {$switch_x + 0.23}] [expr {$switch_y + 0.91}]
    # The pull-up gate takes trim from the switch's far gate contact, up and over its drain contact.
    rect m1 [expr {$switch_x + 27.51}] [expr {$switch_y + 0.275}] [expr {$switch_x + 27.71}] [expr {$switch_y + 1.17}]
    rect m1 [expr {$switch_x + 27.51}] [expr {$switch_y + 0.97}] [expr {$pullup_x + 0.235}] [expr {$switch_y + 1.17}]

    draw_unit_pullup $pullup_x $pullup_y $y2 $well_bottom $well_top

    # TANK
    set inner [expr {$plate / 2 - 0.8}]
    rect via6 [expr {$centre - $inner}] 1.15 [expr {$centre + $inner}] [expr {0.35 + $plate - 0.8}]
}

proc draw_bank {{cell isalna_bank}} {
    global bank_fixed_side bank_pitch bank_switch_x bank_switch_y bank_centre_x
    global bank_l2_fixed_side bank_l2_trim_side bank_l2_band_side bank_l2_switch_y
    draw_bank_unit
    draw_bank_l2_unit
    load $cell
    box values 0 0 0 0
    set height 200.0
    set centre $bank_centre_x
    set base 99.0                       ;# lowest unit
    set bits {2 1 2 0 2 1 2}
    set trim_x {2.0 3.0 4.0}
    set gate_y [expr {$bank_switch_y + 0.15}]
    set trim_top [expr {$base + 6 * $bank_pitch + $gate_y + 1.02}]

    # Columns: L1 units and fixed MIMs, bank_l2 units and fixed MIMs, then the band switch
    # and the decoupling MIMs with their via stacks at the right edge.
    set l2_x 36.7
    set l2_centre [expr {$l2_x + $centre}]
    set band_x 73.9                     ;# band switch lower left, fingers upright
    set band_y 15.0                     ;# clear of the vg4 line on metal4
    set band_right [expr {$band_x + 4.38}]
    set plane_x [expr {$band_right + 0.7}]
    set band_plate [expr {$bank_l2_band_side + 1.2}]
    set trim_plate [expr {$bank_l2_trim_side + 1.2}]
    set decap_centre [expr {$band_right + 2.2 + $band_plate / 2}]
    set decap_bottom 8.3
    set decap_top [expr {$decap_bottom + 2 * $band_plate + 3 * $trim_plate + 4 * 0.7}]
    set stack_x [expr {$decap_centre + $band_plate / 2 + 0.6}]
    set line_x [dict create band [expr {$stack_x + 0.2}] trim0 [expr {$stack_x + 0.9}] \
        trim1 [expr {$stack_x + 1.6}] trim2 [expr {$stack_x + 2.3}]]
    set width [expr {$stack_x + 3.3}]

    # RAILS AND VSS PLANES
    # Below the units the planes stay under 30 um wide, the widest metal3 without slits.
    rect m3 0 0 $width 8
    rect m3 0 [expr {$height - 8}] $width $height
    rect m3 2.0 8 31.5 $base
    rect m3 [expr {$l2_x + 2.0}] 8 [expr {$l2_x + 31.5}] $base
    rect m3 $plane_x 8 [expr {$plane_x + 30.0}] $decap_top

    # TRIM LINES
    # Each bit runs up both unit columns and to its decoupling MIM, joined on metal1 under the vss rail.
    set jumper_y {trim0 1.9 trim1 3.3 trim2 4.7 band 6.1}
    set l2_gate_y [expr {$bank_l2_switch_y - 0.1}]
    set l2_trim_top [expr {$base + 6 * $bank_pitch + $l2_gate_y + 1.01}]
    foreach x $trim_x name {trim0 trim1 trim2} {
        set y [dict get $jumper_y $name]
        set far [dict get $line_x $name]
        rect m2 $x 0 [expr {$x + 0.6}] $trim_top
        rect m2 [expr {$l2_x + $x}] $y [expr {$l2_x + $x + 0.6}] $l2_trim_top
        rect m1 $x $y [expr {$far + 0.4}] [expr {$y + 0.6}]
        foreach left [list $x [expr {$l2_x + $x}] $far] {
            rect via1 [expr {$left + 0.05}] [expr {$y + 0.1}] [expr {$left + 0.35}] [expr {$y + 0.5}]
        }
    }

    # BANK UNITS
    # Order 2 1 2 0 2 1 2 puts each bit's units symmetric about the middle row.
    set row 0
    foreach bit $bits {
        set y [expr {$base + $row * $bank_pitch}]
        box position 0um ${y}um
        getcell isalna_bank_unit child 0 0
        box position ${l2_x}um ${y}um
        getcell isalna_bank_l2_unit child 0 0
        set x [lindex $trim_x $bit]
        rect via1 [expr {$x + 0.05}] [expr {$y + $gate_y + 0.1}] [expr {$x + 0.55}] [expr {$y + $gate_y + 0.92}]
        set x [expr {$l2_x + $x}]
        rect via1 [expr {$x + 0.05}] [expr {$y + $l2_gate_y + 0.1}] [expr {$x + 0.55}] [expr {$y + $l2_gate_y + 0.91}]
        incr row
    }

    # FIXED CAPACITORS
    # One bottom plate sheet for all four, stitched down to the vss plane.
    # The stitches skip y 9.5 to 14.5, where the top cell runs the vg4 line on metal4.
    set side $bank_fixed_side
    set plate [expr {$side + 1.2}]
    set top [expr {$base - 0.35}]
    for {set unit 0} {$unit < 4} {incr unit} {
        set y2 [expr {$top - $unit * ($plate + 0.7)}]
        set y1 [expr {$y2 - $plate}]
        device cap_cmim fixed_cap$unit [expr {$centre - $plate / 2}] $y1 [list w $side l $side]
        rect via6 [expr {$centre - $plate / 2 + 0.8}] [expr {$y1 + 0.8}] [expr {$centre + $plate / 2 - 0.8}] [expr {$y2 - 0.8}]
        for {set y [expr {$y1 + 0.6}]} {$y + 1.0 <= $y2 - 0.6} {set y [expr {$y + 3.0}]} {
            if {$y + 1.0 > 9.5 && $y < 14.5} continue
            rect m4 [expr {$centre - $plate / 2 + 0.3}] $y [expr {$centre + $plate / 2 - 0.3}] [expr {$y + 1.0}]
            rect {via3 via4} [expr {$centre - $plate / 2 + 0.4}] [expr {$y + 0.1}] [expr {$centre + $plate / 2 - 0.4}] [expr {$y + 0.9}]
        }
    }
    set fixed_bottom [expr {$top - 4 * $plate - 2.1}]
    rect m5 [expr {$centre - $plate / 2}] $fixed_bottom [expr {$centre + $plate / 2}] $top

    # TANK
    rect m7 [expr {$centre - $plate / 2 + 0.8}] [expr {$fixed_bottom + 0.8}] [expr {$centre + $plate / 2 - 0.8}] [expr {$top - 0.8}]
    rect m7 [expr {$centre - 6.0}] [expr {$top - 0.8}] [expr {$centre + 6.0}] $height
    rect m7 0 170 $width 180

    # BANK_L2 FIXED CAPACITORS
    # Bottom plates on the common node, joined to the unit trunks and the band switch on metal4.
    set side $bank_l2_fixed_side
    set plate [expr {$side + 1.2}]
    set left [expr {$l2_centre - $plate / 2}]
    set right [expr {$l2_centre + $plate / 2}]
    for {set unit 0} {$unit < 2} {incr unit} {
        set y2 [expr {$top - $unit * ($plate + 0.7)}]
        set y1 [expr {$y2 - $plate}]
        device cap_cmim l2_fixed_cap$unit $left $y1 [list w $side l $side]
        rect via6 [expr {$left + 0.8}] [expr {$y1 + 0.8}] [expr {$right - 0.8}] [expr {$y2 - 0.8}]
    }
    set l2_bottom [expr {$top - 2 * $plate - 0.7}]
    rect m5 $left $l2_bottom $right $top
    rect m7 [expr {$left + 0.8}] [expr {$l2_bottom + 0.8}] [expr {$right - 0.8}] [expr {$top - 0.8}]
    rect m7 [expr {$l2_centre - 6.0}] [expr {$top - 0.8}] [expr {$l2_centre + 6.0}] 180

    # COMMON NODE
    # The left unit trunk drops onto the plate sheet; the right one joins a plane that reaches over
    # the band switch. The plane keeps 0.6 um from the left trunk and stays under 30 um wide.
    set trunk_left [expr {$l2_x + $bank_switch_x + 0.4}]
    set trunk_right [expr {$l2_x + $bank_switch_x + 27.34}]
    set plane_left [expr {$band_right + 0.1 - 29.4}]
    rect m4 $trunk_left [expr {$l2_bottom + 0.4}] [expr {$trunk_left + 6.6}] $base
    rect m4 [expr {$l2_centre + 6.73}] [expr {$top - 1.0}] $trunk_right $base
    rect m4 $plane_left [expr {$l2_bottom + 0.4}] [expr {$band_right + 0.1}] [expr {$top - 0.35}]
    for {set y [expr {$l2_bottom + 0.6}]} {$y + 1.0 <= $top - 0.6} {set y [expr {$y + 3.0}]} {
        rect via4 [expr {$trunk_left + 0.1}] [expr {$y + 0.1}] [expr {$trunk_left + 6.5}] [expr {$y + 0.9}]
        rect via4 [expr {$plane_left + 0.1}] [expr {$y + 0.1}] [expr {$right - 0.4}] [expr {$y + 0.9}]
    }

    # BAND SWITCH
    # Eight upright fingers of 100 um between the common plane above and the vss planes beside it.
    # Metal3 straps cross the strips every 2.5 um: the even ones take strips 0, 2, 4, 6 and 8 to vss,
    # the odd ones lift the four drain strips between them to metal4.
    device sg13_lv_nmos band_switch $band_x $band_y {w 100 l 0.13 nf 8 viasrc 100 viadrn 100 viagate 0 conn_gates 1}
    foreach x [list [expr {$band_x - 1.5}] [expr {$band_right + 0.7}]] {
        rect {psd m1} $x [expr {$band_y + 0.37}] [expr {$x + 0.8}] [expr {$band_y + 100.37}]
        rect psc [expr {$x + 0.2}] [expr {$band_y + 0.57}] [expr {$x + 0.6}] [expr {$band_y + 100.17}]
        rect {via1 via2} [expr {$x + 0.1}] [expr {$band_y + 0.47}] [expr {$x + 0.7}] [expr {$band_y + 100.27}]
    }
    rect m4 [expr {$band_x - 0.1}] [expr {$band_y + 0.5}] [expr {$band_right + 0.1}] [expr {$band_y + 100.2}]
    set strap 0
    for {set y [expr {$band_y + 0.6}]} {$y + 1.6 <= $band_y + 100.2} {set y [expr {$y + 2.5}]} {
        set common [expr {$strap % 2}]
        if {$common} {
            rect m3 [expr {$band_x - 0.05}] $y [expr {$band_right + 0.05}] [expr {$y + 1.6}]
            rect via3 [expr {$band_x + 0.1}] [expr {$y + 0.1}] [expr {$band_right - 0.1}] [expr {$y + 1.5}]
        } else {
            rect m3 [expr {$band_x - 1.5}] $y [expr {$plane_x + 0.5}] [expr {$y + 1.6}]
        }
        for {set finger $common} {$finger <= 8} {incr finger 2} {
            set x [expr {$band_x + 0.05 + 0.51 * $finger}]
            rect via2 $x [expr {$y + 0.1}] [expr {$x + 0.2}] [expr {$y + 1.5}]
        }
        incr strap
    }

    # band line up to the lower gate bar
    set band_line [expr {$band_x + 2.0}]
    rect m2 $band_line 0 [expr {$band_line + 0.6}] [expr {$band_y - 0.05}]
    rect m1 $band_line [expr {$band_y - 0.5}] [expr {$band_line + 0.6}] [expr {$band_y + 0.23}]
    rect via1 [expr {$band_line + 0.05}] [expr {$band_y - 0.45}] [expr {$band_line + 0.55}] [expr {$band_y - 0.15}]
    set y [dict get $jumper_y band]
    set far [dict get $line_x band]
    rect m1 $band_line $y [expr {$far + 0.4}] [expr {$y + 0.6}]
    foreach x [list $band_line $far] {
        rect via1 [expr {$x + 0.05}] [expr {$y + 0.1}] [expr {$x + 0.35}] [expr {$y + 0.5}]
    }

    # BAND PULL-UP
    # Above the switch, gate on the upper gate bar, in a well merged with the unit column's
    # so that the column's tie holds it at vdd.
    set pullup_x [expr {$band_x + 0.6}]
    set pullup_y [expr {$band_y + 101.3}]
    device sg13_lv_pmos band_pullup $pullup_x $pullup_y {w 0.15 l 2 nf 1 viasrc 0 viadrn 0 viagate 0}
    rect nwell [expr {$l2_x + 34.3}] $pullup_y [expr {$pullup_x + 3.36}] [expr {$pullup_y + 0.92}]
    rect m1 $band_line [expr {$band_y + 100.51}] [expr {$band_line + 0.6}] [expr {$pullup_y + 0.235}]
    # drain to the common plane, source to the unit column's vdd trunk
    rect m1 [expr {$pullup_x + 2.77}] [expr {$pullup_y + 0.38}] [expr {$pullup_x + 4.0}] [expr {$pullup_y + 0.54}]
    stack 1 4 [expr {$pullup_x + 3.4}] [expr {$pullup_y + 0.1}] [expr {$pullup_x + 4.0}] [expr {$pullup_y + 0.8}]
    rect m4 [expr {$band_right - 1.0}] [expr {$band_y + 100.0}] [expr {$pullup_x + 4.0}] [expr {$pullup_y + 0.8}]
    rect m1 [expr {$pullup_x - 0.6}] [expr {$pullup_y + 0.38}] [expr {$pullup_x + 0.59}] [expr {$pullup_y + 0.54}]
    stack 1 3 [expr {$pullup_x - 0.6}] [expr {$pullup_y + 0.1}] $pullup_x [expr {$pullup_y + 0.8}]
    rect m3 [expr {$l2_x + 34.7}] [expr {$pullup_y + 0.1}] $pullup_x [expr {$pullup_y + 0.8}]

    # DECOUPLING CAPACITORS
    # Trim lines and band gate held at AC ground, bottom plates stitched to the vss plane,
    # top plates out to a via stack on their own line at the right edge.
    set y1 $decap_bottom
    foreach {name net plate_side} [list xcband1 band $bank_l2_band_side xcband2 band $bank_l2_band_side \
            xctrim0 trim0 $bank_l2_trim_side xctrim1 trim1 $bank_l2_trim_side xctrim2 trim2 $bank_l2_trim_side] {
        set plate [expr {$plate_side + 1.2}]
        set left [expr {$decap_centre - $plate / 2}]
        set right [expr {$decap_centre + $plate / 2}]
        set y2 [expr {$y1 + $plate}]
        device cap_cmim $name $left $y1 [list w $plate_side l $plate_side]
        for {set y [expr {$y1 + 0.6}]} {$y + 1.0 <= $y2 - 0.6} {set y [expr {$y + 3.0}]} {
            if {$y + 1.0 > 9.5 && $y < 14.5} continue
            set x1 [expr {max($left, $plane_x) + 0.3}]
            set x2 [expr {min($right, $plane_x + 30.0) - 0.3}]
            rect m4 $x1 $y $x2 [expr {$y + 1.0}]
            rect {via3 via4} [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.9}]
        }
        set mid [expr {($y1 + $y2) / 2}]
        rect m6 [expr {$right - 2.0}] [expr {$mid - 1.0}] [expr {$stack_x + 2.8}] [expr {$mid + 1.0}]
        stack 3 6 $stack_x [expr {$mid - 1.0}] [expr {$stack_x + 2.8}] [expr {$mid + 1.0}]
        set x [dict get $line_x $net]
        rect via2 $x [expr {$mid - 0.9}] [expr {$x + 0.4}] [expr {$mid + 0.9}]
        dict set line_top $net $mid
        set y1 [expr {$y2 + 0.7}]
    }
    dict for {net x} $line_x {
        rect m2 $x [dict get $jumper_y $net] [expr {$x + 0.4}] [expr {[dict get $line_top $net] + 1.0}]
    }

    # PINS
    pin vss m3 0 0 $width 8
    pin vdd m3 0 [expr {$height - 8}] $width $height
    pin tank m7 [expr {$centre - 6.0}] [expr {$height - 1}] [expr {$centre + 6.0}] $height
    foreach name {trim0 trim1 trim2} x $trim_x {
        pin $name m2 $x 0 [expr {$x + 0.6}] 1
    }
    pin band m2 $band_line 0 [expr {$band_line + 0.6}] 1
    # read by the core script
    set ::bank_width $width
    set ::bank_band_x $band_line
}

set ::bank_fixed_side 20.1      ;# fixed MIM side, sets the extracted tank on code 3

# Unit geometry shared by both cells
set ::bank_pitch 13.2           ;# unit row height
set ::bank_switch_x 4.6         ;# switch lower left after rotation, y within the unit
set ::bank_switch_y 2.0
set ::bank_centre_x 18.47       ;# switch, unit MIM and tank spine centre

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

    # PULL-UP
    # Its end contacts sit close to the gate strips, so each leaves along the device axis first.
    rect m1 [expr {$pullup_x + 0.38}] [expr {$pullup_y - 0.05}] [expr {$pullup_x + 0.54}] [expr {$pullup_y + 0.4}]
    rect m1 [expr {$pullup_x + 0.16}] [expr {$pullup_y - 0.75}] [expr {$pullup_x + 0.76}] [expr {$pullup_y - 0.05}]
    rect m2 [expr {$pullup_x + 0.16}] [expr {$pullup_y - 0.75}] [expr {$pullup_x + 0.76}] [expr {$switch_y + 1.22}]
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

    # TANK
    rect via6 [expr {$centre - 5.45}] 1.15 [expr {$centre + 5.45}] 12.05
}

proc draw_bank {{cell isalna_bank}} {
    global bank_fixed_side bank_pitch bank_switch_x bank_switch_y bank_centre_x
    draw_bank_unit
    load $cell
    box values 0 0 0 0
    set width 36.7
    set height 200.0
    set centre $bank_centre_x
    set base 99.0                       ;# lowest unit
    set bits {2 1 2 0 2 1 2}
    set trim_x {2.0 3.0 4.0}
    set gate_y [expr {$bank_switch_y + 0.15}]
    set trim_top [expr {$base + 6 * $bank_pitch + $gate_y + 1.02}]

    # RAILS AND VSS PLANE
    # Below the units the plane stays under 30 um wide, the widest metal3 without slits.
    rect m3 0 0 $width 8
    rect m3 0 [expr {$height - 8}] $width $height
    rect m3 2.0 8 31.5 $base

    # TRIM LINES
    foreach x $trim_x {
        rect m2 $x 0 [expr {$x + 0.6}] $trim_top
    }

    # BANK UNITS
    # Order 2 1 2 0 2 1 2 puts each bit's units symmetric about the middle row.
    set row 0
    foreach bit $bits {
        set y [expr {$base + $row * $bank_pitch}]
        box position 0um ${y}um
        getcell isalna_bank_unit child 0 0
        set x [lindex $trim_x $bit]
        rect via1 [expr {$x + 0.05}] [expr {$y + $gate_y + 0.1}] [expr {$x + 0.55}] [expr {$y + $gate_y + 0.92}]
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

    # PINS
    pin vss m3 0 0 $width 8
    pin vdd m3 0 [expr {$height - 8}] $width $height
    pin tank m7 [expr {$centre - 6.0}] [expr {$height - 1}] [expr {$centre + 6.0}] $height
    foreach name {trim0 trim1 trim2} x $trim_x {
        pin $name m2 $x 0 [expr {$x + 0.6}] 1
    }
}

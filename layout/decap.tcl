set ::decap_width 63.2

# Substrate tie column on metal1, from the vss rail to the vdd rail
proc decap_tie {x1 x2} {
    rect {psd metal1} $x1 2.0 $x2 198.0
    rect psc [expr {$x1 + 0.2}] 2.2 [expr {$x2 - 0.2}] 197.8
}

proc draw_decap {} {
    global decap_width
    load isalna_decap
    box values 0 0 0 0
    set width $decap_width
    set height 200

    # Switch at the left edge, then the two halves of the gate capacitance.
    # A tie column on each side of every device keeps all N+ within 14 um of a tie.
    set switch_x 2.6
    set switch_bottom 16.6
    set switch_top [expr {$switch_bottom + 125.0}]
    set cap_y 100.0
    set cap_bottom [expr {$cap_y - 78.75}]
    set cap_top [expr {$cap_y + 78.75}]
    set ties {0.64 1.44 3.76 4.56 32.76 33.56 61.76 62.56}
    set caps {18.66 47.66}

    # RAILS
    rect metal3 0 0 $width 8
    rect metal3 0 [expr {$height - 8}] $width $height

    # DEVICES
    # Both ends of every gate are contacted, which quarters the poly's share of the series resistance.
    foreach cx $caps name {cap_a cap_b} {
        device_at sg13_lv_nmos $name $cx $cap_y {w 157.5 l 5 nf 5 conn_gates 1 viagate 0}
    }
    # The generator calls the middle strip the source, so viasrc lifts the drain to metal2 alone.
    # With no top contact it centres its bounding box, which reaches 0.19 um further below the
    # channel than above it.
    device_at sg13_lv_nmos switch $switch_x [expr {($switch_bottom + $switch_top) / 2.0 - 0.095}] \
        {w 125 l 0.13 nf 2 conn_gates 1 topc 0 viagate 0 viasrc 100 viadrn 0}

    # SUBSTRATE TIES
    foreach {x1 x2} $ties {
        decap_tie $x1 $x2
    }
    foreach {x1 x2} [lrange $ties 2 end] {
        stack 1 3 $x1 2.0 $x2 7.0
    }

    # SWITCH SOURCES
    # Each outer strip is strapped along its length to the tie beside it.
    set strap_bottom [expr {$switch_bottom + 0.15}]
    set strap_top [expr {$switch_top - 0.07}]
    rect metal1 1.44 $strap_bottom [expr {$switch_x - 0.5}] $strap_top
    rect metal1 [expr {$switch_x + 0.5}] $strap_bottom 3.76 $strap_top

    # The left tie rises on metal2 and metal3 from the vss rail to the top of the switch.
    rect via1 0.74 2.1 1.34 [expr {$strap_top - 0.1}]
    rect via2 0.74 2.1 1.5 [expr {$strap_top - 0.1}]
    rect metal2 0.64 2.0 1.6 $strap_top
    rect metal3 0.64 0 1.6 $strap_top

    # BOTTOM PLATE
    # Metal2 over every strip of both halves and the switch drain, one plate a half, since the
    # kit asks for slits in metal wider than 30 um. Bridges over the middle tie join the plates,
    # and the right tie reaches metal3 through holes every 6 um along the switch.
    set plate_left [expr {$switch_x - 0.1}]
    rect metal2 $plate_left [expr {$switch_bottom - 0.03}] 3.16 $strap_top
    rect metal2 $plate_left [expr {$cap_bottom + 0.75}] 5.2 $strap_top
    foreach cx $caps {
        rect metal2 [expr {$cx - 13.55}] [expr {$cap_bottom + 0.03}] [expr {$cx + 13.55}] [expr {$cap_top - 0.03}]
    }
    for {set bridge 28.0} {$bridge < $cap_top - 8.0} {set bridge [expr {$bridge + 20.0}]} {
        rect metal2 [expr {[lindex $caps 0] + 13.5}] $bridge [expr {[lindex $caps 1] - 13.5}] [expr {$bridge + 4.0}]
    }
    for {set band 24.0} {$band + 1.0 < $switch_top} {set band [expr {$band + 6.0}]} {
        box values 3.16um [expr {$band - 0.6}]um 5.2um [expr {$band + 1.6}]um
        erase metal2
        rect metal3 0.64 $band 4.56 [expr {$band + 1.0}]
        stack 1 4 3.76 $band 4.56 [expr {$band + 1.0}]
    }

    # GATES TO VDD
    # The generator's gate bars are widened away from the strips and lifted to a metal3 plane
    # over each half, which joins the vdd rail.
    foreach cx $caps {
        set x1 [expr {$cx - 13.45}]
        set x2 [expr {$cx + 13.45}]
        rect metal1 $x1 [expr {$cap_bottom - 1.65}] $x2 [expr {$cap_bottom - 0.115}]
        rect metal1 $x1 [expr {$cap_top + 0.115}] $x2 [expr {$cap_top + 1.65}]
        stack 1 3 [expr {$x1 + 0.1}] [expr {$cap_bottom - 1.65}] [expr {$x2 - 0.1}] [expr {$cap_bottom - 0.65}]
        stack 1 3 [expr {$x1 + 0.1}] [expr {$cap_top + 0.65}] [expr {$x2 - 0.1}] [expr {$cap_top + 1.65}]
        rect metal3 [expr {$cx - 13.46}] 9.0 [expr {$cx + 13.6}] $height
    }
    rect metal3 [expr {[lindex $caps 1] + 13.6}] 9.0 $width $height

    # VSS PLANES
    # Metal4 and metal5 strips, each under the 30 um that needs slits, carry the switch current
    # down to the vss rail. The en stub is cut out of metal4.
    foreach {x1 x2} {0.6 29.6 31.0 60.0} {
        rect metal4 $x1 0 $x2 190.0
        rect metal5 $x1 0 $x2 190.0
        rect via3 [expr {$x1 + 0.14}] 0.5 [expr {$x2 - 0.14}] 7.5
    }
    box values 0um 13.4um 3.8um 15.6um
    erase metal4
    rect via4 0.7 0.1 29.5 13.3
    rect via4 0.7 15.7 29.5 189.9
    rect via4 3.9 13.3 29.5 15.7
    rect via4 31.1 0.1 59.9 189.9
    rect via3 0.74 7.5 1.5 13.0
    rect via3 0.74 16.0 1.5 [expr {$strap_top - 0.1}]

    # EN
    # Metal4 stub from the left edge down to the switch's gate bar
    rect metal1 2.2 14.0 3.2 [expr {$switch_bottom - 0.2}]
    stack 1 4 2.2 14.0 3.2 15.0
    rect metal4 0 14.0 3.2 15.0

    # PORTS
    pin vss metal3 0 0 $width 8
    pin vdd metal3 0 [expr {$height - 8}] $width $height
    pin en metal4 0 14.0 1.0 15.0
}

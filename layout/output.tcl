# DETECTOR PASSIVES
set output_xcf 6.0           ;# filter cap side
set output_xcsd 22.63        ;# source cap side, two units
set output_xrbias 29.0       ;# tap resistor length
set output_xrl 170.0         ;# filter load length, drawn as two segments

# Tie ring, its base widened under the vss rail and cut at the listed pin gaps
proc output_ring {x1 y1 x2 y2 {gaps {}}} {
    set base [expr {$y1 + 2.0}]
    foreach layer {psd metal1} {
        rect $layer $x1 $y1 $x2 $base
        rect $layer $x1 [expr {$y2 - 0.8}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + 0.8}] $y2
        rect $layer [expr {$x2 - 0.8}] $y1 $x2 $y2
    }
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$base - 0.2}]
    rect psc [expr {$x1 + 0.2}] [expr {$y2 - 0.6}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    foreach x [list [expr {$x1 + 0.2}] [expr {$x2 - 0.6}]] {
        rect psc $x [expr {$base + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 1.0}]
    }
    foreach {left right} [concat $x1 $gaps $x2] {
        rect metal2 $left [expr {$y1 + 0.1}] $right [expr {$y1 + 1.9}]
        rect via1 $left [expr {$y1 + 0.2}] $right [expr {$y1 + 0.7}]
        rect via2 $left [expr {$y1 + 1.3}] $right [expr {$y1 + 1.8}]
    }
}

# Wide-finger NMOS: even strips to a metal3 bar at the right, odd strips lifted to metal6, gates tied by a stub at the left
proc output_strapped {name fingers finger length cx cy straps} {
    device_at sg13_lv_nmos $name $cx $cy [list w $finger l $length nf $fingers conn_gates 1]
    set half [expr {$fingers * ($length + 0.38) / 2.0}]
    set top [expr {$cy + $finger / 2.0}]
    set bottom [expr {$cy - $finger / 2.0}]
    set bar [expr {$cx + $half + 0.6}]

    rect metal2 [expr {$cx - $half - 1.1}] [expr {$bottom - 0.32}] [expr {$cx - $half - 0.6}] [expr {$top + 0.32}]
    foreach y [list [expr {$top + 0.12}] [expr {$bottom - 0.32}]] {
        rect metal2 [expr {$cx - $half - 1.1}] $y [expr {$cx - $half}] [expr {$y + 0.2}]
    }

    rect metal3 $bar [expr {$bottom + 0.2}] [expr {$bar + 2}] [expr {$top - 0.2}]
    set step [expr {($finger - 0.4 + 0.45) / $straps}]
    for {set strap 0} {$strap < $straps} {incr strap} {
        set y1 [expr {$bottom + 0.2 + $strap * $step}]
        set y2 [expr {$y1 + $step - 0.45}]
        set even [expr {$strap % 2 == 0}]
        if {$even} {
            rect metal3 [expr {$cx - $half - 0.1}] $y1 $bar $y2
        } else {
            rect metal3 [expr {$cx - $half - 0.1}] $y1 [expr {$cx + $half + 0.1}] $y2
            rect via3 [expr {$cx - $half}] [expr {$y1 + 0.2}] [expr {$cx + $half}] [expr {$y2 - 0.2}]
        }
        for {set k [expr {$even ? 0 : 1}]} {$k <= $fingers} {incr k 2} {
            set x [expr {$cx - $half + ($length + 0.38) * $k}]
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
        }
    }
    rect metal4 [expr {$cx - $half - 0.1}] [expr {$bottom + 0.2}] [expr {$cx + $half + 0.1}] [expr {$top - 0.2}]
    stack 4 6 [expr {$cx - $half + 0.3}] [expr {$bottom + 0.5}] [expr {$cx + $half - 0.3}] [expr {$top - 0.5}]
    return $bar
}

# Metal2 from a strip or gate to its metal3 track
proc output_drop {spansName x y1 y2} {
    upvar 1 $spansName spans
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    output_reach spans $y2 $x
}

proc output_reach {spansName y x} {
    upvar 1 $spansName spans
    if {[dict exists $spans $y]} {
        lassign [dict get $spans $y] a b
        dict set spans $y [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $y [list $x $x]
    }
}

proc draw_output {} {
    global output_xcf output_xcsd output_xrbias output_xrl
    load isalna_output
    set width 76
    set height 200

    # RAILS AND RINGS
    rect metal3 0 0 $width 8
    rect metal3 0 [expr {$height - 8}] $width $height
    output_ring 2.1 3.5 21 189.5
    output_ring 22 3.5 73.9 189.5 {68.6 72.9}

    # BUFFER
    # follower at the end of the tank band, drain bar up to vdd
    set cx 13.5
    set cy 177.8
    set bar [output_strapped xm3 6 20 0.13 $cx $cy 4]
    rect metal3 $bar $cy [expr {$bar + 2}] $height
    rect metal2 5 173 11.4 177
    stack 2 7 5 173 9 177
    rect metal7 0 170 9 180
    rect metal6 [expr {$cx - 2.76}] 160 [expr {$cx + 2.76}] 179.5

    # sink, source bar down to vss, gates to the vg4 line
    set cx 8.5
    set cy 21.0
    set bar [output_strapped xm4 4 18 0.3 $cx $cy 6]
    rect metal3 $bar 0 [expr {$bar + 2}] $cy
    rect metal2 3 11 6.3 13
    stack 2 4 3 11 5 13
    rect metal4 0 11 5 13
    rect metal6 6 12 14 80

    # Cout: six 28.58 um units, top plates on fo, bottom plates on rf_out
    set unit 28.58
    set pitch 31.0
    set plate [expr {$unit + 1.2}]
    for {set i 0} {$i < 2} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set unit_x [expr {4.4 + $plate / 2.0 + $pitch * $i}]
            set unit_y [expr {74.72 + $plate / 2.0 + $pitch * $j}]
            device_at cap_cmim xcout$i$j $unit_x $unit_y [list w $unit l $unit]
            if {$i == 0} {
                rect metal6 [expr {$unit_x + 10}] [expr {$unit_y - 3}] [expr {$unit_x + $pitch - 10}] [expr {$unit_y + 3}]
                rect metal5 [expr {$unit_x + 10}] [expr {$unit_y - 5}] [expr {$unit_x + $pitch - 10}] [expr {$unit_y + 5}]
            }
            if {$j < 2} {
                rect metal6 [expr {$unit_x - 3}] [expr {$unit_y + 10}] [expr {$unit_x + 3}] [expr {$unit_y + $pitch - 10}]
                rect metal5 [expr {$unit_x - 5}] [expr {$unit_y + 10}] [expr {$unit_x + 5}] [expr {$unit_y + $pitch - 10}]
            }
        }
    }
    set out_y [expr {74.72 + $plate / 2.0 + $pitch}]

    # back termination below the right column: its upper edge up to the bottom plates, its lower
    # edge up to TopMetal2, which climbs the cell's right edge to the rf_out strap
    set term_y 68.5
    device_at rppd xrterm 51.5 $term_y {w 28 l 1 bar 0 guard 0}
    rect metal2 37.0 [expr {$term_y + 0.6}] 64.0 [expr {$term_y + 3.5}]
    stack 2 5 37.0 [expr {$term_y + 0.6}] 54.0 [expr {$term_y + 3.5}]
    rect metal5 37.0 [expr {$term_y + 0.6}] 54.0 76.0
    rect metal2 56.0 [expr {$term_y - 4.0}] 64.0 [expr {$term_y - 0.6}]
    stack 2 7 56.0 [expr {$term_y - 4.0}] 63.0 [expr {$term_y - 0.8}]
    rect metal7 56.0 [expr {$term_y - 4.0}] $width [expr {$term_y - 0.8}]
    rect metal7 73.8 [expr {$term_y - 4.0}] $width [expr {$out_y + 5}]
    rect metal7 73.8 [expr {$out_y - 5}] $width [expr {$out_y + 5}]

    # DETECTOR
    # Tracks: metal3 lines that the strips of each row drop to on metal2
    set spans [dict create]
    set bottom {vss 5.0 src_bias 14.4 src_det 15.2 src_sub 16.0 bias 16.8 mirror 17.6 filt 18.4}
    set bottomgates {bias 29.8 gate 30.6 en_b 31.4}
    set top {enable_mid 162.4 active 163.2 vss 164.0 ref_top 164.8 en_b 165.6 test_out 166.4 buf 167.2 filt 168.0 mirror 168.8 vdd 169.6}
    set topgates {en 179.6 mirror 180.4 en_b 181.2 test_en 182.0 filt 182.8 active 183.5}

    # Rows: bias copy, detector and offset sink as A B C C B A, the mirror as 3 1 2 3 3 2 1 3
    set rows {}
    set cy 24.6
    set nets {xmb {src_bias bias bias} xmd {src_det mirror gate} xmsub {src_sub filt bias}}
    foreach name {xmb xmd xmsub xmsub xmd xmb} index {0 1 2 3 4 5} {
        lassign [dict get $nets $name] source drain gate
        set strips [expr {$index < 3 ? [list $source $drain] : [list $drain $source]}]
        lappend rows ${name}_$index sg13_lv_nmos 8 0.13 1 [expr {38.0 + 2.2 * $index}] $cy $strips $gate $bottom $bottomgates
    }
    lappend rows xpd sg13_lv_nmos 0.5 0.13 1 53.6 $cy {bias vss} en_b $bottom $bottomgates
    set cy 175.0
    set drains {xmp1 mirror xmp2 filt xmp3 buf}
    foreach name {xmp3 xmp1 xmp2 xmp3 xmp3 xmp2 xmp1 xmp3} index {0 1 2 3 4 5 6 7} {
        set drain [dict get $drains $name]
        set strips [expr {$index < 4 ? [list $drain vdd] : [list vdd $drain]}]
        lappend rows ${name}_$index sg13_lv_pmos 4 1 1 [expr {30.0 + 3.0 * $index}] $cy $strips mirror $top $topgates
    }
    foreach {name device w l nf cx strips gate} {
        xactive_n sg13_lv_nmos 0.5 0.13 1 23.5 {active vss} en_b
        xnand_test sg13_lv_nmos 1 0.13 1 24.6 {en_b enable_mid} test_en
        xnand_en sg13_lv_nmos 1 0.13 1 25.7 {enable_mid vss} en
        xtn sg13_lv_nmos 4 0.13 1 26.8 {test_out buf} active
        xpu sg13_lv_pmos 0.5 0.13 1 53.2 {mirror vdd} active
        xnand_en_p sg13_lv_pmos 1 0.13 1 54.25 {en_b vdd} en
        xpen sg13_lv_pmos 1 0.13 1 55.3 {ref_top vdd} en_b
        xactive_p sg13_lv_pmos 1 0.13 1 56.35 {active vdd} en_b
        xnand_test_p sg13_lv_pmos 1 0.13 1 57.4 {en_b vdd} test_en
        xtp sg13_lv_pmos 8 0.13 1 59.4 {test_out buf} en_b
        xsf sg13_lv_pmos 8 0.2 2 63.8 {buf vss buf} filt
    } {
        lappend rows $name $device $w $l $nf $cx $cy $strips $gate $top $topgates
    }

    # The kit's 0.5 um devices put their strip vias too near the gate via, so their strips get vias of ours lower down
    set narrow {viasrc 0 viadrn 0}
    foreach {name device w l nf cx cy strips gate below above} $rows {
        device_at $device $name $cx $cy [dict merge [list w $w l $l nf $nf conn_gates [expr {$nf > 1}] botc 0] [expr {$w < 1 ? $narrow : {}}]]
        set pitch [expr {$l + 0.38}]
        set k 0
        foreach net $strips {
            set x [expr {$cx - $nf * $pitch / 2.0 + $k * $pitch}]
            if {$w < 1} {
                rect via1 [expr {$x - 0.1}] [expr {$cy - 0.23}] [expr {$x + 0.1}] [expr {$cy - 0.03}]
                output_drop spans $x [expr {$cy - 0.18}] [dict get $below $net]
            } else {
                output_drop spans $x [expr {$cy - $w / 2.0}] [dict get $below $net]
            }
            incr k
        }
        if {$nf > 1} {
            rect metal2 [expr {$cx - 0.36}] [expr {$cy + $w / 2.0}] [expr {$cx + 0.36}] [expr {$cy + $w / 2.0 + 0.27}]
        }
        output_drop spans $cx [expr {$cy + $w / 2.0 + 0.4}] [dict get $above $gate]
    }

    # dummies at both ends of the bottom row, gates jogged down to vss
    foreach cx {35.8 51.2} {
        device_at sg13_lv_nmos dummy_[expr {$cx < 40 ? 0 : 1}] $cx 24.6 {w 8 l 0.13 nf 1 botc 0}
        foreach x [list [expr {$cx - 0.255}] [expr {$cx + 0.255}]] {
            output_drop spans $x 20.6 [dict get $bottom vss]
        }
        rect metal2 [expr {$cx - 0.9}] 29.2 [expr {$cx + 0.1}] 29.5
        rect metal2 [expr {$cx - 0.1}] 28.8 [expr {$cx + 0.1}] 29.5
        output_drop spans [expr {$cx - 0.8}] 29.4 [dict get $bottom vss]
    }

    # latch-up tie below the bottom row
    rect {psd metal1} 22.8 11.6 53.0 12.4
    rect psc 23.0 11.8 52.8 12.2

    # wells: one for the vdd devices, one for xsf tied to its source
    rect nwell 28.3 170.0 60.5 185.4
    rect nsd 28.9 184.0 59.9 184.8
    rect metal1 28.9 184.0 59.9 184.8
    rect nsc 29.1 184.2 59.7 184.6
    foreach x {29.0 57.5} {
        stack 1 3 $x 184.0 [expr {$x + 2}] 184.8
        rect metal3 $x 184.0 [expr {$x + 2}] $height
    }
    rect nwell 61.8 170.0 67.0 180.0
    rect nsd 65.6 171.0 66.4 179.0
    rect metal1 65.6 171.0 66.4 179.0
    rect nsc 65.8 171.2 66.2 178.8
    rect metal1 64.2 174.7 65.8 175.3

    # supplies of the rows
    rect metal4 60.9 169.45 61.5 $height
    rect via3 61.0 169.45 61.4 169.75
    rect via3 61.0 193.0 61.4 199.0
    output_reach spans 169.6 61.2
    stack 1 3 22.0 163.6 22.8 164.4
    output_reach spans 164.0 22.4

    # resistors between the rows
    foreach {name x net} {xrsb 55.0 src_bias xrsd 57.0 src_det xrss 59.0 src_sub} {
        device_at rppd $name $x 10.5 {w 0.5 l 5 bar 0 guard 0}
        output_drop spans $x 13.3 [dict get $bottom $net]
        rect metal1 [expr {$x - 0.23}] 5.3 [expr {$x + 0.23}] 7.9
        rect metal2 [expr {$x - 0.18}] 7.2 [expr {$x + 0.18}] 7.95
    }

    set y1 35.5
    set y2 [expr {$y1 + $output_xrbias + 0.86}]
    device_at rppd xrbias 36.0 [expr {($y1 + $y2) / 2.0}] [list w 0.5 l $output_xrbias bar 0 guard 0]
    output_drop spans 36.0 [expr {$y1 + 0.2}] [dict get $bottomgates gate]
    output_drop spans 36.0 [expr {$y2 - 0.2}] [expr {$y2 - 0.7}]

    set y1 36.0
    set y2 [expr {$y1 + 120.86}]
    device_at rppd xrref 34.6 [expr {($y1 + $y2) / 2.0}] {w 0.5 l 120 bar 0 guard 0}
    output_drop spans 34.6 [expr {$y1 + 0.2}] [expr {$y1 + 0.7}]
    output_drop spans 34.6 [expr {$y2 - 0.2}] [dict get $top ref_top]

    set length [expr {$output_xrl / 2.0}]
    set y2 156.0
    set y1 [expr {$y2 - $length - 0.86}]
    foreach name {xrl_0 xrl_1} x {68.8 71.5} {
        device_at rppd $name $x [expr {($y1 + $y2) / 2.0}] [list w 1 l $length bar 0 guard 0]
    }
    rect metal1 68.3 $y1 72.0 [expr {$y1 + 0.45}]
    rect metal1 71.5 [expr {$y2 - 0.45}] 73.5 $y2
    output_drop spans 68.8 [expr {$y2 - 0.2}] [dict get $top filt]

    # test pins up from the bottom edge
    foreach x {69.4 70.8} {
        rect metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 10.4
        stack 2 4 [expr {$x - 0.3}] 9.6 [expr {$x + 0.3}] 10.4
    }

    # en from its pin: west under the cells to the bias, north to the enable gate, east to the decap
    rect metal2 72.0 0 72.6 9.2
    stack 2 4 72.0 8.6 72.6 9.2
    rect metal4 0 8.6 73.6 9.2
    rect metal4 73.0 14.0 $width 15.0

    # Long lines run on metal4 beside Cout, not under it, to keep rf_out off the detector nodes.
    set hops [list bias [list 36.7 [expr {35.5 + $output_xrbias + 0.16}]]]
    set ends {test_en 10.0 test_out 10.0 src_det 33.0 en 8.9}
    foreach {net x} {active 65.2 filt 66.6 mirror 68.0 test_en 69.4 test_out 70.8 en_b 72.2 en 73.3 bias 33.0 src_det 59.8} {
        set ys {}
        foreach group [list $bottom $bottomgates $top $topgates $hops] {
            if {[dict exists $group $net]} {
                foreach y [dict get $group $net] {
                    lappend ys $y
                    rect via3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
                    output_reach spans $y $x
                }
            }
        }
        if {[dict exists $ends $net]} {
            lappend ys [dict get $ends $net]
        }
        rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # Caps in two rows, plate stacks in the gap between
    set row_top 30.0
    set row_bottom 34.7
    set side 9.6
    device_at cap_cmim xcdet [expr {16.0 + $side / 2.0 + 0.6}] [expr {$row_top - $side / 2.0 - 0.6}] [list w $side l $side]
    rect metal6 13.0 [expr {$row_top - 9.0}] 17.5 [expr {$row_top - 3.0}]
    rect metal5 22.8 [expr {$row_top - 0.5}] 25.2 33.4
    stack 3 5 22.8 30.4 25.2 33.4
    output_reach spans [dict get $bottomgates gate] 24.0

    set side 18.0
    set x [expr {29.0 + $side / 2.0 + 0.6}]
    device_at cap_cmim xcb $x [expr {$row_top - $side / 2.0 - 0.6}] [list w $side l $side]
    stack 4 6 31.8 30.3 34.2 32.9
    rect metal6 31.8 28.5 34.2 32.9
    rect metal5 40.0 2.5 44.0 12.0
    stack 3 5 40.0 2.5 44.0 6.5
    rect metal5 44.0 [expr {$row_top - 0.5}] 47.0 [expr {$row_bottom + 0.5}]

    set side $output_xcf
    set x 53.0
    device_at cap_cmim xcf $x [expr {$row_top - $side / 2.0 - 0.6}] [list w $side l $side]
    rect metal5 47.5 [expr {$row_top - 4.0}] [expr {$x - $side / 2.0}] [expr {$row_top - 1.0}]
    stack 4 6 51.8 30.3 54.2 32.9
    rect metal4 52.7 18.2 53.3 30.3
    rect via3 52.8 18.25 53.2 18.55
    output_reach spans [dict get $bottom filt] 53.0
    rect metal6 51.8 [expr {$row_top - 1.5}] 54.2 32.9

    set side $output_xcsd
    set plate [expr {$side + 1.2}]
    set y [expr {$row_bottom + $plate / 2.0}]
    foreach name {xcsd_0 xcsd_1} x [list [expr {16.0 + $plate / 2.0}] [expr {16.0 + $plate / 2.0 + $plate + 1.67}]] {
        device_at cap_cmim $name $x $y [list w $side l $side]
    }
    set gap [expr {16.0 + $plate}]
    rect metal5 [expr {$gap - 1.0}] [expr {$y - 5}] [expr {$gap + 2.67}] [expr {$y + 5}]
    rect metal6 [expr {$gap - 3.0}] [expr {$y - 3}] [expr {$gap + 4.67}] [expr {$y + 3}]
    stack 4 6 58.6 31.6 61.0 34.4
    rect metal6 58.6 31.6 61.0 37.0

    # tracks, as far as their drops reach
    dict for {y span} $spans {
        lassign $span a b
        rect metal3 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$b + 0.3}] [expr {$y + 0.2}]
    }

    # PORTS
    pin vss metal3 0 0 $width 8
    pin vdd metal3 0 [expr {$height - 8}] $width $height
    pin tank metal7 0 170 1 180
    pin vg4 metal4 0 11 1 13
    pin rf_out metal7 [expr {$width - 1}] [expr {$out_y - 5}] $width [expr {$out_y + 5}]
    pin test_en metal2 69.1 0 69.7 1
    pin test_out metal2 70.5 0 71.1 1
    pin en metal2 72.0 0 72.6 1
}

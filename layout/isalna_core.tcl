# DRAWING PRIMITIVES
proc rect {layers x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    foreach layer $layers {paint $layer}
}

proc device {generator name x y params} {
    box position ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}[dict merge [sg13g2::${generator}_defaults] {doports 0} $params]
}

proc draw_input {{cell isalna_input}} {
    # Given the cell name lna, it draws the lna alone, without the bias and the replica,
    # so that one rf run can take the lna from its layout and the rest from the schematics.
    load $cell
    box values 0 0 0 0
    set pin {{name layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        select area label
        port make
        select clear
    }}
    set stack {{from to x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        for {set level $from} {$level <= $to} {incr level} {paint m$level}
        for {set level $from} {$level < $to} {incr level} {
            set inset [expr {$level == 5 ? 0.35 : 0.0}]
            box values [expr {$x1 + $inset}]um [expr {$y1 + $inset}]um [expr {$x2 - $inset}]um [expr {$y2 - $inset}]um
            paint via$level
        }
    }}
    set ring {{x1 y1 x2 y2} {
        foreach {left bottom right top} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                                             $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
            rect {psd m1} $left $bottom $right $top
            rect psc [expr {min($left + 0.17, $right - 0.33)}] [expr {min($bottom + 0.17, $top - 0.33)}] \
                [expr {max($right - 0.17, $left + 0.33)}] [expr {max($top - 0.17, $bottom + 0.33)}]
        }
    }}
    set jumper {{x y1 y2 args} {
        box values [expr {$x - 0.3}]um [expr {$y1 - 0.3}]um [expr {$x + 0.3}]um [expr {$y2 + 0.3}]um
        paint m4
        foreach y [list $y1 $y2 {*}$args] {
            box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
            paint via3
        }
    }}

    # One finger a slot, all on one gate net but the dummies (tag x), which tie their gate
    # to their source strip. Drains meet their metal3 lines on the gate side, sources on the other.
    set row {{generator prefix l w x0 y0 pitch tags nets lines side} {
        lassign [expr {$generator eq "sg13_lv_pmos" ? {0.31 0.31} : {0.0 0.18}}] dx dy
        set half [expr {max($l / 2.0, 0.15)}]
        set gates {}
        set slot 0
        foreach tag $tags {
            set ax [expr {$x0 + $slot * $pitch}]
            device $generator $prefix$slot [expr {$ax - $dx}] [expr {$y0 - $dy}] \
                [list w $w l $l nf 1 topc 0 botc 0 viagate 0]
            set gx [expr {$ax + 0.34 + $l / 2.0}]
            set strips [list [expr {$ax + 0.15}] [expr {$ax + $l + 0.53}]]
            set toward [expr {$tag eq "x" ? -$side : $side}]
            set edge [expr {$toward > 0 ? $y0 + $w : $y0}]
            if {$l < 0.3} {
                rect poly [expr {$gx - 0.15}] [expr {$edge + $toward * 0.07}] \
                    [expr {$gx + 0.15}] [expr {$edge + $toward * 0.37}]
            } else {
                rect poly [expr {$gx - $l / 2.0}] $edge [expr {$gx + $l / 2.0}] [expr {$edge + $toward * 0.37}]
            }
            rect pc [expr {$gx - $half + 0.07}] [expr {$edge + $toward * 0.14}] \
                [expr {$gx + $half - 0.07}] [expr {$edge + $toward * 0.30}]
            rect m1 [expr {$gx - $half}] [expr {$edge + $toward * 0.115}] \
                [expr {$gx + $half}] [expr {$edge + $toward * 0.325}]
            if {$tag eq "x"} {
                set sx [lindex $strips 1]
                rect m1 [expr {$gx - $half}] [expr {$edge + $toward * 0.115}] \
                    [expr {$sx + 0.15}] [expr {$edge + $toward * 0.325}]
                rect m1 [expr {$sx - 0.15}] [expr {$edge - $toward * 0.1}] [expr {$sx + 0.15}] [expr {$edge + $toward * 0.2}]
            } else {
                lappend gates $gx
            }
            foreach sx $strips net [dict get $nets $tag] {
                set line [dict get $lines $net]
                rect m2 [expr {$sx - 0.1}] [expr {$y0 + $w / 2.0}] \
                    [expr {$sx + 0.1}] [expr {$line + ($line > $y0 ? 0.25 : -0.25)}]
                rect via2 [expr {$sx - 0.1}] [expr {$line - 0.2}] [expr {$sx + 0.1}] [expr {$line + 0.2}]
            }
            incr slot
        }
        set edge [expr {$side > 0 ? $y0 + $w : $y0}]
        rect m1 [expr {[lindex $gates 0] - $half}] [expr {$edge + $side * 0.115}] \
            [expr {[lindex $gates end] + $half}] [expr {$edge + $side * 0.325}]
    }}

    # LNA ARRAY
    # One diffusion row of M1 and M2 fingers sharing the d1 strips, then the replica pair.
    # Gate roles: lower (row 1, next to the diffusion), upper (row 2), dummy (to the ring),
    # shorted (to the outer strip, so that LVS drops it).
    # Strip roles: ls down to its plate, tank up to its plate, d1 joined on metal3.
    set finger 12.0                         ;# eight fingers a device keep the extracted RF model cheap
    set units [expr {int(48 / $finger)}]
    set pitch 0.51                          ;# the generator's pitch at 0.13 um
    set yb 187.7                            ;# puts the tank plate under the tank band
    set yt [expr {$yb + $finger}]
    set main_x 60.0
    set main_gates [list shorted]
    set main_strips [list ls]
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend main_gates lower upper upper lower
        lappend main_strips ls d1 tank d1
    }
    lappend main_gates shorted
    lappend main_strips ls ls
    set main_strip0 [expr {$main_x + 0.15}]
    set main_end [expr {$main_strip0 + (4 * $units + 2) * $pitch}]
    set g_link [expr {$main_strip0 - 0.61}]                          ;# M1 gate rows meet here
    set gap_link [expr {$main_end + 0.75}]                            ;# M2 gate rows, vcas
    set replica_x [expr {$gap_link + 0.5}]
    set supply_link [expr {$replica_x + 0.15 + 4 * $pitch + 0.75}]    ;# replica cascode gate, vdd
    set arrays [list lna_array $main_x $main_gates $main_strips $g_link $gap_link]
    if {$cell ne "lna"} {
        lappend arrays replica_array $replica_x {shorted upper lower dummy} {vg1 vg1 mid vss vss} \
            $replica_x $supply_link
    }
    set strip_y {ls {-3.0 0} tank {0 3.0} d1 {0 0} vss {-1.9 0} vg1 {-3.0 0.4} mid {0 0}}

    foreach {name x0 gates strips lower_from upper_link} $arrays {
        device sg13_lv_nmos $name $x0 [expr {$yb - 0.18}] \
            [list w $finger l 0.13 nf [llength $gates] topc 0 botc 0 viagate 0]
        set lower_x {}
        set upper_x {}
        set j 0
        foreach role $gates {
            set gx [expr {$x0 + 0.405 + $j * $pitch}]
            set next [lindex $gates [expr {$j + 1}]]
            lappend ${role}_x $gx
            foreach side {1 -1} edge [list $yt $yb] {
                set y1 [expr {$edge + $side * 0.07}]
                switch $role {
                    lower {
                        set y2 [expr {$edge + $side * 0.37}]
                        rect poly [expr {$gx - 0.15}] $y1 [expr {$gx + 0.15}] $y2
                        if {$next eq "lower"} {rect poly $gx $y1 [expr {$gx + $pitch}] $y2}
                        rect pc [expr {$gx - 0.08}] [expr {$edge + $side * 0.14}] \
                            [expr {$gx + 0.08}] [expr {$edge + $side * 0.30}]
                    }
                    upper {
                        set y2 [expr {$edge + $side * 0.76}]
                        rect poly [expr {$gx - 0.15}] $y1 [expr {$gx + 0.15}] $y2
                        if {$next eq "upper"} {
                            rect poly $gx [expr {$edge + $side * 0.46}] [expr {$gx + $pitch}] $y2
                        }
                        rect pc [expr {$gx - 0.08}] [expr {$edge + $side * 0.53}] \
                            [expr {$gx + 0.08}] [expr {$edge + $side * 0.69}]
                    }
                    shorted {
                        if {$side == -1} {
                            set sx [expr {$gx + ($j == 0 ? -0.255 : 0.255)}]
                            rect poly [expr {$gx - 0.065}] [expr {$yb - 0.86}] [expr {$gx + 0.065}] $yb
                            rect poly [expr {$gx - 0.15}] [expr {$yb - 1.16}] [expr {$gx + 0.15}] [expr {$yb - 0.86}]
                            rect pc [expr {$gx - 0.08}] [expr {$yb - 1.09}] [expr {$gx + 0.08}] [expr {$yb - 0.93}]
                            rect m1 [expr {min($gx - 0.15, $sx - 0.15)}] [expr {$yb - 1.13}] \
                                [expr {max($gx + 0.15, $sx + 0.15)}] [expr {$yb - 0.895}]
                            rect via1 [expr {$sx - 0.1}] [expr {$yb - 1.115}] [expr {$sx + 0.1}] [expr {$yb - 0.91}]
                        }
                    }
                    dummy {
                        if {$side == 1} {
                            rect poly [expr {$gx - 0.065}] $yt [expr {$gx + 0.065}] [expr {$yt + 0.85}]
                            rect poly [expr {$gx - 0.15}] [expr {$yt + 0.85}] [expr {$gx + 0.15}] [expr {$yt + 1.15}]
                            rect pc [expr {$gx - 0.08}] [expr {$yt + 0.92}] [expr {$gx + 0.08}] [expr {$yt + 1.08}]
                            rect m1 [expr {$gx - 0.15}] [expr {$yt + 0.895}] [expr {$gx + 0.15}] [expr {$yt + 1.4}]
                        }
                    }
                }
            }
            incr j
        }

        # gate rows and links
        if {$lower_from eq ""} {set lower_from [expr {[lindex $lower_x 0] - 0.15}]}
        foreach side {1 -1} edge [list $yt $yb] {
            rect m1 $lower_from [expr {$edge + $side * 0.115}] \
                [expr {[lindex $lower_x end] + 0.15}] [expr {$edge + $side * 0.325}]
            rect m1 [expr {[lindex $upper_x 0] - 0.15}] [expr {$edge + $side * 0.505}] \
                [expr {$upper_link + 0.2}] [expr {$edge + $side * 0.715}]
            rect via1 [expr {$upper_link - 0.1}] [expr {$edge + $side * 0.505}] \
                [expr {$upper_link + 0.1}] [expr {$edge + $side * 0.715}]
        }
        rect m2 [expr {$upper_link - 0.15}] [expr {$yb - 0.765}] [expr {$upper_link + 0.15}] [expr {$yt + 0.765}]

        # strips
        set joined {}
        set k 0
        foreach net $strips {
            set sx [expr {$x0 + 0.15 + $k * $pitch}]
            lassign [dict get $strip_y $net] down up
            rect m2 [expr {$sx - 0.1}] [expr {$yb + $down}] [expr {$sx + 0.1}] [expr {$yt + $up}]
            switch $net {
                d1 {
                    rect via2 [expr {$sx - 0.1}] [expr {$yb + 1.1}] [expr {$sx + 0.1}] [expr {$yt - 1.1}]
                    lappend joined $sx
                }
                ls {rect via2 [expr {$sx - 0.1}] [expr {$yb - 2.95}] [expr {$sx + 0.1}] [expr {$yb - 2.35}]}
                tank {rect via2 [expr {$sx - 0.1}] [expr {$yt + 2.35}] [expr {$sx + 0.1}] [expr {$yt + 2.95}]}
                vss {rect via1 [expr {$sx - 0.1}] [expr {$yb - 1.85}] [expr {$sx + 0.1}] [expr {$yb - 1.45}]}
                vg1 {
                    foreach edge [list $yt $yb] side {1 -1} {
                        rect via1 [expr {$sx - 0.1}] [expr {$edge + $side * 0.12}] \
                            [expr {$sx + 0.1}] [expr {$edge + $side * 0.32}]
                    }
                }
            }
            incr k
        }
        if {$joined ne ""} {
            rect m3 [expr {[lindex $joined 0] - 0.3}] [expr {$yb + 1.0}] [expr {[lindex $joined end] + 0.3}] [expr {$yt - 1.0}]
        }
    }
    rect m1 [expr {$g_link - 0.2}] [expr {$yb - 0.325}] [expr {$g_link + 0.2}] [expr {$yt + 0.325}]

    # tie ring

    apply $ring [expr {$g_link - 1.2}] [expr {$yb - 1.9}] [expr {$supply_link + 1.15}] [expr {$yt + 1.8}]

    # SOURCE, TANK AND GATE PLATES
    rect m3 [expr {$main_strip0 - 0.3}] 171.0 [expr {$main_end + 0.3}] [expr {$yb - 2.25}]
    apply $stack 3 7 [expr {$main_strip0 - 0.3}] 171.0 [expr {$main_end + 0.3}] 185.0
    set tank_x1 [expr {$main_x + 0.15 + 3 * $pitch - 0.3}]
    apply $stack 3 7 $tank_x1 [expr {$yt + 2.2}] [expr {$main_end - 3 * $pitch + 0.3}] 206.0
    rect m7 $tank_x1 196.0 140.0 206.0
    rect via1 [expr {$g_link - 0.15}] 190.2 [expr {$g_link + 0.15}] 191.2
    rect m2 57.0 190.2 [expr {$g_link + 0.15}] 191.2
    apply $stack 2 6 50.5 186.5 57.3 195.0

    # CIN AND CEX
    foreach {name x y} {cin0 3.5 187.5 cin1 26.2 187.5 cin2 3.5 210.2 cin3 26.2 210.2} {
        device cap_cmim $name $x $y {w 20 l 20}
    }
    rect m5 3.5 187.5 51.0 231.4
    rect m6 4.3 207.9 46.6 211.0
    rect m6 23.9 188.3 27.0 230.6
    rect via6 5.0 208.0 46.0 210.9
    rect m7 0.0 205.0 46.6 214.0
    device cap_cmim cex 29.0 163.5 {w 19.5 l 19.5}
    rect m5 49.0 172.0 60.0 180.0
    rect m6 44.0 183.0 57.3 186.5
    rect m7 0.0 171.0 [expr {$main_end + 0.3}] 185.0

    # RG, CASCODE GATE FILTER
    set replica_vg1 [expr {$replica_x + 0.15}]
    device rppd rg 53.0 160.0 {w 0.5 l 19 bar 0 guard 0}
    rect m2 52.9 179.4 53.6 187.0
    rect m2 52.9 156.5 53.6 160.5
    rect via2 52.95 156.55 53.55 157.45
    rect m3 52.9 156.5 94.8 157.5
    if {$cell ne "lna"} {
        rect m2 [expr {$replica_vg1 - 0.1}] 156.5 [expr {$replica_vg1 + 0.1}] $yb
        rect via2 [expr {$replica_vg1 - 0.1}] 156.55 [expr {$replica_vg1 + 0.1}] 157.45
    }
    rect m2 [expr {$gap_link - 0.15}] 162.0 [expr {$gap_link + 0.15}] [expr {$yb - 0.765}]
    rect via2 [expr {$gap_link - 0.15}] 162.05 [expr {$gap_link + 0.15}] 163.45
    rect m3 [expr {$gap_link - 0.15}] 162.0 115.6 163.5
    device cap_cmim ccas 82.0 160.0 {w 25 l 25}
    rect m6 107.0 165.0 113.0 181.0
    rect m3 109.5 162.0 113.0 181.0
    apply $stack 3 6 109.5 165.0 113.0 181.0
    device rppd rcas 115.0 166.0 {w 0.5 l 3.8 bar 0 guard 0}
    rect m2 114.9 162.0 115.6 166.5
    rect via2 114.95 162.05 115.55 163.45
    rect m2 114.9 170.2 115.6 239.5

    # SUPPLIES
    # The vss trunk lands on the right side of the array's tie ring.
    set trunk [expr {$supply_link + 0.65}]
    rect m3 0.0 0.0 140.0 8.0
    rect m3 0.0 232.0 140.0 240.0
    rect m2 [expr {$supply_link - 0.15}] [expr {$yb - 0.765}] [expr {$supply_link + 0.15}] 239.5
    foreach x [list $supply_link 115.25] {
        rect via2 [expr {$x - 0.15}] 232.5 [expr {$x + 0.15}] 239.5
    }
    if {$cell eq "lna"} {
        rect m2 $trunk 0.5 [expr {$trunk + 2.0}] [expr {$yt + 1.8}]
        rect via2 [expr {$trunk + 0.1}] 0.5 [expr {$trunk + 1.9}] 7.5
    } else {
        rect m2 $trunk 150.5 [expr {$trunk + 2.0}] [expr {$yt + 1.8}]
        rect via1 [expr {$trunk + 0.1}] 150.55 [expr {$trunk + 1.9}] 150.95
    }
    rect via1 [expr {$trunk + 0.1}] [expr {$yb - 1.8}] [expr {$trunk + 0.4}] [expr {$yt + 1.7}]
    rect m5 [expr {$trunk + 1.0}] 165.0 82.5 180.0
    apply $stack 2 5 $trunk 166.0 [expr {$trunk + 2.0}] 179.0

    if {$cell ne "lna"} {
        # BIAS: PMOS MIRROR
        # Two rows of 12 um by 2 um fingers around their five drain lines. The diode and unit
        # mirror sit in a common centroid at the middle, the vg1 and vg4 mirrors spread round them.
        # Tags: d xpdiode, u xpunit, c xpcascode, a xpvg1, b xpvg4, x dummy.
        set pmos_nets {d {pgate vdd} u {ngate vdd} c {cascode_bias vdd} a {vg1 vdd} b {vg4 vdd} x {vdd vdd}}
        set pmos_lines {pgate 83.9 ngate 82.9 cascode_bias 81.9 vg1 80.9 vg4 79.9}
        apply $row sg13_lv_pmos mirror_top 2.0 12.0 10.0 85.0 3.2 \
            {x x a c a a a b a a d u u d a a b a a a b a a x} $pmos_nets [dict merge $pmos_lines {vdd 98.0}] -1
        apply $row sg13_lv_pmos mirror_bottom 2.0 12.0 10.0 67.0 3.2 \
            {x a a b a a a b a a d u u d a a b a a a b a a x} $pmos_nets [dict merge $pmos_lines {vdd 66.0}] 1
        rect nwell 8.0 63.6 88.5 100.4
        foreach {y1 y2} {97.5 99.5 64.5 66.5} {rect m3 10.0 $y1 130.0 $y2}
        foreach {y1 y2} {98.9 99.4 64.6 65.1} {
            rect {nsd m1} 10.0 $y1 86.3 $y2
            rect nsc 10.2 [expr {$y1 + 0.17}] 86.1 [expr {$y2 - 0.17}]
            rect {via1 via2} 10.2 $y1 86.1 $y2
        }
        foreach {net y} $pmos_lines {rect m3 10.0 [expr {$y - 0.25}] [expr {$net eq "vg4" ? 104.0 : 95.0}] [expr {$y + 0.25}]}
        rect m1 86.5 79.115 87.3 84.885
        rect m1 80.0 84.675 90.3 84.885
        rect m1 80.0 79.115 87.3 79.325
        apply $stack 1 3 89.8 84.58 90.2 84.98

        # BIAS: CONSTANT-GM PAIR AND CASCODES
        # Unit fingers of 1 um in a common centroid (U xunit, W xwide), cascodes above them
        # (u xcasc_unit, w xcasc_wide, r xcascode_ref). The cascode dummies sit on wide_drain.
        apply $row sg13_lv_nmos pair 0.13 1.0 20.0 105.0 1.2 \
            {x W W W W U W W W U W W U W W W U W W W W x} \
            {U {unit_drain vss} W {wide_drain degen} x {vss vss}} \
            {unit_drain 107.0 wide_drain 108.0 vss 104.0 degen 103.0} 1
        apply $row sg13_lv_nmos cascode 0.5 4.0 12.0 112.0 1.6 \
            {x w w u w w u w w u w w u r u w w u w w u w w u w w x} \
            {u {ngate unit_drain} w {pgate wide_drain} r {cascode_bias cascode_ref} x {wide_drain wide_drain}} \
            {ngate 117.0 pgate 118.0 cascode_bias 119.0 cascode_ref 109.0 wide_drain 110.0 unit_drain 111.0} 1
        foreach {y x1 x2} {107.0 10.2 47.0 108.0 11.0 47.0 110.0 11.0 55.0 111.0 10.2 55.0 109.0 12.0 113.5
                          117.0 12.0 106.0 118.0 12.0 106.0 119.0 12.0 93.5 104.0 8.0 46.5 103.0 20.8 110.0} {
            rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        }
        foreach {x y1 y2} {10.5 107.0 111.0 11.3 108.0 110.0} {
            rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.25}] [expr {$x + 0.15}] [expr {$y2 + 0.25}]
            foreach y [list $y1 $y2] {rect via2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]}
        }
        rect m1 40.0 106.115 91.8 106.325
        apply $stack 1 3 91.3 106.0 91.7 106.44
        rect m1 40.0 116.115 93.3 116.325
        apply $stack 1 3 92.8 116.0 93.2 116.44
        apply $jumper 90.0 83.9 118.0 84.78
        apply $jumper 91.5 82.9 117.0 106.22
        apply $jumper 93.0 81.9 119.0 116.22

        # substrate ties next to the NMOS rows
        rect {psd m1} 5.0 101.5 106.0 102.1
        rect psc 5.2 101.67 105.8 101.93
        rect {via1 via2} 8.2 101.5 19.5 102.1
        rect m3 8.0 101.5 19.5 104.25

        # BIAS: M4 REPLICA, START-UP
        apply $row sg13_lv_nmos m4_replica 0.3 2.5 100.0 74.0 1.0 {m} {m {vg4 vss}} {vg4 79.9 vss 72.0} 1
        rect m1 100.0 76.4 100.3 76.825
        rect m1 100.0 76.615 100.64 76.825
        rect m3 99.5 71.75 103.0 72.25
        rect m2 102.2 61.0 102.8 72.25
        rect via2 102.25 71.8 102.75 72.2
        rect via1 102.25 61.05 102.75 61.45
        apply $row sg13_lv_nmos start 0.5 1.0 100.0 112.0 1.0 {s} {s {pgate vss}} {pgate 118.0 vss 110.3} 1
        apply $row sg13_lv_nmos start_off 0.5 1.0 103.0 112.0 1.0 {o} {o {kick vss}} {kick 114.6 vss 110.3} 1
        rect via1 100.49 113.12 100.69 113.32
        rect m2 100.49 112.9 100.69 113.65
        rect via2 100.49 113.2 100.69 113.6
        rect m3 100.44 113.1 100.74 114.85
        rect via1 103.49 113.12 103.69 113.32
        rect m2 103.49 112.9 103.69 117.25
        rect via2 103.49 116.8 103.69 117.2
        rect m3 99.5 114.35 114.5 114.85
        rect m3 99.5 110.05 106.0 110.55
        rect m2 104.8 101.5 105.2 110.55
        rect via1 104.85 101.55 105.15 102.05
        rect via2 104.85 110.1 105.15 110.5
        device cap_cmim cap_start 101.0 121.0 {w 25 l 25}
        rect m6 110.5 114.35 114.5 122.5
        apply $stack 3 6 110.5 114.35 114.5 119.0
        rect m5 127.0 125.0 130.0 140.0
        apply $stack 2 5 128.0 125.0 130.0 140.0

        # BIAS: RESISTORS
        # xcascode_res is drawn as three 20 um bars in series.
        device rppd degen 106.0 66.0 {w 4 l 32 bar 0 guard 0}
        rect m2 107.5 98.5 108.5 103.25
        rect via2 107.6 102.8 108.4 103.2
        rect m2 107.5 61.0 108.5 66.4
        rect via1 107.6 61.05 108.4 61.45
        foreach {name x} {cascode_res0 113.0 cascode_res1 115.0 cascode_res2 117.0} {
            device rppd $name $x 70.0 {w 0.5 l 20 bar 0 guard 0}
        }
        rect m2 113.07 90.48 113.43 109.25
        rect via2 113.1 108.8 113.4 109.2
        rect m2 113.07 70.0 115.43 70.375
        rect m2 115.07 90.485 117.43 90.86
        rect m2 117.07 61.0 117.43 70.375
        rect via1 117.1 61.05 117.4 61.45

        # BIAS: DECOUPLING
        # Four 22 um units for each 2.9 pF. vg4 leaves on its metal4 band under the vg1 units.
        foreach {name x y} {cap_vg4_0 8.0 9.5 cap_vg4_1 31.7 9.5 cap_vg4_2 8.0 33.2 cap_vg4_3 31.7 33.2
                            cap_vg1_0 62.0 9.5 cap_vg1_1 85.7 9.5 cap_vg1_2 62.0 33.2 cap_vg1_3 85.7 33.2} {
            device cap_cmim $name $x $y {w 22 l 22}
        }
        foreach x0 {8.0 62.0} {
            rect m5 $x0 9.5 [expr {$x0 + 46.9}] 56.4
            rect m6 [expr {$x0 + 0.8}] 31.9 [expr {$x0 + 46.1}] 34.0
            rect m6 [expr {$x0 + 22.4}] 10.3 [expr {$x0 + 24.5}] 55.6
        }
        rect m6 53.5 17.0 59.5 25.0
        apply $stack 4 6 56.0 17.0 59.5 25.0
        rect m4 56.0 20.0 140.0 22.0
        rect m6 91.0 55.0 97.0 60.5
        apply $stack 4 6 91.0 58.0 97.0 60.5
        apply $jumper 94.5 59.25 157.0 80.9
        apply $jumper 98.0 21.0 79.9
        rect m5 5.0 15.0 8.5 50.0
        apply $stack 2 5 5.0 15.0 7.0 50.0
        rect m5 108.5 30.0 135.0 50.0
        apply $stack 2 5 133.0 30.0 135.0 50.0

        # BIAS: SUPPLIES AND TIE RING
        rect m2 128.0 64.5 130.0 239.5
        foreach {y1 y2} {64.6 66.4 97.6 99.4 232.5 239.5} {rect via2 128.1 $y1 129.9 $y2}
        foreach x {5.0 133.0} {
            rect m2 $x 0.5 [expr {$x + 2.0}] 61.5
            rect via1 [expr {$x + 0.1}] 61.05 [expr {$x + 1.9}] 61.45
            rect via2 [expr {$x + 0.1}] 0.5 [expr {$x + 1.9}] 7.5
        }
        apply $ring 5.0 61.0 136.0 151.0
    }

    # PINS
    apply $pin rf_in m7 0.0 205.0 1.0 214.0
    apply $pin ls m7 0.0 171.0 1.0 185.0
    apply $pin tank m7 139.0 196.0 140.0 206.0
    apply $pin vdd m3 0.0 232.0 140.0 240.0
    apply $pin vss m3 0.0 0.0 140.0 8.0
    if {$cell eq "lna"} {
        apply $pin vg1 m3 60.0 156.5 61.0 157.5
    } else {
        apply $pin vg4 m4 139.0 20.0 140.0 22.0
    }
}

proc draw_bank_unit {{cell isalna_bank_unit}} {
    load $cell
    box values 0 0 0 0

    # x from the column centre, y as in the bank cell
    set switch_y 198.0
    set pullup_y 219.5

    # DEVICES
    device cap_cmim unit_cap -6.25 194.75 {w 11.3 l 11.3}
    device sg13_lv_nmos switch -3.21 [expr {$switch_y - 2.62}] \
        {w 4.5 l 0.13 nf 12 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
    device sg13_lv_pmos pullup -0.46 [expr {$pullup_y - 5.68}] \
        {w 0.15 l 10 nf 1 viasrc 0 viadrn 0 viagate 0}
    select cell pullup
    rotate 90
    select clear

    # SWITCH SOURCES AND DRAINS
    # Even strips (both ends included) are vss, odd strips are sw.
    for {set strip 0} {$strip <= 12} {incr strip} {
        set x [expr {($strip - 6) * 0.51}]
        if {$strip % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$switch_y + 0.35}] [expr {$x + 0.13}] [expr {$switch_y + 2.05}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$switch_y - 2.05}] [expr {$x + 0.13}] [expr {$switch_y - 0.35}]
        }
    }
    rect m2 -3.25 [expr {$switch_y + 0.3}] 3.25 [expr {$switch_y + 2.1}]
    rect via2 -3.1 [expr {$switch_y + 0.45}] 3.1 [expr {$switch_y + 1.95}]

    # sw up to the bottom plate
    rect {m2 m3 m4} -3.25 [expr {$switch_y - 2.1}] 3.25 [expr {$switch_y - 0.3}]
    rect {via2 via3 via4} -3.1 [expr {$switch_y - 1.95}] 3.1 [expr {$switch_y - 0.45}]
    rect m2 3.25 [expr {$switch_y - 2.1}] 4.35 [expr {$switch_y - 0.3}]

    # top plate up to the tank band
    rect via6 -4.95 196.5 4.95 205.5

    # SWITCH GATE
    # The riser runs down across all three trim buses; the bank cell drops a via on its own bus.
    rect m2 -4.35 185.9 -3.85 [expr {$pullup_y + 0.4}]
    foreach side {1 -1} {
        set y [expr {$switch_y + $side * 2.47}]
        rect m1 -4.35 [expr {$y - 0.25}] -3.85 [expr {$y + 0.25}]
        rect m1 -3.85 [expr {$y - 0.08}] -3.0 [expr {$y + 0.08}]
        rect via1 -4.3 [expr {$y - 0.2}] -3.9 [expr {$y + 0.2}]
    }

    # PULL-UP
    # Its contacts are 0.16 um wide at w = 0.15 um, so each end gets a pad clear of the gate strips.
    foreach side {-1 1} {
        set inner [expr {$pullup_y + $side * 5.09}]
        set outer [expr {$pullup_y + $side * 5.7}]
        set far [expr {$pullup_y + $side * 6.4}]
        rect m1 -0.08 $inner 0.08 $outer
        rect m1 -0.3 [expr {$pullup_y + $side * 5.65}] 0.3 $far
        rect via1 -0.2 [expr {$pullup_y + $side * 5.75}] 0.2 [expr {$pullup_y + $side * 6.3}]
    }
    rect m2 -0.3 [expr {$pullup_y - 6.4}] 4.35 [expr {$pullup_y - 5.65}]
    rect m2 3.85 [expr {$switch_y - 2.1}] 4.35 [expr {$pullup_y - 5.65}]
    rect m2 -0.3 [expr {$pullup_y + 5.65}] 0.3 234.6
    rect via1 -0.2 226.7 0.2 227.3
    rect via2 -0.25 232.6 0.25 234.5
    rect m1 -4.35 [expr {$pullup_y - 0.25}] -0.225 [expr {$pullup_y + 0.25}]
    rect via1 -4.3 [expr {$pullup_y - 0.2}] -3.9 [expr {$pullup_y + 0.2}]
}

proc draw_bank {{cell isalna_bank}} {
    draw_bank_unit
    load $cell
    box values 0 0 0 0
    set width 100.0
    set height 240.0
    set pitch 13.3
    set bits {2 1 2 0 2 1 2}
    set bus_y {186.0 187.4 188.8}
    set trunk_x {47.0 49.0 51.0}

    # RAILS AND VSS PLANE
    rect m3 0 0 $width 8
    rect m3 0 [expr {$height - 8}] $width $height
    rect m3 3 8 [expr {$width - 3}] 231
    # Slots keep every piece of the plane under the 30 um width that needs slits.
    foreach {x1 y1 x2 y2} {27 8 27.8 229  72.2 8 73 229  49.6 8 50.4 195.3  49.6 200.6 50.4 229} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        erase m3
    }
    rect m4 0 20 $width 22

    # TIE RING
    foreach {x1 y1 x2 y2} {3.1 1 96.9 1.8  3.1 238.2 96.9 239  3.1 1 3.9 239  96.1 1 96.9 239} {
        rect {psd m1} $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    }
    foreach {x1 x2} {5 44  55 95} {rect {via1 via2} $x1 1.1 $x2 1.7}
    foreach {x1 x2} {3.2 3.8  96.2 96.8} {rect {via1 via2} $x1 10 $x2 229}

    # tie row under the switches
    rect {psd m1} 5 192.6 95 193.4
    rect psc 5.17 192.77 94.83 193.23

    # PULL-UP WELL
    rect nwell 5.5 212.5 94.5 228.0
    rect {nsd m1} 6 226.5 94 227.5
    rect nsc 6.17 226.67 93.83 227.33

    # BANK UNITS
    # Order 2 1 2 0 2 1 2 puts each bit's units symmetric about the centre.
    set column 0
    foreach bit $bits {
        set x [expr {$width / 2 + ($column - 3) * $pitch}]
        box position ${x}um 0um
        getcell isalna_bank_unit child 0 0
        rect via1 [expr {$x - 4.3}] [expr {[lindex $bus_y $bit] + 0.05}] \
            [expr {$x - 3.9}] [expr {[lindex $bus_y $bit] + 0.45}]
        rect {via1 via2} [expr {$x + 0.6}] 192.7 [expr {$x + 2.4}] 193.3
        rect m2 [expr {$x + 0.5}] 192.6 [expr {$x + 2.5}] 193.4
        # The plane stays out from under the bottom plate but for the switch source row.
        foreach {y1 y2} {194.15 198.3  200.1 207.85} {
            box values [expr {$x - 5.5}]um ${y1}um [expr {$x + 5.5}]um ${y2}um
            erase m3
        }
        lappend risers($bit) [expr {$x - 4.35}] [expr {$x - 3.85}]
        incr column
    }

    # TRIM BUSES
    foreach bit {0 1 2} {
        set y [lindex $bus_y $bit]
        set x [lindex $trunk_x $bit]
        set ends [lsort -real [concat $risers($bit) $x [expr {$x + 0.5}]]]
        rect m1 [lindex $ends 0] $y [lindex $ends end] [expr {$y + 0.5}]
        rect m2 $x 0 [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect via1 [expr {$x + 0.05}] [expr {$y + 0.05}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    }

    # FIXED CAPACITORS
    # The side sets the extracted tank's centre on code 3.
    set side 20.1
    set half [expr {$side / 2}]
    foreach unit {0 1 2 3} {
        set x [expr {$width / 2 + ($unit - 1.5) * 23}]
        box position [expr {$x - $half - 0.6}]um 208um
        magic::gencell sg13g2::cap_cmim fixed_cap$unit \
            {*}[dict merge [sg13g2::cap_cmim_defaults] [list doports 0 w $side l $side]]
        rect via6 [expr {$x - $half + 0.235}] 208.85 [expr {$x + $half - 0.235}] [expr {208.6 + $side - 0.27}]
        foreach y [list 209.0 [expr {208.6 + $side / 2 - 0.5}] [expr {208.6 + $side - 0.87}]] {
            rect {m4 via3 via4} [expr {$x - $half + 0.07}] $y [expr {$x + $half - 0.07}] [expr {$y + 1.0}]
        }
    }

    # TANK
    # One tab over each fixed capacitor, as a single sheet would need slits.
    rect m7 0 196 $width 206
    foreach unit {0 1 2 3} {
        set x [expr {$width / 2 + ($unit - 1.5) * 23}]
        rect m7 [expr {$x - 10.0}] 206 [expr {$x + 10.0}] 231
    }
    rect m7 30 231 70 $height

    # PINS
    foreach {name layer x1 y1 x2 y2} [list \
        vdd m3 0 [expr {$height - 8}] $width $height \
        vss m3 0 0 $width 8 \
        tank m7 30 [expr {$height - 1}] 70 $height \
        trim0 m2 [lindex $trunk_x 0] 0 [expr {[lindex $trunk_x 0] + 0.5}] 1 \
        trim1 m2 [lindex $trunk_x 1] 0 [expr {[lindex $trunk_x 1] + 0.5}] 1 \
        trim2 m2 [lindex $trunk_x 2] 0 [expr {[lindex $trunk_x 2] + 0.5}] 1 \
        vg4 m4 0 20 $width 22] {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make
    }
}

proc draw_output {} {
    # A kit device with its own origin at cx cy
    set place {{device name params cx cy} {
        box values 0 0 0 0
        magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $params]
        select cell $name
        set cell [instance list celldef]
        delete
        getcell $cell child 0 0 parent $cx $cy
        select clear
    }}
    # Metal pads on every level from low to high, with the vias between them
    set stack {{x1 y1 x2 y2 low high} {
        for {set level $low} {$level <= $high} {incr level} {
            box values $x1 $y1 $x2 $y2
            paint metal$level
        }
        for {set level $low} {$level < $high} {incr level} {
            set inset [expr {$level == 5 ? 0.4 : ($level == 6 ? 0.0 : 0.1)}]
            box values [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            paint via$level
        }
    }}
    # Tie ring, its bottom side widened under the vss rail; the side contacts stop short of the corners
    set ring {{x1 y1 x2 y2 base} {
        foreach layer {psd metal1} {
            box values $x1 $y1 $x2 [expr {$y1 + $base}]; paint $layer
            box values $x1 [expr {$y2 - 0.8}] $x2 $y2; paint $layer
            box values $x1 $y1 [expr {$x1 + 0.8}] $y2; paint $layer
            box values [expr {$x2 - 0.8}] $y1 $x2 $y2; paint $layer
        }
        box values [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + $base - 0.2}]; paint psc
        box values [expr {$x1 + 0.2}] [expr {$y2 - 0.6}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]; paint psc
        foreach x [list [expr {$x1 + 0.2}] [expr {$x2 - 0.6}]] {
            box values $x [expr {$y1 + $base + 0.2}] [expr {$x + 0.4}] [expr {$y2 - 1.0}]; paint psc
        }
    }}
    set height 240

    # BUFFER
    load isalna_buffer
    set width 80
    rect metal3 0 0 $width 8
    rect metal3 0 [expr {$height - 8}] $width $height
    apply $ring 3 3.5 77.8 228.5 2.0
    rect metal2 5 3.6 76 5.4
    rect via1 5 3.7 76 4.2
    rect via2 5 4.8 76 5.3

    # Follower: few wide fingers, since each extracted RF finger is simulated on its own
    set fingers 12
    set finger 10
    set half [expr {$fingers * 0.51 / 2.0}]
    set left 11.0
    set cx [expr {$left + $half + 0.15}]
    set cy 201.0
    apply $place sg13_lv_nmos m3 [list w $finger l 0.13 nf $fingers conn_gates 1] $cx $cy
    set top [expr {$cy + $finger / 2.0}]
    set bottom [expr {$cy - $finger / 2.0}]

    # gate, contacted at both ends, up to the tank band
    rect metal2 [expr {$cx - $half - 1.1}] [expr {$bottom - 0.32}] [expr {$cx - $half - 0.6}] [expr {$top + 0.32}]
    foreach y [list [expr {$top + 0.12}] [expr {$bottom - 0.32}]] {
        rect metal2 [expr {$cx - $half - 1.1}] $y [expr {$cx - $half}] [expr {$y + 0.2}]
    }
    rect metal2 3.5 [expr {$cy - 2}] [expr {$cx - $half - 0.6}] [expr {$cy + 2}]
    apply $stack 3.5 [expr {$cy - 2.5}] 7.5 [expr {$cy + 2.5}] 2 7
    rect metal7 0 196 7.5 206

    # drain straps to vdd, source straps to fo
    set bar [expr {$cx + $half + 0.6}]
    rect metal3 $bar [expr {$bottom + 0.2}] [expr {$bar + 2}] $height
    set straps [expr {$finger >= 8 ? 4 : 2}]
    set step [expr {($finger - 0.4 + 0.45) / $straps}]
    for {set strap 0} {$strap < $straps} {incr strap} {
        set y1 [expr {$bottom + 0.2 + $strap * $step}]
        set y2 [expr {$y1 + $step - 0.45}]
        set drain [expr {$strap % 2 == 0}]
        if {$drain} {
            rect metal3 [expr {$cx - $half - 0.1}] $y1 $bar $y2
        } else {
            rect metal3 [expr {$cx - $half - 0.1}] $y1 [expr {$cx + $half + 0.1}] $y2
            rect via3 [expr {$cx - $half}] [expr {$y1 + 0.2}] [expr {$cx + $half}] [expr {$y2 - 0.2}]
        }
        for {set k [expr {$drain ? 0 : 1}]} {$k <= $fingers} {incr k 2} {
            set x [expr {$cx - $half + 0.51 * $k}]
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
        }
    }
    rect metal4 [expr {$cx - $half - 0.1}] [expr {$bottom + 0.2}] [expr {$cx + $half + 0.1}] [expr {$top - 0.2}]
    apply $stack [expr {$cx - $half + 0.3}] [expr {$bottom + 0.5}] [expr {$cx + $half - 0.3}] [expr {$top - 0.5}] 4 6
    rect metal6 [expr {$cx - $half}] 185 [expr {$cx + $half}] [expr {$top - 0.2}]

    # Output coupling: six 28.58 um units for 4901 um2 against 4900
    set unit 28.58
    set pitch 31.0
    set plate [expr {$unit + 1.2}]
    for {set i 0} {$i < 2} {incr i} {
        for {set j 0} {$j < 3} {incr j} {
            set unit_x [expr {8 + $plate / 2.0 + $pitch * $i}]
            set unit_y [expr {96 + $plate / 2.0 + $pitch * $j}]
            apply $place cap_cmim cout$i$j [list w $unit l $unit] $unit_x $unit_y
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
    set out_y [expr {96 + $plate / 2.0 + $pitch}]
    rect metal5 [expr {8 + $pitch + $plate - 1}] [expr {$out_y - 5}] 75.5 [expr {$out_y + 5}]
    apply $stack 70.5 [expr {$out_y - 5}] 75.5 [expr {$out_y + 5}] 5 7
    rect metal7 70.5 [expr {$out_y - 5}] $width [expr {$out_y + 5}]

    # Current sink
    set sink_x 24.0
    set sink_y 15.0
    apply $place sg13_lv_nmos m4 {w 2.5 l 0.3 nf 38 conn_gates 1} $sink_x $sink_y
    set sink_half 12.92
    rect metal3 [expr {$sink_x - $sink_half - 0.3}] 0 [expr {$sink_x + $sink_half + 0.3}] [expr {$sink_y - 0.45}]
    rect metal3 [expr {$sink_x - $sink_half - 0.3}] [expr {$sink_y + 0.15}] 41.5 [expr {$sink_y + 1.1}]
    for {set k 0} {$k <= 38} {incr k} {
        set x [expr {$sink_x - $sink_half + 0.68 * $k}]
        if {$k % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$sink_y - 1.05}] [expr {$x + 0.1}] [expr {$sink_y - 0.55}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$sink_y + 0.25}] [expr {$x + 0.1}] [expr {$sink_y + 1.05}]
        }
    }
    apply $stack 41 11 49 19 3 6
    rect metal6 41 11 49 97.5

    # sink gate to the vg4 band
    rect metal2 6.5 [expr {$sink_y + 1.37}] [expr {$sink_x - $sink_half}] [expr {$sink_y + 1.57}]
    rect metal2 6.5 [expr {$sink_y + 1.37}] 7.5 22
    apply $stack 6.5 20 7.5 22 2 4
    rect metal4 0 20 7.5 22

    # buffer ports
    foreach {name layer x1 y1 x2 y2} [list \
            vss metal3 0 0 $width 8 \
            vdd metal3 0 [expr {$height - 8}] $width $height \
            tank metal7 0 196 1 206 \
            vg4 metal4 0 20 1 22 \
            rf_out metal7 79 [expr {$out_y - 5}] $width [expr {$out_y + 5}] \
            fo metal6 41 50 49 60] {
        box values $x1 $y1 $x2 $y2
        label $name c $layer
    }
    select clear

    # DETECTOR
    load isalna_detector
    rect metal3 80 0 140 8
    rect metal3 80 [expr {$height - 8}] 140 $height
    apply $ring 83 3.5 137 228.5 2.0
    foreach {x1 x2} {84 89.8 94 136} {
        rect metal2 $x1 3.6 $x2 5.4
        rect via1 $x1 3.7 $x2 4.2
        rect via2 $x1 4.8 $x2 5.3
    }

    # Tracks: metal3 lines that the strips of each row drop to on metal2
    set bottom {src_bias 19.0 src_det 18.2 src_sub 17.4 bias 16.6 mirror 15.8 filt 15.0}
    set bottomgates {bias 25.6 gate 26.4}
    set low {en_b 13.6}
    set top {vdd 211.6 mirror 210.8 filt 210.0 buf 209.2 test_out 208.4 en_b 207.6 ref_top 206.8 vss 206.0}
    set topgates {mirror 219.4 en_b 220.2 test_en 221.0 filt 221.8}
    set spans [dict create]
    set reach {{y x} {
        upvar 1 spans spans
        if {[dict exists $spans $y]} {
            lassign [dict get $spans $y] a b
            dict set spans $y [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $y [list $x $x]
        }
    }}
    set drop {{x y1 y2} {
        upvar 1 rect rect reach reach spans spans
        rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.2}]
        rect via2 [expr {$x - 0.1}] [expr {$y2 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
        apply $reach $y2 $x
    }}

    # Matched rows: the bias copy, detector and offset sink interdigitated as A B C C B A, and the mirror as 1 2 3 3 2 1
    set cy 22.3
    set units {xmb xmd xmsub xmsub xmd xmb}
    set nets {xmb {src_bias bias src_bias bias} xmd {src_det mirror src_det gate} xmsub {src_sub filt src_sub bias}}
    set rows {}
    foreach name $units index {0 1 2 3 4 5} {
        lassign [dict get $nets $name] s d s gate
        lappend rows ${name}_$index sg13_lv_nmos 4 0.13 2 [expr {100.9 + 2.2 * $index}] $cy [list $s $d $s] $gate $bottom $bottomgates
    }
    set cy 215.5
    foreach name {xmp1 xmp2 xmp3 xmp3 xmp2 xmp1} index {0 1 2 3 4 5} drain {mirror filt buf buf filt mirror} {
        lappend rows ${name}_$index sg13_lv_pmos 4 1 1 [expr {100.5 + 3.0 * $index}] $cy [list $drain vdd] mirror $top $topgates
    }
    foreach {name device w l nf cx strips gate} {
        xinvn sg13_lv_nmos 0.5 0.13 1 94.5 {en_b vss} test_en
        xtn sg13_lv_nmos 4 0.13 1 96.5 {test_out buf} test_en
        xpu sg13_lv_pmos 0.5 0.13 1 118.2 {mirror vdd} test_en
        xpen sg13_lv_pmos 1 0.13 1 120.2 {ref_top vdd} en_b
        xinvp sg13_lv_pmos 1 0.13 1 122.2 {en_b vdd} test_en
        xtp sg13_lv_pmos 4 0.13 2 124.9 {buf test_out buf} en_b
        xsf sg13_lv_pmos 4 0.2 4 130.3 {buf vss buf vss buf} filt
    } {
        lappend rows $name $device $w $l $nf $cx $cy $strips $gate $top $topgates
    }
    # The kit's 0.5 um devices put their strip vias too near the gate via, so their strips get vias of ours lower down
    set narrow {viasrc 0 viadrn 0}
    foreach {name device w l nf cx cy strips gate below above} $rows {
        apply $place $device $name [dict merge [list w $w l $l nf $nf conn_gates [expr {$nf > 1}] botc 0] [expr {$w < 1 ? $narrow : {}}]] $cx $cy
        set pitch [expr {$l + 0.38}]
        set k 0
        foreach net $strips {
            set x [expr {$cx - $nf * $pitch / 2.0 + $k * $pitch}]
            if {$w < 1} {
                rect via1 [expr {$x - 0.1}] [expr {$cy - 0.23}] [expr {$x + 0.1}] [expr {$cy - 0.03}]
                apply $drop $x [expr {$cy - 0.18}] [dict get $below $net]
            } else {
                apply $drop $x [expr {$cy - $w / 2.0}] [dict get $below $net]
            }
            incr k
        }
        if {$nf > 1} {
            rect metal2 [expr {$cx - 0.36}] [expr {$cy + $w / 2.0}] [expr {$cx + 0.36}] [expr {$cy + $w / 2.0 + 0.27}]
        }
        apply $drop $cx [expr {$cy + $w / 2.0 + 0.4}] [dict get $above $gate]
    }

    # wells: one for the vdd devices, one for xsf tied to its source
    rect nwell 98.8 212.6 126.8 225.0
    rect nsd 99.4 223.6 126.2 224.4
    rect metal1 99.4 223.6 126.2 224.4
    rect nsc 99.6 223.8 126.0 224.2
    foreach x {100 122} {
        apply $stack $x 223.6 [expr {$x + 2}] 224.4 1 3
        rect metal3 $x 223.6 [expr {$x + 2}] $height
    }
    rect nwell 128.0 212.6 133.8 219.0
    rect nsd 132.6 213.5 133.4 217.5
    rect metal1 132.6 213.5 133.4 217.5
    rect nsc 132.8 213.7 133.2 217.3
    rect metal1 131.4 215.0 132.8 215.6

    # supplies of the rows
    rect metal4 97.5 211.45 98.1 235.0
    rect via3 97.6 211.45 98.0 211.75
    rect via3 97.6 233.0 98.0 235.0
    apply $reach 211.6 97.8
    apply $stack 83.0 205.6 83.8 206.4 1 3
    apply $reach 206.0 83.4

    # Bias pull-down: its drain jogs left past its own gate contact
    set cy 11.5
    apply $place sg13_lv_nmos xpd [dict merge {w 0.5 l 0.13 nf 1 botc 0} $narrow] 114.5 $cy
    foreach x {114.245 114.755} {
        rect via1 [expr {$x - 0.1}] [expr {$cy - 0.23}] [expr {$x + 0.1}] [expr {$cy - 0.03}]
    }
    rect metal2 113.3 [expr {$cy - 0.3}] 114.345 [expr {$cy + 0.02}]
    apply $drop 113.4 [expr {$cy - 0.1}] 16.6
    rect metal2 114.655 5.4 114.855 [expr {$cy + 0.02}]
    apply $drop 114.5 [expr {$cy + 0.65}] 13.6

    # Resistors, straight, each with its head toward its net
    foreach {name x net} {xrsb 102.0 src_bias xrsd 104.2 src_det xrss 106.4 src_sub} {
        apply $place rppd $name {w 0.5 l 5 bar 0 guard 0} $x 11.0
        apply $drop $x 13.8 [dict get $bottom $net]
        rect metal1 [expr {$x - 0.23}] 5.3 [expr {$x + 0.23}] 8.4
        rect metal2 [expr {$x - 0.18}] 7.7 [expr {$x + 0.18}] 8.5
    }
    apply $place rppd xrl {w 1 l 170 bar 0 guard 0} 85.5 114.0
    rect metal1 83.0 28.6 85.98 29.1
    apply $drop 85.5 199.3 210.0
    apply $place rppd xrbias {w 0.5 l 58 bar 0 guard 0} 96.5 53.0
    apply $drop 96.5 23.7 26.4
    apply $place rppd xrref {w 0.5 l 120 bar 0 guard 0} 96.5 144.8
    apply $drop 96.5 205.0 206.8
    rect metal2 96.32 82.0 96.68 84.8
    rect metal2 96.4 83.0 96.6 83.6
    rect via2 96.4 83.1 96.6 83.5
    rect metal3 95.1 82.9 96.8 83.7
    rect via3 95.2 83.1 95.6 83.5

    # Long lines up the column on metal4
    apply $stack 90.9 9.6 91.5 10.4 2 4
    apply $stack 92.3 9.6 92.9 10.4 2 4
    rect metal2 90.9 0 91.5 10.4
    rect metal2 92.3 0 92.9 10.4
    foreach {net x ends} {mirror 87.0 {} filt 88.4 {} en_b 89.8 {} test_en 91.2 10.0 test_out 92.6 10.0 bias 95.4 94.0} {
        set ys $ends
        foreach group [list $bottom $low $top $topgates $bottomgates] {
            if {[dict exists $group $net]} {
                set y [dict get $group $net]
                lappend ys $y
                rect via3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
                apply $reach $y $x
            }
        }
        rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    apply $reach 18.2 123.5
    dict for {y span} $spans {
        lassign $span a b
        rect metal3 [expr {$a - 0.3}] [expr {$y - 0.2}] [expr {$b + 0.3}] [expr {$y + 0.2}]
    }

    # Caps: top plates reach their nets through TopVia1 pads beside the MIM
    apply $place cap_cmim xcdet {w 9.6 l 9.6} 105.0 36.0
    rect metal5 106.5 28.0 108.5 30.7
    apply $stack 106.5 27.8 108.5 29.2 3 5
    rect metal3 106.5 26.2 108.5 27.8
    rect metal6 84.0 33.0 101.0 39.0
    foreach y {42.0 67.0} {
        apply $place cap_cmim xcsd_$y {w 22.63 l 22.63} 123.5 $y
        rect metal5 135.2 [expr {$y - 4}] 137.0 [expr {$y + 4}]
        apply $stack 136.2 [expr {$y - 4}] 137.0 [expr {$y + 4}] 1 5
    }
    rect metal6 121.0 52.0 126.0 57.0
    rect metal3 122.5 18.0 124.5 28.5
    apply $stack 120.5 25.5 126.5 28.5 3 6
    rect metal6 121.0 25.5 126.0 32.0
    apply $place cap_cmim xcb {w 18 l 18} 109.6 92.0
    apply $stack 96.6 90.0 98.6 94.0 4 6
    rect metal6 96.6 90.5 101.5 93.5
    rect metal4 95.1 90.0 98.6 94.0
    rect metal5 119.0 90.0 137.0 94.0
    apply $stack 136.2 90.0 137.0 94.0 1 5
    apply $place cap_cmim xcf {w 18.6 l 18.6} 113.0 170.0
    apply $stack 99.0 168.0 101.0 172.0 3 6
    rect metal6 99.0 168.5 104.5 171.5
    rect metal3 88.1 169.0 101.0 171.0
    rect via3 88.2 169.2 88.6 170.8
    rect metal5 122.7 168.0 137.0 172.0
    apply $stack 136.2 168.0 137.0 172.0 1 5

    # detector ports
    foreach {name layer x1 y1 x2 y2} [list \
            vss metal3 80 0 140 8 \
            vdd metal3 80 [expr {$height - 8}] 140 $height \
            sense metal6 84.0 33.0 85.0 39.0 \
            test_en metal2 90.9 0 91.5 1 \
            test_out metal2 92.3 0 92.9 1] {
        box values $x1 $y1 $x2 $y2
        label $name c $layer
    }

    # OUTPUT CELL
    load isalna_output
    box values 0 0 0 0
    getcell isalna_buffer child 0 0 parent 0 0
    getcell isalna_detector child 0 0 parent 0 0
    rect metal6 47.0 33.0 84.5 39.0
    rect metal7 79.0 [expr {$out_y - 5}] 140 [expr {$out_y + 5}]
    foreach {name layer x1 y1 x2 y2} [list \
            vss metal3 0 0 140 8 \
            vdd metal3 0 [expr {$height - 8}] 140 $height \
            tank metal7 0 196 1 206 \
            vg4 metal4 0 20 1 22 \
            rf_out metal7 139 [expr {$out_y - 5}] 140 [expr {$out_y + 5}] \
            test_en metal2 90.9 0 91.5 1 \
            test_out metal2 92.3 0 92.9 1] {
        box values $x1 $y1 $x2 $y2
        label $name c $layer
    }
    select clear
}

proc draw_core {{cell isalna_core}} {
    draw_input
    draw_bank
    draw_output

    # FLOORPLAN
    # Signal left to right: input, bank on the tank, then follower and detector.
    load $cell
    foreach {part x} {isalna_input 0 isalna_bank 140 isalna_output 240} {
        box values ${x}um 0 ${x}um 0
        getcell $part child 0 0 parent ${x}um 0
    }

    # PINS
    # Labelled on the blocks' own edge metal, in the order of the pin table.
    foreach {name layer x1 y1 x2 y2} {
        vdd     metal3 0 232 1 240
        vss     metal3 0 0 1 8
        rf_in   metal7 0 205 1 214
        ls      metal7 0 171 1 185
        tank    metal7 170 239 210 240
        rf_out  metal7 379 136.89 380 146.89
        trim0   metal2 187 0 187.5 1
        trim1   metal2 189 0 189.5 1
        trim2   metal2 191 0 191.5 1
        test_en metal2 330.9 0 331.5 1
        test_out metal2 332.3 0 332.9 1
    } {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make
    }
    select clear
}

drc off
draw_core
load isalna_core
gds write isalna_core.gds
puts "isalna_core written"
quit -noprompt

proc draw_input {} {
    load isalna_input
    box values 0 0 0 0
    set width 80.0

    # Narrow tie ring round the LNA array; the shorted dummies reach within 0.2 um of it.
    set ring {{x1 y1 x2 y2} {
        foreach {left bottom right top} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                                             $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
            rect {psd metal1} $left $bottom $right $top
            rect psc [expr {min($left + 0.17, $right - 0.33)}] [expr {min($bottom + 0.17, $top - 0.33)}] \
                [expr {max($right - 0.17, $left + 0.33)}] [expr {max($top - 0.17, $bottom + 0.33)}]
        }
    }}

    # One finger a slot (tag - leaves the slot empty), all on one gate net but the dummies
    # (tag x), which tie their gate to their right strip. Strips reach their metal3 lines.
    set row {{generator prefix l w x0 y0 pitch tags nets lines side} {
        lassign [expr {$generator eq "sg13_lv_pmos" ? {0.31 0.31} : {0.0 0.18}}] dx dy
        set half [expr {max($l / 2.0, 0.15)}]
        set gates {}
        set slot -1
        foreach tag $tags {
            incr slot
            if {$tag eq "-"} continue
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
            rect metal1 [expr {$gx - $half}] [expr {$edge + $toward * 0.115}] \
                [expr {$gx + $half}] [expr {$edge + $toward * 0.325}]
            if {$tag eq "x"} {
                set sx [lindex $strips 1]
                rect metal1 [expr {$gx - $half}] [expr {$edge + $toward * 0.115}] \
                    [expr {$sx + 0.15}] [expr {$edge + $toward * 0.325}]
                rect metal1 [expr {$sx - 0.15}] [expr {$edge - $toward * 0.1}] [expr {$sx + 0.15}] [expr {$edge + $toward * 0.2}]
            } else {
                lappend gates $gx
            }
            foreach sx $strips net [dict get $nets $tag] {
                set line [dict get $lines $net]
                rect metal2 [expr {$sx - 0.1}] [expr {$y0 + $w / 2.0}] \
                    [expr {$sx + 0.1}] [expr {$line + ($line > $y0 ? 0.25 : -0.25)}]
                rect via2 [expr {$sx - 0.1}] [expr {$line - 0.2}] [expr {$sx + 0.1}] [expr {$line + 0.2}]
            }
        }
        set edge [expr {$side > 0 ? $y0 + $w : $y0}]
        rect metal1 [expr {[lindex $gates 0] - $half}] [expr {$edge + $side * 0.115}] \
            [expr {[lindex $gates end] + $half}] [expr {$edge + $side * 0.325}]
    }}

    # RAILS
    rect metal3 0 0 $width 8.0
    rect metal3 0 192.0 $width 200.0

    # LNA ARRAY
    # M1 and M2 share the d1 strips; the replica pair sits at the right end of the same row.
    # Gate roles: lower (row 1, next to the diffusion), upper (row 2), dummy (to the ring),
    # shorted (to the outer strip, so that LVS drops it).
    set finger 12.0                         ;# eight fingers a device keep the extracted RF model cheap
    set pitch 0.51                          ;# the generator's pitch at 0.13 um
    set yb 158.0
    set yt [expr {$yb + $finger}]
    set main_x 50.0
    set main_gates {shorted}
    set main_strips {ls}
    for {set unit 0} {$unit < 4} {incr unit} {
        lappend main_gates lower upper upper lower
        lappend main_strips ls d1 tank d1
    }
    lappend main_strips ls
    set main_strip0 [expr {$main_x + 0.15}]
    set main_end [expr {$main_strip0 + 17 * $pitch}]
    set g_link [expr {$main_strip0 - 0.61}]                          ;# M1 gate rows meet here
    set gap_link [expr {$main_end + 0.75}]                            ;# M2 gate rows, vcas
    set replica_x [expr {$gap_link + 0.5}]
    set supply_link [expr {$replica_x + 0.15 + 3 * $pitch + 0.75}]    ;# replica cascode gate, vdd
    set arrays [list lna_array $main_x $main_gates $main_strips $g_link $gap_link \
                    replica_array $replica_x {upper lower dummy} {vg1 mid vss vss} $replica_x $supply_link]
    set strip_y {ls {-3.0 0} tank {0 3.0} d1 {0 0} vss {-1.9 0} vg1 {-3.6 0.4} mid {0 0}}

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
                            rect metal1 [expr {min($gx - 0.15, $sx - 0.15)}] [expr {$yb - 1.13}] \
                                [expr {max($gx + 0.15, $sx + 0.15)}] [expr {$yb - 0.895}]
                            rect via1 [expr {$sx - 0.1}] [expr {$yb - 1.115}] [expr {$sx + 0.1}] [expr {$yb - 0.91}]
                        }
                    }
                    dummy {
                        if {$side == 1} {
                            rect poly [expr {$gx - 0.065}] $yt [expr {$gx + 0.065}] [expr {$yt + 0.85}]
                            rect poly [expr {$gx - 0.15}] [expr {$yt + 0.85}] [expr {$gx + 0.15}] [expr {$yt + 1.15}]
                            rect pc [expr {$gx - 0.08}] [expr {$yt + 0.92}] [expr {$gx + 0.08}] [expr {$yt + 1.08}]
                            rect metal1 [expr {$gx - 0.15}] [expr {$yt + 0.895}] [expr {$gx + 0.15}] [expr {$yt + 1.4}]
                        }
                    }
                }
            }
            incr j
        }

        # gate rows and links
        foreach side {1 -1} edge [list $yt $yb] {
            rect metal1 $lower_from [expr {$edge + $side * 0.115}] \
                [expr {[lindex $lower_x end] + 0.15}] [expr {$edge + $side * 0.325}]
            rect metal1 [expr {[lindex $upper_x 0] - 0.15}] [expr {$edge + $side * 0.505}] \
                [expr {$upper_link + 0.2}] [expr {$edge + $side * 0.715}]
            rect via1 [expr {$upper_link - 0.1}] [expr {$edge + $side * 0.505}] \
                [expr {$upper_link + 0.1}] [expr {$edge + $side * 0.715}]
        }
        rect metal2 [expr {$upper_link - 0.15}] [expr {$yb - 0.765}] [expr {$upper_link + 0.15}] [expr {$yt + 0.765}]

        # strips
        set joined {}
        set k 0
        foreach net $strips {
            set sx [expr {$x0 + 0.15 + $k * $pitch}]
            lassign [dict get $strip_y $net] down up
            rect metal2 [expr {$sx - 0.1}] [expr {$yb + $down}] [expr {$sx + 0.1}] [expr {$yt + $up}]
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
                    rect via2 [expr {$sx - 0.1}] [expr {$yb - 3.55}] [expr {$sx + 0.1}] [expr {$yb - 3.05}]
                }
            }
            incr k
        }
        if {$joined ne ""} {
            rect metal3 [expr {[lindex $joined 0] - 0.3}] [expr {$yb + 1.0}] [expr {[lindex $joined end] + 0.3}] [expr {$yt - 1.0}]
        }
    }
    rect metal1 [expr {$g_link - 0.2}] [expr {$yb - 0.325}] [expr {$g_link + 0.2}] [expr {$yt + 0.325}]
    apply $ring [expr {$g_link - 1.2}] [expr {$yb - 1.9}] [expr {$supply_link + 1.15}] [expr {$yt + 1.8}]

    # TANK AND SOURCE PLATES
    set tank_x1 [expr {$main_strip0 + 3 * $pitch - 0.3}]
    stack 3 7 $tank_x1 [expr {$yt + 2.2}] [expr {$main_strip0 + 15 * $pitch + 0.3}] 180.0
    rect metal7 $tank_x1 170.0 $width 180.0
    set ls_x2 [expr {$main_end + 0.3}]
    stack 3 7 [expr {$main_strip0 - 0.3}] 145.5 $ls_x2 [expr {$yb - 2.25}]
    rect metal7 0 145.5 $ls_x2 155.5

    # GATE NODE
    set g_stack {43.2 160.0 47.6 166.0}
    rect via1 [expr {$g_link - 0.15}] 162.5 [expr {$g_link + 0.15}] 163.5
    rect metal2 [lindex $g_stack 2] 162.5 [expr {$g_link + 0.15}] 163.5
    stack 2 6 {*}$g_stack
    rect metal5 43.2 139.0 47.6 166.0

    # CIN AND CEX
    foreach {name x y} {cin0 4.5 96.0 cin1 27.2 96.0 cin2 4.5 118.7 cin3 27.2 118.7} {
        device cap_cmim $name $x $y {w 20 l 20}
    }
    rect metal5 4.5 96.0 48.4 139.9
    rect metal6 5.3 116.0 47.6 119.9
    rect metal6 24.5 96.8 28.4 139.1
    rect via6 5.5 116.3 47.0 119.6
    rect metal7 0 113.9 47.6 121.9
    device cap_cmim cex 21.5 158.5 {w 18.5 l 18.5}
    rect metal6 40.0 160.0 47.6 166.0
    rect metal5 24.0 146.0 38.0 159.0
    stack 5 7 24.0 146.0 38.0 154.0

    # RG
    device rppd rg 49.0 123.0 {w 0.5 l 19 bar 0 guard 0}
    rect metal2 45.0 142.3 49.43 142.85
    stack 2 5 45.0 141.5 47.6 143.5
    rect metal2 49.07 122.5 49.43 123.5
    rect via2 49.07 122.55 49.43 123.45
    rect metal3 48.9 122.5 69.0 123.5

    # CASCODE GATE FILTER
    device cap_cmim ccas 49.4 114.0 {w 25 l 25}
    rect metal6 61.0 139.0 64.0 147.0
    stack 2 6 61.0 142.0 64.0 147.0
    rect metal2 [expr {$gap_link - 0.15}] 142.0 61.0 143.0
    rect metal2 [expr {$gap_link - 0.15}] 142.0 [expr {$gap_link + 0.15}] [expr {$yb - 0.765}]
    device rppd rcas 65.0 142.0 {w 0.5 l 3.8 bar 0 guard 0}
    rect metal2 64.0 142.2 65.43 142.7
    rect metal2 65.07 146.1 70.5 146.6
    stack 2 4 69.5 145.8 70.5 146.9

    # LNA SUPPLIES
    rect metal2 [expr {$supply_link - 0.15}] [expr {$yb - 0.765}] [expr {$supply_link + 0.15}] 199.5
    rect via2 [expr {$supply_link - 0.15}] 192.5 [expr {$supply_link + 0.15}] 199.5
    set trunk [expr {$supply_link + 0.65}]
    rect metal2 $trunk [expr {$yb - 1.9}] [expr {$trunk + 2.0}] [expr {$yt + 1.8}]
    rect via1 [expr {$trunk + 0.1}] [expr {$yb - 1.8}] [expr {$trunk + 0.4}] [expr {$yt + 1.7}]
    stack 2 4 [expr {$trunk + 1.0}] [expr {$yb - 1.9}] [expr {$trunk + 2.5}] $yb

    # vg1 from the replica
    rect metal3 [expr {$replica_x - 0.15}] [expr {$yb - 3.6}] 69.0 [expr {$yb - 3.0}]

    # BIAS: PMOS MIRROR
    # Tags: d xpdiode, u xpunit, c xpcascode, a xpvg1, b xpvg4, x dummy. The diode and unit
    # mirror sit round the middle, the vg1 and vg4 mirrors spread symmetrically about them.
    set mirror_x 9.5
    set mirror_pitch 2.9
    set mirror_gates {}
    for {set slot 0} {$slot < 23} {incr slot} {
        lappend mirror_gates [expr {$mirror_x + $slot * $mirror_pitch + 1.34}]
    }
    set pmos_lines {vg4 57.5 vg1 58.5 cascode_bias 59.5 ngate 60.5 pgate 61.5 vdd 91.0}
    apply $row sg13_lv_pmos mirror 2.0 24.0 $mirror_x 64.0 $mirror_pitch \
        {x a a a b a a a - d u b u d a a a a b a a a x} \
        {d {pgate vdd} u {ngate vdd} a {vg1 vdd} b {vg4 vdd} x {vdd vdd}} $pmos_lines -1
    apply $row sg13_lv_pmos mirror_cascode 2.0 12.0 [expr {$mirror_x + 8 * $mirror_pitch}] 64.0 $mirror_pitch \
        {c} {c {cascode_bias vdd}} $pmos_lines -1
    foreach {net y} [lrange $pmos_lines 0 end-2] {rect metal3 7.5 [expr {$y - 0.25}] 77.0 [expr {$y + 0.25}]}
    rect metal1 7.5 63.4 13.0 63.885
    rect via1 7.6 63.45 8.2 63.85
    rect metal2 7.5 61.25 8.3 63.9
    rect via2 7.6 61.3 8.2 61.7

    # well ties, top and bottom
    rect nwell 8.8 63.3 76.6 93.2
    rect nwell 11.6 62.2 76.6 63.3
    rect metal3 8.5 89.6 77.0 92.6
    rect {nsd metal1} 9.2 92.0 76.2 92.6
    rect nsc 9.4 92.17 76.0 92.43
    rect {via1 via2} 9.4 92.0 76.0 92.6
    rect {nsd metal1} 12.0 62.5 76.2 63.1
    rect nsc 12.2 62.67 76.0 62.93

    # BIAS: CONSTANT-GM CORE
    # Tags: W xwide, U xunit, w xcasc_wide, u xcasc_unit, r xcascode_ref, x dummy.
    # Strips and links that climb to the mirror lines run under the middle of a mirror gate,
    # where they cannot meet the mirror's own metal2 strips.
    set core_lines [dict merge $pmos_lines {vss 11.0 degen 12.0 cascode_ref 18.0 unit_drain 19.0 wide_drain 20.0 kick 21.0}]
    set cascode_x [expr {[lindex $mirror_gates 3] - 0.15}]
    apply $row sg13_lv_nmos pair 0.13 4.0 8.0 13.5 1.2 {x W W U W W x} \
        {W {wide_drain degen} U {unit_drain vss} x {vss vss}} $core_lines 1
    apply $row sg13_lv_nmos cascode 0.5 32.0 $cascode_x 22.5 $mirror_pitch {w u w} \
        {w {pgate wide_drain} u {ngate unit_drain}} $core_lines -1
    apply $row sg13_lv_nmos cascode_ref 0.5 4.0 [expr {$cascode_x + 3 * $mirror_pitch}] 22.5 $mirror_pitch \
        {r} {r {cascode_bias cascode_ref}} $core_lines -1
    foreach {net y x1 x2} {vss 11.0 5.0 62.0 degen 12.0 8.0 35.5 cascode_ref 18.0 28.8 44.0
                          unit_drain 19.0 8.0 23.6 wide_drain 20.0 8.0 26.5 kick 21.0 52.5 60.0} {
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    set link [lindex $mirror_gates 2]
    rect metal1 14.2 17.615 [expr {$link + 0.15}] 17.825
    rect via1 [expr {$link - 0.1}] 17.62 [expr {$link + 0.1}] 17.82
    rect metal2 [expr {$link - 0.15}] 17.5 [expr {$link + 0.15}] 60.75
    rect via2 [expr {$link - 0.1}] 60.3 [expr {$link + 0.1}] 60.7
    set link [lindex $mirror_gates 7]
    rect metal1 [expr {$cascode_x + 0.34}] 22.175 [expr {$link + 0.15}] 22.385
    rect via1 [expr {$link - 0.1}] 22.18 [expr {$link + 0.1}] 22.38
    rect metal2 [expr {$link - 0.15}] 22.1 [expr {$link + 0.15}] 59.75
    rect via2 [expr {$link - 0.1}] 59.3 [expr {$link + 0.1}] 59.7

    # degeneration, two bars in series
    foreach {name x} {degen0 33.0 degen1 38.0} {
        device rppd $name $x 13.0 {w 4 l 15.6 bar 0 guard 0}
    }
    rect metal2 34.5 11.75 35.5 13.375
    rect via2 34.6 11.8 35.4 12.2
    rect metal2 33.07 29.085 41.93 29.455
    rect metal2 39.5 10.75 40.5 13.375
    rect via2 39.6 10.8 40.4 11.2

    # cascode reference, four bars in series
    foreach {name x} {cascode_res0 43.5 cascode_res1 44.7 cascode_res2 45.9 cascode_res3 47.1} {
        device rppd $name $x 13.0 {w 0.5 l 15 bar 0 guard 0}
    }
    rect metal2 43.57 13.0 43.93 18.25
    rect via2 43.6 17.8 43.9 18.2
    rect metal2 43.57 28.485 45.13 28.855
    rect metal2 44.77 13.005 46.33 13.375
    rect metal2 45.97 28.485 47.53 28.855
    rect metal2 47.17 10.75 47.53 13.375
    rect via2 47.2 10.8 47.5 11.2

    # BIAS: VG4 REPLICA, START-UP
    set replica4_x [expr {[lindex $mirror_gates 13] - 0.15}]
    apply $row sg13_lv_nmos m4_replica 0.3 2.5 $replica4_x 13.5 1.0 {m} {m {vg4 vss}} $core_lines 1
    rect metal1 $replica4_x 16.115 [expr {$replica4_x + 0.64}] 16.325
    rect via1 [expr {$replica4_x + 0.05}] 16.12 [expr {$replica4_x + 0.25}] 16.32
    set start_x [expr {[lindex $mirror_gates 14] - 0.15}]
    apply $row sg13_lv_nmos start 0.5 1.0 $start_x 13.5 1.0 {s} {s {pgate vss}} $core_lines 1
    apply $row sg13_lv_nmos start_off 0.5 1.0 54.0 13.5 1.0 {o} {o {kick vss}} $core_lines 1
    rect metal1 [expr {$start_x + 0.34}] 14.615 53.1 14.825
    rect via1 52.8 14.62 53.0 14.82
    rect metal2 52.75 14.5 53.05 21.25
    rect via2 52.8 20.8 53.0 21.2
    set link [lindex $mirror_gates 16]
    rect metal1 54.34 14.615 [expr {$link + 0.26}] 14.825
    rect via1 [expr {$link - 0.1}] 14.62 [expr {$link + 0.1}] 14.82
    rect metal2 [expr {$link - 0.15}] 14.5 [expr {$link + 0.15}] 60.75
    rect via2 [expr {$link - 0.1}] 60.3 [expr {$link + 0.1}] 60.7

    # tie ring and cascode tie strip
    tie_ring 5.0 9.0 62.0 56.5
    rect {psd metal1} 18.0 21.0 18.6 56.0
    rect psc 18.17 21.17 18.43 55.8
    stack 1 3 5.0 10.75 5.8 11.25
    foreach x {5.0 60.0} {
        rect metal2 $x 0.5 [expr {$x + 2.0}] 9.8
        rect via1 [expr {$x + 0.1}] 9.1 [expr {$x + 1.9}] 9.7
        rect via2 [expr {$x + 0.1}] 0.5 [expr {$x + 1.9}] 7.5
    }

    # BIAS: DECOUPLING
    # Four 22 um units for each net, on one vss plate; vg1 takes the left column and the top row.
    foreach {name x y} {cap_vg1_0 4.4 0.5 cap_vg1_1 4.4 23.9 cap_vg1_2 4.4 47.3 cap_vg1_3 27.8 47.3
                        cap_vg4_0 27.8 0.5 cap_vg4_1 51.2 0.5 cap_vg4_2 27.8 23.9 cap_vg4_3 51.2 23.9} {
        device cap_cmim $name $x $y {w 22 l 22}
    }
    rect metal5 4.4 0.5 74.6 47.1
    rect metal5 4.4 47.1 51.0 70.5
    stack 3 5 6.0 1.0 74.0 7.0
    foreach {x1 y1 x2 y2} {10.0 22.5 20.0 25.3 10.0 45.9 20.0 48.7 26.0 55.0 29.0 65.0 49.7 58.0 56.0 63.0
                          49.5 5.0 53.0 15.0 35.0 22.5 45.0 25.3 58.0 22.5 68.0 25.3 66.5 46.0 70.5 52.3} {
        rect metal6 $x1 $y1 $x2 $y2
    }
    stack 4 6 52.5 58.0 56.0 63.0
    rect via3 53.0 58.3 55.5 58.7
    stack 4 6 66.5 48.3 70.5 52.3
    rect metal4 69.5 11.0 $width 13.0

    # BIAS: POWER-DOWN
    # NMOS below the lines, PMOS in a well of their own above them. Strips for vg1, vg4 and pgate
    # climb to the mirror lines between the mirror's own strips.
    set enable_lines [dict merge $pmos_lines {vss 30.5 en 37.0 en_b 38.0 drive 39.0 vdd 40.0 kick 41.0}]
    apply $row sg13_lv_nmos hold 0.13 1.0 32.0 32.2 1.2 {d v g k} \
        {d {drive vss} v {vg1 vss} g {vg4 vss} k {kick vss}} $enable_lines 1
    apply $row sg13_lv_nmos enable_n 0.13 1.0 38.0 32.2 1.2 {e} {e {en_b vss}} $enable_lines 1
    apply $row sg13_lv_pmos enable_p 0.13 1.0 39.6 45.0 1.2 {e} {e {en_b vdd}} $enable_lines -1
    apply $row sg13_lv_pmos hold_pgate 0.13 1.0 41.9 45.0 1.2 {h} {h {vdd pgate}} $enable_lines -1
    apply $row sg13_lv_pmos drive_p 0.13 2.0 44.2 45.0 1.2 {d} {d {drive vdd}} $enable_lines -1
    foreach {net y x1 x2} {vss 30.5 32.0 62.0 en 37.0 38.9 66.6 en_b 38.0 36.5 45.9 drive 39.0 31.9 62.2
                          vdd 40.0 40.0 63.4 kick 41.0 35.5 60.0} {
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
    stack 1 3 61.2 30.2 62.0 30.8

    # gate rows to their lines
    foreach {x1 x2 y1 y2 line} {36.155 36.95 33.315 33.525 38.0   38.555 39.35 33.315 33.525 37.0
                               40.155 41.1 44.675 44.885 37.0   42.455 43.5 44.675 44.885 39.0
                               44.755 45.9 44.675 44.885 38.0} {
        set link [expr {$x2 - 0.15}]
        rect metal1 $x1 $y1 $x2 $y2
        rect via1 [expr {$link - 0.1}] [expr {$y1 + 0.005}] [expr {$link + 0.1}] [expr {$y2 - 0.005}]
        rect metal2 [expr {$link - 0.15}] [expr {min($y1, $line) - 0.25}] [expr {$link + 0.15}] [expr {max($y2, $line + 0.25)}]
        rect via2 [expr {$link - 0.1}] [expr {$line - 0.2}] [expr {$link + 0.1}] [expr {$line + 0.2}]
    }

    # substrate tie above the NMOS, which sit over 20 um from the ring
    rect {psd metal1} 31.9 34.3 39.5 34.9
    rect psc 32.1 34.47 39.3 34.73
    rect via1 37.45 34.4 37.65 34.8
    rect metal2 37.4 30.25 37.7 34.9
    rect via2 37.45 30.3 37.65 30.7

    # well and its tie, up to the vdd line
    rect nwell 38.9 44.2 47.0 48.9
    rect {nsd metal1} 39.4 47.9 46.5 48.5
    rect nsc 39.6 48.07 46.3 48.33
    rect via1 46.2 47.95 46.4 48.45
    rect metal2 46.15 39.75 46.45 48.5
    rect via2 46.2 39.8 46.4 40.2

    # drive up to the start-up capacitor, vdd up to the well-tie band, en from the core's edge
    rect metal4 61.4 38.75 62.2 87.8
    rect via3 61.5 38.8 62.1 39.2
    rect metal5 61.4 86.5 62.2 87.8
    rect via4 61.5 86.6 62.1 87.7
    rect metal4 62.8 39.75 63.4 92.4
    rect via3 62.9 39.8 63.3 40.2
    rect via3 62.9 90.0 63.3 92.2
    rect metal4 66.0 8.6 $width 9.2
    rect metal4 66.0 8.6 66.6 37.25
    rect via3 66.1 36.8 66.5 37.2
    rect via3 59.1 40.8 59.9 41.2

    # BIAS: START-UP CAPACITOR
    # Bottom plate on drive, top plate on kick
    device cap_cmim cap_start 49.4 86.0 {w 25 l 25}
    rect metal6 58.0 81.5 61.0 87.5
    stack 4 6 58.0 81.5 61.0 85.0

    # METAL4 TRUNKS
    # vss from the LNA ring, vg1 from the mirror to the replica, vdd from the rail to the
    # mirror, kick to the start-up, vg4 from the mirror to its stack and pin
    foreach {x1 y1 x2 y2} {64.65 40.0 65.65 158.0 67.5 58.0 68.5 155.0 69.5 92.0 70.5 199.5
                          59.0 20.5 60.0 83.0 69.5 11.0 70.5 58.0} {
        rect metal4 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} {67.6 154.45 68.4 154.95 67.6 122.6 68.4 123.4 67.6 58.3 68.4 58.7
                          69.6 192.5 70.4 199.5 69.6 90.0 70.4 92.2 59.3 20.8 59.7 21.2 69.8 57.3 70.2 57.7} {
        rect via3 $x1 $y1 $x2 $y2
    }
    rect via4 64.75 40.5 65.55 46.0
    rect via4 64.75 116.0 65.55 138.0

    # PINS
    pin rf_in metal7 0 113.9 1.0 121.9
    pin ls metal7 0 145.5 1.0 155.5
    pin tank metal7 [expr {$width - 1.0}] 170.0 $width 180.0
    pin vdd metal3 0 192.0 1.0 200.0
    pin vss metal3 0 0 1.0 8.0
    pin vg4 metal4 [expr {$width - 1.0}] 11.0 $width 13.0
    pin en metal4 [expr {$width - 1.0}] 8.6 $width 9.2
}

# DRAWING PROCEDURES
# Coordinates are in um, in the cell being edited.

proc rect {layers x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    foreach layer $layers {paint $layer}
}

# A kit device from its generator, with its lower left at x y
proc device {generator name x y params} {
    box position ${x}um ${y}um
    magic::gencell sg13g2::$generator $name {*}[dict merge [sg13g2::${generator}_defaults] {doports 0} $params]
}

# A kit device with its own origin at cx cy
proc device_at {generator name cx cy params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}[dict merge [sg13g2::${generator}_defaults] {doports 0} $params]
    select cell $name
    set cell [instance list celldef]
    delete
    getcell $cell child 0 0 parent ${cx}um ${cy}um
    select clear
}

# Metal pads on every level from low to high, with the vias between them
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.4 : ($level == 6 ? 0.0 : 0.1)}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Substrate tie ring on metal1, its sides width um wide
proc tie_ring {x1 y1 x2 y2 {width 0.8}} {
    foreach {left bottom right top} [list $x1 $y1 $x2 [expr {$y1 + $width}] $x1 [expr {$y2 - $width}] $x2 $y2 \
                                         $x1 $y1 [expr {$x1 + $width}] $y2 [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect {psd metal1} $left $bottom $right $top
        rect psc [expr {$left + 0.2}] [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
    }
}

# A port label on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

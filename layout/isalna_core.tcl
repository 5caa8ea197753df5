set layout_folder [file dirname [file normalize [info script]]]
foreach part {procs input bank output decap} {
    source [file join $layout_folder $part.tcl]
}

drc off
draw_input
draw_bank
draw_output
draw_decap

# FLOORPLAN
# Signal left to right: input, bank on the tank band, then follower and detector, and the decap
# at the right end. The cells abut, so their rails and the tank band join at the edges.
set bank_x 80.0
set output_x [expr {$bank_x + $bank_width}]
set decap_x [expr {$output_x + 76.0}]
set width [expr {$decap_x + $decap_width}]
load isalna_core
box values 0 0 0 0
foreach {part x} [list isalna_input 0 isalna_bank $bank_x isalna_output $output_x isalna_decap $decap_x] {
    box values ${x}um 0 ${x}um 0
    getcell $part child 0 0 parent ${x}um 0
}

# VG4 AND EN ACROSS THE BANK
# The bank cell keeps metal4 clear there.
rect metal4 [expr {$bank_x - 1}] 11 [expr {$output_x + 1}] 13
rect metal4 [expr {$bank_x - 1}] 8.6 [expr {$output_x + 1}] 9.2

# ROUTING BLOCKAGE
# Obstruction on every metal over the whole core keeps top-level wires off the RF nets. It is
# painted before the pins are labelled and left open at each pin, because a label whose paint
# changes under it loses its layer. Magic writes no obstruction layer to the GDS.
set tank_x [expr {$bank_x + $bank_centre_x}]
set band_x [expr {$bank_x + $bank_band_x}]
set pins [list \
    vdd      metal3 inout  power  0 192 $width 200 \
    vss      metal3 inout  ground 0 0 $width 8 \
    rf_in    metal7 input  analog 0 113.9 1 121.9 \
    ls       metal7 inout  analog 0 145.5 1 155.5 \
    tank     metal7 inout  analog [expr {$tank_x - 6}] 199 [expr {$tank_x + 6}] 200 \
    rf_out   metal7 output analog [expr {$width - 1}] 115.61 $width 125.61 \
    trim0    metal2 input  signal 82 0 82.6 1 \
    trim1    metal2 input  signal 83 0 83.6 1 \
    trim2    metal2 input  signal 84 0 84.6 1 \
    band     metal2 input  signal $band_x 0 [expr {$band_x + 0.6}] 1 \
    test_en  metal2 input  signal [expr {$output_x + 69.1}] 0 [expr {$output_x + 69.7}] 1 \
    test_out metal2 output analog [expr {$output_x + 70.5}] 0 [expr {$output_x + 71.1}] 1 \
    en       metal2 input  signal [expr {$output_x + 72.0}] 0 [expr {$output_x + 72.6}] 1 \
]
for {set level 1} {$level <= 7} {incr level} {
    tech unlock obsm$level
    rect obsm$level 0 0 $width 200
}
foreach {name layer class use x1 y1 x2 y2} $pins {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase obsm[string index $layer end]
}

# RF_OUT OVER THE DECAP
# The decap keeps the top metals clear, so rf_out reaches the new right edge on TopMetal2. The
# strap is painted after the obstruction, which would otherwise take its place.
rect metal7 $decap_x 115.61 $width 125.61

# PINS
# On the cells' own edge metal, in the order of the pin table
foreach {name layer class use x1 y1 x2 y2} $pins {
    pin $name $layer $x1 $y1 $x2 $y2
    port $name class $class
    port $name use $use
}

gds write isalna_core.gds
lef write isalna_core.lef -hide -pinonly
puts "isalna_core written"
quit -noprompt

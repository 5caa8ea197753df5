set layout_folder [file dirname [file normalize [info script]]]
foreach part {procs input bank output} {
    source [file join $layout_folder $part.tcl]
}

drc off
draw_input
draw_bank
draw_output

# FLOORPLAN
# Signal left to right: input, bank on the tank band, then follower and detector.
# The cells abut, so their rails and the tank band join at the edges.
load isalna_core
box values 0 0 0 0
foreach {part x} {isalna_input 0 isalna_bank 80 isalna_output 116.7} {
    box values ${x}um 0 ${x}um 0
    getcell $part child 0 0 parent ${x}um 0
}

# VG4 ACROSS THE BANK
# The bank cell keeps metal4 clear there.
rect metal4 79 11 117.7 13

# PINS
# On the cells' own edge metal, in the order of the pin table.
foreach {name layer x1 y1 x2 y2} {
    vdd      metal3 0 192 192.7 200
    vss      metal3 0 0 192.7 8
    rf_in    metal7 0 113.9 1 121.9
    ls       metal7 0 145.5 1 155.5
    tank     metal7 92.47 199 104.47 200
    rf_out   metal7 191.7 115.61 192.7 125.61
    trim0    metal2 82 0 82.6 1
    trim1    metal2 83 0 83.6 1
    trim2    metal2 84 0 84.6 1
    test_en  metal2 185.8 0 186.4 1
    test_out metal2 187.2 0 187.8 1
} {
    pin $name $layer $x1 $y1 $x2 $y2
}

gds write isalna_core.gds
lef write isalna_core.lef -pinonly
puts "isalna_core written"
quit -noprompt

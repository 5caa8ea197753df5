# The kit's LU.b on two shapes: make lub-kit runs its DRC alone.
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["lub_two_shapes"]
layout = "build/lub/{cell}.gds"
schematic = "tests/cases/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 105

[[bench]]
name = "none"
command = "true"

[[spec]]
name = "unused"
figure = "none.value"
max = 1
corners = ["tt"]

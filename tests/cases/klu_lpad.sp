* resistive L pad between 50 ohm ports, KLU solver
.options klu
vs1 p1s 0 dc 0 ac 1 sin(0 0.1 1.57542g)
rs1 p1s p1 50
rser p1 p2 50
rsh p2 0 100
rs2 p2s p2 50
vs2 p2s 0 dc 0 ac 0
.end

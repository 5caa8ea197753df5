* deck using an undefined parameter
v1 in 0 dc 0 ac 1
r1 in 0 {missing}
.end

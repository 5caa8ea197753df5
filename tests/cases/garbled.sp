* garbled deck
v1 in 0 dc 0 ac 1
r1 in
q7 a b c nomodel
.end

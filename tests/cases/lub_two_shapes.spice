.subckt lub_two_shapes
.ends

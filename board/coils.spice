* Board and package coils

* A coil as L with its loss as a fixed series R = w0 L / Q, valid near f0.
.subckt coil a b l=1n q=10
.param rloss={2*3.14159265*1.57542e9*l/q}
lcoil a mid {l}
rloss mid b {rloss}
.ends coil

.subckt coil_lg a b
xl a b coil l=17n q=30
.ends coil_lg

.subckt coil_ls a b
xl a b coil l=1.5n q=10
.ends coil_ls

.subckt coil_ld a b
xl a b coil l=3n q=10
.ends coil_ld

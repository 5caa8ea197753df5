* Board and package coils

* A coil as L with its loss as a fixed series R = w0 L / Q, valid near f0.
* noisy=0 silences the loss, for benches that separate the core's own noise.
.subckt coil a b l=1n q=10 noisy=1
.param rloss={2*3.14159265*1.57542e9*l/q}
lcoil a mid {l}
rloss mid b {rloss} noisy={noisy}
.ends coil

.subckt coil_lg a b noisy=1
xl a b coil l=17n q=30 noisy={noisy}
.ends coil_lg

.subckt coil_ls a b noisy=1
xl a b coil l=1.5n q=10 noisy={noisy}
.ends coil_ls

.subckt coil_ld a b noisy=1
xl a b coil l=3n q=10 noisy={noisy}
.ends coil_ld

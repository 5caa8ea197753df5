* Board and package coils

* A coil as L with its loss as a fixed series R = w L / Q at the band's frequency f.
* noisy=0 silences the loss, for benches that separate the core's own noise.
.subckt coil a b l=1n q=10 f=1.57542e9 noisy=1
.param rloss={2*3.14159265*f*l/q}
lcoil a mid {l}
rloss mid b {rloss} noisy={noisy}
.ends coil

* GATE COILS, ONE FOR EACH BAND
.subckt coil_lg a b noisy=1
xl a b coil l=16.8n q=30 f=1.57542e9 noisy={noisy}
.ends coil_lg

* Lg + Ls scaled by (f1/f2)^2, so the input resonates at 1.2276 GHz with the same Ct and Cin.
.subckt coil_lg_l2 a b noisy=1
xl a b coil l=28.5n q=30 f=1.2276e9 noisy={noisy}
.ends coil_lg_l2

* SOURCE AND TANK COILS, LOSS AT THE BAND IN USE
.subckt coil_ls a b f=1.57542e9 noisy=1
xl a b coil l=1.5n q=10 f={f} noisy={noisy}
.ends coil_ls

.subckt coil_ld a b f=1.57542e9 noisy=1
xl a b coil l=3n q=10 f={f} noisy={noisy}
.ends coil_ld

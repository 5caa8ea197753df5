* matched 3 dB T pad at 105 C between a 290 K source and a noiseless load
.param k=1.4125375446227544
.param rseries={50*(k-1)/(k+1)} rshunt={2*50*k/(k*k-1)}
.temp 105
vsrc src 0 dc 0 ac 1
* ngspice 45 puts an instance temp= noise source at temp plus tnom, so dtemp sets 290 K instead
rsource src in 50 dtemp=-88.15
r1 in mid {rseries}
r2 mid 0 {rshunt}
r3 mid out {rseries}
rload out 0 50 noisy=0
.end

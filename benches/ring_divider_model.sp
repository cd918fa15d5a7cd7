* behavioural ring and divider for the settling run, fitted to the vco bench
.subckt ring_divider_model vdd vss vctrl fb
+ params: f0=4.75e9 k1=2.7e9 k2=0 k3=0 vc=0.35 ratio=19 fref=250e6 tdelay=0

* divided phase ahead of the reference, in reference cycles, on 1 nF
Bphase vss lag I = {1e-9*((f0 + k1*(v(vctrl)-vc) + k2*(v(vctrl)-vc)**2 + k3*(v(vctrl)-vc)**3)/ratio - fref)}
Clag lag vss 1n

* divider output, rising where the divided phase is whole
Bedge drive vss V = {v(vdd,vss)*0.5*(1 + tanh(60*sin(6.283185307179586*(fref*(time-tdelay) + v(lag,vss)))))}
Rdrive drive fb 200
.ends

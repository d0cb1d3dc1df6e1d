* Fitted ring and its dividers

* The output divider stands in here too: the loop never sees it, and its 194 static devices
* cost about 16 % of the settling run's CPU.
.subckt ring_model vdd vss vctrl ib out odiv fb f2 f4 c0=1e9 c1=0 c2=0 c3=0 n=20

* Hold the unused ring and output divider outputs low and load the bias line as the ring would
rout out vss 1k
rodiv odiv vss 1k
rib ib vss 50k

* Divide-by-4 phase as a bounded quadrature pair
* An integrated phase of hundreds of volts would lose its precision to reltol, so
* the phase is kept as a unit phasor whose amplitude is pulled back to one.
bw w vss v = 2*pi*(c0 + c1*v(vctrl,vss) + c2*v(vctrl,vss)^2 + c3*v(vctrl,vss)^3)/(4*n)*1e-9
bx vss x i = 1p*(-1e9*v(w)*v(y) + 1e6*v(x)*(1 - v(x)^2 - v(y)^2))
cx x vss 1p
by vss y i = 1p*(1e9*v(w)*v(x) + 1e6*v(y)*(1 - v(x)^2 - v(y)^2))
cy y vss 1p

* Clocks from the phasor: f4 rises at phase 0, f2 and fb at twice and four times its rate
bu u vss v = v(x)/sqrt(v(x)^2 + v(y)^2)
bs s vss v = v(y)/sqrt(v(x)^2 + v(y)^2)
b4 f4i vss v = {vdd}/2*(1 + tanh(v(s)/0.01))
b2 f2i vss v = {vdd}/2*(1 + tanh(2*v(u)*v(s)/0.01))
bfb fbi vss v = {vdd}/2*(1 + tanh(4*v(u)*v(s)*(v(u)^2 - v(s)^2)/0.01))

* Divider output resistance
r4 f4i f4 200
r2 f2i f2 200
rfb fbi fb 200
.ends ring_model

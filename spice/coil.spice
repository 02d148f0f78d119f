* Ideal R, L and C model of the tank inductor, which the kit lacks and which is not drawn

.subckt coil a b ct vss

* series branch, 2 nH and 3.22 ohm a half, Q 10 at 2.56 GHz
La a na 2n
Ra na ct 3.22
Lb b nb 2n
Rb nb ct 3.22

* oxide to substrate at each end
Coxa a sa 50f
Rsuba sa vss 500
Coxb b sb 50f
Rsubb sb vss 500

.ends coil

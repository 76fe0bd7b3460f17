* tank inductor, lumped model outside the drawn core

.subckt tank_inductor p n ct
* halves in series aiding for the differential mode (3.0 nH), opposing at the centre tap (0.25 nH)
l1 p1 ct 1.0n
l2 ct n1 1.0n
k12 l1 l2 0.5
* q of 10 at 2.44 GHz
r1 p p1 2.3
r2 n n1 2.3
* winding capacitance to substrate
c1 p 0 60f
c2 n 0 60f
.ends tank_inductor

* bank code and tune voltage that put each corner at 2.44 GHz, keyed by the corner's supply
* (1.62 V slow_cold, 1.80 V typical, 1.98 V fast_hot); each vtune is moved from the phase
* bench's frequency along the tune bench's slope and checked on the phase bench.
* A corner that the supply does not tell apart, such as a crossing, sets op_code and op_vtune.
.param supply_code={vdd < 1.7 ? 0 : (vdd > 1.9 ? 2 : 1)}
.param supply_vtune={vdd < 1.7 ? 0.86 : (vdd > 1.9 ? 0.60 : 0.70)}
.param op_code=-1 op_vtune=-1
.param code={op_code >= 0 ? op_code : supply_code}
.param vtune={op_vtune >= 0 ? op_vtune : supply_vtune}

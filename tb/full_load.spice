* the macro's draw from vreg by the corner's supply: the pass device carries 8.0, 8.6 and 9.0 mA
* on the phase bench at slow_cold, typical and fast_hot (divider included), plus 0.2 mA of margin
.param full_load={vdd < 1.71 ? 8.2m : (vdd < 1.89 ? 8.8m : 9.2m)}

* the macro's draw from vreg by the corner's supply: the pass device carries 14.0, 14.5 and 15.0 mA
* on the phase bench at slow_cold, typical and fast_hot (divider and bleed included, buffers on vreg),
* plus 0.2 mA of margin
.param full_load={vdd < 1.71 ? 14.2m : (vdd < 1.89 ? 14.7m : 15.2m)}

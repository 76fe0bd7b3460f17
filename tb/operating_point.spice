* bank code and tune voltage that put each corner at 2.44 GHz, keyed by the corner's supply
* (1.62 V slow_cold, 1.80 V typical, 1.98 V fast_hot); read off the centre sweeps and the phase
* bench's 80 ns frequency, see the datasheet's operating points
.param code={vdd < 1.7 ? 0 : (vdd > 1.9 ? 2 : 1)}
.param vtune={vdd < 1.7 ? 1.0 : (vdd > 1.9 ? 0.7 : 0.8)}

* model: the macro with both tanks driven by sines of amplitude drive at fdrive, q at qphase
* degrees from i; the core's admittance is the fundamental of each drive's current

.include fixture.spice

vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5

* drive across each tank, q delayed to its phase so both start at zero; the centre taps stay free
vdrive_i xdut.tank_i_p xdut.tank_i_n sin(0 {drive} {fdrive} 0 0 0)
vdrive_q xdut.tank_q_p xdut.tank_q_n sin(0 {drive} {fdrive} {-qphase/360/fdrive} 0 0)

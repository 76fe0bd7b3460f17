* model: the macro with both tanks driven by sines of amplitude drive at fdrive, q at qphase
* degrees from i; the core's admittance is the fundamental of each drive's current

.include fixture.spice

* vtune through 100 ohm in place of the loop filter's 10 kohm: no dc flows into the pin once the
* varactors have settled, so the steady state is the same, and the pin no longer takes some 300 ns;
* ngspice keeps this later definition over the fixture's
.param vtune_ohm=100

vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5

* drive across each tank, q delayed to its phase so both start at zero; the centre taps stay free
vdrive_i xdut.tank_i_p xdut.tank_i_n sin(0 {drive} {fdrive} 0 0 0)
vdrive_q xdut.tank_q_p xdut.tank_q_n sin(0 {drive} {fdrive} {-qphase/360/fdrive} 0 0)

* speed-up of the varactors' bias until release
* After the drive starts, the series nodes follow their tank nodes through about 3 kohm and the
* tune nodes follow vtune through the core's own resistors, some 30 ns together. Until release,
* 1 kohm from each series node to its tank node and 500 ohm from each tune node to vtune settle
* them about three times faster. Neither carries dc once settled, so the steady state is the
* same. Each tank's series switches open at a peak of its drive and its tune switch a quarter
* period later, where opening them was found to move the nodes least.
vrelease_i release_i_control 0 pwl(0 1 {release_i} 1 {release_i + 1p} 0)
vrelease_q release_q_control 0 pwl(0 1 {release_q} 1 {release_q + 1p} 0)
vrelease_tune_i release_tune_i_control 0 pwl(0 1 {release_i + 0.25/fdrive} 1 {release_i + 0.25/fdrive + 1p} 0)
vrelease_tune_q release_tune_q_control 0 pwl(0 1 {release_q + 0.25/fdrive} 1 {release_q + 0.25/fdrive + 1p} 0)
.model release_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
rspeed_i_p xdut.xcore.well_i_p speed_i_p 1k
sspeed_i_p speed_i_p xdut.tank_i_p release_i_control 0 release_switch
rspeed_i_n xdut.xcore.well_i_n speed_i_n 1k
sspeed_i_n speed_i_n xdut.tank_i_n release_i_control 0 release_switch
rspeed_q_p xdut.xcore.well_q_p speed_q_p 1k
sspeed_q_p speed_q_p xdut.tank_q_p release_q_control 0 release_switch
rspeed_q_n xdut.xcore.well_q_n speed_q_n 1k
sspeed_q_n speed_q_n xdut.tank_q_n release_q_control 0 release_switch
rspeed_tune_i xdut.xcore.tune_i speed_tune_i 500
sspeed_tune_i speed_tune_i vtune_source release_tune_i_control 0 release_switch
rspeed_tune_q xdut.xcore.tune_q speed_tune_q 500
sspeed_tune_q speed_tune_q vtune_source release_tune_q_control 0 release_switch

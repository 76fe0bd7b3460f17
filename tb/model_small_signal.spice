* model: the macro at its operating point with a test source across the i tank and the q tank
* shorted, so neither core's negative conductance resonates; hsense turns the i tank's
* short-circuit current into a voltage for .noise

.include fixture.spice

* klu breaks .noise
.option sparse

vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5

vtest_i xdut.tank_i_p xdut.tank_i_n dc 0 ac 1
vshort_q xdut.tank_q_p xdut.tank_q_n 0
hsense noise_out 0 vtest_i 1

* start: supply ramp of 100 ns, oscillation from seeded noise, then the lead read in test mode

.include fixture.spice
.param powered=0 ramp=100n presettle=0
.param test_mode_late=1 test_on=700n test_off=950n

vsupply vdd_source 0 pwl(0 0 100n {vdd})
rsupply vdd_source vdd 0.5

* tank noise as a seeded gaussian current, about the tank's own 6 pA/rtHz up to 12 GHz
inoise_i 0 xdut.tank_i_p trrandom(2 40p 0 0.65u 0)
inoise_q 0 xdut.tank_q_p trrandom(2 40p 0 0.65u 0)

* stop=3u gives the settled frequency (make start-settle)
.param stop=1u
.tran 8p {stop} 0 8p

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(lead) v(xdut.vreg)
save v(xdut.tank_i_p) v(xdut.tank_i_n) v(xdut.tank_q_p) v(xdut.tank_q_n)
save v(xdut.xcore.well_i_p) v(xdut.xcore.well_i_n) v(xdut.xcore.well_q_p) v(xdut.xcore.well_q_n)
run
meas tran lead_v avg v(lead) from=900n to=940n

* the regulator's overshoot, beside the settling that the post prints
meas tran vreg_peak max v(xdut.vreg)
meas tran vreg_end avg v(xdut.vreg) from=950n to=1000n
echo vreg_peak_v = $&vreg_peak
echo vreg_end_v = $&vreg_end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
wrdata wells.txt v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)
.endc
.end

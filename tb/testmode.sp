* testmode: the detector's reading, its common mode and the lead pin against the lo measured directly

.include fixture.spice
.include kick.spice
.include skew.spice
.param test_mode=1

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

.tran 4p 120n 0 4p
bcommon phase_common 0 v=(v(phase_p) + v(phase_n))/2

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) v(phase_p) v(phase_n) v(vdd) v(lead) v(phase_common)
save v(xdut.tank_i_p) v(xdut.tank_i_n) v(xdut.tank_q_p) v(xdut.tank_q_n)
save v(xdut.xcore.well_i_p) v(xdut.xcore.well_i_n) v(xdut.xcore.well_q_p) v(xdut.xcore.well_q_n)
run
meas tran common_mode_v avg v(phase_common) from=100n to=120n
meas tran lead_v avg v(lead) from=110n to=120n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n) v(phase_p) v(phase_n) v(vdd) v(lead)
wrdata wells.txt v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)
.endc
.end

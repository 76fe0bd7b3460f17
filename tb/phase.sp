* phase: quadrature, swing, power and lead at the mixer inputs, test mode off

.include fixture.spice
.include kick.spice
.include skew.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

.tran 1p 80n 0 1p
.meas tran supply_current avg i(vsupply) from=60n to=80n
.meas tran power_mw param='-supply_current*vdd*1000'

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vsupply)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
.endc
.end

* phase: quadrature, swing, power and lead at the mixer inputs, test mode off

.include fixture.spice
.include kick.spice
.include skew.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

.tran 4p 80n 0 4p
.csparam supply_v={vdd}

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n) i(vsupply)
run
meas tran supply_current avg i(vsupply) from=60n to=80n
let power_mw = -1000*supply_current*supply_v
echo power_mw = $&power_mw
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
.endc
.end

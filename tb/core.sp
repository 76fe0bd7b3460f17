* core: windowed frequency while a 100 mV, 16 MHz ripple with 1 ns edges sits on vreg

.include core_body.spice
.param ripple=0.1 mean=1.35 low={mean - ripple/2} high={mean + ripple/2}
* a half step from the mean first, so the slow nodes start where the ripple leaves them on average
.param rise=30n fall={rise + 31.25n} rise2={rise + 62.5n}

vreg_source vreg_ripple 0 pwl(0 {mean} {rise} {mean} {rise + 1n} {high} {fall} {high} {fall + 1n} {low} {rise2} {low} {rise2 + 1n} {high})
rreg vreg_ripple vreg 0.5

.tran 2p 124n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(tank_i_p) v(tank_i_n) v(tank_q_p) v(tank_q_n)
save v(xcore.well_i_p) v(xcore.well_i_n) v(xcore.well_q_p) v(xcore.well_q_n)

* ripple on
run
wrdata tank.txt v(tank_i_p)-v(tank_i_n)
wrdata wells.txt v(tank_i_p)-v(tank_i_n) v(xcore.well_i_p)-v(tank_i_p) v(xcore.well_i_n)-v(tank_i_n) v(xcore.well_q_p)-v(tank_q_p) v(xcore.well_q_n)-v(tank_q_n)

* ripple held at its mean, same breakpoints
alterparam ripple=0
reset
run
wrdata tank_held.txt v(tank_i_p)-v(tank_i_n)
wrdata wells_held.txt v(tank_i_p)-v(tank_i_n) v(xcore.well_i_p)-v(tank_i_p) v(xcore.well_i_n)-v(tank_i_n) v(xcore.well_q_p)-v(tank_q_p) v(xcore.well_q_n)-v(tank_q_n)
.endc
.end

* lo: quadrature and windowed frequency at the mixer inputs while the cpu ripple is on the supply

.param ripple=0.1
* the cpu ripple, 16 MHz square with 1 ns edges, kept inside the supply range;
* ripple=0 holds the supply at the ripple's mean with every other setting equal
.param supply_low={min(max(vdd - 0.05, 1.62), 1.88)}
.param low={supply_low + 0.05 - ripple/2} high={supply_low + 0.05 + ripple/2}

.include fixture.spice
.include kick.spice

* a half step from the mean first, so the slow nodes start where the ripple leaves them on average;
* shift moves every edge past the end of the run, so that a held run has no breakpoints at all
.param mean={supply_low + 0.05} ripple_start=30n shift=0
.param rise={ripple_start + shift} fall={ripple_start + 31.25n + shift} rise2={ripple_start + 62.5n + shift}
vsupply vdd_source 0 pwl(0 {mean} {rise} {mean} {rise + 1n} {high} {fall} {high} {fall + 1n} {low} {rise2} {low} {rise2 + 1n} {high})
rsupply vdd_source vdd 0.5

.tran 2p 124n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
save v(xdut.tank_i_p) v(xdut.tank_i_n) v(xdut.tank_q_p) v(xdut.tank_q_n)
save v(xdut.xcore.well_i_p) v(xdut.xcore.well_i_n) v(xdut.xcore.well_q_p) v(xdut.xcore.well_q_n)

* ripple on
run
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
wrdata lo_i.txt v(lo_i_p)-v(lo_i_n)
wrdata wells.txt v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)

* ripple held at its mean, same breakpoints
alterparam ripple=0
reset
run
wrdata lo_i_held.txt v(lo_i_p)-v(lo_i_n)
wrdata wells_held.txt v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)

* held, no breakpoints
alterparam shift=1
reset
run
wrdata lo_i_steady.txt v(lo_i_p)-v(lo_i_n)
wrdata wells_steady.txt v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)
.endc
.end

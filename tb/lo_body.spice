* the cpu ripple, 16 MHz square with 1 ns edges, kept inside the supply range;
* ripple=0 holds the supply at the ripple's mean with every other setting equal
.param supply_low={min(max(vdd - 0.05, 1.62), 1.88)}
.param low={supply_low + 0.05 - ripple/2} high={supply_low + 0.05 + ripple/2}

.include fixture.spice
.include kick.spice

vsupply vdd_source 0 pwl(0 {low} 50n {low} 51n {high} 81.25n {high} 82.25n {low} 112.5n {low} 113.5n {high} 143.75n {high} 144.75n {low} 150n {low})
rsupply vdd_source vdd 0.5

.tran 0.5p 150n 0 0.5p

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
wrdata lo_i.txt v(lo_i_p)-v(lo_i_n)
.endc

* core: windowed frequency while a 100 mV, 16 MHz ripple with 1 ns edges sits on vreg

.include core_body.spice
.param ripple=0.1 low={1.35 - ripple/2} high={1.35 + ripple/2}

vreg_source vreg_ripple 0 pwl(0 {low} 50n {low} 51n {high} 81.25n {high} 82.25n {low} 112.5n {low} 113.5n {high} 143.75n {high} 144.75n {low} 150n {low})
rreg vreg_ripple vreg 0.5

.tran 0.5p 150n 0 0.5p

.control
set num_threads=1
save v(tank_i_p) v(tank_i_n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tank.txt v(tank_i_p)-v(tank_i_n)
.endc
.end

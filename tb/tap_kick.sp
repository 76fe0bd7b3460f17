* tap_kick: the coupling pair's low-frequency loop, from the decay of an antiphase kick of the
* centre taps while the cores run at the corner's operating point

.include fixture.spice
.include kick.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* 0.2 ma for 0.5 ns out of ct_q into ct_i, 50 ns after the start
.param tap_kick=0.2m kick_at=50n
itap xdut.ct_q xdut.ct_i pwl(0 0 {kick_at} 0 {kick_at + 50p} {tap_kick} {kick_at + 450p} {tap_kick} {kick_at + 500p} 0)

.tran 4p 80n 0 4p

.control
set num_threads=1
save v(xdut.ct_i) v(xdut.ct_q) v(xdut.tank_i_p) v(xdut.tank_i_n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata taps.txt v(xdut.tank_i_p)-v(xdut.tank_i_n) v(xdut.ct_i) v(xdut.ct_q)
.endc
.end

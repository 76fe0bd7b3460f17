* core_phase: quadrature of the two cores into their buffers, vreg held

.include core_body.spice
.param code=1
vreg_source vreg_source 0 1.35
rreg vreg_source vreg 0.5

.tran 2p 40n 0 2p

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
.endc
.end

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
save v(xmixer_i.gate_p) v(xmixer_i.gate_n) v(xmixer_q.gate_p) v(xmixer_q.gate_n)
save v(xmixer_i.s1) v(xmixer_i.s3) v(xmixer_q.s1) v(xmixer_q.s3)
save @m.xmixer_i.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xmixer_i.xm3.msky130_fd_pr__nfet_01v8[vth]
save @m.xmixer_q.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xmixer_q.xm3.msky130_fd_pr__nfet_01v8[vth]
save @m.xdut.xldo.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
run
meas tran supply_current avg i(vsupply) from=60n to=80n
let power_mw = -1000*supply_current*supply_v
echo power_mw = $&power_mw

* the regulator's pass current, divider and bleed included, for the regulator benches' full load
meas tran pass_current avg @m.xdut.xldo.xm6.msky130_fd_pr__pfet_01v8_lvt[id] from=60n to=80n
let pass_current_ma = abs(1000*pass_current)
echo pass_current_ma = $&pass_current_ma
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)

* mixer switches' gate overdrive, one switch a line
let overdrive_i_p = v(xmixer_i.gate_p) - v(xmixer_i.s1) - @m.xmixer_i.xm1.msky130_fd_pr__nfet_01v8[vth]
let overdrive_i_n = v(xmixer_i.gate_n) - v(xmixer_i.s3) - @m.xmixer_i.xm3.msky130_fd_pr__nfet_01v8[vth]
let overdrive_q_p = v(xmixer_q.gate_p) - v(xmixer_q.s1) - @m.xmixer_q.xm1.msky130_fd_pr__nfet_01v8[vth]
let overdrive_q_n = v(xmixer_q.gate_n) - v(xmixer_q.s3) - @m.xmixer_q.xm3.msky130_fd_pr__nfet_01v8[vth]
wrdata overdrive.txt overdrive_i_p overdrive_i_n overdrive_q_p overdrive_q_n
.endc
.end

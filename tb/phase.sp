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
save v(vref) v(vref_source) v(vtune) v(vtune_source)
save v(xdut.tank_i_p) v(xdut.tank_i_n) v(xdut.tank_q_p) v(xdut.tank_q_n)
save v(xdut.xcore.well_i_p) v(xdut.xcore.well_i_n) v(xdut.xcore.well_q_p) v(xdut.xcore.well_q_n)
run
meas tran supply_current avg i(vsupply) from=60n to=80n
let power_mw = -1000*supply_current*supply_v
echo power_mw = $&power_mw

* the regulator's pass current, divider and bleed included, for the regulator benches' full load
meas tran pass_current avg @m.xdut.xldo.xm6.msky130_fd_pr__pfet_01v8_lvt[id] from=60n to=80n
let pass_current_ma = abs(1000*pass_current)
echo pass_current_ma = $&pass_current_ma

* vref at the macro against its source, and the tune pin after the loop filter is released
let vref_drop_v = v(vref_source)-v(vref)
meas tran vref_drop avg vref_drop_v from=60n to=80n
let vref_offset_mv = abs(1000*vref_drop)
echo vref_offset_mv = $&vref_offset_mv
let vtune_offset = v(vtune)-v(vtune_source)
let vtune_deviation = abs(vtune_offset)
meas tran vtune_deviation_max max vtune_deviation from=31n to=80n
meas tran vtune_window find vtune_offset at=60n
let vtune_deviation_mv = 1000*vtune_deviation_max
let vtune_window_mv = 1000*vtune_window
echo vtune_deviation_mv = $&vtune_deviation_mv
echo vtune_window_mv = $&vtune_window_mv
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata lo.txt v(lo_i_p)-v(lo_i_n) v(lo_q_p)-v(lo_q_n)
wrdata wells.txt v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)

* mixer switches' gate overdrive, one switch a line
let overdrive_i_p = v(xmixer_i.gate_p) - v(xmixer_i.s1) - @m.xmixer_i.xm1.msky130_fd_pr__nfet_01v8[vth]
let overdrive_i_n = v(xmixer_i.gate_n) - v(xmixer_i.s3) - @m.xmixer_i.xm3.msky130_fd_pr__nfet_01v8[vth]
let overdrive_q_p = v(xmixer_q.gate_p) - v(xmixer_q.s1) - @m.xmixer_q.xm1.msky130_fd_pr__nfet_01v8[vth]
let overdrive_q_n = v(xmixer_q.gate_n) - v(xmixer_q.s3) - @m.xmixer_q.xm3.msky130_fd_pr__nfet_01v8[vth]
wrdata overdrive.txt overdrive_i_p overdrive_i_n overdrive_q_p overdrive_q_n
.endc
.end

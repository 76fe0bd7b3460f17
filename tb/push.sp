* push: frequency against the supply at fixed tune and code

.param supply=1.8
.include fixture.spice
.include kick.spice


vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo_i_p) v(lo_i_n)
save v(xdut.tank_i_p) v(xdut.tank_i_n) v(xdut.tank_q_p) v(xdut.tank_q_n)
save v(xdut.xcore.well_i_p) v(xdut.xcore.well_i_n) v(xdut.xcore.well_q_p) v(xdut.xcore.well_q_n)
* the frequencies come from the waveforms at full precision (quad_lo.measure push): a meas result
* keeps 7 digits of a crossing time, 1.5 kHz over 40 cycles, near the pushing that vreg leaves
foreach volts 1.8 1.62 1.98
  alterparam supply = $volts
  reset
  tran 2p 50n 0 2p
  wrdata push_$volts v(lo_i_p)-v(lo_i_n)
  wrdata wells_$volts v(lo_i_p)-v(lo_i_n) v(xdut.xcore.well_i_p)-v(xdut.tank_i_p) v(xdut.xcore.well_i_n)-v(xdut.tank_i_n) v(xdut.xcore.well_q_p)-v(xdut.tank_q_p) v(xdut.xcore.well_q_n)-v(xdut.tank_q_n)
end
.endc
.end

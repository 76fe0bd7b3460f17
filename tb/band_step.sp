* band_step: settling of the lo frequency after a band bit is switched on at the corner's operating point

.include fixture.spice
.include kick.spice

* band1 is switched on at step_at, or band0 where band1 is already on; the pins start at their
* level, so the ramp only orders the pwl points ahead of the step
.param ramp=50n step_at=60n stop=1.1u
.param flip={floor(code/2) > 0 ? 1 : 2}
.param band_flip={flip} band_step={step_at}
.param final_code={code + (flip == 1 ? 1 - 2*(code - 2*floor(code/2)) : 2 - 4*floor(code/2))}
.csparam start_code={code}
.csparam final_code={final_code}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

.tran 8p {stop} 0 8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(lo_i_p) v(lo_i_n)
echo start_code = $&start_code
echo final_code = $&final_code

* the step
run
wrdata step.txt v(lo_i_p)-v(lo_i_n)

* the final code from the operating point, with the step moved past the run, so that the drift
* that both runs share after their start drops out
alterparam op_code = $&final_code
alterparam band_step = 1
reset
run
wrdata step_reference.txt v(lo_i_p)-v(lo_i_n)
.endc
.end

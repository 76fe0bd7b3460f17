test-mode phase detector with its two limiters

.param flo=2.44e9 error=0 ilead=1
.param lo_cm={vdd-0.3} lo_pk=0.27 ramp=1n
.param phase_i={-(1-ilead)*(90+error)}
.param phase_q={-ilead*(90+error)}
.param tstop=120n tstart={tstop-146/flo} tmid={tstop-73/flo}
.csparam flo={flo} tstop={tstop} tstart={tstart} tmid={tmid}
.include ../build/netlist/cml_limiter.spice
.include ../build/netlist/phase_detector.spice
.include mixer_load.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* vbnt from a bench diode at 5 ua/um, test mode on
ibias vdd vbnt 20u
rbias vdd vbnt 1meg
xdiode vbnt vbnt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
vtest test_src 0 {vdd}
rtest test_src test_en 1k

* quadrature lo at buffer levels, through the 200 ohm buffer loads
bip src_ip 0 v=lo_cm + lo_pk*(1-exp(-time/ramp))*sin(2*pi*flo*time + phase_i*pi/180)
bin src_in 0 v=lo_cm - lo_pk*(1-exp(-time/ramp))*sin(2*pi*flo*time + phase_i*pi/180)
bqp src_qp 0 v=lo_cm + lo_pk*(1-exp(-time/ramp))*sin(2*pi*flo*time + phase_q*pi/180)
bqn src_qn 0 v=lo_cm - lo_pk*(1-exp(-time/ramp))*sin(2*pi*flo*time + phase_q*pi/180)
rip src_ip lo_i_p 200
rin src_in lo_i_n 200
rqp src_qp lo_q_p 200
rqn src_qn lo_q_n 200
xmixer_i lo_i_p lo_i_n mixer_load
xmixer_q lo_q_p lo_q_n mixer_load

xlimiter_i vdd 0 vbnt lo_i_p lo_i_n i_p i_n cml_limiter
xlimiter_q vdd 0 vbnt lo_q_p lo_q_n q_p q_n cml_limiter
xdetector vdd 0 vbnt test_en i_p i_n q_p q_n phase_p phase_n lead phase_detector

* tester input on each pin and on lead
rtester_p phase_p 0 1meg
ctester_p phase_p 0 10p
rtester_n phase_n 0 1meg
ctester_n phase_n 0 10p
clead lead 0 10p

bdiff phase_diff 0 v=v(phase_p)-v(phase_n)
bcm phase_cm 0 v=(v(phase_p)+v(phase_n))/2

.control
set num_threads=1
save phase_diff phase_cm lead
let results = vector(6)
let leads = vector(6)
let late = vector(6)
let k = 0
foreach sequence 1 0
  foreach step -5 0 5
    alterparam ilead = $sequence
    alterparam error = $step
    reset
    tran 1p $&tstop 0 2p
    meas tran diff_avg avg v(phase_diff) from=$&tstart to=$&tstop
    meas tran diff_late avg v(phase_diff) from=$&tmid to=$&tstop
    meas tran lead_avg avg v(lead) from=$&tmid to=$&tstop
    meas tran cm_avg avg v(phase_cm) from=$&tstart to=$&tstop
    let results[k] = 1000*diff_avg
    let late[k] = 1000*diff_late
    let leads[k] = lead_avg
    let k = k + 1
  end
end
echo raw $&results
echo late $&late
echo lead $&leads
echo cm $&cm_avg
.endc
.end

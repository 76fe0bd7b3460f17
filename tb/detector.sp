test-mode phase detector with its two limiters

.param flo=2.44e9 error=0 ilead=1 test=1 late=0
.param lo_cm=1.1 lo_pk=0.25 ramp=1n
.param phase_i={-(1-ilead)*(90+error)}
.param phase_q={-ilead*(90+error)}
.param design_scale=131.63
.param tstop=120n tstart={tstop-48/flo} tmid={tstop-24/flo}
.csparam flo={flo} tstop={tstop} tstart={tstart} tmid={tmid} design_scale={design_scale}
.include ../build/netlist/cml_limiter.spice
.include ../build/netlist/xor_cell.spice
.include ../build/netlist/cml_flip_flop.spice
.include ../build/netlist/lead_output.spice
.include ../build/netlist/detector_load.spice
.include ../spice/phase_detector.spice
.include mixer_load.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* vbnt from a bench diode at 5 ua/um, pulled to vss with the test mode off
ibias vdd bias_diode {20u*test}
rpull bias_diode 0 10meg
xdiode bias_diode bias_diode 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
rdirect bias_diode vbnt {late ? 1e9 : 1m}

* with late=1, test_en rises at 0 and vbnt is switched on from a stiff copy of the diode
bswitch bias_switched 0 v=v(bias_diode)*(1 - late*(1 - min(time/100p, 1)))
rswitch bias_switched vbnt {late ? 100 : 1e9}
vtest test_src 0 pwl(0 {vdd*test*(1-late)} 100p {vdd*test})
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

* limiter input current sensed on lo_i_p
vsense lo_i_p limiter_i_p 0
xlimiter_i vdd 0 vbnt limiter_i_p lo_i_n i_p i_n cml_limiter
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
* the tester's ratio: the pins' difference over their summed drop below the vdd pin
bdrop phase_drop 0 v=2*v(vdd)-v(phase_p)-v(phase_n)

* fundamental of the limiter input, for its capacitance
bvs vs 0 v=v(lo_i_p)*sin(2*pi*flo*time)
bvc vc 0 v=v(lo_i_p)*cos(2*pi*flo*time)
bis is 0 v=i(vsense)*sin(2*pi*flo*time)
bic ic 0 v=i(vsense)*cos(2*pi*flo*time)

.control
set num_threads=1
save phase_diff phase_cm phase_drop lead i(vsupply) xdetector.same vs vc is ic
let readings = vector(6)
let ratios = vector(6)
let drifts = vector(6)
let leads = vector(6)
let ripples = vector(6)
let scalars = vector(3)
let k = 0
foreach sequence 1 0
  foreach step -5 0 5
    alterparam ilead = $sequence
    alterparam error = $step
    reset
    tran 2p $&tstop 0 4p
    meas tran diff_all avg v(phase_diff) from=$&tstart to=$&tstop
    meas tran drop_all avg v(phase_drop) from=$&tstart to=$&tstop
    meas tran diff_early avg v(phase_diff) from=$&tstart to=$&tmid
    meas tran diff_late avg v(phase_diff) from=$&tmid to=$&tstop
    meas tran lead_avg avg v(lead) from=$&tstart to=$&tstop
    meas tran same_pp pp v(xdetector.same) from=$&tstart to=$&tstop
    let readings[k] = 1000*diff_all
    let ratios[k] = diff_all/drop_all
    let drifts[k] = (diff_late - diff_early)/drop_all
    let leads[k] = lead_avg
    let ripples[k] = 1000*same_pp
    if k eq 1
      meas tran cm_avg avg v(phase_cm) from=$&tstart to=$&tstop
      meas tran avs integ v(vs) from=$&tstart to=$&tstop
      meas tran avc integ v(vc) from=$&tstart to=$&tstop
      meas tran ais integ v(is) from=$&tstart to=$&tstop
      meas tran aic integ v(ic) from=$&tstart to=$&tstop
      let scalars[0] = cm_avg
      let scalars[1] = 1e15*(aic*avs - ais*avc)/(avs^2 + avc^2)/(2*pi*flo)
    end
    let k = k + 1
  end
end

* test_en raised at 0, read in the same window as the steady runs
alterparam ilead = 1
alterparam error = 5
alterparam late = 1
reset
tran 2p $&tstop 0 4p
meas tran diff_stepped avg v(phase_diff) from=$&tstart to=$&tstop
meas tran drop_stepped avg v(phase_drop) from=$&tstart to=$&tstop
let scalars[2] = design_scale*(diff_stepped/drop_stepped - ratios[2])

* test mode off
alterparam late = 0
alterparam test = 0
reset
tran 2p 20n 0 4p
meas tran off_cm avg v(phase_cm) from=10n to=20n
meas tran off_lead avg v(lead) from=10n to=20n
meas tran off_supply avg i(vsupply) from=10n to=20n
let off_common_mode_v = off_cm
let off_lead_v = off_lead
let off_current_ua = -1e6*off_supply - 2*off_cm

* i leading at -5, 0 and +5 degrees, then q leading; readings in mv
echo readings $&readings
echo ratios $&ratios

* scale from the +-5 degree runs, offset and slopes against the design scale
let gain_mv_per_deg = (readings[2] - readings[0] + readings[5] - readings[3])/20
let scale_deg = 20/(ratios[2] - ratios[0] + ratios[5] - ratios[3])
let offsets = vector(2)
let offsets[0] = design_scale*ratios[1]
let offsets[1] = design_scale*ratios[4]
let offset_deg = vecmax(abs(offsets))
echo offsets $&offsets
let slopes = vector(4)
let slopes[0] = (ratios[1] - ratios[0])/5
let slopes[1] = (ratios[2] - ratios[1])/5
let slopes[2] = (ratios[4] - ratios[3])/5
let slopes[3] = (ratios[5] - ratios[4])/5
let gain_error_pct = 100*vecmax(abs(design_scale*slopes - 1))
let linearity_pct = 100*vecmax(abs(scale_deg*slopes - 1))
let drift_deg = design_scale*vecmax(abs(drifts))
let ripple_mv = vecmax(ripples)
let common_mode_v = scalars[0]
let limiter_cin_ff = scalars[1]
let settle_error_deg = abs(scalars[2])
let lead_i_leads = vecmin(leads[0,2])
let lead_q_leads = vecmax(leads[3,5])

echo scale_deg = $&scale_deg
echo gain_mv_per_deg = $&gain_mv_per_deg
echo offset_deg = $&offset_deg
echo gain_error_pct = $&gain_error_pct
echo linearity_pct = $&linearity_pct
echo drift_deg = $&drift_deg
echo settle_error_deg = $&settle_error_deg
echo common_mode_v = $&common_mode_v
echo lead_i_leads = $&lead_i_leads
echo lead_q_leads = $&lead_q_leads
echo ripple_mv = $&ripple_mv
echo limiter_cin_ff = $&limiter_cin_ff
echo off_common_mode_v = $&off_common_mode_v
echo off_lead_v = $&off_lead_v
echo off_current_ua = $&off_current_ua
.endc
.end

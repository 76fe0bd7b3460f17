cml buffer into the mixer-input model

.param flo=2.44e9 vin_cm=1.0 vin_pk=1.0 ripple=0.1 ctank=2.84e-12
.param tstop=14n tstart={tstop-8/flo}
.csparam flo={flo} ripple={ripple} ctank={ctank} tstop={tstop} tstart={tstart}
.include ../build/netlist/cml_buffer.spice
.include ../build/netlist/cml_limiter.spice
.include mixer_load.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vregsrc regsrc 0 1.35
rreg regsrc vreg 0.5

* vbn from a bench diode at 5 ua/um
ibias vdd vbn 20u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

* tank drive, 1 v peak differential through 100 ohm a side
vinp srcp 0 sin({vin_cm} {vin_pk/2} {flo} 0 0 0)
vinn srcn 0 sin({vin_cm} {vin_pk/2} {flo} 0 0 180)
rinp srcp senp 100
rinn srcn inn 100
vsense senp inp 0

xdut 0 vreg vbn inp inn lop lon cml_buffer
xmix lop lon mixer_load

* limiter as the next stage, test mode off
xlimiter vdd 0 0 lop lon limited_p limited_n cml_limiter

* same drive with vdd raised by the ripple step
vsupply2 supply2 0 {vdd+ripple}
rsupply2 supply2 vdd2 0.5
vinp2 srcp2 0 sin({vin_cm} {vin_pk/2} {flo} 0 0 0)
vinn2 srcn2 0 sin({vin_cm} {vin_pk/2} {flo} 0 0 180)
rinp2 srcp2 senp2 100
rinn2 srcn2 inn2 100
vsense2 senp2 inp2 0
vregsrc2 regsrc2 0 1.35
rreg2 regsrc2 vreg2 0.5
xdut2 0 vreg2 vbn inp2 inn2 lop2 lon2 cml_buffer
xmix2 lop2 lon2 mixer_load
xlimiter2 vdd2 0 0 lop2 lon2 limited2_p limited2_n cml_limiter

* same drive with vreg raised by the ripple step
vregsrc3 regsrc3 0 {1.35+ripple}
rreg3 regsrc3 vreg3 0.5
vinp3 srcp3 0 sin({vin_cm} {vin_pk/2} {flo} 0 0 0)
vinn3 srcn3 0 sin({vin_cm} {vin_pk/2} {flo} 0 0 180)
rinp3 srcp3 senp3 100
rinn3 srcn3 inn3 100
vsense3 senp3 inp3 0
vsupply3 supply3 0 {vdd}
rsupply3 supply3 vdd3 0.5
xdut3 0 vreg3 vbn inp3 inn3 lop3 lon3 cml_buffer
xmix3 lop3 lon3 mixer_load
xlimiter3 vdd3 0 0 lop3 lon3 limited3_p limited3_n cml_limiter

* differential input and output
bdin din 0 v=v(inp)-v(inn)
bdout dout 0 v=v(lop)-v(lon)

* fundamental of the input pin voltage and current, for the input capacitance
bvs1 vs1 0 v=v(inp)*sin(2*pi*flo*time)
bvc1 vc1 0 v=v(inp)*cos(2*pi*flo*time)
bis1 is1 0 v=i(vsense)*sin(2*pi*flo*time)
bic1 ic1 0 v=i(vsense)*cos(2*pi*flo*time)
bvs2 vs2 0 v=v(inp2)*sin(2*pi*flo*time)
bvc2 vc2 0 v=v(inp2)*cos(2*pi*flo*time)
bis2 is2 0 v=i(vsense2)*sin(2*pi*flo*time)
bic2 ic2 0 v=i(vsense2)*cos(2*pi*flo*time)
bvs3 vs3 0 v=v(inp3)*sin(2*pi*flo*time)
bvc3 vc3 0 v=v(inp3)*cos(2*pi*flo*time)
bis3 is3 0 v=i(vsense3)*sin(2*pi*flo*time)
bic3 ic3 0 v=i(vsense3)*cos(2*pi*flo*time)

.control
set num_threads=1
save din dout i(vregsrc) v(xdut.tail) @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] vs1 vc1 is1 ic1 vs2 vc2 is2 ic2 vs3 vc3 is3 ic3
tran 0.5p $&tstop 0 1p

* eight whole cycles after the bias network has settled
meas tran outmax max v(dout) from=$&tstart to=$&tstop
meas tran outmin min v(dout) from=$&tstart to=$&tstop
meas tran isupply avg i(vregsrc) from=$&tstart to=$&tstop
meas tran tin when v(din)=0 rise=1 from=$&tstart
meas tran tout when v(dout)=0 rise=1 from=$&tin
let swing_mv = 500*(outmax - outmin)
let current_ma = -1000*isupply
let delay_ps = 1e12*(tout - tin)
echo swing_mv = $&swing_mv
echo current_ma = $&current_ma
echo delay_ps = $&delay_ps

* tail headroom, its vds beyond vdsat at the lowest point of the window
let tail_headroom = v(xdut.tail) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran tail_margin min tail_headroom from=$&tstart to=$&tstop
echo tail_margin_v = $&tail_margin

* input capacitance from the fundamental, then the pulling of one tank side
let omega = 2*pi*flo
let cin = vector(3)
foreach k 1 2 3
  meas tran avs integ v(vs$k) from=$&tstart to=$&tstop
  meas tran avc integ v(vc$k) from=$&tstart to=$&tstop
  meas tran ais integ v(is$k) from=$&tstart to=$&tstop
  meas tran aic integ v(ic$k) from=$&tstart to=$&tstop
  let cin[$k - 1] = (aic*avs - ais*avc)/(avs^2 + avc^2)/omega
end
let cin_ff = 1e15*cin[0]
let pulling_vdd_mhz_per_v = 1e-6*flo*abs(cin[1] - cin[0])/(2*ctank)/ripple
let pulling_vreg_mhz_per_v = 1e-6*flo*abs(cin[2] - cin[0])/(2*ctank)/ripple
echo cin_ff = $&cin_ff
echo pulling_vdd_mhz_per_v = $&pulling_vdd_mhz_per_v
echo pulling_vreg_mhz_per_v = $&pulling_vreg_mhz_per_v
.endc
.end

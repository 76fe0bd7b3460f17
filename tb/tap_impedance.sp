* tap_impedance: each centre tap's impedance to vss at twice the lo frequency, at the operating point

.include fixture.spice
.param lo_frequency=2.44g
.csparam second_harmonic={2*lo_frequency}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* one tap driven at a time, the other left free
iprobe_i 0 xdut.ct_i dc 0 ac 1
iprobe_q 0 xdut.ct_q dc 0 ac 0

.control
set num_threads=1
let gigahertz = second_harmonic/1e9
echo second_harmonic_ghz = $&gigahertz

* i tap
ac lin 1 $&second_harmonic $&second_harmonic
let ohms_i = abs(v(xdut.ct_i))
let degrees = 180/pi*cph(v(xdut.ct_i))
echo tap_i_ohm = $&ohms_i
echo tap_i_phase_deg = $&degrees
set run_plot = $curplot
setplot const
let ohms_i = {$run_plot}.ohms_i
setplot $run_plot
destroy all

* q tap
alter @iprobe_i[acmag] = 0
alter @iprobe_q[acmag] = 1
ac lin 1 $&second_harmonic $&second_harmonic
let ohms_q = abs(v(xdut.ct_q))
let degrees = 180/pi*cph(v(xdut.ct_q))
echo tap_q_ohm = $&ohms_q
echo tap_q_phase_deg = $&degrees

let smaller = ohms_q
if const.ohms_i < ohms_q
  let smaller = const.ohms_i
end
echo tap_ohm = $&smaller
.endc
.end

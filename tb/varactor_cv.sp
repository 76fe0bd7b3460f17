* varactor_cv: small-signal tank resonance against vtune at the core's own operating point

.include core_body.spice
.param code=0
vreg_source vreg_source 0 1.35
rreg vreg_source vreg 0.5
* differential probe across the i tank
iprobe tank_i_n tank_i_p dc 0 ac 1

.control
set num_threads=1
let k = 0
while k < 25
  let volts = 0.1*k
  alterparam vtune = $&volts
  reset
  ac lin 401 1.2g 3.6g
  let magnitude = abs(v(tank_i_p) - v(tank_i_n))
  meas ac peak max magnitude
  let level = 0.99*peak
  meas ac below when magnitude=level rise=1
  meas ac above when magnitude=level fall=1
  let resonance = (below + above)/2e6
  echo "cv $&volts $&resonance"
  destroy all
  let k = k + 1
end
.endc
.end

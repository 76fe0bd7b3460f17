* push: frequency against the supply at fixed tune and code

.param supply=1.8
.include fixture.spice
.include kick.spice


vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n)
foreach volts 1.8 1.62 1.98
  alterparam supply = $volts
  reset
  tran 2p 50n 0 2p
  meas tran first when v(lo_i_p)=v(lo_i_n) rise=1 from=30n
  meas tran last when v(lo_i_p)=v(lo_i_n) rise=41 from=30n
  let frequency = 40/(last - first)/1e6
end

* one plot a run, in the order of the loop
let nominal = tran1.frequency
let low = tran2.frequency
let high = tran3.frequency
let pushing = abs(high - low)/0.36
echo nominal_frequency_mhz = $&nominal
echo low_supply_frequency_mhz = $&low
echo high_supply_frequency_mhz = $&high
echo pushing_mhz_per_v = $&pushing
.endc
.end

* vtune_cap: capacitance of the vtune pin across the tuning span at the operating point

.include fixture.spice
.param presettle=0
.csparam bank_code={code}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* probe current into the pin; the loop-filter model's 10 kohm and 10 pF are taken out of the
* admittance below, and its open switch (1e12 ohm) is left in
iprobe 0 vtune dc 0 ac 1

.control
set num_threads=1
echo code = $&bank_code
set smallest = 1e6
set largest = 0
foreach millivolts 200 500 800 1100 1400
  let volts = $millivolts/1000
  alterparam vtune = $&volts
  reset
  ac dec 1 100k 1meg
  let w = 2*pi*real(frequency)
  let pin = 1/v(vtune) - 1/@rvtune[resistance] - j(w*@cvtune[capacitance])
  let picofarads = 1e12*imag(pin)/w
  let low = picofarads[0]
  let high = picofarads[1]
  echo capacitance_{$millivolts}mv_pf = $&low
  echo capacitance_{$millivolts}mv_1mhz_pf = $&high
  if low < $smallest
    set smallest = "$&low"
  end
  if low > $largest
    set largest = "$&low"
  end
  destroy all
end
echo capacitance_min_pf = $smallest
echo capacitance_max_pf = $largest
.endc
.end

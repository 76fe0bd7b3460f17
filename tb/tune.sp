* tune: frequency of every bank code at both ends of the tuning span, and its slope at the centre

.include fixture.spice
.include kick.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n)
foreach code 0 1 2 3
  foreach millivolts 200 1400 750 850
    let volts = $millivolts/1000
    alterparam vtune = $&volts
    alterparam code = $code
    reset
    tran 4p 30n 0 4p
    meas tran first when v(lo_i_p)=v(lo_i_n) rise=1 from=18n
    meas tran last when v(lo_i_p)=v(lo_i_n) rise=21 from=18n
    let frequency = 20/(last - first)/1e6
    if $millivolts = 200
      echo frequency_code{$code}_end0_mhz = $&frequency
    end
    if $millivolts = 1400
      echo frequency_code{$code}_end1_mhz = $&frequency
    end
    if $millivolts < 1000 & $millivolts > 500
      echo frequency_code{$code}_{$millivolts}mv_mhz = $&frequency
      * kept in the const plot at full precision for the slope
      set run_plot = $curplot
      setplot const
      let frequency{$millivolts} = {$run_plot}.frequency
      setplot $run_plot
    end
    destroy all
  end

  * slope at vtune 0.8 V from the two centre points
  setplot const
  let slope_code{$code}_mhz_per_v = (frequency850 - frequency750)/0.1
  print slope_code{$code}_mhz_per_v
end
.endc
.end

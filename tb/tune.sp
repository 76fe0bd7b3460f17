* tune: frequency of every bank code at both ends of the tuning span

.include fixture.spice
.include kick.spice

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

.control
set num_threads=1
save v(lo_i_p) v(lo_i_n)
foreach code 0 1 2 3
  foreach end 0 1
    if $end = 0
      alterparam vtune = 0.2
    else
      alterparam vtune = 1.4
    end
    alterparam code = $code
    reset
    tran 4p 30n 0 4p
    meas tran first when v(lo_i_p)=v(lo_i_n) rise=1 from=18n
    meas tran last when v(lo_i_p)=v(lo_i_n) rise=21 from=18n
    let frequency = 20/(last - first)/1e6
    echo frequency_code{$code}_end{$end}_mhz = $&frequency
    destroy all
  end
end
.endc
.end

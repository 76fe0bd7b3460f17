* budget: the macro at its operating point with a common-mode probe on the i tank nodes or on the i tap

.include fixture.spice

vsupply vdd_source 0 {supply}
rsupply vdd_source vdd 0.5

* 1 a into both tank nodes together, or into the tap
iprobe_p 0 xdut.tank_i_p dc 0 ac {tank_probe/2}
iprobe_n 0 xdut.tank_i_n dc 0 ac {tank_probe/2}
iprobe_tap 0 xdut.ct_i dc 0 ac {tap_probe}

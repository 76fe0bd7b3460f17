* capacitance offset of the i tank as a share of its 2.84 pf a side
.param skew=0
cskew_p xdut.tank_i_p 0 {skew*2.84p + 1a}
cskew_n xdut.tank_i_n 0 {skew*2.84p + 1a}

* the two cores with their bias, tanks and buffer loads, vreg from a bench source
.include ../spice/tank_inductor.spice
.include mixer_load.spice
.param code=0 vtune=0.8 sequence=1 kick=0.2m
.param band1_level={floor(code/2) * vdd} band0_level={(code - 2*floor(code/2)) * vdd}

vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
iiref 0 iref 20u
riref iref 0 1meg
vvtune vtune_source 0 {vtune}
rvtune vtune_source vtune 10k
cvtune vtune 0 10p
* the loop filter is held at vtune for the first 30 ns, standing in for a pll that has held it
* while the cores started
vpresettle presettle_control 0 pwl(0 1 30n 1 31n 0)
spresettle vtune_source vtune presettle_control 0 presettle_switch
.model presettle_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* operating point by source stepping: newton and gmin steps from a cold start overflow the
* varactor model's cosh on some corners and mismatch samples
.option noopiter gminsteps=0
.nodeset v(tank_i_p)=0.8 v(tank_i_n)=0.8 v(tank_q_p)=0.8 v(tank_q_n)=0.8 v(ct_i)=0.8 v(ct_q)=0.8
vband1 band1_source 0 {band1_level}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0_level}
rband0 band0_source band0 1k

xbias vdd 0 vreg iref 0 vbp vbpc vbc vbn vbnt bias
xcore vreg 0 vbp vbpc vbc vtune band1 band0 tank_i_p tank_i_n ct_i tank_q_p tank_q_n ct_q qvco_core
xtank_i tank_i_p tank_i_n ct_i tank_inductor
xtank_q tank_q_p tank_q_n ct_q tank_inductor
xbuffer_i 0 vreg vbn tank_i_p tank_i_n lo_i_p lo_i_n cml_buffer
xbuffer_q 0 vreg vbn tank_q_p tank_q_n lo_q_p lo_q_n cml_buffer
xmixer_i lo_i_p lo_i_n mixer_load
xmixer_q lo_q_p lo_q_n mixer_load

ikick_i 0 tank_i_p pwl(0 0 20p 0 30p {kick} 70p {kick} 80p 0)
ikick_q 0 tank_q_p pwl(0 0 122p 0 132p {sequence*kick} 172p {sequence*kick} 182p 0)

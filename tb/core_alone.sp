* core_alone: quadrature and frequency of the two cores on their tank inductors, vreg held

.include ../spice/tank_inductor.spice
.include operating_point.spice
.param sequence=1 kick=0.2m
.param band1_level={floor(code/2) * vdd} band0_level={(code - 2*floor(code/2)) * vdd}

xcore vreg 0 vbp vbpc vbc vtune band1 band0 tank_i_p tank_i_n ct_i tank_q_p tank_q_n ct_q qvco_core
xtank_i tank_i_p tank_i_n ct_i tank_inductor
xtank_q tank_q_p tank_q_n ct_q tank_inductor

vreg_source vreg_source 0 1.35
rreg vreg_source vreg 0.5

* bias diodes sized as in the bias cell, each fed by an ideal copy of its current
xdiode_p vbp vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
ibias_p vbp 0 50u
cbias_p vbp vreg 1.3p
xdiode_pc vbpc vbpc vreg vreg sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ibias_pc vbpc 0 50u
cbias_pc vbpc vreg 1.3p
xdiode_c vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_c vreg vbc 23.5u
cbias_c vbc 0 0.17p

* loop filter held at vtune, as on the macro benches
vvtune vtune_source 0 {vtune}
rvtune vtune_source vtune 10k
cvtune vtune 0 10p
spresettle vtune_source vtune presettle_control 0 presettle_switch
vpresettle presettle_control 0 1
.model presettle_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

vband1 band1_source 0 {band1_level}
rband1 band1_source band1 1k
vband0 band0_source 0 {band0_level}
rband0 band0_source band0 1k

* input capacitance of a cml buffer (buffer bench, 26.5 to 30.7 ff over the corners)
cbuffer_ip tank_i_p 0 29f
cbuffer_in tank_i_n 0 29f
cbuffer_qp tank_q_p 0 29f
cbuffer_qn tank_q_n 0 29f

* operating point by source stepping from a start near the running cores
.option noopiter gminsteps=0 klu
.nodeset v(tank_i_p)=0.8 v(tank_i_n)=0.8 v(tank_q_p)=0.8 v(tank_q_n)=0.8 v(ct_i)=0.8 v(ct_q)=0.8
.nodeset v(xcore.tune_i)={vtune} v(xcore.tune_q)={vtune}

ikick_i 0 tank_i_p pwl(0 0 20p 0 30p {kick} 70p {kick} 80p 0)
ikick_q 0 tank_q_p pwl(0 0 122p 0 132p {sequence*kick} 172p {sequence*kick} 182p 0)

* 8 ps keeps the 400 varactor units under 3 cpu-minutes; it reads about 3 mhz below a 4 ps run
.tran 8p 40n 0 8p

.control
set num_threads=1
save v(tank_i_p) v(tank_i_n) v(tank_q_p) v(tank_q_n)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tank.txt v(tank_i_p)-v(tank_i_n) v(tank_q_p)-v(tank_q_n)
.endc
.end

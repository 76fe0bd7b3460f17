* bench sources and loads of the macro's ports, shared by the whole-macro benches

.include ../spice/quad_lo.spice
.include ../spice/tank_inductor.spice
.include ../spice/phase_detector.spice
.include mixer_load.spice
.include operating_point.spice

.param test_mode=0 vtune_ohm=10k
* test mode raised from test_on to test_off when test_mode_late=1
.param test_mode_late=0 test_on=1 test_off=2
* pins start at their level; the start bench ramps them with the supply (powered=0)
.param powered=1 ramp=100n

.param band1_level={floor(code/2) * vdd} band0_level={(code - 2*floor(code/2)) * vdd}
.param test_en_level={test_mode * vdd} test_late_level={test_mode_late ? vdd : test_mode * vdd}

xdut vdd 0 vref iref vtune band1 band0 test_en lo_i_p lo_i_n lo_q_p lo_q_n phase_p phase_n lead quad_lo

* references
vvref vref_source 0 pwl(0 {1.2*powered} {ramp} 1.2)
rvref vref_source vref 1k
iiref 0 iref 20u
riref iref 0 1meg
vvtune vtune_source 0 {vtune}
rvtune vtune_source vtune {vtune_ohm}
cvtune vtune 0 10p
* the loop filter is held at vtune for the first 30 ns, standing in for a pll that has held it
* while the cores started; the start bench turns this off (presettle=0)
.param presettle=1
vpresettle presettle_control 0 pwl(0 {presettle} 30n {presettle} 31n 0)
spresettle vtune_source vtune presettle_control 0 presettle_switch
.model presettle_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* operating point by source stepping in 100 steps from a start near the running macro: newton and
* gmin steps, and source stepping in fewer steps, overflow the varactor model's cosh at the
* varactors' inner nodes on some corners and mismatch samples, and rshunt, which cures that, moves
* the oscillation frequency (design notes).
* Before a transient the source stepping stops on a singular matrix at a varactor's inner node, and
* ngspice falls back to its transient operating point. The tanks are shorted across until 10 ps so
* that this pseudo-transient cannot start the cores: a running core made it last up to ten
* minutes and ended on a snapshot of the swing. At DC the inductor already ties the two sides of a
* tank, so the point found is the op's, within 0.2 mV on the core's nodes (design notes).
.option noopiter gminsteps=0 srcsteps=100
* a start for the operating point near the running macro, so the first newton steps stay inside
* the varactor model's range; a bank node sits at vreg while its bit is low and at 0 while high
.nodeset v(xdut.tank_i_p)=0.8 v(xdut.tank_i_n)=0.8 v(xdut.tank_q_p)=0.8 v(xdut.tank_q_n)=0.8
.nodeset v(xdut.ct_i)=0.8 v(xdut.ct_q)=0.8 v(xdut.vreg)=1.35
.nodeset v(xdut.xcore.tune_i)={vtune} v(xdut.xcore.tune_q)={vtune}
* the varactors' inner nodes, as named in the schematic and in the merged extraction
.nodeset v(xdut.xcore.xci1.p2)=0.8 v(xdut.xcore.xci2.p2)=0.8 v(xdut.xcore.xcq1.p2)=0.8 v(xdut.xcore.xcq2.p2)=0.8
.nodeset v(xdut.xcore.xvar_tune_i_well_i_p.p2)=0.8 v(xdut.xcore.xvar_tune_i_well_i_n.p2)=0.8
.nodeset v(xdut.xcore.xvar_tune_q_well_q_p.p2)=0.8 v(xdut.xcore.xvar_tune_q_well_q_n.p2)=0.8
.nodeset v(xdut.xcore.well_i_p)=0.8 v(xdut.xcore.well_i_n)=0.8 v(xdut.xcore.well_q_p)=0.8 v(xdut.xcore.well_q_n)=0.8
.nodeset v(xdut.xcore.off0_filtered)={band0_level > 0 ? 0 : 1.35} v(xdut.xcore.off1_filtered)={band1_level > 0 ? 0 : 1.35}
.nodeset v(xdut.xcore.ai0)={band0_level > 0 ? 0 : 1.35} v(xdut.xcore.bi0)={band0_level > 0 ? 0 : 1.35}
.nodeset v(xdut.xcore.aq0)={band0_level > 0 ? 0 : 1.35} v(xdut.xcore.bq0)={band0_level > 0 ? 0 : 1.35}
.nodeset v(xdut.xcore.ai1)={band1_level > 0 ? 0 : 1.35} v(xdut.xcore.bi1)={band1_level > 0 ? 0 : 1.35}
.nodeset v(xdut.xcore.aq1)={band1_level > 0 ? 0 : 1.35} v(xdut.xcore.bq1)={band1_level > 0 ? 0 : 1.35}

* tanks held across for the operating point only
vhold hold_control 0 pwl(0 1 5p 1 10p 0)
shold_i xdut.tank_i_p xdut.tank_i_n hold_control 0 hold_switch
shold_q xdut.tank_q_p xdut.tank_q_n hold_control 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* logic pins; band_flip toggles band0 (1), band1 (2) or both (3) at band_step, which must lie past
* the ramp, and whose default lies past every run
.param band_flip=0 band_step=1
.param band0_final={abs(band0_level - (band_flip - 2*floor(band_flip/2)) * vdd)}
.param band1_final={abs(band1_level - floor(band_flip/2) * vdd)}
vband1 band1_source 0 pwl(0 {band1_level*powered} {ramp} {band1_level} {band_step} {band1_level} {band_step + 100p} {band1_final})
rband1 band1_source band1 1k
vband0 band0_source 0 pwl(0 {band0_level*powered} {ramp} {band0_level} {band_step} {band0_level} {band_step + 100p} {band0_final})
rband0 band0_source band0 1k
vtest_en test_en_source 0 pwl(0 {test_en_level*powered} {ramp} {test_en_level} {test_on} {test_en_level} {test_on + 100p} {test_late_level} {test_off} {test_late_level} {test_off + 100p} {test_en_level})
rtest_en test_en_source test_en 1k

* mixers and tester
xmixer_i lo_i_p lo_i_n mixer_load
xmixer_q lo_q_p lo_q_n mixer_load
rphase_p phase_p 0 1meg
cphase_p phase_p 0 10p
rphase_n phase_n 0 1meg
cphase_n phase_n 0 10p
clead lead 0 10p

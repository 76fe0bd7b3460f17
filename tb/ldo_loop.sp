* ldo_loop: regulator return ratio at the divider tap, at a share of the core current

.param load=1
.include ../build/netlist/ldo.spice

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* vbn from a bench diode at 5 ua/um; its low impedance at the crossover gives less margin than
* the bias cell's filtered vbn alone
ibias vdd vbn 20u
rbias vdd vbn 1meg
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

xdut vdd 0 vref vbn vreg fb fb_in ldo

.include full_load.spice
iload vreg 0 {full_load*load}

* middlebrook's double injection: the loop stays closed, and the gate capacitance of the
* amplifier's inputs against the divider's resistance is counted, which a voltage break alone misses
.param voltage_ac=1 current_ac=0
vinject inject fb dc 0 ac {voltage_ac}
vsense inject fb_in 0
iinject 0 inject dc 0 ac {current_ac}

.control
set num_threads=1
save v(vreg) v(fb) v(fb_in) vinject#branch vsense#branch
op
let vreg_v = v(vreg)
echo vreg_v = $&vreg_v

* voltage injection
ac dec 40 1 1g
let voltage_ratio = -v(fb)/v(fb_in)

* current injection: the share that flows back into the divider over the share into the gates
alterparam voltage_ac=0
alterparam current_ac=1
reset
ac dec 40 1 1g
let current_ratio = vinject#branch/vsense#branch
let voltage_ratio = ac1.voltage_ratio

option numdgt=12
set wr_singlescale
wrdata ldo_loop.txt voltage_ratio current_ratio
.endc
.end

* ldo_ripple: rejection of the cpu ripple on vdd at full core load, regulator alone

.param load=1
.include ../build/netlist/ldo.spice

* the cpu ripple, 16 MHz square with 1 ns edges, kept inside the supply range
.param ripple=0.1
.param supply_low={min(max(vdd - 0.05, 1.62), 1.88)}
.param low={supply_low + 0.05 - ripple/2} high={supply_low + 0.05 + ripple/2}
vsupply supply 0 pulse({low} {high} 0 1n 1n 30.25n 62.5n)
rsupply supply vdd 0.5

* reference
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* vbn from a bench diode at 5 ua/um
ibias vdd vbn 20u
rbias vdd vbn 1meg
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

xdut vdd 0 vref vbn vreg fb fb ldo

.include full_load.spice
iload vreg 0 {full_load*load}

* the wells of the cores' pmos sources
cload vreg 0 0.7p

* twelve periods to settle, then four whole periods measured
.tran 20p 1000n 0 50p

.control
set num_threads=1
save v(vdd) v(vreg)
run
meas tran vdd_pp pp v(vdd) from=750n to=1000n
meas tran vreg_pp pp v(vreg) from=750n to=1000n
let vdd_pp_mv = 1000*vdd_pp
let vreg_pp_mv = 1000*vreg_pp
let rejection_db = 20*log10(vdd_pp/vreg_pp)
echo vdd_pp_mv = $&vdd_pp_mv
echo vreg_pp_mv = $&vreg_pp_mv
echo rejection_db = $&rejection_db
.endc
.end

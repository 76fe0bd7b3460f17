* ldo_loop: regulator loop gain, broken between fb and fb_in, at a share of the core current

.param load=1
.include ../build/netlist/ldo.spice

* supply and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefsrc refsrc 0 1.2
rref refsrc vref 1k

* vbn from a bench diode at 5 ua/um
ibias vdd vbn 20u
rbias vdd vbn 1meg
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87

xdut vdd 0 vref vbn vreg fb fb_in ldo

.include full_load.spice
iload vreg 0 {full_load*load}

* the inductor closes the loop for the operating point and opens it for ac
lbreak fb fb_in 1e6
cbreak drive fb_in 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save v(vreg) v(fb) v(fb_in)
op
let vreg_v = v(vreg)
echo vreg_v = $&vreg_v

* positive at dc for negative feedback
ac dec 40 1 1g
let loop_gain = -v(fb)/v(fb_in)
option numdgt=12
wrdata ldo_loop.txt loop_gain
.endc
.end

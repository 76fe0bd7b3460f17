* ldo_line: regulated voltage across the supply range at full load, and the pass device's headroom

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

xdut vdd 0 vref vbn vreg fb fb ldo

.include full_load.spice
iload vreg 0 {full_load}

.control
set num_threads=1
save v(vreg) @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* the corner's own supply
op
let vreg_v = v(vreg)
echo vreg_v = $&vreg_v

* bottom of the supply range
alter vsupply dc=1.62
op
let vreg_low_supply_v = v(vreg)
let pass_margin_v = abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo vreg_low_supply_v = $&vreg_low_supply_v
echo pass_margin_v = $&pass_margin_v

* the whole range in 10 mV steps, so a bow between the ends counts too
dc vsupply 1.62 1.98 0.01
let vreg_span_mv = 1000*(vecmax(v(vreg)) - vecmin(v(vreg)))
let line_regulation_db = 20*log10(360/vreg_span_mv)
echo vreg_span_mv = $&vreg_span_mv
echo line_regulation_db = $&line_regulation_db
.endc
.end

* mixer-input model, gate side of a double-balanced passive mixer

* The lo is ac coupled into the switch gates, and the gates sit at a replica switch's threshold plus
* about 0.1 v, so the switches' drive follows their own threshold and not the buffer's common mode.
.subckt mixer_load lo_p lo_n
vcm cm 0 0.6
vsupply supply 0 1.8

* replica gate bias, 25 ua/um, source at the switches' level
ireplica supply gbias 25u
xreplica gbias gbias cm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cbias gbias 0 10p
rgate_p gbias gate_p 10k
rgate_n gbias gate_n 10k

* coupling
ccouple_p lo_p gate_p 1p
ccouple_n lo_n gate_n 1p

* switches
xm1 d1 gate_p s1 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
xm2 d2 gate_p s2 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
xm3 d3 gate_n s3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
xm4 d4 gate_n s4 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
rd1 d1 cm 50
rs1 s1 cm 50
rd2 d2 cm 50
rs2 s2 cm 50
rd3 d3 cm 50
rs3 s3 cm 50
rd4 d4 cm 50
rs4 s4 cm 50

* wire from the macro's pins
cwp lo_p 0 30f
cwn lo_n 0 30f
.ends mixer_load

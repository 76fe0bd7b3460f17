* mixer-input model, gate side of a double-balanced passive mixer

.subckt mixer_load lo_p lo_n
vcm cm 0 0.6
xm1 d1 lo_p s1 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
xm2 d2 lo_p s2 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
xm3 d3 lo_n s3 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
xm4 d4 lo_n s4 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.4 as=3.6 pd=18.32 ps=27.48
rd1 d1 cm 50
rs1 s1 cm 50
rd2 d2 cm 50
rs2 s2 cm 50
rd3 d3 cm 50
rs3 s3 cm 50
rd4 d4 cm 50
rs4 s4 cm 50
cwp lo_p 0 30f
cwn lo_n 0 30f
.ends mixer_load

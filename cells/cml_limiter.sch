v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vbnt}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} 40 -1800 0 1 {name=p6 lab=out_p}
C {devices/opin.sym} 40 -1760 0 1 {name=p7 lab=out_n}
T {input stage} 40 -1810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1700 0 0 {name=M1
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -1730 0 1 {name=l1 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 120 -1700 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 160 -1670 0 1 {name=l3 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 160 -1700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small, under 20 ff on the mixer line} 80 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -1700 0 0 {name=M2
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -1730 0 1 {name=l5 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 460 -1700 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 500 -1670 0 1 {name=l7 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 500 -1700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small, under 20 ff on the mixer line} 420 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1700 0 0 {name=M3
L=0.5
W=60
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -1730 0 1 {name=l9 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 800 -1700 0 0 {name=l10 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 840 -1670 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -1700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.3 ma at 5 ua/um} 760 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1160 -1700 0 0 {name=R1
L=11.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -1730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -1670 0 1 {name=l14 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1140 -1700 0 0 {name=l15 sig_type=std_logic lab=vss}
T {1.6k, 0.48 v swing; 2.85 um wide so the i and q delays match} 1100 -1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 -1700 0 0 {name=R2
L=11.7
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -1730 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -1670 0 1 {name=l17 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1480 -1700 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1.6k, 0.48 v swing; 2.85 um wide so the i and q delays match} 1440 -1640 0 0 0.2 0.2 {}
T {output stage} 40 -1350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1240 0 0 {name=M4
L=0.15
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -1270 0 1 {name=l19 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 120 -1240 0 0 {name=l20 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 160 -1210 0 1 {name=l21 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 160 -1240 0 1 {name=l22 sig_type=std_logic lab=vss}
T {switches 0.6 ma fully on 0.48 v} 80 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -1240 0 0 {name=M5
L=0.15
W=12
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -1270 0 1 {name=l23 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 460 -1240 0 0 {name=l24 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 500 -1210 0 1 {name=l25 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 500 -1240 0 1 {name=l26 sig_type=std_logic lab=vss}
T {switches 0.6 ma fully on 0.48 v} 420 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1240 0 0 {name=M6
L=0.5
W=120
nf=60
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -1270 0 1 {name=l27 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 800 -1240 0 0 {name=l28 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 840 -1210 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -1240 0 1 {name=l30 sig_type=std_logic lab=vss}
T {0.6 ma at 5 ua/um} 760 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1160 -1240 0 0 {name=R3
L=12.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -1270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -1210 0 1 {name=l32 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1140 -1240 0 0 {name=l33 sig_type=std_logic lab=vss}
T {840 ohm, 0.5 v swing; 5.73 um wide for matching} 1100 -1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1500 -1240 0 0 {name=R4
L=12.3
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -1270 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -1210 0 1 {name=l35 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1480 -1240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {840 ohm, 0.5 v swing; 5.73 um wide for matching} 1440 -1180 0 0 0.2 0.2 {}
T {wire loads} 40 -890 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 -780 0 0 {name=cwire1
m=1
value=3f
footprint=1206}
C {devices/lab_pin.sym} 140 -810 0 1 {name=l37 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 140 -750 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 -780 0 0 {name=cwire2
m=1
value=3f
footprint=1206}
C {devices/lab_pin.sym} 480 -810 0 1 {name=l39 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 480 -750 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 -780 0 0 {name=cwire3
m=1
value=15f
footprint=1206}
C {devices/lab_pin.sym} 820 -810 0 1 {name=l41 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -750 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 -780 0 0 {name=cwire4
m=1
value=15f
footprint=1206}
C {devices/lab_pin.sym} 1160 -810 0 1 {name=l43 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1160 -750 0 1 {name=l44 sig_type=std_logic lab=vss}

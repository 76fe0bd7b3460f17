v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vbnt}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=a_p}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=a_n}
C {devices/ipin.sym} 40 -1800 0 0 {name=p6 lab=b_p}
C {devices/ipin.sym} 40 -1760 0 0 {name=p7 lab=b_n}
C {devices/iopin.sym} 40 -1720 0 0 {name=p8 lab=same}
C {devices/iopin.sym} 40 -1680 0 0 {name=p9 lab=differ}
C {devices/opin.sym} 40 -1640 0 1 {name=p10 lab=bl_p}
C {devices/opin.sym} 40 -1600 0 1 {name=p11 lab=bl_n}
T {stage on a, one delay like the level shift on b} 40 -1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1580 0 0 {name=M1
L=0.15
W=16
nf=8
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
C {devices/lab_pin.sym} 160 -1610 0 1 {name=l1 sig_type=std_logic lab=ad_n}
C {devices/lab_pin.sym} 120 -1580 0 0 {name=l2 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 160 -1550 0 1 {name=l3 sig_type=std_logic lab=ad_tail}
C {devices/lab_pin.sym} 160 -1580 0 1 {name=l4 sig_type=std_logic lab=vss}
T {switches 0.8 ma fully on 0.5 v} 80 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1580 0 0 {name=M2
L=0.15
W=16
nf=8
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
C {devices/lab_pin.sym} 580 -1610 0 1 {name=l5 sig_type=std_logic lab=ad_p}
C {devices/lab_pin.sym} 540 -1580 0 0 {name=l6 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 580 -1550 0 1 {name=l7 sig_type=std_logic lab=ad_tail}
C {devices/lab_pin.sym} 580 -1580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {switches 0.8 ma fully on 0.5 v} 500 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1580 0 0 {name=M3
L=0.5
W=160
nf=80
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
C {devices/lab_pin.sym} 1000 -1610 0 1 {name=l9 sig_type=std_logic lab=ad_tail}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l10 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 1000 -1550 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1580 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.8 ma at 5 ua/um} 920 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1580 0 0 {name=R1
L=9.75
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1610 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -1550 0 1 {name=l14 sig_type=std_logic lab=ad_n}
C {devices/lab_pin.sym} 1380 -1580 0 0 {name=l15 sig_type=std_logic lab=vss}
T {625 ohm, 0.5 v swing, fast edges on the quad} 1340 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 -1580 0 0 {name=R2
L=9.75
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -1610 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -1550 0 1 {name=l17 sig_type=std_logic lab=ad_p}
C {devices/lab_pin.sym} 1800 -1580 0 0 {name=l18 sig_type=std_logic lab=vss}
T {625 ohm, 0.5 v swing, fast edges on the quad} 1760 -1520 0 0 0.2 0.2 {}
T {level shift of b for the lower pair and the clocks} 40 -1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1280 0 0 {name=M4
L=0.15
W=8
nf=4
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
C {devices/lab_pin.sym} 160 -1310 0 1 {name=l19 sig_type=std_logic lab=bl_n}
C {devices/lab_pin.sym} 120 -1280 0 0 {name=l20 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 160 -1250 0 1 {name=l21 sig_type=std_logic lab=bl_tail}
C {devices/lab_pin.sym} 160 -1280 0 1 {name=l22 sig_type=std_logic lab=vss}
T {switches 0.4 ma fully on 0.5 v} 80 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1280 0 0 {name=M5
L=0.15
W=8
nf=4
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
C {devices/lab_pin.sym} 580 -1310 0 1 {name=l23 sig_type=std_logic lab=bl_p}
C {devices/lab_pin.sym} 540 -1280 0 0 {name=l24 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 580 -1250 0 1 {name=l25 sig_type=std_logic lab=bl_tail}
C {devices/lab_pin.sym} 580 -1280 0 1 {name=l26 sig_type=std_logic lab=vss}
T {switches 0.4 ma fully on 0.5 v} 500 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -1280 0 0 {name=M6
L=0.5
W=80
nf=40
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
C {devices/lab_pin.sym} 1000 -1310 0 1 {name=l27 sig_type=std_logic lab=bl_tail}
C {devices/lab_pin.sym} 960 -1280 0 0 {name=l28 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 1000 -1250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -1280 0 1 {name=l30 sig_type=std_logic lab=vss}
T {0.4 ma at 5 ua/um} 920 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 -1280 0 0 {name=R3
L=15.1
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -1310 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -1250 0 1 {name=l32 sig_type=std_logic lab=b_common}
C {devices/lab_pin.sym} 1380 -1280 0 0 {name=l33 sig_type=std_logic lab=vss}
T {carries the whole tail, shifts both outputs down} 1340 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1820 -1280 0 0 {name=R4
L=19.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -1310 0 1 {name=l34 sig_type=std_logic lab=b_common}
C {devices/lab_pin.sym} 1820 -1250 0 1 {name=l35 sig_type=std_logic lab=bl_n}
C {devices/lab_pin.sym} 1800 -1280 0 0 {name=l36 sig_type=std_logic lab=vss}
T {1.25k, 0.5 v swing} 1760 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2240 -1280 0 0 {name=R5
L=19.5
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -1310 0 1 {name=l37 sig_type=std_logic lab=b_common}
C {devices/lab_pin.sym} 2240 -1250 0 1 {name=l38 sig_type=std_logic lab=bl_p}
C {devices/lab_pin.sym} 2220 -1280 0 0 {name=l39 sig_type=std_logic lab=vss}
T {1.25k, 0.5 v swing} 2180 -1220 0 0 0.2 0.2 {}
T {gilbert xor} 40 -1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -980 0 0 {name=M7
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -1010 0 1 {name=l40 sig_type=std_logic lab=xor_a}
C {devices/lab_pin.sym} 120 -980 0 0 {name=l41 sig_type=std_logic lab=bl_p}
C {devices/lab_pin.sym} 160 -950 0 1 {name=l42 sig_type=std_logic lab=xor_tail}
C {devices/lab_pin.sym} 160 -980 0 1 {name=l43 sig_type=std_logic lab=vss}
T {lower pair, lvt keeps its tail out of triode at 1.62 v} 80 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -980 0 0 {name=M8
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -1010 0 1 {name=l44 sig_type=std_logic lab=xor_b}
C {devices/lab_pin.sym} 540 -980 0 0 {name=l45 sig_type=std_logic lab=bl_n}
C {devices/lab_pin.sym} 580 -950 0 1 {name=l46 sig_type=std_logic lab=xor_tail}
C {devices/lab_pin.sym} 580 -980 0 1 {name=l47 sig_type=std_logic lab=vss}
T {lower pair, lvt keeps its tail out of triode at 1.62 v} 500 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -980 0 0 {name=M9
L=0.5
W=100
nf=50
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
C {devices/lab_pin.sym} 1000 -1010 0 1 {name=l48 sig_type=std_logic lab=xor_tail}
C {devices/lab_pin.sym} 960 -980 0 0 {name=l49 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 1000 -950 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -980 0 1 {name=l51 sig_type=std_logic lab=vss}
T {0.5 ma at 5 ua/um} 920 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -780 0 0 {name=M10
L=0.15
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -810 0 1 {name=l52 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 120 -780 0 0 {name=l53 sig_type=std_logic lab=ad_p}
C {devices/lab_pin.sym} 160 -750 0 1 {name=l54 sig_type=std_logic lab=xor_a}
C {devices/lab_pin.sym} 160 -780 0 1 {name=l55 sig_type=std_logic lab=vss}
T {quad, its threshold offset reads as phase; twice the area} 80 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -780 0 0 {name=M11
L=0.15
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -810 0 1 {name=l56 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 540 -780 0 0 {name=l57 sig_type=std_logic lab=ad_n}
C {devices/lab_pin.sym} 580 -750 0 1 {name=l58 sig_type=std_logic lab=xor_a}
C {devices/lab_pin.sym} 580 -780 0 1 {name=l59 sig_type=std_logic lab=vss}
T {quad, its threshold offset reads as phase; twice the area} 500 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -780 0 0 {name=M12
L=0.15
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -810 0 1 {name=l60 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 960 -780 0 0 {name=l61 sig_type=std_logic lab=ad_p}
C {devices/lab_pin.sym} 1000 -750 0 1 {name=l62 sig_type=std_logic lab=xor_b}
C {devices/lab_pin.sym} 1000 -780 0 1 {name=l63 sig_type=std_logic lab=vss}
T {quad, its threshold offset reads as phase; twice the area} 920 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -780 0 0 {name=M13
L=0.15
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -810 0 1 {name=l64 sig_type=std_logic lab=same}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l65 sig_type=std_logic lab=ad_n}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l66 sig_type=std_logic lab=xor_b}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l67 sig_type=std_logic lab=vss}
T {quad, its threshold offset reads as phase; twice the area} 1340 -720 0 0 0.2 0.2 {}
T {wire loads} 40 -590 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 -480 0 0 {name=cwire1
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 140 -510 0 1 {name=l68 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 -480 0 0 {name=cwire2
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 560 -510 0 1 {name=l70 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 -480 0 0 {name=cwire3
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l72 sig_type=std_logic lab=b_p}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -480 0 0 {name=cwire4
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 1400 -510 0 1 {name=l74 sig_type=std_logic lab=b_n}
C {devices/lab_pin.sym} 1400 -450 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1820 -480 0 0 {name=cwire5
m=1
value=8f
footprint=1206}
C {devices/lab_pin.sym} 1820 -510 0 1 {name=l76 sig_type=std_logic lab=bl_p}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2240 -480 0 0 {name=cwire6
m=1
value=8f
footprint=1206}
C {devices/lab_pin.sym} 2240 -510 0 1 {name=l78 sig_type=std_logic lab=bl_n}
C {devices/lab_pin.sym} 2240 -450 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 -280 0 0 {name=cwire7
m=1
value=4f
footprint=1206}
C {devices/lab_pin.sym} 140 -310 0 1 {name=l80 sig_type=std_logic lab=ad_p}
C {devices/lab_pin.sym} 140 -250 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 -280 0 0 {name=cwire8
m=1
value=4f
footprint=1206}
C {devices/lab_pin.sym} 560 -310 0 1 {name=l82 sig_type=std_logic lab=ad_n}
C {devices/lab_pin.sym} 560 -250 0 1 {name=l83 sig_type=std_logic lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 40 -1840 0 1 {name=p5 lab=vreg}
C {devices/opin.sym} 40 -1800 0 1 {name=p6 lab=fb}
C {devices/ipin.sym} 40 -1760 0 0 {name=p7 lab=fb_in}
T {error amplifier} 40 -1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1580 0 0 {name=M1
L=4
W=8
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
C {devices/lab_pin.sym} 160 -1610 0 1 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 120 -1580 0 0 {name=l2 sig_type=std_logic lab=fb_in}
C {devices/lab_pin.sym} 160 -1550 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 160 -1580 0 1 {name=l4 sig_type=std_logic lab=vss}
T {strong inversion keeps gm near 0.12 ms} 80 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1580 0 0 {name=M2
L=4
W=8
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
C {devices/lab_pin.sym} 580 -1610 0 1 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 540 -1580 0 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 -1550 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 -1580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {strong inversion keeps gm near 0.12 ms} 500 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -1580 0 0 {name=M3
L=0.5
W=225
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -1610 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -1580 0 0 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 -1550 0 1 {name=l11 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1000 -1580 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {current density of the pass, so d1 tracks gate} 920 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1580 0 0 {name=M4
L=0.5
W=225
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1610 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1580 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 -1550 0 1 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 -1580 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {current density of the pass, so d1 tracks gate} 1340 -1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -1580 0 0 {name=M5
L=0.5
W=6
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
C {devices/lab_pin.sym} 1840 -1610 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1800 -1580 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1840 -1550 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -1580 0 1 {name=l20 sig_type=std_logic lab=vss}
T {30 ua at 5 ua/um, slews cc at start-up} 1760 -1520 0 0 0.2 0.2 {}
T {pass device and compensation} 40 -1290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -1180 0 0 {name=M6
L=0.2
W=12000
nf=600
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -1210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -1180 0 0 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 160 -1150 0 1 {name=l23 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 160 -1180 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {8.2 ma saturated at 1.62 v, slow_cold; the width holds the line regulation} 80 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -1180 0 0 {name=C1 model=cap_mim_m3_1 W=72 L=72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -1210 0 1 {name=l25 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 560 -1150 0 1 {name=l26 sig_type=std_logic lab=zero}
T {10.4 pf, 1.15 mhz crossover at no load} 500 -1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -1180 0 0 {name=R1
L=15
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -1210 0 1 {name=l27 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 980 -1150 0 1 {name=l28 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 960 -1180 0 0 {name=l29 sig_type=std_logic lab=vss}
T {3.7 kohm, lhp zero near the no-load pole} 920 -1120 0 0 0.2 0.2 {}
T {divider} 40 -890 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 -780 0 0 {name=R2
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -810 0 1 {name=l30 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 -750 0 1 {name=l31 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 120 -780 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1.5 kohm unit, 100 ua at 1.35 v} 80 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -780 0 0 {name=R3
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -810 0 1 {name=l33 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 560 -750 0 1 {name=l34 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 540 -780 0 0 {name=l35 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 500 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -780 0 0 {name=R4
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -810 0 1 {name=l36 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 980 -750 0 1 {name=l37 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 960 -780 0 0 {name=l38 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 920 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -780 0 0 {name=R5
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -810 0 1 {name=l39 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1400 -750 0 1 {name=l40 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l41 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 1340 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1820 -780 0 0 {name=R6
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -810 0 1 {name=l42 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l43 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1800 -780 0 0 {name=l44 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 1760 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 -480 0 0 {name=R7
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -510 0 1 {name=l45 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 140 -450 0 1 {name=l46 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 120 -480 0 0 {name=l47 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 80 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -480 0 0 {name=R8
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -510 0 1 {name=l48 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 560 -450 0 1 {name=l49 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 540 -480 0 0 {name=l50 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 980 -480 0 0 {name=R9
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 980 -510 0 1 {name=l51 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l52 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 960 -480 0 0 {name=l53 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 920 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 -480 0 0 {name=R10
L=5.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -510 0 1 {name=l54 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1400 -450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=l56 sig_type=std_logic lab=vss}
T {eight units below fb give 1.2 v} 1340 -420 0 0 0.2 0.2 {}
T {decoupling} 40 -190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -80 0 0 {name=M7
L=10
W=1000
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
C {devices/lab_pin.sym} 160 -110 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l58 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -80 0 1 {name=l60 sig_type=std_logic lab=vss}
T {77 pf, sets the no-load output pole} 80 -20 0 0 0.2 0.2 {}
T {wire loads} 40 210 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 320 0 0 {name=cwire1
m=1
value=50f
footprint=1206}
C {devices/lab_pin.sym} 140 290 0 1 {name=l61 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 350 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 320 0 0 {name=cwire2
m=1
value=40f
footprint=1206}
C {devices/lab_pin.sym} 560 290 0 1 {name=l63 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 560 350 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 320 0 0 {name=cwire3
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 980 290 0 1 {name=l65 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 350 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 320 0 0 {name=cwire4
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l67 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1400 350 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1820 320 0 0 {name=cwire5
m=1
value=10f
footprint=1206}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l69 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2240 320 0 0 {name=cwire6
m=1
value=5f
footprint=1206}
C {devices/lab_pin.sym} 2240 290 0 1 {name=l71 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 2240 350 0 1 {name=l72 sig_type=std_logic lab=vss}

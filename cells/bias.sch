v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -1920 0 0 {name=p3 lab=vreg}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=iref}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=test_en}
C {devices/opin.sym} 40 -1800 0 1 {name=p6 lab=vbp}
C {devices/opin.sym} 40 -1760 0 1 {name=p7 lab=vbpc}
C {devices/opin.sym} 40 -1720 0 1 {name=p8 lab=vbc}
C {devices/opin.sym} 40 -1680 0 1 {name=p9 lab=vbn}
C {devices/opin.sym} 40 -1640 0 1 {name=p10 lab=vbnt}
T {reference} 40 -1480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1370 0 0 {name=M1
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 -1400 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -1370 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 160 -1340 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -1370 0 1 {name=l4 sig_type=std_logic lab=vss}
T {20 ua at 5 ua/um, the tail density} 80 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -1370 0 0 {name=R1
L=55
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -1400 0 1 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 480 -1340 0 1 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 460 -1370 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 50 k, filters the pin} 420 -1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1370 0 0 {name=M2
L=4
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 -1400 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -1370 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 -1340 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -1370 0 1 {name=l11 sig_type=std_logic lab=vss}
T {about 0.7 pf, 5 khz with r1} 760 -1310 0 0 0.2 0.2 {}
T {test-mode tails} 40 -1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1060 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 -1090 0 1 {name=l12 sig_type=std_logic lab=test_en_b}
C {devices/lab_pin.sym} 120 -1060 0 0 {name=l13 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 160 -1030 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -1060 0 1 {name=l15 sig_type=std_logic lab=vss}
T {static, minimum} 80 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -1060 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -1030 0 1 {name=l16 sig_type=std_logic lab=test_en_b}
C {devices/lab_pin.sym} 460 -1060 0 0 {name=l17 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 500 -1090 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 -1060 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {static, minimum} 420 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1060 0 0 {name=M5
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 -1090 0 1 {name=l20 sig_type=std_logic lab=test_copy}
C {devices/lab_pin.sym} 800 -1060 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 840 -1030 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -1060 0 1 {name=l23 sig_type=std_logic lab=vss}
T {20 ua copy, only while test_en is high} 760 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -1060 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -1090 0 1 {name=l24 sig_type=std_logic lab=test_mirror}
C {devices/lab_pin.sym} 1140 -1060 0 0 {name=l25 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1180 -1030 0 1 {name=l26 sig_type=std_logic lab=test_copy}
C {devices/lab_pin.sym} 1180 -1060 0 1 {name=l27 sig_type=std_logic lab=vss}
T {switches the copy, no charge on vbn} 1100 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1060 0 0 {name=M17
L=0.5
W=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1030 0 1 {name=l28 sig_type=std_logic lab=test_mirror}
C {devices/lab_pin.sym} 1480 -1060 0 0 {name=l29 sig_type=std_logic lab=test_mirror}
C {devices/lab_pin.sym} 1520 -1090 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -1060 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {mirror diode; lvt leaves m5 in saturation at 1.62 v} 1440 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -800 0 0 {name=M18
L=0.5
W=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 160 -770 0 1 {name=l32 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 120 -800 0 0 {name=l33 sig_type=std_logic lab=test_mirror}
C {devices/lab_pin.sym} 160 -830 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 160 -800 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {20 ua into the test diode} 80 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -800 0 0 {name=M19
L=0.5
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 0 1 {name=l36 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l37 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 500 -770 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -800 0 1 {name=l39 sig_type=std_logic lab=vss}
T {own diode, so the test tails never load vbn} 420 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -800 0 0 {name=M7
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 -830 0 1 {name=l40 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 800 -800 0 0 {name=l41 sig_type=std_logic lab=test_en_b}
C {devices/lab_pin.sym} 840 -770 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -800 0 1 {name=l43 sig_type=std_logic lab=vss}
T {holds the test tails off} 760 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -800 0 0 {name=M20
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -770 0 1 {name=l44 sig_type=std_logic lab=test_mirror}
C {devices/lab_pin.sym} 1140 -800 0 0 {name=l45 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 1180 -830 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {holds the mirror off} 1100 -740 0 0 0.2 0.2 {}
T {core source bias, held to vreg} 40 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -490 0 0 {name=M8
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 -520 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 120 -490 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 160 -460 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -490 0 1 {name=l51 sig_type=std_logic lab=vss}
T {50 ua} 80 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -490 0 0 {name=M9
L=0.5
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 500 -460 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 460 -490 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 500 -520 0 1 {name=l54 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 500 -490 0 1 {name=l55 sig_type=std_logic lab=vreg}
T {1/105 of a core source; the current sets the coupling strength} 420 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -490 0 0 {name=M10
L=4
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 840 -460 0 1 {name=l56 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 800 -490 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 -520 0 1 {name=l58 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 840 -490 0 1 {name=l59 sig_type=std_logic lab=vreg}
T {about 1.3 pf to vreg, vbp rides the ripple} 760 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -490 0 0 {name=M11
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -520 0 1 {name=l60 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1140 -490 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 -460 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 -490 0 1 {name=l63 sig_type=std_logic lab=vss}
T {50 ua} 1100 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -490 0 0 {name=M12
L=0.5
W=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l64 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1480 -490 0 0 {name=l65 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l66 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l67 sig_type=std_logic lab=vreg}
T {w/l 2.5x below m9 sets both sources 0.05 v out of triode} 1440 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -230 0 0 {name=M13
L=4
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l68 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 160 -260 0 1 {name=l70 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 160 -230 0 1 {name=l71 sig_type=std_logic lab=vreg}
T {about 1.3 pf to vreg} 80 -170 0 0 0.2 0.2 {}
T {coupling pair gate bias} 40 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 80 0 0 {name=M14
L=0.5
W=4.7
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 160 110 0 1 {name=l72 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 120 80 0 0 {name=l73 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 160 50 0 1 {name=l74 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 160 80 0 1 {name=l75 sig_type=std_logic lab=vreg}
T {about 18 ua, tracks the core current} 80 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 80 0 0 {name=M15
L=0.15
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 50 0 1 {name=l76 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 460 80 0 0 {name=l77 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 500 110 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 80 0 1 {name=l79 sig_type=std_logic lab=vss}
T {1/64 of a coupling device, follows the core bias} 420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 0 {name=M16
L=2
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 50 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 80 0 0 {name=l81 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 840 110 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 80 0 1 {name=l83 sig_type=std_logic lab=vss}
T {about 0.2 pf} 760 140 0 0 0.2 0.2 {}
T {wire loads} 40 280 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 390 0 0 {name=cwire1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 360 0 1 {name=l84 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 140 420 0 1 {name=l85 sig_type=std_logic lab=vss}
T {to ldo, buffers and test mode} 80 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 390 0 0 {name=cwire2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 360 0 1 {name=l86 sig_type=std_logic lab=vbnt}
C {devices/lab_pin.sym} 480 420 0 1 {name=l87 sig_type=std_logic lab=vss}
T {to limiters and detector} 420 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 390 0 0 {name=cwire3
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 360 0 1 {name=l88 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 420 0 1 {name=l89 sig_type=std_logic lab=vss}
T {to the core} 760 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 390 0 0 {name=cwire4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 360 0 1 {name=l90 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1160 420 0 1 {name=l91 sig_type=std_logic lab=vss}
T {to the core} 1100 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 390 0 0 {name=cwire5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 360 0 1 {name=l92 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1500 420 0 1 {name=l93 sig_type=std_logic lab=vss}
T {to the coupling pair} 1440 450 0 0 0.2 0.2 {}

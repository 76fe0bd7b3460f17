v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -2000 0 0 {name=p1 lab=vreg}
C {devices/iopin.sym} 40 -1960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 -1920 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 40 -1880 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} 40 -1840 0 0 {name=p5 lab=vbc}
C {devices/ipin.sym} 40 -1800 0 0 {name=p6 lab=vtune}
C {devices/ipin.sym} 40 -1760 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} 40 -1720 0 0 {name=p8 lab=band0}
C {devices/iopin.sym} 40 -1680 0 0 {name=p9 lab=i_p}
C {devices/iopin.sym} 40 -1640 0 0 {name=p10 lab=i_n}
C {devices/iopin.sym} 40 -1600 0 0 {name=p11 lab=ct_i}
C {devices/iopin.sym} 40 -1560 0 0 {name=p12 lab=q_p}
C {devices/iopin.sym} 40 -1520 0 0 {name=p13 lab=q_n}
C {devices/iopin.sym} 40 -1480 0 0 {name=p14 lab=ct_q}
T {i core} 40 -1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -1210 0 0 {name=Mi1
L=0.15
W=160
nf=20
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 -1240 0 1 {name=l1 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 120 -1210 0 0 {name=l2 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 160 -1180 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -1210 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide for the coupling: 4.1 deg for a 0.2% offset against 5.7 at 60 um; low vgs keeps the centre tap near 0.8 v} 80 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -1210 0 0 {name=Mi2
L=0.15
W=160
nf=20
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -1240 0 1 {name=l5 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 460 -1210 0 0 {name=l6 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 500 -1180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -1210 0 1 {name=l8 sig_type=std_logic lab=vss}
T {wide for the coupling: 4.1 deg for a 0.2% offset against 5.7 at 60 um; low vgs keeps the centre tap near 0.8 v} 420 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -1210 0 0 {name=Mi3
L=0.5
W=1050
nf=50
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 840 -1180 0 1 {name=l9 sig_type=std_logic lab=mid_i}
C {devices/lab_pin.sym} 800 -1210 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 -1240 0 1 {name=l11 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 840 -1210 0 1 {name=l12 sig_type=std_logic lab=vreg}
T {4.2 ma running, 105x the bias diode} 760 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -1210 0 0 {name=Mi4
L=0.35
W=1050
nf=50
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -1180 0 1 {name=l13 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 1140 -1210 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1180 -1240 0 1 {name=l15 sig_type=std_logic lab=mid_i}
C {devices/lab_pin.sym} 1180 -1210 0 1 {name=l16 sig_type=std_logic lab=vreg}
T {cascode, vdsat 0.18 v; lvt for headroom under 1.35 v} 1100 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1500 -1210 0 0 {name=Ci1
model=cap_var_hvt W=5 L=1 VM=120 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1500 -1240 0 1 {name=l17 sig_type=std_logic lab=tune_i}
C {devices/lab_pin.sym} 1500 -1180 0 1 {name=l18 sig_type=std_logic lab=well_i_p}
C {devices/lab_pin.sym} 1460 -1190 0 0 {name=l19 sig_type=std_logic lab=vss}
T {120 units of 5x1, 8x the tuning's own gate area; mismatch falls as 1/sqrt(units)} 1440 -1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 140 -950 0 0 {name=Ci2
model=cap_var_hvt W=5 L=1 VM=120 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 140 -980 0 1 {name=l20 sig_type=std_logic lab=tune_i}
C {devices/lab_pin.sym} 140 -920 0 1 {name=l21 sig_type=std_logic lab=well_i_n}
C {devices/lab_pin.sym} 100 -930 0 0 {name=l22 sig_type=std_logic lab=vss}
T {120 units of 5x1, 8x the tuning's own gate area; mismatch falls as 1/sqrt(units)} 80 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 -950 0 0 {name=Ri1
L=2.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -980 0 1 {name=l23 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 480 -920 0 1 {name=l24 sig_type=std_logic lab=tune_i}
C {devices/lab_pin.sym} 460 -950 0 0 {name=l25 sig_type=std_logic lab=vss}
T {about 2 k, some 50x the varactors at 2f; settles in 2 ns} 420 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -950 0 0 {name=Ci3
model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -980 0 1 {name=l26 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 820 -920 0 1 {name=l27 sig_type=std_logic lab=i_n}
T {fixed 0.43 pf across the tank, the series branches and drawn wiring add the rest} 760 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -1080 0 0 {name=Cisp
model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -1110 0 1 {name=l3000 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 140 -1050 0 1 {name=l3001 sig_type=std_logic lab=well_i_p}
T {series 1.6 pf, k = 0.35 of the varactor's swing; bottom plate on the well} 80 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -1080 0 0 {name=Cisn
model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -1110 0 1 {name=l3002 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 480 -1050 0 1 {name=l3003 sig_type=std_logic lab=well_i_n}
T {series 1.6 pf, k = 0.35 of the varactor's swing; bottom plate on the well} 420 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 -1080 0 0 {name=Rixp
L=3.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -1110 0 1 {name=l3004 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 820 -1050 0 1 {name=l3005 sig_type=std_logic lab=well_i_p}
C {devices/lab_pin.sym} 800 -1080 0 0 {name=l3006 sig_type=std_logic lab=vss}
T {about 3 k across the series mim, no common-mode current at 2f} 760 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -1080 0 0 {name=Rixn
L=3.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -1110 0 1 {name=l3007 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1160 -1050 0 1 {name=l3008 sig_type=std_logic lab=well_i_n}
C {devices/lab_pin.sym} 1140 -1080 0 0 {name=l3009 sig_type=std_logic lab=vss}
T {about 3 k across the series mim, no common-mode current at 2f} 1100 -1020 0 0 0.2 0.2 {}
T {i bank} 40 -750 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -640 0 0 {name=Ci4
model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -670 0 1 {name=l28 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 140 -610 0 1 {name=l29 sig_type=std_logic lab=ai0}
T {bit 0: 0.23 pf a side, 4% steps} 80 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -640 0 0 {name=Mi5
L=0.15
W=60
nf=6
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -670 0 1 {name=l30 sig_type=std_logic lab=ai0}
C {devices/lab_pin.sym} 460 -640 0 0 {name=l31 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 500 -610 0 1 {name=l32 sig_type=std_logic lab=bi0}
C {devices/lab_pin.sym} 500 -640 0 1 {name=l33 sig_type=std_logic lab=vss}
T {bit 0: about 12 ohm on, q near 20} 420 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -640 0 0 {name=Ci5
model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l34 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l35 sig_type=std_logic lab=bi0}
T {bit 0: 0.23 pf a side, 4% steps} 760 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -640 0 0 {name=Ri2
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l36 sig_type=std_logic lab=ai0}
C {devices/lab_pin.sym} 1160 -610 0 1 {name=l37 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1140 -640 0 0 {name=l38 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1100 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -640 0 0 {name=Ri3
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -670 0 1 {name=l39 sig_type=std_logic lab=bi0}
C {devices/lab_pin.sym} 1500 -610 0 1 {name=l40 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=l41 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1440 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -380 0 0 {name=Ci6
model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -410 0 1 {name=l42 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 140 -350 0 1 {name=l43 sig_type=std_logic lab=ai1}
T {bit 1: 0.46 pf a side, 4% steps} 80 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -380 0 0 {name=Mi6
L=0.15
W=120
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -410 0 1 {name=l44 sig_type=std_logic lab=ai1}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l45 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l46 sig_type=std_logic lab=bi1}
C {devices/lab_pin.sym} 500 -380 0 1 {name=l47 sig_type=std_logic lab=vss}
T {bit 1: about 12 ohm on, q near 20} 420 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -380 0 0 {name=Ci7
model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l48 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l49 sig_type=std_logic lab=bi1}
T {bit 1: 0.46 pf a side, 4% steps} 760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 -380 0 0 {name=Ri4
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 -410 0 1 {name=l50 sig_type=std_logic lab=ai1}
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l51 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 1140 -380 0 0 {name=l52 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1100 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -380 0 0 {name=Ri5
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 -410 0 1 {name=l53 sig_type=std_logic lab=bi1}
C {devices/lab_pin.sym} 1500 -350 0 1 {name=l54 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 1480 -380 0 0 {name=l55 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1440 -320 0 0 0.2 0.2 {}
T {q core} 40 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -70 0 0 {name=Mq1
L=0.15
W=160
nf=20
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l56 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l57 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 160 -40 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l59 sig_type=std_logic lab=vss}
T {wide for the coupling: 4.1 deg for a 0.2% offset against 5.7 at 60 um; low vgs keeps the centre tap near 0.8 v} 80 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -70 0 0 {name=Mq2
L=0.15
W=160
nf=20
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l60 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 460 -70 0 0 {name=l61 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l63 sig_type=std_logic lab=vss}
T {wide for the coupling: 4.1 deg for a 0.2% offset against 5.7 at 60 um; low vgs keeps the centre tap near 0.8 v} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -70 0 0 {name=Mq3
L=0.5
W=1050
nf=50
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 840 -40 0 1 {name=l64 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 800 -70 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l66 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l67 sig_type=std_logic lab=vreg}
T {4.2 ma running, 105x the bias diode} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -70 0 0 {name=Mq4
L=0.35
W=1050
nf=50
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1180 -40 0 1 {name=l68 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l69 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1180 -100 0 1 {name=l70 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 1180 -70 0 1 {name=l71 sig_type=std_logic lab=vreg}
T {cascode, vdsat 0.18 v; lvt for headroom under 1.35 v} 1100 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 1500 -70 0 0 {name=Cq1
model=cap_var_hvt W=5 L=1 VM=120 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 1500 -100 0 1 {name=l72 sig_type=std_logic lab=tune_q}
C {devices/lab_pin.sym} 1500 -40 0 1 {name=l73 sig_type=std_logic lab=well_q_p}
C {devices/lab_pin.sym} 1460 -50 0 0 {name=l74 sig_type=std_logic lab=vss}
T {120 units of 5x1, 8x the tuning's own gate area; mismatch falls as 1/sqrt(units)} 1440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_var_hvt.sym} 140 190 0 0 {name=Cq2
model=cap_var_hvt W=5 L=1 VM=120 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L VM=@VM"}
C {devices/lab_pin.sym} 140 160 0 1 {name=l75 sig_type=std_logic lab=tune_q}
C {devices/lab_pin.sym} 140 220 0 1 {name=l76 sig_type=std_logic lab=well_q_n}
C {devices/lab_pin.sym} 100 210 0 0 {name=l77 sig_type=std_logic lab=vss}
T {120 units of 5x1, 8x the tuning's own gate area; mismatch falls as 1/sqrt(units)} 80 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 190 0 0 {name=Rq1
L=2.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 160 0 1 {name=l78 sig_type=std_logic lab=vtune}
C {devices/lab_pin.sym} 480 220 0 1 {name=l79 sig_type=std_logic lab=tune_q}
C {devices/lab_pin.sym} 460 190 0 0 {name=l80 sig_type=std_logic lab=vss}
T {about 2 k, some 50x the varactors at 2f; settles in 2 ns} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 190 0 0 {name=Cq3
model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 160 0 1 {name=l81 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 820 220 0 1 {name=l82 sig_type=std_logic lab=q_n}
T {fixed 0.43 pf across the tank, the series branches and drawn wiring add the rest} 760 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 60 0 0 {name=Cqsp
model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 30 0 1 {name=l3100 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 140 90 0 1 {name=l3101 sig_type=std_logic lab=well_q_p}
T {series 1.6 pf, k = 0.35 of the varactor's swing; bottom plate on the well} 80 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 60 0 0 {name=Cqsn
model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 30 0 1 {name=l3102 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 480 90 0 1 {name=l3103 sig_type=std_logic lab=well_q_n}
T {series 1.6 pf, k = 0.35 of the varactor's swing; bottom plate on the well} 420 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 60 0 0 {name=Rqxp
L=3.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l3104 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 820 90 0 1 {name=l3105 sig_type=std_logic lab=well_q_p}
C {devices/lab_pin.sym} 800 60 0 0 {name=l3106 sig_type=std_logic lab=vss}
T {about 3 k across the series mim, no common-mode current at 2f} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 60 0 0 {name=Rqxn
L=3.3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l3107 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1160 90 0 1 {name=l3108 sig_type=std_logic lab=well_q_n}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l3109 sig_type=std_logic lab=vss}
T {about 3 k across the series mim, no common-mode current at 2f} 1100 120 0 0 0.2 0.2 {}
T {q bank} 40 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 500 0 0 {name=Cq4
model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 470 0 1 {name=l83 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 140 530 0 1 {name=l84 sig_type=std_logic lab=aq0}
T {bit 0: 0.23 pf a side, 4% steps} 80 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=Mq5
L=0.15
W=60
nf=6
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 1 {name=l85 sig_type=std_logic lab=aq0}
C {devices/lab_pin.sym} 460 500 0 0 {name=l86 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 500 530 0 1 {name=l87 sig_type=std_logic lab=bq0}
C {devices/lab_pin.sym} 500 500 0 1 {name=l88 sig_type=std_logic lab=vss}
T {bit 0: about 12 ohm on, q near 20} 420 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 500 0 0 {name=Cq5
model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l89 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 820 530 0 1 {name=l90 sig_type=std_logic lab=bq0}
T {bit 0: 0.23 pf a side, 4% steps} 760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 500 0 0 {name=Rq2
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 470 0 1 {name=l91 sig_type=std_logic lab=aq0}
C {devices/lab_pin.sym} 1160 530 0 1 {name=l92 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1140 500 0 0 {name=l93 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 500 0 0 {name=Rq3
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l94 sig_type=std_logic lab=bq0}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l95 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l96 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1440 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 760 0 0 {name=Cq6
model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 730 0 1 {name=l97 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 140 790 0 1 {name=l98 sig_type=std_logic lab=aq1}
T {bit 1: 0.46 pf a side, 4% steps} 80 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=Mq6
L=0.15
W=120
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 730 0 1 {name=l99 sig_type=std_logic lab=aq1}
C {devices/lab_pin.sym} 460 760 0 0 {name=l100 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 500 790 0 1 {name=l101 sig_type=std_logic lab=bq1}
C {devices/lab_pin.sym} 500 760 0 1 {name=l102 sig_type=std_logic lab=vss}
T {bit 1: about 12 ohm on, q near 20} 420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 760 0 0 {name=Cq7
model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 1 {name=l103 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 820 790 0 1 {name=l104 sig_type=std_logic lab=bq1}
T {bit 1: 0.46 pf a side, 4% steps} 760 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1160 760 0 0 {name=Rq4
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l105 sig_type=std_logic lab=aq1}
C {devices/lab_pin.sym} 1160 790 0 1 {name=l106 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 1140 760 0 0 {name=l107 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1100 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 760 0 0 {name=Rq5
L=22
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l108 sig_type=std_logic lab=bq1}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l109 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l110 sig_type=std_logic lab=vss}
T {about 20 k, far above the mim reactance} 1440 820 0 0 0.2 0.2 {}
T {coupling} 40 960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 1070 0 0 {name=Mc1
L=0.15
W=128
nf=32
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 1040 0 1 {name=l111 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l112 sig_type=std_logic lab=gate_i}
C {devices/lab_pin.sym} 160 1100 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l114 sig_type=std_logic lab=vss}
T {1.7 ma running at typical; more or less alone adds error} 80 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1070 0 0 {name=Mc2
L=0.15
W=128
nf=32
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 1040 0 1 {name=l115 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 460 1070 0 0 {name=l116 sig_type=std_logic lab=gate_q}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1070 0 1 {name=l118 sig_type=std_logic lab=vss}
T {1.7 ma running at typical; more or less alone adds error} 420 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1070 0 0 {name=Cc1
model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l119 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l120 sig_type=std_logic lab=gate_i}
T {0.5 pf, 2.5x the gate; corner near 1 ghz with the gate resistor} 760 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1070 0 0 {name=Cc2
model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1040 0 1 {name=l121 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 1160 1100 0 1 {name=l122 sig_type=std_logic lab=gate_q}
T {0.5 pf, 2.5x the gate; corner near 1 ghz with the gate resistor} 1100 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 1070 0 0 {name=Rc1
L=1.52
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1040 0 1 {name=l123 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1500 1100 0 1 {name=l124 sig_type=std_logic lab=gate_i}
C {devices/lab_pin.sym} 1480 1070 0 0 {name=l125 sig_type=std_logic lab=vss}
T {about 320 ohm, 2.85 um wide; 1.2 k and 630 ohm let the taps relax at slow_cold} 1440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 140 1330 0 0 {name=Rc2
L=1.52
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 1300 0 1 {name=l126 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 140 1360 0 1 {name=l127 sig_type=std_logic lab=gate_q}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l128 sig_type=std_logic lab=vss}
T {about 320 ohm, 2.85 um wide; 1.2 k and 630 ohm let the taps relax at slow_cold} 80 1390 0 0 0.2 0.2 {}
T {bank drivers on vreg} 40 1530 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 1640 0 0 {name=Md01
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 1610 0 1 {name=l129 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 120 1640 0 0 {name=l130 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 160 1670 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 1640 0 1 {name=l132 sig_type=std_logic lab=vss}
T {static, minimum} 80 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1640 0 0 {name=Md02
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 1670 0 1 {name=l133 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 460 1640 0 0 {name=l134 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 500 1610 0 1 {name=l135 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 500 1640 0 1 {name=l136 sig_type=std_logic lab=vreg}
T {static, minimum} 420 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1640 0 0 {name=Md03
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1610 0 1 {name=l137 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 800 1640 0 0 {name=l138 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 840 1670 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 1640 0 1 {name=l140 sig_type=std_logic lab=vss}
T {static, minimum} 760 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1640 0 0 {name=Md04
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 1670 0 1 {name=l141 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1140 1640 0 0 {name=l142 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1180 1610 0 1 {name=l143 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1180 1640 0 1 {name=l144 sig_type=std_logic lab=vreg}
T {static, minimum} 1100 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 1640 0 0 {name=Rf0
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1500 1610 0 1 {name=l145 sig_type=std_logic lab=off0}
C {devices/lab_pin.sym} 1500 1670 0 1 {name=l146 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1480 1640 0 0 {name=l147 sig_type=std_logic lab=vss}
T {about 100 k, filter corner 200 khz} 1440 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 1900 0 0 {name=Mf0
L=10
W=100
nf=10
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 160 1870 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l149 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 160 1930 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 160 1900 0 1 {name=l151 sig_type=std_logic lab=vss}
T {about 8 pf, 6x the bank mims it must hold} 80 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1900 0 0 {name=Md11
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 1870 0 1 {name=l152 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l153 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 500 1930 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 1900 0 1 {name=l155 sig_type=std_logic lab=vss}
T {static, minimum} 420 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1900 0 0 {name=Md12
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 840 1930 0 1 {name=l156 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 800 1900 0 0 {name=l157 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 840 1870 0 1 {name=l158 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 840 1900 0 1 {name=l159 sig_type=std_logic lab=vreg}
T {static, minimum} 760 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1900 0 0 {name=Md13
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1180 1870 0 1 {name=l160 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1140 1900 0 0 {name=l161 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1180 1930 0 1 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1900 0 1 {name=l163 sig_type=std_logic lab=vss}
T {static, minimum} 1100 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1900 0 0 {name=Md14
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l164 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l165 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l166 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l167 sig_type=std_logic lab=vreg}
T {static, minimum} 1440 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 2160 0 0 {name=Rf1
L=110
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 2130 0 1 {name=l168 sig_type=std_logic lab=off1}
C {devices/lab_pin.sym} 140 2190 0 1 {name=l169 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 120 2160 0 0 {name=l170 sig_type=std_logic lab=vss}
T {about 100 k, filter corner 200 khz} 80 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2160 0 0 {name=Mf1
L=10
W=100
nf=10
mult=1
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 500 2130 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 2160 0 0 {name=l172 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 500 2190 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 2160 0 1 {name=l174 sig_type=std_logic lab=vss}
T {about 8 pf, 6x the bank mims it must hold} 420 2220 0 0 0.2 0.2 {}
T {extracted loads, every net pair of 15 ff or more in the drawn core} 40 2360 0 0 0.4 0.4 {}
C {devices/capa.sym} 140 2470 0 0 {name=cpar1
m=1
value=470.1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 2440 0 1 {name=l2000 sig_type=std_logic lab=vreg}
C {devices/lab_pin.sym} 140 2500 0 1 {name=l2001 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 2470 0 0 {name=cpar2
m=1
value=191.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 2440 0 1 {name=l2002 sig_type=std_logic lab=mid_i}
C {devices/lab_pin.sym} 480 2500 0 1 {name=l2003 sig_type=std_logic lab=vreg}
C {devices/capa.sym} 820 2470 0 0 {name=cpar3
m=1
value=187.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 2440 0 1 {name=l2004 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 820 2500 0 1 {name=l2005 sig_type=std_logic lab=vreg}
C {devices/capa.sym} 1160 2470 0 0 {name=cpar4
m=1
value=169.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 2440 0 1 {name=l2006 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 1160 2500 0 1 {name=l2007 sig_type=std_logic lab=mid_q}
C {devices/capa.sym} 1500 2470 0 0 {name=cpar5
m=1
value=168.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2440 0 1 {name=l2008 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 1500 2500 0 1 {name=l2009 sig_type=std_logic lab=mid_i}
C {devices/capa.sym} 140 2730 0 0 {name=cpar6
m=1
value=140.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 2700 0 1 {name=l2010 sig_type=std_logic lab=well_i_p}
C {devices/lab_pin.sym} 140 2760 0 1 {name=l2011 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 2730 0 0 {name=cpar7
m=1
value=140.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 2700 0 1 {name=l2012 sig_type=std_logic lab=well_q_p}
C {devices/lab_pin.sym} 480 2760 0 1 {name=l2013 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 2730 0 0 {name=cpar8
m=1
value=136.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l2014 sig_type=std_logic lab=well_i_n}
C {devices/lab_pin.sym} 820 2760 0 1 {name=l2015 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 2730 0 0 {name=cpar9
m=1
value=136.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 2700 0 1 {name=l2016 sig_type=std_logic lab=well_q_n}
C {devices/lab_pin.sym} 1160 2760 0 1 {name=l2017 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 2730 0 0 {name=cpar10
m=1
value=130.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2700 0 1 {name=l2018 sig_type=std_logic lab=tune_i}
C {devices/lab_pin.sym} 1500 2760 0 1 {name=l2019 sig_type=std_logic lab=well_i_n}
C {devices/capa.sym} 140 2990 0 0 {name=cpar11
m=1
value=130.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 2960 0 1 {name=l2020 sig_type=std_logic lab=tune_q}
C {devices/lab_pin.sym} 140 3020 0 1 {name=l2021 sig_type=std_logic lab=well_q_n}
C {devices/capa.sym} 480 2990 0 0 {name=cpar12
m=1
value=130.1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 2960 0 1 {name=l2022 sig_type=std_logic lab=tune_i}
C {devices/lab_pin.sym} 480 3020 0 1 {name=l2023 sig_type=std_logic lab=well_i_p}
C {devices/capa.sym} 820 2990 0 0 {name=cpar13
m=1
value=130.1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 2960 0 1 {name=l2024 sig_type=std_logic lab=tune_q}
C {devices/lab_pin.sym} 820 3020 0 1 {name=l2025 sig_type=std_logic lab=well_q_p}
C {devices/capa.sym} 1160 2990 0 0 {name=cpar14
m=1
value=124.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 2960 0 1 {name=l2026 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1160 3020 0 1 {name=l2027 sig_type=std_logic lab=vreg}
C {devices/capa.sym} 1500 2990 0 0 {name=cpar15
m=1
value=81.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2960 0 1 {name=l2028 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1500 3020 0 1 {name=l2029 sig_type=std_logic lab=vss}
C {devices/capa.sym} 140 3250 0 0 {name=cpar16
m=1
value=77.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 3220 0 1 {name=l2030 sig_type=std_logic lab=off1_filtered}
C {devices/lab_pin.sym} 140 3280 0 1 {name=l2031 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 3250 0 0 {name=cpar17
m=1
value=75.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 3220 0 1 {name=l2032 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 480 3280 0 1 {name=l2033 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 3250 0 0 {name=cpar18
m=1
value=75.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 3220 0 1 {name=l2034 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 820 3280 0 1 {name=l2035 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 3250 0 0 {name=cpar19
m=1
value=69.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 3220 0 1 {name=l2036 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1160 3280 0 1 {name=l2037 sig_type=std_logic lab=well_i_n}
C {devices/capa.sym} 1500 3250 0 0 {name=cpar20
m=1
value=69.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 3220 0 1 {name=l2038 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1500 3280 0 1 {name=l2039 sig_type=std_logic lab=well_q_n}
C {devices/capa.sym} 140 3510 0 0 {name=cpar21
m=1
value=69.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 3480 0 1 {name=l2040 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 140 3540 0 1 {name=l2041 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 3510 0 0 {name=cpar22
m=1
value=69.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 3480 0 1 {name=l2042 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 480 3540 0 1 {name=l2043 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 3510 0 0 {name=cpar23
m=1
value=69.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 3480 0 1 {name=l2044 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 820 3540 0 1 {name=l2045 sig_type=std_logic lab=well_i_p}
C {devices/capa.sym} 1160 3510 0 0 {name=cpar24
m=1
value=69.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 3480 0 1 {name=l2046 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1160 3540 0 1 {name=l2047 sig_type=std_logic lab=well_q_p}
C {devices/capa.sym} 1500 3510 0 0 {name=cpar25
m=1
value=64.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 3480 0 1 {name=l2048 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1500 3540 0 1 {name=l2049 sig_type=std_logic lab=q_p}
C {devices/capa.sym} 140 3770 0 0 {name=cpar26
m=1
value=64.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 3740 0 1 {name=l2050 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 140 3800 0 1 {name=l2051 sig_type=std_logic lab=i_p}
C {devices/capa.sym} 480 3770 0 0 {name=cpar27
m=1
value=51.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 3740 0 1 {name=l2052 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 480 3800 0 1 {name=l2053 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 3770 0 0 {name=cpar28
m=1
value=51.1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 3740 0 1 {name=l2054 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 820 3800 0 1 {name=l2055 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 3770 0 0 {name=cpar29
m=1
value=47.2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 3740 0 1 {name=l2056 sig_type=std_logic lab=mid_i}
C {devices/lab_pin.sym} 1160 3800 0 1 {name=l2057 sig_type=std_logic lab=vbp}
C {devices/capa.sym} 1500 3770 0 0 {name=cpar30
m=1
value=46.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 3740 0 1 {name=l2058 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 1500 3800 0 1 {name=l2059 sig_type=std_logic lab=vbp}
C {devices/capa.sym} 140 4030 0 0 {name=cpar31
m=1
value=36.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 4000 0 1 {name=l2060 sig_type=std_logic lab=tune_i}
C {devices/lab_pin.sym} 140 4060 0 1 {name=l2061 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 4030 0 0 {name=cpar32
m=1
value=36.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 4000 0 1 {name=l2062 sig_type=std_logic lab=tune_q}
C {devices/lab_pin.sym} 480 4060 0 1 {name=l2063 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 4030 0 0 {name=cpar33
m=1
value=35.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 4000 0 1 {name=l2064 sig_type=std_logic lab=mid_i}
C {devices/lab_pin.sym} 820 4060 0 1 {name=l2065 sig_type=std_logic lab=vbpc}
C {devices/capa.sym} 1160 4030 0 0 {name=cpar34
m=1
value=35.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 4000 0 1 {name=l2066 sig_type=std_logic lab=mid_q}
C {devices/lab_pin.sym} 1160 4060 0 1 {name=l2067 sig_type=std_logic lab=vbpc}
C {devices/capa.sym} 1500 4030 0 0 {name=cpar35
m=1
value=34.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 4000 0 1 {name=l2068 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 1500 4060 0 1 {name=l2069 sig_type=std_logic lab=vbpc}
C {devices/capa.sym} 140 4290 0 0 {name=cpar36
m=1
value=34.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 4260 0 1 {name=l2070 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 140 4320 0 1 {name=l2071 sig_type=std_logic lab=vbpc}
C {devices/capa.sym} 480 4290 0 0 {name=cpar37
m=1
value=25.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 4260 0 1 {name=l2072 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 480 4320 0 1 {name=l2073 sig_type=std_logic lab=vreg}
C {devices/capa.sym} 820 4290 0 0 {name=cpar38
m=1
value=25.2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 4260 0 1 {name=l2074 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 820 4320 0 1 {name=l2075 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 4290 0 0 {name=cpar39
m=1
value=22.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 4260 0 1 {name=l2076 sig_type=std_logic lab=ai1}
C {devices/lab_pin.sym} 1160 4320 0 1 {name=l2077 sig_type=std_logic lab=bi1}
C {devices/capa.sym} 1500 4290 0 0 {name=cpar40
m=1
value=22.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 4260 0 1 {name=l2078 sig_type=std_logic lab=aq1}
C {devices/lab_pin.sym} 1500 4320 0 1 {name=l2079 sig_type=std_logic lab=bq1}
C {devices/capa.sym} 140 4550 0 0 {name=cpar41
m=1
value=22.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 4520 0 1 {name=l2080 sig_type=std_logic lab=bi1}
C {devices/lab_pin.sym} 140 4580 0 1 {name=l2081 sig_type=std_logic lab=i_n}
C {devices/capa.sym} 480 4550 0 0 {name=cpar42
m=1
value=22.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 4520 0 1 {name=l2082 sig_type=std_logic lab=bq1}
C {devices/lab_pin.sym} 480 4580 0 1 {name=l2083 sig_type=std_logic lab=q_n}
C {devices/capa.sym} 820 4550 0 0 {name=cpar43
m=1
value=22.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 4520 0 1 {name=l2084 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 820 4580 0 1 {name=l2085 sig_type=std_logic lab=gate_i}
C {devices/capa.sym} 1160 4550 0 0 {name=cpar44
m=1
value=22.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 4520 0 1 {name=l2086 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 1160 4580 0 1 {name=l2087 sig_type=std_logic lab=gate_q}
C {devices/capa.sym} 1500 4550 0 0 {name=cpar45
m=1
value=22.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 4520 0 1 {name=l2088 sig_type=std_logic lab=ai1}
C {devices/lab_pin.sym} 1500 4580 0 1 {name=l2089 sig_type=std_logic lab=i_p}
C {devices/capa.sym} 140 4810 0 0 {name=cpar46
m=1
value=22.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 4780 0 1 {name=l2090 sig_type=std_logic lab=aq1}
C {devices/lab_pin.sym} 140 4840 0 1 {name=l2091 sig_type=std_logic lab=q_p}
C {devices/capa.sym} 480 4810 0 0 {name=cpar47
m=1
value=20.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 4780 0 1 {name=l2092 sig_type=std_logic lab=gate_i}
C {devices/lab_pin.sym} 480 4840 0 1 {name=l2093 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 4810 0 0 {name=cpar48
m=1
value=20.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 4780 0 1 {name=l2094 sig_type=std_logic lab=gate_q}
C {devices/lab_pin.sym} 820 4840 0 1 {name=l2095 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 4810 0 0 {name=cpar49
m=1
value=20.2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 4780 0 1 {name=l2096 sig_type=std_logic lab=ct_q}
C {devices/lab_pin.sym} 1160 4840 0 1 {name=l2097 sig_type=std_logic lab=vreg}
C {devices/capa.sym} 1500 4810 0 0 {name=cpar50
m=1
value=20.1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 4780 0 1 {name=l2098 sig_type=std_logic lab=well_i_n}
C {devices/lab_pin.sym} 1500 4840 0 1 {name=l2099 sig_type=std_logic lab=well_i_p}
C {devices/capa.sym} 140 5070 0 0 {name=cpar51
m=1
value=20.1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 140 5040 0 1 {name=l2100 sig_type=std_logic lab=well_q_n}
C {devices/lab_pin.sym} 140 5100 0 1 {name=l2101 sig_type=std_logic lab=well_q_p}
C {devices/capa.sym} 480 5070 0 0 {name=cpar52
m=1
value=19.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 480 5040 0 1 {name=l2102 sig_type=std_logic lab=ct_i}
C {devices/lab_pin.sym} 480 5100 0 1 {name=l2103 sig_type=std_logic lab=vreg}
C {devices/capa.sym} 820 5070 0 0 {name=cpar53
m=1
value=19.0f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 5040 0 1 {name=l2104 sig_type=std_logic lab=on1}
C {devices/lab_pin.sym} 820 5100 0 1 {name=l2105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 5070 0 0 {name=cpar54
m=1
value=18.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1160 5040 0 1 {name=l2106 sig_type=std_logic lab=off0_filtered}
C {devices/lab_pin.sym} 1160 5100 0 1 {name=l2107 sig_type=std_logic lab=off1_filtered}
C {devices/capa.sym} 1500 5070 0 0 {name=cpar55
m=1
value=17.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 5040 0 1 {name=l2108 sig_type=std_logic lab=on0}
C {devices/lab_pin.sym} 1500 5100 0 1 {name=l2109 sig_type=std_logic lab=on1}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {power_detector.sch  squaring detector with enable and follower} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp}
T {37 fF, coupling 0.85} 70 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=bn}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=cj}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {smallest device, least RF load} 370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 1 {name=l9 sig_type=std_logic lab=cj}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBP w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=bp}
T {20 kohm, far above the coupling} 670 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RBN w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 230 0 0 {name=l16 sig_type=std_logic lab=bn}
C {sg13g2_pr/npn13G2.sym} 300 400 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 370 0 1 {name=l17 sig_type=std_logic lab=cj}
C {lab_pin.sym} 280 400 0 0 {name=l18 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 320 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {pair replica, on when disabled} 370 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 570 0 1 {name=l21 sig_type=std_logic lab=cj}
C {lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 320 630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=ld}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=gr}
C {lab_pin.sym} 920 30 0 1 {name=l27 sig_type=std_logic lab=cj}
C {lab_pin.sym} 920 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {keeps every VCE under 1.5 V} 970 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RL w=0.5e-6 l=81.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 230 0 0 {name=l30 sig_type=std_logic lab=ld}
T {42.5 kohm load} 970 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 370 0 1 {name=l31 sig_type=std_logic lab=cj}
C {lab_pin.sym} 880 400 0 0 {name=l32 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 920 430 0 1 {name=l33 sig_type=std_logic lab=eb}
C {lab_pin.sym} 920 400 0 1 {name=l34 sig_type=std_logic lab=vss}
T {bleed 13 uA, 0.55 V rest drop} 970 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=REB w=0.5e-6 l=20.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l35 sig_type=std_logic lab=eb}
C {lab_pin.sym} 900 630 0 0 {name=l36 sig_type=std_logic lab=vss}
T {10.7 kohm} 970 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 30 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {replica diode on the bases} 1270 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RS w=0.5e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l41 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 230 0 0 {name=l42 sig_type=std_logic lab=vbias}
T {pair 54 mV below replica, rises hot} 1270 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RAP w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l43 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1200 430 0 0 {name=l44 sig_type=std_logic lab=vbp}
T {40 kohm} 1270 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=RAQ w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l45 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1200 630 0 0 {name=l46 sig_type=std_logic lab=vbq}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=RS2 w=0.5e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l47 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2400 830 0 0 {name=l48 sig_type=std_logic lab=vbiasc}
T {copy of RS} 2470 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=RAC w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l49 sig_type=std_logic lab=vbiasc}
C {lab_pin.sym} 2400 1030 0 0 {name=l50 sig_type=std_logic lab=vbc}
T {copy of RAP} 2470 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2700 800 0 0 {name=RAD w=0.5e-6 l=77e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 770 0 0 {name=l51 sig_type=std_logic lab=vbiasc}
C {lab_pin.sym} 2700 830 0 0 {name=l52 sig_type=std_logic lab=vbd}
T {dummy pulled line} 2770 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2700 1000 0 0 {name=RPDD w=0.5e-6 l=102e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 970 0 0 {name=l53 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2700 1030 0 0 {name=l54 sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MDUM w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l55 sig_type=std_logic lab=sd}
C {lab_pin.sym} 2980 800 0 0 {name=l56 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 3020 830 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=l58 sig_type=std_logic lab=vss}
T {always on, matches MDIS} 3070 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=CDBC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l59 sig_type=std_logic lab=vbiasc}
C {lab_pin.sym} 3000 1030 0 0 {name=l60 sig_type=std_logic lab=vss}
T {600 fF} 3070 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RPDP w=0.5e-6 l=102e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 30 0 0 {name=l62 sig_type=std_logic lab=sp}
T {53 kohm, 0.3 V pull-down} 1570 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RPDQ w=0.5e-6 l=102e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l63 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1500 230 0 0 {name=l64 sig_type=std_logic lab=sq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MDIS w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l65 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1480 400 0 0 {name=l66 sig_type=std_logic lab=gdis}
C {lab_pin.sym} 1520 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l68 sig_type=std_logic lab=vss}
T {pulls the pair off} 1570 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MEN w=1e-6 l=0.5e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l69 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1480 600 0 0 {name=l70 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1520 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {pulls the replica off} 1570 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MIP w=1e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l73 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1780 400 0 0 {name=l74 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1820 430 0 1 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 400 0 1 {name=l76 sig_type=std_logic lab=vdd_logic}
T {inverter on vdd_logic} 1870 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MIN w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 600 0 0 {name=l78 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1820 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RDE w=0.5e-6 l=96.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l81 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 0 1330 0 0 {name=l82 sig_type=std_logic lab=den}
T {50 kohm} 70 1340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CDE model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l83 sig_type=std_logic lab=den}
C {lab_pin.sym} 0 1530 0 0 {name=l84 sig_type=std_logic lab=vss}
T {150 fF, 7.5 ns} 70 1540 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 1300 0 0 {name=RDN w=0.5e-6 l=96.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l85 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 1330 0 0 {name=l86 sig_type=std_logic lab=denb}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=CDN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l87 sig_type=std_logic lab=denb}
C {lab_pin.sym} 300 1530 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MPA1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l89 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 580 1300 0 0 {name=l90 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 620 1330 0 1 {name=l91 sig_type=std_logic lab=na}
C {lab_pin.sym} 620 1300 0 1 {name=l92 sig_type=std_logic lab=vdd_logic}
T {NOR of det_en and its delay} 670 1340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPA2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l93 sig_type=std_logic lab=na}
C {lab_pin.sym} 580 1500 0 0 {name=l94 sig_type=std_logic lab=den}
C {lab_pin.sym} 620 1530 0 1 {name=l95 sig_type=std_logic lab=gdis}
C {lab_pin.sym} 620 1500 0 1 {name=l96 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MNA1 w=0.3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l97 sig_type=std_logic lab=gdis}
C {lab_pin.sym} 880 1300 0 0 {name=l98 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 920 1330 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNA2 w=0.3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l101 sig_type=std_logic lab=gdis}
C {lab_pin.sym} 880 1500 0 0 {name=l102 sig_type=std_logic lab=den}
C {lab_pin.sym} 920 1530 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPB1 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l105 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1180 1300 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1330 0 1 {name=l107 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1300 0 1 {name=l108 sig_type=std_logic lab=vdd_logic}
T {NOR of enb and its delay} 1270 1340 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPB2 w=0.5e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l109 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1180 1500 0 0 {name=l110 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1220 1530 0 1 {name=l111 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1220 1500 0 1 {name=l112 sig_type=std_logic lab=vdd_logic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MNB1 w=0.3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l113 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1480 1300 0 0 {name=l114 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 1330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MNB2 w=0.3e-6 l=0.13e-6 ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l117 sig_type=std_logic lab=gen}
C {lab_pin.sym} 1480 1500 0 0 {name=l118 sig_type=std_logic lab=denb}
C {lab_pin.sym} 1520 1530 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MR1 w=20e-6 l=1e-6 ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l122 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1820 30 0 1 {name=l123 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1820 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {weak inversion, low VSG} 1870 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MR2 w=126e-6 l=1e-6 ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l126 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1820 230 0 1 {name=l127 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {replica and dividers, 6.3 times} 1870 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RX w=0.5e-6 l=96.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l129 sig_type=std_logic lab=gr}
C {lab_pin.sym} 2100 30 0 0 {name=l130 sig_type=std_logic lab=gx}
T {50 kohm, 0.5 V sense offset} 2170 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=QSR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 170 0 1 {name=l131 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2080 200 0 0 {name=l132 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 2120 230 0 1 {name=l133 sig_type=std_logic lab=esr}
C {lab_pin.sym} 2120 200 0 1 {name=l134 sig_type=std_logic lab=vss}
T {reference sink 10 uA} 2170 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RSR w=0.5e-6 l=27.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l135 sig_type=std_logic lab=esr}
C {lab_pin.sym} 2100 430 0 0 {name=l136 sig_type=std_logic lab=vss}
T {14.4 kohm} 2170 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l137 sig_type=std_logic lab=cjc}
C {lab_pin.sym} 2380 0 0 0 {name=l138 sig_type=std_logic lab=bc1}
C {lab_pin.sym} 2420 30 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l140 sig_type=std_logic lab=vss}
T {copy of the pair current} 2470 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 1 {name=l141 sig_type=std_logic lab=cjc}
C {lab_pin.sym} 2380 200 0 0 {name=l142 sig_type=std_logic lab=bc2}
C {lab_pin.sym} 2420 230 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RC1 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l145 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2400 430 0 0 {name=l146 sig_type=std_logic lab=bc1}
T {same path as the pair bases} 2470 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=RC2 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l147 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2400 630 0 0 {name=l148 sig_type=std_logic lab=bc2}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QCC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -30 0 1 {name=l149 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2680 0 0 0 {name=l150 sig_type=std_logic lab=gr}
C {lab_pin.sym} 2720 30 0 1 {name=l151 sig_type=std_logic lab=cjc}
C {lab_pin.sym} 2720 0 0 1 {name=l152 sig_type=std_logic lab=vss}
T {same VCE as the pair} 2770 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 200 0 0 {name=MC1 w=10e-6 l=1e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 200 0 0 {name=l154 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2720 230 0 1 {name=l155 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2720 200 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {cancel mirror 1:1} 2770 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MC2 w=10e-6 l=1e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 400 0 0 {name=l158 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2720 430 0 1 {name=l159 sig_type=std_logic lab=ld}
C {lab_pin.sym} 2720 400 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 1 {name=l161 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2980 0 0 0 {name=l162 sig_type=std_logic lab=ld}
C {lab_pin.sym} 3020 30 0 1 {name=l163 sig_type=std_logic lab=fe}
C {lab_pin.sym} 3020 0 0 1 {name=l164 sig_type=std_logic lab=vss}
T {Nx=1, least Miller charge} 3070 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RC w=1e-6 l=19.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 170 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 230 0 0 {name=l166 sig_type=std_logic lab=c4}
T {5 kohm senses the follower current} 3070 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 3000 400 0 0 {name=QCL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 370 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 430 0 1 {name=l169 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3020 400 0 1 {name=l170 sig_type=std_logic lab=vss}
T {clamp for fast rise} 3070 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MS w=40e-6 l=1e-6 ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l171 sig_type=std_logic lab=c4}
C {lab_pin.sym} 3280 0 0 0 {name=l172 sig_type=std_logic lab=gx}
C {lab_pin.sym} 3320 30 0 1 {name=l173 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3320 0 0 1 {name=l174 sig_type=std_logic lab=c4}
T {sense, off when the follower pulls up} 3370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 200 0 0 {name=MR3 w=12e-6 l=1e-6 ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 200 0 0 {name=l176 sig_type=std_logic lab=gr}
C {lab_pin.sym} 3320 230 0 1 {name=l177 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3320 200 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {keeps 6 uA in the pull-down} 3370 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 3300 400 0 0 {name=Q7D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 370 0 1 {name=l179 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3280 400 0 0 {name=l180 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3320 430 0 1 {name=l181 sig_type=std_logic lab=e7d}
C {lab_pin.sym} 3320 400 0 1 {name=l182 sig_type=std_logic lab=vss}
T {pull-down mirror input} 3370 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3300 600 0 0 {name=R7D w=0.5e-6 l=27.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 570 0 0 {name=l183 sig_type=std_logic lab=e7d}
C {lab_pin.sym} 3300 630 0 0 {name=l184 sig_type=std_logic lab=vss}
T {14.4 kohm, ratio 10} 3370 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 1 {name=l185 sig_type=std_logic lab=fe}
C {lab_pin.sym} 3580 0 0 0 {name=l186 sig_type=std_logic lab=b7}
C {lab_pin.sym} 3620 30 0 1 {name=l187 sig_type=std_logic lab=e7}
C {lab_pin.sym} 3620 0 0 1 {name=l188 sig_type=std_logic lab=vss}
T {pull-down, 0.1 mA at rest} 3670 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=RE7 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 170 0 0 {name=l189 sig_type=std_logic lab=e7}
C {lab_pin.sym} 3600 230 0 0 {name=l190 sig_type=std_logic lab=vss}
T {unit sink resistor, 845 ohm} 3670 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RF w=2e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=l191 sig_type=std_logic lab=fe}
C {lab_pin.sym} 3600 430 0 0 {name=l192 sig_type=std_logic lab=det_out}
T {100 ohm, 1 ns with 10 pF} 3670 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 3600 600 0 0 {name=CF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l193 sig_type=std_logic lab=det_out}
C {lab_pin.sym} 3600 630 0 0 {name=l194 sig_type=std_logic lab=vss}
T {150 fF} 3670 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CDB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l195 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 0 830 0 0 {name=l196 sig_type=std_logic lab=vss}
T {600 fF} 70 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CDP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l197 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 830 0 0 {name=l198 sig_type=std_logic lab=vss}
T {54 fF, fast steering} 370 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=CDQ model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l199 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 600 830 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CDC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l201 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 900 830 0 0 {name=l202 sig_type=std_logic lab=vss}
T {340 fF} 970 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=CDG model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l203 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1500 830 0 0 {name=l204 sig_type=std_logic lab=vss}
T {cascode base, 0.9 pF} 1570 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CDX model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l205 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1800 830 0 0 {name=l206 sig_type=std_logic lab=vss}
T {absorbs the sense gate kick} 1870 840 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 3300 1000 0 0 {name=CWIP gnd=vss value=2f m=1}
C {lab_pin.sym} 3300 990 0 0 {name=l207 sig_type=std_logic lab=inp}
T {estimated wire loads} 3370 1040 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 3400 1000 0 0 {name=CWIN gnd=vss value=2f m=1}
C {lab_pin.sym} 3400 990 0 0 {name=l208 sig_type=std_logic lab=inn}
C {parax_cap.sym} 3300 1100 0 0 {name=CWBP gnd=vss value=1f m=1}
C {lab_pin.sym} 3300 1090 0 0 {name=l209 sig_type=std_logic lab=bp}
C {parax_cap.sym} 3400 1100 0 0 {name=CWBN gnd=vss value=1f m=1}
C {lab_pin.sym} 3400 1090 0 0 {name=l210 sig_type=std_logic lab=bn}
C {ipin.sym} -400 -400 0 0 {name=p211 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p212 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p213 lab=det_en}
C {ipin.sym} -400 -340 0 0 {name=p214 lab=vmir}
C {ipin.sym} -400 -320 0 0 {name=p215 lab=vdd_logic}
C {opin.sym} -400 -300 0 0 {name=p216 lab=det_out}
C {iopin.sym} -400 -280 0 0 {name=p217 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p218 lab=vss}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {power_detector.sch   squaring detector with replica and follower} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RMF w=5e-07 l=1.93e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vmf}
T {10 kohm and CMF hold vmf over 80 ns} 70 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CMF model=cap_cmim w=7.5e-05 l=7.5e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {8.4 pF, code changes move vmir} 70 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CCP model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 430 0 0 {name=l6 sig_type=std_logic lab=bp}
T {37 fF, coupling near 0.8} 70 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CCN model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 630 0 0 {name=l8 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RBP w=5e-07 l=9.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 830 0 0 {name=l10 sig_type=std_logic lab=bp}
T {5 kohm, base settles in 0.3 ns} 70 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RBN w=5e-07 l=9.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 1030 0 0 {name=l12 sig_type=std_logic lab=bn}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 1170 0 1 {name=l13 sig_type=std_logic lab=cj}
C {lab_pin.sym} -20 1200 0 0 {name=l14 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 1230 0 1 {name=l15 sig_type=std_logic lab=ep}
C {lab_pin.sym} 20 1200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {twice the current of Nx = 1 at the same bias} 70 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 1370 0 1 {name=l17 sig_type=std_logic lab=cj}
C {lab_pin.sym} -20 1400 0 0 {name=l18 sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 1430 0 1 {name=l19 sig_type=std_logic lab=ep}
C {lab_pin.sym} 20 1400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=REP w=2e-06 l=8.5e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l21 sig_type=std_logic lab=ep}
C {lab_pin.sym} 300 30 0 0 {name=l22 sig_type=std_logic lab=vss}
T {under 15 mV at rest, softens the top code} 370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RMP w=5e-07 l=9.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 230 0 0 {name=l24 sig_type=std_logic lab=mcm}
T {output common mode, 10 kohm across the output} 370 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=RMN w=5e-07 l=9.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 430 0 0 {name=l26 sig_type=std_logic lab=mcm}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CCQ1 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l27 sig_type=std_logic lab=mcm}
C {lab_pin.sym} 300 630 0 0 {name=l28 sig_type=std_logic lab=bq}
T {two CCP, the replica sees the pair's common-mode step} 370 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=CCQ2 model=cap_cmim w=5e-06 l=5e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l29 sig_type=std_logic lab=mcm}
C {lab_pin.sym} 300 830 0 0 {name=l30 sig_type=std_logic lab=bq}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=RBQ1 w=5e-07 l=9.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l31 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 300 1030 0 0 {name=l32 sig_type=std_logic lab=bq}
T {two in parallel, as RBP and RBN} 370 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RBQ2 w=5e-07 l=9.6e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l33 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 300 1230 0 0 {name=l34 sig_type=std_logic lab=bq}
C {sg13g2_pr/npn13G2.sym} 300 1400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 1370 0 1 {name=l35 sig_type=std_logic lab=cr}
C {lab_pin.sym} 280 1400 0 0 {name=l36 sig_type=std_logic lab=bq}
C {lab_pin.sym} 320 1430 0 1 {name=l37 sig_type=std_logic lab=eq}
C {lab_pin.sym} 320 1400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {replica pair, no signal} 370 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 1 {name=l39 sig_type=std_logic lab=cr}
C {lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=bq}
C {lab_pin.sym} 620 30 0 1 {name=l41 sig_type=std_logic lab=eq}
C {lab_pin.sym} 620 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=REQ w=2e-06 l=8.5e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l43 sig_type=std_logic lab=eq}
C {lab_pin.sym} 600 230 0 0 {name=l44 sig_type=std_logic lab=vss}
T {copy of REP} 670 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 370 0 1 {name=l45 sig_type=std_logic lab=ga}
C {lab_pin.sym} 580 400 0 0 {name=l46 sig_type=std_logic lab=gr}
C {lab_pin.sym} 620 430 0 1 {name=l47 sig_type=std_logic lab=cj}
C {lab_pin.sym} 620 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cascode, pair VCE near vdd - 1.5 V} 670 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=Q3R model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 1 {name=l49 sig_type=std_logic lab=ld}
C {lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=gr}
C {lab_pin.sym} 620 630 0 1 {name=l51 sig_type=std_logic lab=cr}
C {lab_pin.sym} 620 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {cascode, replica and bleed} 670 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=QKA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 1 {name=l53 sig_type=std_logic lab=cj}
C {lab_pin.sym} 580 800 0 0 {name=l54 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 620 830 0 1 {name=l55 sig_type=std_logic lab=eka}
C {lab_pin.sym} 620 800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {about 80 uA, so the disabled pair stays under 1.45 V} 670 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RKA w=5e-07 l=2.2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l57 sig_type=std_logic lab=eka}
C {lab_pin.sym} 600 1030 0 0 {name=l58 sig_type=std_logic lab=vss}
T {1.1 kohm, about 80 uA from vmf} 670 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QKB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1170 0 1 {name=l59 sig_type=std_logic lab=cr}
C {lab_pin.sym} 580 1200 0 0 {name=l60 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 620 1230 0 1 {name=l61 sig_type=std_logic lab=ekb}
C {lab_pin.sym} 620 1200 0 1 {name=l62 sig_type=std_logic lab=vss}
T {copy of QKA} 670 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RKB w=5e-07 l=2.2e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l63 sig_type=std_logic lab=ekb}
C {lab_pin.sym} 600 1430 0 0 {name=l64 sig_type=std_logic lab=vss}
T {copy of RKA} 670 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QBL model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l65 sig_type=std_logic lab=cr}
C {lab_pin.sym} 880 0 0 0 {name=l66 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 920 30 0 1 {name=l67 sig_type=std_logic lab=ebl}
C {lab_pin.sym} 920 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {bleed, 0.8 to 1 V rest drop in RL} 970 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RBL w=5e-07 l=6.3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l69 sig_type=std_logic lab=ebl}
C {lab_pin.sym} 900 230 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPA w=1e-05 l=5e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l72 sig_type=std_logic lab=ga}
C {lab_pin.sym} 920 430 0 1 {name=l73 sig_type=std_logic lab=ga}
C {lab_pin.sym} 920 400 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {pair current into the load} 970 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=MPB w=1e-05 l=5e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l76 sig_type=std_logic lab=ga}
C {lab_pin.sym} 920 630 0 1 {name=l77 sig_type=std_logic lab=ld}
C {lab_pin.sym} 920 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RL w=5e-07 l=5.4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 830 0 0 {name=l80 sig_type=std_logic lab=ld}
T {28 kohm load, reading rises} 970 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=MPG w=2e-05 l=5e-07 ng=4 m="1 as=5.1e-12 ad=3.4e-12 ps=3.2e-05 pd=2.14e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1000 0 0 {name=l82 sig_type=std_logic lab=gr}
C {lab_pin.sym} 920 1030 0 1 {name=l83 sig_type=std_logic lab=gr}
C {lab_pin.sym} 920 1000 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {cascode base about vdd - 0.7 V} 970 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RG w=5e-07 l=0.00015 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l85 sig_type=std_logic lab=gr}
C {lab_pin.sym} 900 1230 0 0 {name=l86 sig_type=std_logic lab=gg}
T {drops 0.6 V, QG under 1.5 V} 970 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 900 1400 0 0 {name=QG model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1370 0 1 {name=l87 sig_type=std_logic lab=gg}
C {lab_pin.sym} 880 1400 0 0 {name=l88 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 920 1430 0 1 {name=l89 sig_type=std_logic lab=eg}
C {lab_pin.sym} 920 1400 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=REG w=5e-07 l=3e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l91 sig_type=std_logic lab=eg}
C {lab_pin.sym} 1200 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QI model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l93 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1180 200 0 0 {name=l94 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 1220 230 0 1 {name=l95 sig_type=std_logic lab=ei}
C {lab_pin.sym} 1220 200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {20 uA reference} 1270 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=REI w=5e-07 l=1.2e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l97 sig_type=std_logic lab=ei}
C {lab_pin.sym} 1200 430 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MIP w=1e-06 l=1.3e-07 ng=1 m="1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06" model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l99 sig_type=std_logic lab=vdd_logic}
C {lab_pin.sym} 1180 600 0 0 {name=l100 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1220 630 0 1 {name=l101 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 600 0 1 {name=l102 sig_type=std_logic lab=vdd_logic}
T {inverter on vdd_logic} 1270 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MIN w=5e-07 l=1.3e-07 ng=1 m="1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l103 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 800 0 0 {name=l104 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1220 830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MDIS w=1e-05 l=1.3e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l107 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1180 1000 0 0 {name=l108 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 1030 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l110 sig_type=std_logic lab=vss}
T {takes the replica diode current when disabled} 1270 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RPR w=5e-07 l=3.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l111 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1230 0 0 {name=l112 sig_type=std_logic lab=pr}
T {keeps QI under 1.5 V} 1270 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=MP0 w=4e-06 l=1e-06 ng=1 m="1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1400 0 0 {name=l114 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1430 0 1 {name=l115 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1400 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP1 w=4e-06 l=1e-06 ng=1 m="12 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l118 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 30 0 1 {name=l119 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 0 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {replica diode current, 12 times} 1570 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 1 {name=l121 sig_type=std_logic lab=pr2}
C {lab_pin.sym} 1480 200 0 0 {name=l122 sig_type=std_logic lab=vmf}
C {lab_pin.sym} 1520 230 0 1 {name=l123 sig_type=std_logic lab=ei2}
C {lab_pin.sym} 1520 200 0 1 {name=l124 sig_type=std_logic lab=vss}
T {always on, holds det_out when disabled} 1570 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=REI2 w=5e-07 l=1.2e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l125 sig_type=std_logic lab=ei2}
C {lab_pin.sym} 1500 430 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=RPR2 w=5e-07 l=3.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l127 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1500 630 0 0 {name=l128 sig_type=std_logic lab=pr2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MP02 w=4e-06 l=1e-06 ng=1 m="1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l130 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1520 830 0 1 {name=l131 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1520 800 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1000 0 0 {name=MP2 w=4e-06 l=1e-06 ng=1 m="1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 1520 1030 0 1 {name=l135 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1520 1000 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1500 1200 0 0 {name=QRD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1170 0 1 {name=l137 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1480 1200 0 0 {name=l138 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 1230 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {replica diode on the bases} 1570 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1500 1400 0 0 {name=RSP w=5e-07 l=2.1e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1370 0 0 {name=l141 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1500 1430 0 0 {name=l142 sig_type=std_logic lab=vbp}
T {base about 60 mV under the diode, so the pair current rises hot} 1570 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RDP w=5e-07 l=0.00018 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l143 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1800 30 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RSQ w=5e-07 l=2.1e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l145 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1800 230 0 0 {name=l146 sig_type=std_logic lab=vbq}
T {own divider, so pair base current leaves the replica alone} 1870 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RDQ w=5e-07 l=0.00018 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l147 sig_type=std_logic lab=vbq}
C {lab_pin.sym} 1800 430 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 630 0 1 {name=l151 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1820 600 0 1 {name=l152 sig_type=std_logic lab=vss}
T {clamp, conducts on fast rises} 1870 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R4 w=1e-06 l=1e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 770 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 830 0 0 {name=l154 sig_type=std_logic lab=c4}
T {2.6 kohm, c4 0.57 V under vdd keeps Q4 under 1.45 V cold} 1870 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 970 0 1 {name=l155 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1780 1000 0 0 {name=l156 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1820 1030 0 1 {name=l157 sig_type=std_logic lab=fe}
C {lab_pin.sym} 1820 1000 0 1 {name=l158 sig_type=std_logic lab=vss}
T {follower, VCE is the rest drop less the reading} 1870 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1200 0 0 {name=MS w=1e-05 l=5e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l159 sig_type=std_logic lab=c4}
C {lab_pin.sym} 1780 1200 0 0 {name=l160 sig_type=std_logic lab=gx}
C {lab_pin.sym} 1820 1230 0 1 {name=l161 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1820 1200 0 1 {name=l162 sig_type=std_logic lab=c4}
T {sense, on when the follower current falls} 1870 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=MN7D w=4e-06 l=5e-07 ng=1 m="1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l163 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1780 1400 0 0 {name=l164 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1820 1430 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1400 0 1 {name=l166 sig_type=std_logic lab=vss}
T {pull-down mirror input} 1870 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=M7 w=4e-06 l=5e-07 ng=1 m="4 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l167 sig_type=std_logic lab=fe}
C {lab_pin.sym} 2080 0 0 0 {name=l168 sig_type=std_logic lab=n7}
C {lab_pin.sym} 2120 30 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 1 {name=l170 sig_type=std_logic lab=vss}
T {pull-down, 4 times the sense current} 2170 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=R4X w=1e-06 l=5.5e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 230 0 0 {name=l172 sig_type=std_logic lab=c4x}
T {5.5 times R4 sets the rest current} 2170 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 400 0 0 {name=MSX w=1e-05 l=5e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l173 sig_type=std_logic lab=c4x}
C {lab_pin.sym} 2080 400 0 0 {name=l174 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2120 430 0 1 {name=l175 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2120 400 0 1 {name=l176 sig_type=std_logic lab=c4x}
T {copy of MS} 2170 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MNX w=4e-06 l=5e-07 ng=1 m="2 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l177 sig_type=std_logic lab=gx}
C {lab_pin.sym} 2080 600 0 0 {name=l178 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2120 630 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 600 0 1 {name=l180 sig_type=std_logic lab=vss}
T {40 uA through MSX} 2170 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=MNS w=4e-06 l=5e-07 ng=1 m="1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l181 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2080 800 0 0 {name=l182 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2120 830 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 800 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MNO w=4e-06 l=5e-07 ng=1 m="3 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06" model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l185 sig_type=std_logic lab=fe}
C {lab_pin.sym} 2080 1000 0 0 {name=l186 sig_type=std_logic lab=ns}
C {lab_pin.sym} 2120 1030 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1000 0 1 {name=l188 sig_type=std_logic lab=vss}
T {60 uA floor under the pull-down} 2170 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=RF w=6e-06 l=5e-07 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1170 0 0 {name=l189 sig_type=std_logic lab=fe}
C {lab_pin.sym} 2100 1230 0 0 {name=l190 sig_type=std_logic lab=det_out}
T {about 25 ohm against the pin capacitance} 2170 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CF model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l191 sig_type=std_logic lab=det_out}
C {lab_pin.sym} 2100 1430 0 0 {name=l192 sig_type=std_logic lab=vss}
T {150 fF} 2170 1440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l201 sig_type=std_logic lab=fc}
C {lab_pin.sym} 2380 0 0 0 {name=l202 sig_type=std_logic lab=vmir}
C {lab_pin.sym} 2420 30 0 1 {name=l203 sig_type=std_logic lab=fq}
C {lab_pin.sym} 2420 0 0 1 {name=l204 sig_type=std_logic lab=vss}
T {copy of the reference diode, 100 uA} 2470 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RFE w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l205 sig_type=std_logic lab=fq}
C {lab_pin.sym} 2400 230 0 0 {name=l206 sig_type=std_logic lab=vss}
T {as the reference diode's emitter resistor} 2470 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RPF w=5e-07 l=5.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l207 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2400 430 0 0 {name=l208 sig_type=std_logic lab=fc}
T {3 kohm keeps QF under 1.5 V} 2470 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MPF w=1e-05 l=5e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l210 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2420 630 0 1 {name=l211 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2420 600 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {as MPA, VSG near 1 V at 100 uA} 2470 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MPF2 w=1e-05 l=5e-07 ng=2 m="1 as=3.4e-12 ad=1.7e-12 ps=2.14e-05 pd=1.07e-05" model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l214 sig_type=std_logic lab=pf}
C {lab_pin.sym} 2420 830 0 1 {name=l215 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 800 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {copy of MPF} 2470 840 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=RPF2 w=5e-07 l=5.8e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l217 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2400 1030 0 0 {name=l218 sig_type=std_logic lab=vloc}
T {copy of RPF, matches the two drain voltages} 2470 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=QFD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1170 0 1 {name=l219 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 2380 1200 0 0 {name=l220 sig_type=std_logic lab=vloc}
C {lab_pin.sym} 2420 1230 0 1 {name=l221 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2420 1200 0 1 {name=l222 sig_type=std_logic lab=vss}
T {local diode, CMF charges from it and not from iref} 2470 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 1400 0 0 {name=RFD w=1e-06 l=3e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1370 0 0 {name=l223 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2400 1430 0 0 {name=l224 sig_type=std_logic lab=vss}
T {copy of RFE} 2470 1440 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 2700 10 0 0 {name=CWMC gnd=vss value=2f m=1}
C {lab_pin.sym} 2700 0 0 0 {name=l193 sig_type=std_logic lab=mcm}
C {parax_cap.sym} 2800 10 0 0 {name=CWIP gnd=vss value=2f m=1}
C {lab_pin.sym} 2800 0 0 0 {name=l194 sig_type=std_logic lab=inp}
C {parax_cap.sym} 2900 10 0 0 {name=CWIN gnd=vss value=2f m=1}
C {lab_pin.sym} 2900 0 0 0 {name=l195 sig_type=std_logic lab=inn}
C {parax_cap.sym} 3000 10 0 0 {name=CWBP gnd=vss value=1f m=1}
C {lab_pin.sym} 3000 0 0 0 {name=l196 sig_type=std_logic lab=bp}
C {parax_cap.sym} 3100 10 0 0 {name=CWBN gnd=vss value=1f m=1}
C {lab_pin.sym} 3100 0 0 0 {name=l197 sig_type=std_logic lab=bn}
C {parax_cap.sym} 3200 10 0 0 {name=CWBQ gnd=vss value=1f m=1}
C {lab_pin.sym} 3200 0 0 0 {name=l198 sig_type=std_logic lab=bq}
C {parax_cap.sym} 3300 10 0 0 {name=CWLD gnd=vss value=2f m=1}
C {lab_pin.sym} 3300 0 0 0 {name=l199 sig_type=std_logic lab=ld}
T {estimated wire loads} 2700 60 0 0 0.2 0.2 {layer=8}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=det_en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vmir}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=vdd_logic}
C {opin.sym} -400 -300 0 0 {name=p6 lab=det_out}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vss}

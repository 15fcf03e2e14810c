v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vga_stage.sch  gain stage with steering segments} -400 -600 0 0 0.5 0.5 {}
T {Shares a side, unit npn13G2 Nx=1

share       units   on from code   step at 14 GHz
fixed           7   always         -
segment 0       2   1              2.18 dB
segment 1       3   2              2.50 dB
segment 2       4   3              2.50 dB
segment 3       5   4              2.36 dB
segment 4       7   5              2.50 dB
segment 5       9   6              2.42 dB
segment 6      12   7              2.44 dB

load side at top code 49, range 16.9 dB
Each unit is its own instance because the kit draws
its area error per instance, so m copies would share one.} -400 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QIP model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ep}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=etail}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Nx=5 keeps stage-1 match at 20 GHz} 70 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QIN model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=etail}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -300 400 0 0 {name=QTB model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} -280 370 0 1 {name=l204 sig_type=std_logic lab=etail}
C {lab_pin.sym} -320 400 0 0 {name=l205 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} -280 430 0 1 {name=l206 sig_type=std_logic lab=edegb}
C {lab_pin.sym} -280 400 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -300 600 0 0 {name=REB w=11.1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 570 0 0 {name=l208 sig_type=std_logic lab=edegb}
C {lab_pin.sym} -300 630 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=etail}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=edeg}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail 7 mA, 70 times iref, QT and QTB Nx=7 halves} 70 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RE w=11.1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l13 sig_type=std_logic lab=edeg}
C {lab_pin.sym} 0 630 0 0 {name=l14 sig_type=std_logic lab=vss}
T {18 ohm a half, 63 mV, ballasts the halves} 70 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RBP w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l15 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 300 30 0 0 {name=l16 sig_type=std_logic lab=inp}
T {2 kohm, base current drops 10 mV} 370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RBN w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l17 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 300 230 0 0 {name=l18 sig_type=std_logic lab=inn}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QFP[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 620 30 0 1 {name=l21 sig_type=std_logic lab=ep}
C {lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {fixed share, 7 units, always on} 670 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QFN[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l24 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 620 230 0 1 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QL0P[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l28 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 920 30 0 1 {name=l29 sig_type=std_logic lab=ep}
C {lab_pin.sym} 920 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {segment 0, 2 units} 970 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 900 200 0 0 {name=QL0N[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 170 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 880 200 0 0 {name=l32 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 200 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 400 0 0 {name=QD0P[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 370 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l36 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 920 430 0 1 {name=l37 sig_type=std_logic lab=ep}
C {lab_pin.sym} 920 400 0 1 {name=l38 sig_type=std_logic lab=vss}
T {dump half, same units} 970 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QD0N[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 570 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l40 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 920 630 0 1 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 920 600 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QL1P[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l44 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 1220 30 0 1 {name=l45 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1220 0 0 1 {name=l46 sig_type=std_logic lab=vss}
T {segment 1, 3 units} 1270 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QL1N[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l47 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l48 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 1220 230 0 1 {name=l49 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QD1P[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 400 0 0 {name=l52 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1220 430 0 1 {name=l53 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1220 400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QD1N[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l56 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1220 630 0 1 {name=l57 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 600 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QL2P[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1480 0 0 0 {name=l60 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 1520 30 0 1 {name=l61 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1520 0 0 1 {name=l62 sig_type=std_logic lab=vss}
T {segment 2, 4 units} 1570 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1500 200 0 0 {name=QL2N[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 170 0 1 {name=l63 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 200 0 0 {name=l64 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 1520 230 0 1 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 200 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 400 0 0 {name=QD2P[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 370 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l68 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1520 430 0 1 {name=l69 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1520 400 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QD2N[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 570 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l72 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1520 630 0 1 {name=l73 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QL3P[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 0 0 0 {name=l76 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 1820 30 0 1 {name=l77 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1820 0 0 1 {name=l78 sig_type=std_logic lab=vss}
T {segment 3, 5 units} 1870 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QL3N[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1780 200 0 0 {name=l80 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 1820 230 0 1 {name=l81 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QD3P[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l84 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1820 430 0 1 {name=l85 sig_type=std_logic lab=ep}
C {lab_pin.sym} 1820 400 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QD3N[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l88 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1820 630 0 1 {name=l89 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 600 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QL4P[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 0 0 0 {name=l92 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 2120 30 0 1 {name=l93 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2120 0 0 1 {name=l94 sig_type=std_logic lab=vss}
T {segment 4, 7 units} 2170 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=QL4N[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 170 0 1 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 200 0 0 {name=l96 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 2120 230 0 1 {name=l97 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 400 0 0 {name=QD4P[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 370 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 400 0 0 {name=l100 sig_type=std_logic lab=sd4}
C {lab_pin.sym} 2120 430 0 1 {name=l101 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2120 400 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 600 0 0 {name=QD4N[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 600 0 0 {name=l104 sig_type=std_logic lab=sd4}
C {lab_pin.sym} 2120 630 0 1 {name=l105 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 600 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QL5P[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2380 0 0 0 {name=l108 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 2420 30 0 1 {name=l109 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2420 0 0 1 {name=l110 sig_type=std_logic lab=vss}
T {segment 5, 9 units} 2470 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=QL5N[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 1 {name=l111 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2380 200 0 0 {name=l112 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 2420 230 0 1 {name=l113 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 200 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=QD5P[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 370 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l116 sig_type=std_logic lab=sd5}
C {lab_pin.sym} 2420 430 0 1 {name=l117 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2420 400 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=QD5N[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l120 sig_type=std_logic lab=sd5}
C {lab_pin.sym} 2420 630 0 1 {name=l121 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 600 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QL6P[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -30 0 1 {name=l123 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2680 0 0 0 {name=l124 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 2720 30 0 1 {name=l125 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2720 0 0 1 {name=l126 sig_type=std_logic lab=vss}
T {segment 6, 12 units} 2770 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2700 200 0 0 {name=QL6N[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 170 0 1 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2680 200 0 0 {name=l128 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 2720 230 0 1 {name=l129 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 400 0 0 {name=QD6P[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 370 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 400 0 0 {name=l132 sig_type=std_logic lab=sd6}
C {lab_pin.sym} 2720 430 0 1 {name=l133 sig_type=std_logic lab=ep}
C {lab_pin.sym} 2720 400 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 600 0 0 {name=QD6N[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 570 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 600 0 0 {name=l136 sig_type=std_logic lab=sd6}
C {lab_pin.sym} 2720 630 0 1 {name=l137 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 600 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R2P w=1e-6 l=1.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l139 sig_type=std_logic lab=tap1p}
C {lab_pin.sym} 0 1030 0 0 {name=l140 sig_type=std_logic lab=m2p}
T {530 ohm damps L2 above 35 GHz} 70 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C2P model=cap_cmim w=7.75e-6 l=7.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l141 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 0 1230 0 0 {name=l142 sig_type=std_logic lab=tap2p}
T {90 fF DC block} 70 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 1000 0 0 {name=R1P w=4e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l143 sig_type=std_logic lab=tap2p}
C {lab_pin.sym} 300 1030 0 0 {name=l144 sig_type=std_logic lab=m1p}
T {60 ohm damps L1 near 20 GHz, 0.65 um long} 370 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=C1P model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l145 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 300 1230 0 0 {name=l146 sig_type=std_logic lab=tap3p}
T {240 fF, L1 resonance Q 0.3} 370 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RSP w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1030 0 0 {name=l148 sig_type=std_logic lab=tap3p}
T {supply end 2.5 ohm, 9 mV} 670 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R2N w=1e-6 l=1.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l149 sig_type=std_logic lab=tap1n}
C {lab_pin.sym} 0 1430 0 0 {name=l150 sig_type=std_logic lab=m2n}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C2N model=cap_cmim w=7.75e-6 l=7.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l151 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 0 1630 0 0 {name=l152 sig_type=std_logic lab=tap2n}
C {sg13g2_pr/rppd.sym} 300 1400 0 0 {name=R1N w=4e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 0 {name=l153 sig_type=std_logic lab=tap2n}
C {lab_pin.sym} 300 1430 0 0 {name=l154 sig_type=std_logic lab=m1n}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=C1N model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l155 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 300 1630 0 0 {name=l156 sig_type=std_logic lab=tap3n}
C {sg13g2_pr/rppd.sym} 600 1400 0 0 {name=RSN w=80e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1370 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 1430 0 0 {name=l158 sig_type=std_logic lab=tap3n}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CDB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l159 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 900 1030 0 0 {name=l160 sig_type=std_logic lab=vss}
T {input bias AC ground, 600 fF} 970 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CDC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l161 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1200 1030 0 0 {name=l162 sig_type=std_logic lab=vss}
T {cascode base AC ground} 1270 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CDT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l163 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 1500 1030 0 0 {name=l164 sig_type=std_logic lab=vss}
T {tail base AC ground} 1570 1040 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CSL0 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l165 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 900 1230 0 0 {name=l166 sig_type=std_logic lab=vss}
T {segment base AC ground, 300 ohm switch} 970 1240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CSD0 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l167 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 900 1430 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CSL1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l169 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 1200 1230 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=CSD1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l171 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1200 1430 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CSL2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l173 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 1500 1230 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=CSD2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l175 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1500 1430 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=CSL3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l177 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 1800 1230 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=CSD3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l179 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 1800 1430 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CSL4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l181 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 2100 1230 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CSD4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l183 sig_type=std_logic lab=sd4}
C {lab_pin.sym} 2100 1430 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CSL5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l185 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 2400 1230 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=CSD5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 0 {name=l187 sig_type=std_logic lab=sd5}
C {lab_pin.sym} 2400 1430 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1200 0 0 {name=CSL6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 0 {name=l189 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 2700 1230 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 1400 0 0 {name=CSD6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 1370 0 0 {name=l191 sig_type=std_logic lab=sd6}
C {lab_pin.sym} 2700 1430 0 0 {name=l192 sig_type=std_logic lab=vss}
C {parax_cap.sym} 0 1800 0 0 {name=CWOP gnd=vss value=10f m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l193 sig_type=std_logic lab=outp}
T {estimated wire loads} 70 1840 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 100 1800 0 0 {name=CWON gnd=vss value=10f m=1}
C {lab_pin.sym} 100 1790 0 0 {name=l194 sig_type=std_logic lab=outn}
C {parax_cap.sym} 0 1900 0 0 {name=CWEP gnd=vss value=8f m=1}
C {lab_pin.sym} 0 1890 0 0 {name=l195 sig_type=std_logic lab=ep}
C {parax_cap.sym} 100 1900 0 0 {name=CWEN gnd=vss value=8f m=1}
C {lab_pin.sym} 100 1890 0 0 {name=l196 sig_type=std_logic lab=en}
C {parax_cap.sym} 0 2000 0 0 {name=CWBP gnd=vss value=4f m=1}
C {lab_pin.sym} 0 1990 0 0 {name=l197 sig_type=std_logic lab=inp}
C {parax_cap.sym} 100 2000 0 0 {name=CWBN gnd=vss value=4f m=1}
C {lab_pin.sym} 100 1990 0 0 {name=l198 sig_type=std_logic lab=inn}
C {parax_cap.sym} 0 2100 0 0 {name=CWT gnd=vss value=3f m=1}
C {lab_pin.sym} 0 2090 0 0 {name=l199 sig_type=std_logic lab=etail}
T {cap_cmim bottom plates, Metal5 to substrate} 370 1840 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 300 1800 0 0 {name=CP1P gnd=vss value=2.9f m=1}
C {lab_pin.sym} 300 1790 0 0 {name=l200 sig_type=std_logic lab=tap3p}
C {parax_cap.sym} 400 1800 0 0 {name=CP1N gnd=vss value=2.9f m=1}
C {lab_pin.sym} 400 1790 0 0 {name=l201 sig_type=std_logic lab=tap3n}
C {parax_cap.sym} 300 1900 0 0 {name=CP2P gnd=vss value=1.6f m=1}
C {lab_pin.sym} 300 1890 0 0 {name=l202 sig_type=std_logic lab=tap2p}
C {parax_cap.sym} 400 1900 0 0 {name=CP2N gnd=vss value=1.6f m=1}
C {lab_pin.sym} 400 1890 0 0 {name=l203 sig_type=std_logic lab=tap2n}
C {ipin.sym} -400 -400 0 0 {name=p200 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p201 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p202 lab=vb2}
C {ipin.sym} -400 -340 0 0 {name=p203 lab=vcas2}
C {ipin.sym} -400 -320 0 0 {name=p204 lab=vtail2}
C {ipin.sym} -400 -300 0 0 {name=p205 lab=sl0}
C {ipin.sym} -400 -280 0 0 {name=p206 lab=sl1}
C {ipin.sym} -400 -260 0 0 {name=p207 lab=sl2}
C {ipin.sym} -400 -240 0 0 {name=p208 lab=sl3}
C {ipin.sym} -400 -220 0 0 {name=p209 lab=sl4}
C {ipin.sym} -400 -200 0 0 {name=p210 lab=sl5}
C {ipin.sym} -400 -180 0 0 {name=p211 lab=sl6}
C {ipin.sym} -400 -160 0 0 {name=p212 lab=sd0}
C {ipin.sym} -400 -140 0 0 {name=p213 lab=sd1}
C {ipin.sym} -400 -120 0 0 {name=p214 lab=sd2}
C {ipin.sym} -400 -100 0 0 {name=p215 lab=sd3}
C {ipin.sym} -400 -80 0 0 {name=p216 lab=sd4}
C {ipin.sym} -400 -60 0 0 {name=p217 lab=sd5}
C {ipin.sym} -400 -40 0 0 {name=p218 lab=sd6}
C {opin.sym} -400 -20 0 0 {name=p219 lab=outp}
C {opin.sym} -400 0 0 0 {name=p220 lab=outn}
C {iopin.sym} -400 20 0 0 {name=p221 lab=tap1p}
C {iopin.sym} -400 40 0 0 {name=p222 lab=tap1n}
C {iopin.sym} -400 60 0 0 {name=p223 lab=tap2p}
C {iopin.sym} -400 80 0 0 {name=p224 lab=tap2n}
C {iopin.sym} -400 100 0 0 {name=p225 lab=tap3p}
C {iopin.sym} -400 120 0 0 {name=p226 lab=tap3n}
C {iopin.sym} -400 140 0 0 {name=p227 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p228 lab=vss}

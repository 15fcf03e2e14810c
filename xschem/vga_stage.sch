v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vga_stage.sch  gain stage with steering segments} 0 -1000 0 0 0.5 0.5 {}
T {coils from outp to tap3p are outside the cell} 2720 -205 0 0 0.2 0.2 {layer=8}
T {coils from outn to tap3n are outside the cell} 3320 -205 0 0 0.2 0.2 {layer=8}
T {bias and segment base decoupling} 1180 500 0 0 0.3 0.3 {}
T {estimated wire loads} 0 1100 0 0 0.3 0.3 {}
T {cap_cmim bottom plates, Metal5 to substrate} 600 1100 0 0 0.3 0.3 {}
T {Nx=5 keeps stage-1 match at 20 GHz} 640 640 0 0 0.2 0.2 {layer=8}
T {tail 7 mA, 70 times iref, QT and QTB Nx=7 halves} 700 1030 0 0 0.2 0.2 {layer=8}
T {18 ohm a half, 63 mV, ballasts the halves} 700 1045 0 0 0.2 0.2 {layer=8}
T {2 kohm, base current drops 10 mV} 320 470 0 0 0.2 0.2 {layer=8}
T {fixed share, 7 units, always on} 1190 40 0 0 0.2 0.2 {layer=8}
T {530 ohm damps L2 above 35 GHz} 2880 -290 0 0 0.2 0.2 {layer=8}
T {90 fF DC block} 2880 -410 0 0 0.2 0.2 {layer=8}
T {60 ohm damps L1 near 20 GHz, 0.65 um long} 2880 -530 0 0 0.2 0.2 {layer=8}
T {240 fF, L1 resonance Q 0.3} 2880 -650 0 0 0.2 0.2 {layer=8}
T {supply end 6.7 ohm, 23 mV, damps the 12 GHz peak} 2880 -770 0 0 0.2 0.2 {layer=8}
T {input bias AC ground, 600 fF} 1245 668 0 0 0.2 0.2 {layer=8}
T {cascode base AC ground} 1245 848 0 0 0.2 0.2 {layer=8}
T {tail base AC ground} 1245 1028 0 0 0.2 0.2 {layer=8}
T {segment base AC ground, 300 ohm switch} 1560 870 0 0 0.2 0.2 {layer=8}
T {segment 0, 2 units} 1460 -150 0 0 0.2 0.2 {layer=8}
T {segment 1, 3 units} 1760 -150 0 0 0.2 0.2 {layer=8}
T {segment 2, 4 units} 2060 -150 0 0 0.2 0.2 {layer=8}
T {segment 3, 5 units} 2360 -150 0 0 0.2 0.2 {layer=8}
T {segment 4, 7 units} 2660 -150 0 0 0.2 0.2 {layer=8}
T {segment 5, 9 units} 2960 -150 0 0 0.2 0.2 {layer=8}
T {segment 6, 12 units} 3260 -150 0 0 0.2 0.2 {layer=8}
T {dump half, same units} 1640 -125 0 0 0.2 0.2 {layer=8}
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
its area error per instance, so m copies would share one.} 1000 -760 0 0 0.3 0.3 {}
N 1170 0 1220 0 {}
N 1170 -30 1170 -80 {}
N 1170 30 1170 80 {}
N 1520 -30 1520 -80 {}
N 1520 30 1520 80 {}
N 1680 30 1680 80 {}
N 1520 0 1600 0 {}
N 1600 0 1680 0 {}
N 1820 -30 1820 -80 {}
N 1820 30 1820 80 {}
N 1980 30 1980 80 {}
N 1820 0 1900 0 {}
N 1900 0 1980 0 {}
N 2120 -30 2120 -80 {}
N 2120 30 2120 80 {}
N 2280 30 2280 80 {}
N 2120 0 2200 0 {}
N 2200 0 2280 0 {}
N 2420 -30 2420 -80 {}
N 2420 30 2420 80 {}
N 2580 30 2580 80 {}
N 2420 0 2500 0 {}
N 2500 0 2580 0 {}
N 2720 -30 2720 -80 {}
N 2720 30 2720 80 {}
N 2880 30 2880 80 {}
N 2720 0 2800 0 {}
N 2800 0 2880 0 {}
N 3020 -30 3020 -80 {}
N 3020 30 3020 80 {}
N 3180 30 3180 80 {}
N 3020 0 3100 0 {}
N 3100 0 3180 0 {}
N 3320 -30 3320 -80 {}
N 3320 30 3320 80 {}
N 3480 30 3480 80 {}
N 3320 0 3400 0 {}
N 3400 0 3480 0 {}
N 1170 320 1220 320 {}
N 1170 290 1170 240 {}
N 1170 350 1170 400 {}
N 1520 290 1520 240 {}
N 1520 350 1520 400 {}
N 1680 350 1680 400 {}
N 1520 320 1600 320 {}
N 1600 320 1680 320 {}
N 1820 290 1820 240 {}
N 1820 350 1820 400 {}
N 1980 350 1980 400 {}
N 1820 320 1900 320 {}
N 1900 320 1980 320 {}
N 2120 290 2120 240 {}
N 2120 350 2120 400 {}
N 2280 350 2280 400 {}
N 2120 320 2200 320 {}
N 2200 320 2280 320 {}
N 2420 290 2420 240 {}
N 2420 350 2420 400 {}
N 2580 350 2580 400 {}
N 2420 320 2500 320 {}
N 2500 320 2580 320 {}
N 2720 290 2720 240 {}
N 2720 350 2720 400 {}
N 2880 350 2880 400 {}
N 2720 320 2800 320 {}
N 2800 320 2880 320 {}
N 3020 290 3020 240 {}
N 3020 350 3020 400 {}
N 3180 350 3180 400 {}
N 3020 320 3100 320 {}
N 3100 320 3180 320 {}
N 3320 290 3320 240 {}
N 3320 350 3320 400 {}
N 3480 350 3480 400 {}
N 3320 320 3400 320 {}
N 3400 320 3480 320 {}
N 1480 0 1480 170 {}
N 1480 170 1480 320 {}
N 1720 0 1720 120 {}
N 1720 120 1720 320 {}
N 1780 0 1780 170 {}
N 1780 170 1780 320 {}
N 2020 0 2020 120 {}
N 2020 120 2020 320 {}
N 2080 0 2080 170 {}
N 2080 170 2080 320 {}
N 2320 0 2320 120 {}
N 2320 120 2320 320 {}
N 2380 0 2380 170 {}
N 2380 170 2380 320 {}
N 2620 0 2620 120 {}
N 2620 120 2620 320 {}
N 2680 0 2680 170 {}
N 2680 170 2680 320 {}
N 2920 0 2920 120 {}
N 2920 120 2920 320 {}
N 2980 0 2980 170 {}
N 2980 170 2980 320 {}
N 3220 0 3220 120 {}
N 3220 120 3220 320 {}
N 3280 0 3280 170 {}
N 3280 170 3280 320 {}
N 3520 0 3520 120 {}
N 3520 120 3520 320 {}
N 620 600 670 600 {}
N 920 600 970 600 {}
N 620 570 620 80 {}
N 920 570 920 400 {}
N 820 820 870 820 {}
N 1020 820 1070 820 {}
N 620 630 620 700 {}
N 620 700 820 700 {}
N 820 700 920 700 {}
N 920 700 1020 700 {}
N 920 630 920 700 {}
N 820 700 820 790 {}
N 1020 700 1020 790 {}
N 820 850 820 880 {}
N 820 880 820 910 {}
N 1020 850 1020 880 {}
N 1020 880 1020 910 {}
N 0 600 300 600 {}
N 300 600 580 600 {}
N 300 550 300 600 {}
N 0 780 300 780 {}
N 300 780 760 780 {}
N 760 780 760 600 {}
N 760 600 880 600 {}
N 300 730 300 780 {}
N 1170 -80 1520 -80 {}
N 1520 -80 1820 -80 {}
N 1820 -80 2120 -80 {}
N 2120 -80 2420 -80 {}
N 2420 -80 2720 -80 {}
N 2720 -80 3020 -80 {}
N 3020 -80 3320 -80 {}
N 3320 -80 3700 -80 {}
N 620 80 1170 80 {}
N 1170 80 1520 80 {}
N 1520 80 1680 80 {}
N 1680 80 1820 80 {}
N 1820 80 1980 80 {}
N 1980 80 2120 80 {}
N 2120 80 2280 80 {}
N 2280 80 2420 80 {}
N 2420 80 2580 80 {}
N 2580 80 2720 80 {}
N 2720 80 2880 80 {}
N 2880 80 3020 80 {}
N 3020 80 3180 80 {}
N 3180 80 3320 80 {}
N 3320 80 3480 80 {}
N 1170 240 1520 240 {}
N 1520 240 1820 240 {}
N 1820 240 2120 240 {}
N 2120 240 2420 240 {}
N 2420 240 2720 240 {}
N 2720 240 3020 240 {}
N 3020 240 3320 240 {}
N 3320 240 3700 240 {}
N 920 400 1170 400 {}
N 1170 400 1520 400 {}
N 1520 400 1680 400 {}
N 1680 400 1820 400 {}
N 1820 400 1980 400 {}
N 1980 400 2120 400 {}
N 2120 400 2280 400 {}
N 2280 400 2420 400 {}
N 2420 400 2580 400 {}
N 2580 400 2720 400 {}
N 2720 400 2880 400 {}
N 2880 400 3020 400 {}
N 3020 400 3180 400 {}
N 3180 400 3320 400 {}
N 3320 400 3480 400 {}
N 2700 -730 2700 -700 {}
N 2700 -700 2700 -670 {}
N 2700 -610 2700 -580 {}
N 2700 -580 2700 -550 {}
N 2700 -490 2700 -460 {}
N 2700 -460 2700 -430 {}
N 2700 -370 2700 -340 {}
N 2700 -340 2700 -310 {}
N 2700 -250 2700 -220 {}
N 2700 -700 2620 -700 {}
N 2700 -460 2620 -460 {}
N 2700 -220 2620 -220 {}
N 3300 -730 3300 -700 {}
N 3300 -700 3300 -670 {}
N 3300 -610 3300 -580 {}
N 3300 -580 3300 -550 {}
N 3300 -490 3300 -460 {}
N 3300 -460 3300 -430 {}
N 3300 -370 3300 -340 {}
N 3300 -340 3300 -310 {}
N 3300 -250 3300 -220 {}
N 3300 -700 3220 -700 {}
N 3300 -460 3220 -460 {}
N 3300 -220 3220 -220 {}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QIP model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QIN model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 800 820 0 0 {name=QTB model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/rppd.sym} 820 940 0 0 {name=REB w=11.1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1000 820 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=7}
C {sg13g2_pr/rppd.sym} 1020 940 0 0 {name=RE w=11.1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=RBP w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 700 0 0 {name=RBN w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1150 0 0 0 {name=QFP[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1150 320 0 0 {name=QFN[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QL0P[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1500 320 0 0 {name=QL0N[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1700 0 0 1 {name=QD0P[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1700 320 0 1 {name=QD0N[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QL1P[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1800 320 0 0 {name=QL1N[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 1 {name=QD1P[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2000 320 0 1 {name=QD1N[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QL2P[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2100 320 0 0 {name=QL2N[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 1 {name=QD2P[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2300 320 0 1 {name=QD2N[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QL3P[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2400 320 0 0 {name=QL3N[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 1 {name=QD3P[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2600 320 0 1 {name=QD3N[4:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=QL4P[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2700 320 0 0 {name=QL4N[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2900 0 0 1 {name=QD4P[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2900 320 0 1 {name=QD4N[6:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QL5P[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3000 320 0 0 {name=QL5N[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 1 {name=QD5P[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3200 320 0 1 {name=QD5N[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3300 0 0 0 {name=QL6P[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3300 320 0 0 {name=QL6N[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3500 0 0 1 {name=QD6P[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3500 320 0 1 {name=QD6N[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2700 -280 2 1 {name=R2P w=1e-6 l=1.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2700 -400 2 1 {name=C2P model=cap_cmim w=7.75e-6 l=7.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 -520 2 1 {name=R1P w=4e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2700 -640 2 1 {name=C1P model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2700 -760 0 0 {name=RSP w=30e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3300 -280 2 1 {name=R2N w=1e-6 l=1.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3300 -400 2 1 {name=C2N model=cap_cmim w=7.75e-6 l=7.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 -520 2 1 {name=R1N w=4e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3300 -640 2 1 {name=C1N model=cap_cmim w=12.6e-6 l=12.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3300 -760 0 0 {name=RSN w=30e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1230 620 0 0 {name=CDB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1230 800 0 0 {name=CDC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1230 980 0 0 {name=CDT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 620 0 0 {name=CSL0 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=CSD0 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 620 0 0 {name=CSL1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 800 0 0 {name=CSD1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 620 0 0 {name=CSL2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 800 0 0 {name=CSD2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2460 620 0 0 {name=CSL3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2460 800 0 0 {name=CSD3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2760 620 0 0 {name=CSL4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2760 800 0 0 {name=CSD4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3060 620 0 0 {name=CSL5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3060 800 0 0 {name=CSD5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3360 620 0 0 {name=CSL6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3360 800 0 0 {name=CSD6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {parax_cap.sym} 40 1180 0 0 {name=CWOP gnd=vss value=10f m=1}
C {parax_cap.sym} 40 1280 0 0 {name=CWON gnd=vss value=10f m=1}
C {parax_cap.sym} 170 1180 0 0 {name=CWEP gnd=vss value=8f m=1}
C {parax_cap.sym} 170 1280 0 0 {name=CWEN gnd=vss value=8f m=1}
C {parax_cap.sym} 300 1180 0 0 {name=CWBP gnd=vss value=4f m=1}
C {parax_cap.sym} 300 1280 0 0 {name=CWBN gnd=vss value=4f m=1}
C {parax_cap.sym} 430 1180 0 0 {name=CWT gnd=vss value=3f m=1}
C {parax_cap.sym} 640 1180 0 0 {name=CP1P gnd=vss value=2.9f m=1}
C {parax_cap.sym} 640 1280 0 0 {name=CP1N gnd=vss value=2.9f m=1}
C {parax_cap.sym} 770 1180 0 0 {name=CP2P gnd=vss value=1.6f m=1}
C {parax_cap.sym} 770 1280 0 0 {name=CP2N gnd=vss value=1.6f m=1}
C {ipin.sym} 0 600 0 0 {name=p200 lab=inp}
C {ipin.sym} 0 780 0 0 {name=p201 lab=inn}
C {ipin.sym} 0 -700 0 0 {name=p202 lab=vb2}
C {ipin.sym} 0 -660 0 0 {name=p203 lab=vcas2}
C {ipin.sym} 0 -620 0 0 {name=p204 lab=vtail2}
C {ipin.sym} 0 -580 0 0 {name=p205 lab=sl0}
C {ipin.sym} 0 -540 0 0 {name=p206 lab=sl1}
C {ipin.sym} 0 -500 0 0 {name=p207 lab=sl2}
C {ipin.sym} 0 -460 0 0 {name=p208 lab=sl3}
C {ipin.sym} 0 -420 0 0 {name=p209 lab=sl4}
C {ipin.sym} 0 -380 0 0 {name=p210 lab=sl5}
C {ipin.sym} 160 -700 0 0 {name=p211 lab=sl6}
C {ipin.sym} 160 -660 0 0 {name=p212 lab=sd0}
C {ipin.sym} 160 -620 0 0 {name=p213 lab=sd1}
C {ipin.sym} 160 -580 0 0 {name=p214 lab=sd2}
C {ipin.sym} 160 -540 0 0 {name=p215 lab=sd3}
C {ipin.sym} 160 -500 0 0 {name=p216 lab=sd4}
C {ipin.sym} 160 -460 0 0 {name=p217 lab=sd5}
C {ipin.sym} 160 -420 0 0 {name=p218 lab=sd6}
C {opin.sym} 3700 -80 0 0 {name=p219 lab=outp}
C {opin.sym} 3700 240 0 0 {name=p220 lab=outn}
C {iopin.sym} 2620 -220 0 1 {name=p221 lab=tap1p}
C {iopin.sym} 3220 -220 0 1 {name=p222 lab=tap1n}
C {iopin.sym} 2620 -460 0 1 {name=p223 lab=tap2p}
C {iopin.sym} 3220 -460 0 1 {name=p224 lab=tap2n}
C {iopin.sym} 2620 -700 0 1 {name=p225 lab=tap3p}
C {iopin.sym} 3220 -700 0 1 {name=p226 lab=tap3n}
C {iopin.sym} 320 -380 0 0 {name=p227 lab=vdd}
C {iopin.sym} 320 -340 0 0 {name=p228 lab=vss}
C {lab_pin.sym} 1130 0 0 0 {name=l1 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1220 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -30 1 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 0 1 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -30 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 0 1 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -30 1 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 0 1 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 -30 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 0 1 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -30 1 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 0 1 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 -30 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 0 1 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 -30 1 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 0 1 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 320 0 0 {name=l17 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1220 320 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 290 1 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 320 1 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 290 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 320 1 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 290 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 320 1 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 290 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 320 1 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 290 1 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 320 1 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 290 1 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 320 1 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 290 1 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3400 320 1 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 170 0 0 {name=l33 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 1720 120 0 1 {name=l34 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 1780 170 0 0 {name=l35 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 2020 120 0 1 {name=l36 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 2080 170 0 0 {name=l37 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 2320 120 0 1 {name=l38 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 2380 170 0 0 {name=l39 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 2620 120 0 1 {name=l40 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 2680 170 0 0 {name=l41 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 2920 120 0 1 {name=l42 sig_type=std_logic lab=sd4}
C {lab_pin.sym} 2980 170 0 0 {name=l43 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 3220 120 0 1 {name=l44 sig_type=std_logic lab=sd5}
C {lab_pin.sym} 3280 170 0 0 {name=l45 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 3520 120 0 1 {name=l46 sig_type=std_logic lab=sd6}
C {lab_pin.sym} 670 600 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 820 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1070 820 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 820 0 0 {name=l51 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 980 820 0 0 {name=l52 sig_type=std_logic lab=vtail2}
C {lab_wire.sym} 820 700 0 0 {name=l53 sig_type=std_logic lab=etail}
C {lab_wire.sym} 820 880 0 0 {name=l54 sig_type=std_logic lab=edegb}
C {lab_wire.sym} 1020 880 0 0 {name=l55 sig_type=std_logic lab=edeg}
C {lab_pin.sym} 820 970 3 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 970 3 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 490 1 0 {name=l58 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 300 670 1 0 {name=l59 sig_type=std_logic lab=vb2}
C {lab_wire.sym} 1170 80 0 0 {name=l60 sig_type=std_logic lab=ep}
C {lab_wire.sym} 920 400 0 0 {name=l61 sig_type=std_logic lab=en}
C {lab_pin.sym} 2700 -790 1 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2700 -580 0 0 {name=l63 sig_type=std_logic lab=m1p}
C {lab_wire.sym} 2700 -340 0 0 {name=l64 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 3300 -790 1 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3300 -580 0 0 {name=l66 sig_type=std_logic lab=m1n}
C {lab_wire.sym} 3300 -340 0 0 {name=l67 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1230 590 0 0 {name=l68 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1230 650 3 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 770 0 0 {name=l70 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1230 830 3 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 950 0 0 {name=l72 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 1230 1010 3 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 590 0 0 {name=l74 sig_type=std_logic lab=sl0}
C {lab_pin.sym} 1560 650 3 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 770 0 0 {name=l76 sig_type=std_logic lab=sd0}
C {lab_pin.sym} 1560 830 3 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 590 0 0 {name=l78 sig_type=std_logic lab=sl1}
C {lab_pin.sym} 1860 650 3 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 770 0 0 {name=l80 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1860 830 3 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 590 0 0 {name=l82 sig_type=std_logic lab=sl2}
C {lab_pin.sym} 2160 650 3 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 770 0 0 {name=l84 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 2160 830 3 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 590 0 0 {name=l86 sig_type=std_logic lab=sl3}
C {lab_pin.sym} 2460 650 3 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 770 0 0 {name=l88 sig_type=std_logic lab=sd3}
C {lab_pin.sym} 2460 830 3 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 590 0 0 {name=l90 sig_type=std_logic lab=sl4}
C {lab_pin.sym} 2760 650 3 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2760 770 0 0 {name=l92 sig_type=std_logic lab=sd4}
C {lab_pin.sym} 2760 830 3 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 590 0 0 {name=l94 sig_type=std_logic lab=sl5}
C {lab_pin.sym} 3060 650 3 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3060 770 0 0 {name=l96 sig_type=std_logic lab=sd5}
C {lab_pin.sym} 3060 830 3 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3360 590 0 0 {name=l98 sig_type=std_logic lab=sl6}
C {lab_pin.sym} 3360 650 3 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3360 770 0 0 {name=l100 sig_type=std_logic lab=sd6}
C {lab_pin.sym} 3360 830 3 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1170 0 0 {name=l102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 40 1270 0 0 {name=l103 sig_type=std_logic lab=outn}
C {lab_pin.sym} 170 1170 0 0 {name=l104 sig_type=std_logic lab=ep}
C {lab_pin.sym} 170 1270 0 0 {name=l105 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 1170 0 0 {name=l106 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 1270 0 0 {name=l107 sig_type=std_logic lab=inn}
C {lab_pin.sym} 430 1170 0 0 {name=l108 sig_type=std_logic lab=etail}
C {lab_pin.sym} 640 1170 0 0 {name=l109 sig_type=std_logic lab=tap3p}
C {lab_pin.sym} 640 1270 0 0 {name=l110 sig_type=std_logic lab=tap3n}
C {lab_pin.sym} 770 1170 0 0 {name=l111 sig_type=std_logic lab=tap2p}
C {lab_pin.sym} 770 1270 0 0 {name=l112 sig_type=std_logic lab=tap2n}

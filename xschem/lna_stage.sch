v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_stage.sch  input stage with multi-section damped load} -300 -1200 0 0 0.5 0.5 {}
T {coils from outp to tap3p are outside the cell} 740 -445 0 0 0.2 0.2 {layer=8}
T {coils from outn to tap3n are outside the cell} 1640 -445 0 0 0.2 0.2 {layer=8}
T {bias decoupling} 0 540 0 0 0.3 0.3 {}
T {estimated wire loads} 1300 540 0 0 0.3 0.3 {}
T {cap_cmim bottom plates, Metal5 to substrate} 1690 540 0 0 0.3 0.3 {}
T {input block 2 pF in two halves, 10 ohm at 8 GHz, Metal5 plates on the pad side} 0 120 0 0 0.2 0.2 {layer=8}
T {Nx=10 at 2.5 mA, low rb for noise} 740 35 0 0 0.2 0.2 {layer=8}
T {cascode, same size as the pair} 740 -170 0 0 0.2 0.2 {layer=8}
T {tail 5 mA, 50 times iref} 1190 255 0 0 0.2 0.2 {layer=8}
T {12.6 ohm, 63 mV} 1040 325 0 0 0.2 0.2 {layer=8}
T {2.1 kohm, 0.1 dB of noise} 215 -30 0 0 0.2 0.2 {layer=8}
T {Rf 295 ohm sets 100 ohm input up to 20 GHz} 440 -270 0 0 0.2 0.2 {layer=8}
T {DC block 390 fF} 440 -40 0 0 0.2 0.2 {layer=8}
T {supply end 16 ohm, 40 mV, 0.5 um long} 900 -1010 0 0 0.2 0.2 {layer=8}
T {400 fF} 900 -890 0 0 0.2 0.2 {layer=8}
T {damps L1, 66 ohm} 900 -770 0 0 0.2 0.2 {layer=8}
T {150 fF} 900 -650 0 0 0.2 0.2 {layer=8}
T {damps L2, 128 ohm} 900 -530 0 0 0.2 0.2 {layer=8}
T {600 fF} 110 700 0 0 0.2 0.2 {layer=8}
T {cascode base AC ground} 370 700 0 0 0.2 0.2 {layer=8}
N 720 0 800 0 {}
N 720 -200 800 -200 {}
N 720 -30 720 -100 {}
N 720 -100 720 -170 {}
N 200 -50 200 0 {}
N 420 -50 420 0 {}
N 420 -110 420 -140 {}
N 420 -140 420 -170 {}
N 200 0 420 0 {}
N 420 0 520 0 {}
N 520 0 680 0 {}
N 1620 0 1700 0 {}
N 1620 -200 1700 -200 {}
N 1620 -30 1620 -100 {}
N 1620 -100 1620 -170 {}
N 1100 -50 1100 0 {}
N 1320 -50 1320 0 {}
N 1320 -110 1320 -140 {}
N 1320 -140 1320 -170 {}
N 1100 0 1320 0 {}
N 1320 0 1420 0 {}
N 1420 0 1580 0 {}
N 0 0 70 0 {}
N 130 0 200 0 {}
N 0 400 70 400 {}
N 130 400 1000 400 {}
N 1000 400 1000 0 {}
N 1000 0 1100 0 {}
N 1170 220 1250 220 {}
N 720 30 720 100 {}
N 720 100 1170 100 {}
N 1620 30 1620 100 {}
N 1620 100 1170 100 {}
N 1170 100 1170 190 {}
N 1170 250 1170 290 {}
N 1170 290 1170 310 {}
N 420 -230 420 -400 {}
N 420 -400 720 -400 {}
N 720 -230 720 -400 {}
N 720 -400 2000 -400 {}
N 1320 -230 1320 -330 {}
N 1320 -330 1620 -330 {}
N 1620 -230 1620 -330 {}
N 1620 -330 2000 -330 {}
N 720 -970 720 -940 {}
N 720 -940 720 -910 {}
N 720 -850 720 -820 {}
N 720 -820 720 -790 {}
N 720 -730 720 -700 {}
N 720 -700 720 -670 {}
N 720 -610 720 -580 {}
N 720 -580 720 -550 {}
N 720 -490 720 -460 {}
N 720 -940 640 -940 {}
N 720 -700 640 -700 {}
N 720 -460 640 -460 {}
N 1620 -970 1620 -940 {}
N 1620 -940 1620 -910 {}
N 1620 -850 1620 -820 {}
N 1620 -820 1620 -790 {}
N 1620 -730 1620 -700 {}
N 1620 -700 1620 -670 {}
N 1620 -610 1620 -580 {}
N 1620 -580 1620 -550 {}
N 1620 -490 1620 -460 {}
N 1620 -940 1540 -940 {}
N 1620 -700 1540 -700 {}
N 1620 -460 1540 -460 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 1 0 {name=CIP model=cap_cmim w=25.45e-6 l=25.45e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 400 1 0 {name=CIN model=cap_cmim w=25.45e-6 l=25.45e-6 m=2 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1150 220 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 1170 340 0 0 {name=RE w=20e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -80 0 0 {name=RBP w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 -80 0 0 {name=RBN w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 -200 0 0 {name=RFP w=2e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 420 -80 0 0 {name=CFP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 -200 0 0 {name=RFN w=2e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1320 -80 0 0 {name=CFN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -520 2 1 {name=R2P w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 720 -640 2 1 {name=C2P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -760 2 1 {name=R1P w=4e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 720 -880 2 1 {name=C1P model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -1000 0 0 {name=RSP w=12.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1620 -520 2 1 {name=R2N w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1620 -640 2 1 {name=C2N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 -760 2 1 {name=R1N w=4e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1620 -880 2 1 {name=C1N model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1620 -1000 0 0 {name=RSN w=12.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 40 680 0 0 {name=CDB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 680 0 0 {name=CDC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 680 0 0 {name=CDT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {parax_cap.sym} 1340 620 0 0 {name=CWOP gnd=vss value=8f m=1}
C {parax_cap.sym} 1340 720 0 0 {name=CWON gnd=vss value=8f m=1}
C {parax_cap.sym} 1470 620 0 0 {name=CWBP gnd=vss value=4f m=1}
C {parax_cap.sym} 1470 720 0 0 {name=CWBN gnd=vss value=4f m=1}
C {parax_cap.sym} 1600 620 0 0 {name=CWCP gnd=vss value=3f m=1}
C {parax_cap.sym} 1600 720 0 0 {name=CWCN gnd=vss value=3f m=1}
C {parax_cap.sym} 1770 620 0 0 {name=CPIP gnd=vss value=14f m=1}
C {parax_cap.sym} 1770 720 0 0 {name=CPIN gnd=vss value=14f m=1}
C {parax_cap.sym} 1900 620 0 0 {name=CPFP gnd=vss value=4f m=1}
C {parax_cap.sym} 1900 720 0 0 {name=CPFN gnd=vss value=4f m=1}
C {parax_cap.sym} 2030 620 0 0 {name=CP1P gnd=vss value=4.1f m=1}
C {parax_cap.sym} 2030 720 0 0 {name=CP1N gnd=vss value=4.1f m=1}
C {parax_cap.sym} 2160 620 0 0 {name=CP2P gnd=vss value=2.1f m=1}
C {parax_cap.sym} 2160 720 0 0 {name=CP2N gnd=vss value=2.1f m=1}
C {ipin.sym} 0 0 0 0 {name=p71 lab=inp}
C {ipin.sym} 0 400 0 0 {name=p72 lab=inn}
C {opin.sym} 2000 -400 0 0 {name=p73 lab=outp}
C {opin.sym} 2000 -330 0 0 {name=p74 lab=outn}
C {iopin.sym} 640 -460 0 1 {name=p75 lab=tap1p}
C {iopin.sym} 1540 -460 0 1 {name=p76 lab=tap1n}
C {iopin.sym} 640 -700 0 1 {name=p77 lab=tap2p}
C {iopin.sym} 1540 -700 0 1 {name=p78 lab=tap2n}
C {iopin.sym} 640 -940 0 1 {name=p79 lab=tap3p}
C {iopin.sym} 1540 -940 0 1 {name=p80 lab=tap3n}
C {ipin.sym} -300 -900 0 0 {name=p81 lab=vb1}
C {ipin.sym} -300 -860 0 0 {name=p82 lab=vcas1}
C {ipin.sym} -300 -820 0 0 {name=p83 lab=vtail1}
C {iopin.sym} -300 -780 0 0 {name=p84 lab=vdd}
C {iopin.sym} -300 -740 0 0 {name=p85 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 720 -100 0 0 {name=l3 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 680 -200 0 0 {name=l4 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 200 -110 1 0 {name=l5 sig_type=std_logic lab=vb1}
C {lab_wire.sym} 420 -140 0 0 {name=l6 sig_type=std_logic lab=fbp}
C {lab_wire.sym} 520 0 0 0 {name=l7 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1700 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1620 -100 0 0 {name=l10 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1580 -200 0 0 {name=l11 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 1100 -110 1 0 {name=l12 sig_type=std_logic lab=vb1}
C {lab_wire.sym} 1320 -140 0 0 {name=l13 sig_type=std_logic lab=fbn}
C {lab_wire.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1250 220 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1170 100 0 0 {name=l16 sig_type=std_logic lab=etail}
C {lab_wire.sym} 1170 290 0 0 {name=l17 sig_type=std_logic lab=edeg}
C {lab_pin.sym} 1130 220 0 0 {name=l18 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 1170 370 3 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -1030 1 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 720 -820 0 0 {name=l21 sig_type=std_logic lab=m1p}
C {lab_wire.sym} 720 -580 0 0 {name=l22 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1620 -1030 1 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1620 -820 0 0 {name=l24 sig_type=std_logic lab=m1n}
C {lab_wire.sym} 1620 -580 0 0 {name=l25 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 40 650 1 0 {name=l26 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 40 710 3 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 650 1 0 {name=l28 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 300 710 3 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 650 1 0 {name=l30 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 560 710 3 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 610 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 710 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1470 610 0 0 {name=l34 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1470 710 0 0 {name=l35 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1600 610 0 0 {name=l36 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1600 710 0 0 {name=l37 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1770 610 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1770 710 0 0 {name=l39 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1900 610 0 0 {name=l40 sig_type=std_logic lab=bp}
C {lab_pin.sym} 1900 710 0 0 {name=l41 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2030 610 0 0 {name=l42 sig_type=std_logic lab=tap3p}
C {lab_pin.sym} 2030 710 0 0 {name=l43 sig_type=std_logic lab=tap3n}
C {lab_pin.sym} 2160 610 0 0 {name=l44 sig_type=std_logic lab=tap2p}
C {lab_pin.sym} 2160 710 0 0 {name=l45 sig_type=std_logic lab=tap2n}

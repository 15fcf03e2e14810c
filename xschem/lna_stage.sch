v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lna_stage.sch  input stage with multi-section damped load} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIP model=cap_cmim w=25.45e-6 l=25.45e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inp}
T {input block 2 pF in two halves, 10 ohm at 8 GHz, Metal5 plates on the pad side} 70 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CIN model=cap_cmim w=25.45e-6 l=25.45e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=bn}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=inn}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=etail}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Nx=10 at 2.5 mA, low rb for noise} 470 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=bn}
C {lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=etail}
C {lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, same size as the pair} 770 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 700 200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 720 170 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 200 0 0 {name=l18 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 720 230 0 1 {name=l19 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 720 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 420 370 0 1 {name=l21 sig_type=std_logic lab=etail}
C {lab_pin.sym} 380 400 0 0 {name=l22 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 420 430 0 1 {name=l23 sig_type=std_logic lab=edeg}
C {lab_pin.sym} 420 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail 5 mA, 50 times iref} 470 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RE w=20e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l25 sig_type=std_logic lab=edeg}
C {lab_pin.sym} 400 630 0 0 {name=l26 sig_type=std_logic lab=vss}
T {12.6 ohm, 63 mV} 470 640 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RBP w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l27 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1000 30 0 0 {name=l28 sig_type=std_logic lab=bp}
T {2.1 kohm, 0.1 dB of noise} 1070 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RBN w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l29 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1000 230 0 0 {name=l30 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RFP w=2e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 30 0 0 {name=l32 sig_type=std_logic lab=fbp}
T {Rf 295 ohm sets 100 ohm input up to 20 GHz} 1370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CFP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l33 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 1300 230 0 0 {name=l34 sig_type=std_logic lab=bp}
T {DC block 390 fF} 1370 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RFN w=2e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 30 0 0 {name=l36 sig_type=std_logic lab=fbn}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=CFN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l37 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1600 230 0 0 {name=l38 sig_type=std_logic lab=bn}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R2P w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l39 sig_type=std_logic lab=tap1p}
C {lab_pin.sym} 1900 30 0 0 {name=l40 sig_type=std_logic lab=m2p}
T {damps L2, 128 ohm} 1970 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1900 200 0 0 {name=C2P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 0 {name=l41 sig_type=std_logic lab=m2p}
C {lab_pin.sym} 1900 230 0 0 {name=l42 sig_type=std_logic lab=tap2p}
T {150 fF} 1970 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R1P w=4e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l43 sig_type=std_logic lab=tap2p}
C {lab_pin.sym} 2200 30 0 0 {name=l44 sig_type=std_logic lab=m1p}
T {damps L1, 66 ohm} 2270 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 2200 200 0 0 {name=C1P model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l45 sig_type=std_logic lab=m1p}
C {lab_pin.sym} 2200 230 0 0 {name=l46 sig_type=std_logic lab=tap3p}
T {400 fF} 2270 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2500 0 0 0 {name=RSP w=12.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 30 0 0 {name=l48 sig_type=std_logic lab=tap3p}
T {supply end 16 ohm, 40 mV, 0.5 um long} 2570 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1900 400 0 0 {name=R2N w=4e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 370 0 0 {name=l49 sig_type=std_logic lab=tap1n}
C {lab_pin.sym} 1900 430 0 0 {name=l50 sig_type=std_logic lab=m2n}
C {sg13g2_pr/cap_cmim.sym} 1900 600 0 0 {name=C2N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l51 sig_type=std_logic lab=m2n}
C {lab_pin.sym} 1900 630 0 0 {name=l52 sig_type=std_logic lab=tap2n}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=R1N w=4e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l53 sig_type=std_logic lab=tap2n}
C {lab_pin.sym} 2200 430 0 0 {name=l54 sig_type=std_logic lab=m1n}
C {sg13g2_pr/cap_cmim.sym} 2200 600 0 0 {name=C1N model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 570 0 0 {name=l55 sig_type=std_logic lab=m1n}
C {lab_pin.sym} 2200 630 0 0 {name=l56 sig_type=std_logic lab=tap3n}
C {sg13g2_pr/rppd.sym} 2500 400 0 0 {name=RSN w=12.4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 430 0 0 {name=l58 sig_type=std_logic lab=tap3n}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CDB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l59 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1000 430 0 0 {name=l60 sig_type=std_logic lab=vss}
T {600 fF} 1070 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CDC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l61 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 1300 430 0 0 {name=l62 sig_type=std_logic lab=vss}
T {cascode base AC ground} 1370 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CDT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l63 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 1600 430 0 0 {name=l64 sig_type=std_logic lab=vss}
C {parax_cap.sym} 0 600 0 0 {name=CWOP gnd=vss value=8f m=1}
C {lab_pin.sym} 0 590 0 0 {name=l65 sig_type=std_logic lab=outp}
T {estimated wire loads} 70 640 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 100 600 0 0 {name=CWON gnd=vss value=8f m=1}
C {lab_pin.sym} 100 590 0 0 {name=l66 sig_type=std_logic lab=outn}
C {parax_cap.sym} 0 700 0 0 {name=CWBP gnd=vss value=4f m=1}
C {lab_pin.sym} 0 690 0 0 {name=l67 sig_type=std_logic lab=bp}
C {parax_cap.sym} 100 700 0 0 {name=CWBN gnd=vss value=4f m=1}
C {lab_pin.sym} 100 690 0 0 {name=l68 sig_type=std_logic lab=bn}
C {parax_cap.sym} 0 800 0 0 {name=CWCP gnd=vss value=3f m=1}
C {lab_pin.sym} 0 790 0 0 {name=l69 sig_type=std_logic lab=c1p}
C {parax_cap.sym} 100 800 0 0 {name=CWCN gnd=vss value=3f m=1}
C {lab_pin.sym} 100 790 0 0 {name=l70 sig_type=std_logic lab=c1n}
T {cap_cmim bottom plates, Metal5 to substrate} 70 940 0 0 0.2 0.2 {layer=8}
C {parax_cap.sym} 0 900 0 0 {name=CPIP gnd=vss value=14f m=1}
C {lab_pin.sym} 0 890 0 0 {name=l71 sig_type=std_logic lab=inp}
C {parax_cap.sym} 100 900 0 0 {name=CPIN gnd=vss value=14f m=1}
C {lab_pin.sym} 100 890 0 0 {name=l72 sig_type=std_logic lab=inn}
C {parax_cap.sym} 0 1000 0 0 {name=CPFP gnd=vss value=4f m=1}
C {lab_pin.sym} 0 990 0 0 {name=l73 sig_type=std_logic lab=bp}
C {parax_cap.sym} 100 1000 0 0 {name=CPFN gnd=vss value=4f m=1}
C {lab_pin.sym} 100 990 0 0 {name=l74 sig_type=std_logic lab=bn}
C {parax_cap.sym} 0 1100 0 0 {name=CP1P gnd=vss value=4.1f m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l75 sig_type=std_logic lab=tap3p}
C {parax_cap.sym} 100 1100 0 0 {name=CP1N gnd=vss value=4.1f m=1}
C {lab_pin.sym} 100 1090 0 0 {name=l76 sig_type=std_logic lab=tap3n}
C {parax_cap.sym} 0 1200 0 0 {name=CP2P gnd=vss value=2.1f m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l77 sig_type=std_logic lab=tap2p}
C {parax_cap.sym} 100 1200 0 0 {name=CP2N gnd=vss value=2.1f m=1}
C {lab_pin.sym} 100 1190 0 0 {name=l78 sig_type=std_logic lab=tap2n}
C {ipin.sym} -400 -400 0 0 {name=p71 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p72 lab=inn}
C {opin.sym} -400 -360 0 0 {name=p73 lab=outp}
C {opin.sym} -400 -340 0 0 {name=p74 lab=outn}
C {iopin.sym} -400 -320 0 0 {name=p75 lab=tap1p}
C {iopin.sym} -400 -300 0 0 {name=p76 lab=tap1n}
C {iopin.sym} -400 -280 0 0 {name=p77 lab=tap2p}
C {iopin.sym} -400 -260 0 0 {name=p78 lab=tap2n}
C {iopin.sym} -400 -240 0 0 {name=p79 lab=tap3p}
C {iopin.sym} -400 -220 0 0 {name=p80 lab=tap3n}
C {ipin.sym} -400 -200 0 0 {name=p81 lab=vb1}
C {ipin.sym} -400 -180 0 0 {name=p82 lab=vcas1}
C {ipin.sym} -400 -160 0 0 {name=p83 lab=vtail1}
C {iopin.sym} -400 -140 0 0 {name=p84 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p85 lab=vss}

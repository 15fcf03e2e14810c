v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror.sch  stage bias from the reference current} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=em}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {master, 100 uA from iref} 70 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RM w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=em}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=vss}
T {845 ohm, every unit sink copies it} 70 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QS[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l7 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l9 sig_type=std_logic lab=es_1,es_0}
C {lab_pin.sym} 320 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {two unit sinks, 200 uA} 370 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RS[1:0] w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l11 sig_type=std_logic lab=es_1,es_0}
C {lab_pin.sym} 300 230 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RSP w=1e-6 l=5.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 300 -170 0 0 {name=l14 sig_type=std_logic lab=sp}
T {1.6 kohm, keeps the sinks under 1.45 V} 370 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=PD w=8e-6 l=0.5e-6 ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -170 0 1 {name=l17 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -200 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {4 units of 50 uA, thick oxide} 670 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=PT1 w=8e-6 l=0.5e-6 ng=2 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l20 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 -170 0 1 {name=l21 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 920 -200 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {500 uA, tail 1 over 10} 970 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l23 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=vtail1}
C {lab_pin.sym} 920 30 0 1 {name=l25 sig_type=std_logic lab=et1}
C {lab_pin.sym} 920 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {replica of the Nx=10 tail} 970 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RT1 w=2e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l27 sig_type=std_logic lab=et1}
C {lab_pin.sym} 900 230 0 0 {name=l28 sig_type=std_logic lab=vss}
T {126 ohm, ten times RE} 970 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=PT2 w=8e-6 l=0.5e-6 ng=2 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 -170 0 1 {name=l31 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 1220 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {500 uA, tail 2 over 14} 1270 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 1180 0 0 0 {name=l34 sig_type=std_logic lab=vtail2}
C {lab_pin.sym} 1220 30 0 1 {name=l35 sig_type=std_logic lab=et2}
C {lab_pin.sym} 1220 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {replica of the two Nx=7 tail halves} 1270 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RT2 w=2e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l37 sig_type=std_logic lab=et2}
C {lab_pin.sym} 1200 230 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=PB1 w=8e-6 l=0.5e-6 ng=2 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -170 0 1 {name=l41 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1520 -200 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {250 uA, input density} 1570 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l43 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1480 0 0 0 {name=l44 sig_type=std_logic lab=vb1}
C {lab_pin.sym} 1520 30 0 1 {name=l45 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1520 0 0 1 {name=l46 sig_type=std_logic lab=vss}
T {input device replica} 1570 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=RB1 w=1e-6 l=6.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l47 sig_type=std_logic lab=eb1}
C {lab_pin.sym} 1500 230 0 0 {name=l48 sig_type=std_logic lab=vss}
T {1.8 kohm, 0.45 V tail room} 1570 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=PB2 w=8e-6 l=0.5e-6 ng=2 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -200 0 0 {name=l50 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -170 0 1 {name=l51 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1820 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l53 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1780 0 0 0 {name=l54 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1820 30 0 1 {name=l55 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 1820 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RB2 w=0.88e-6 l=7.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l57 sig_type=std_logic lab=eb2}
C {lab_pin.sym} 1800 230 0 0 {name=l58 sig_type=std_logic lab=vss}
T {2.3 kohm, vb2 over vb1 so the gain-stage pair stays under 1.45 V at 2.75 V with fast resistors} 1870 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=RC1 w=2e-6 l=7.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -230 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 -170 0 0 {name=l60 sig_type=std_logic lab=vcas1}
T {1 kohm, 0.2 V below vdd} 2170 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RC1B w=1e-6 l=24.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l61 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 2100 30 0 0 {name=l62 sig_type=std_logic lab=sc1}
T {6.5 kohm, sink stays under 1.5 V} 2170 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2100 200 0 0 {name=QC1[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 170 0 1 {name=l63 sig_type=std_logic lab=sc1}
C {lab_pin.sym} 2080 200 0 0 {name=l64 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2120 230 0 1 {name=l65 sig_type=std_logic lab=ec1_1,ec1_0}
C {lab_pin.sym} 2120 200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {200 uA} 2170 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RC1E[1:0] w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l67 sig_type=std_logic lab=ec1_1,ec1_0}
C {lab_pin.sym} 2100 430 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=RC2 w=4e-6 l=2.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -230 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 -170 0 0 {name=l70 sig_type=std_logic lab=vcas2}
T {200 ohm, stiff for code changes} 2470 -160 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=RC2B w=2e-6 l=8.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l71 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 2400 30 0 0 {name=l72 sig_type=std_logic lab=sc2}
T {1.2 kohm, sinks stay under 1.5 V} 2470 40 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=QC2[9:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 1 {name=l73 sig_type=std_logic lab=sc2}
C {lab_pin.sym} 2380 200 0 0 {name=l74 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 230 0 1 {name=l75 sig_type=std_logic lab=ec2_9,ec2_8,ec2_7,ec2_6,ec2_5,ec2_4,ec2_3,ec2_2,ec2_1,ec2_0}
C {lab_pin.sym} 2420 200 0 1 {name=l76 sig_type=std_logic lab=vss}
T {1 mA} 2470 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RC2E[9:0] w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l77 sig_type=std_logic lab=ec2_9,ec2_8,ec2_7,ec2_6,ec2_5,ec2_4,ec2_3,ec2_2,ec2_1,ec2_0}
C {lab_pin.sym} 2400 430 0 0 {name=l78 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p79 lab=iref}
C {opin.sym} -400 -380 0 0 {name=p80 lab=vb1}
C {opin.sym} -400 -360 0 0 {name=p81 lab=vcas1}
C {opin.sym} -400 -340 0 0 {name=p82 lab=vtail1}
C {opin.sym} -400 -320 0 0 {name=p83 lab=vb2}
C {opin.sym} -400 -300 0 0 {name=p84 lab=vcas2}
C {opin.sym} -400 -280 0 0 {name=p85 lab=vtail2}
C {iopin.sym} -400 -260 0 0 {name=p86 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p87 lab=vss}

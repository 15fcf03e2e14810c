licwave core bench
* ============================================================================
* core.sp   drawn core with its coils and gain switch, top code
* ============================================================================
.include $ROOT/spice/licwave.spice

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* segment lines high through 100 ohm, the top code
Rs0   vdd_logic seg0 100
Rs1   vdd_logic seg1 100
Rs2   vdd_logic seg2 100
Rs3   vdd_logic seg3 100
Rs4   vdd_logic seg4 100
Rs5   vdd_logic seg5 100
Rs6   vdd_logic seg6 100

* balanced 100 ohm source, 100 ohm load with 40 fF a side
Vin   nin 0 dc 0 ac 1
Ebp   b1 0 nin 0 0.5
Ebn   b2 0 nin 0 -0.5
Rp1   b1 rf_inp 50
Rp2   b2 rf_inn 50
Cb3   rf_outp o3 1n
Cb4   rf_outn o4 1n
Rp3   o3 0 50
Rp4   o4 0 50
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f

Xcore rf_inp rf_inn iref
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vcas2
+ l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n
+ vdd 0 licwave_core
Xcoil l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n licwave_coils
Xsw seg0 seg1 seg2 seg3 seg4 seg5 seg6 vcas2 iref vdd_logic
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vdd 0 gain_switch

.control
save v(o3) v(o4)
ac lin 25 8e9 20e9
let gain = db(2*(v(o3)-v(o4)))
meas ac gain_min_db min gain
meas ac gain_max_db max gain
.endc
.end

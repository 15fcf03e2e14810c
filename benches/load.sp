licwave load bench
* ============================================================================
* load.sp   differential impedance of both damped loads, top code
* ============================================================================
.include $ROOT/spice/licwave.spice

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
Vs0   seg0 0 {vdd_logic}
Vs1   seg1 0 {vdd_logic}
Vs2   seg2 0 {vdd_logic}
Vs3   seg3 0 {vdd_logic}
Vs4   seg4 0 {vdd_logic}
Vs5   seg5 0 {vdd_logic}
Vs6   seg6 0 {vdd_logic}
Vden  det_en 0 0

* 100 ohm source on the input, the output left open but for its 40 fF
Rsp   rf_inp 0 50
Rsn   rf_inn 0 50
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

* test current into each collector pair, one pair at a time
I1p   0 l1_outp dc 0 ac 0
I1n   0 l1_outn dc 0 ac 0
I2p   0 rf_outp dc 0 ac 0
I2n   0 rf_outn dc 0 ac 0

* licwave_rf opened up so that the first stage's collectors can be reached
Xcore rf_inp rf_inn iref
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vcas2
+ l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n
+ vdd 0 licwave_core
Xcoil l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n licwave_coils
Xsw seg0 seg1 seg2 seg3 seg4 seg5 seg6 vcas2 iref vdd_logic
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vdd 0 gain_switch
Xdet rf_outp rf_outn det_en iref vdd_logic det_out vdd 0 power_detector

.control
save v(l1_outp) v(l1_outn) v(rf_outp) v(rf_outn)

* 1 A in at p and out at n, so v(p) - v(n) is the differential impedance
* and half its real part is the load a side
alter @i1p[acmag] = 1
alter @i1n[acmag] = 1
alter @i1n[acphase] = 180
ac lin 119 1e9 60e9
let zdd1 = v(l1_outp) - v(l1_outn)
let zdd1m = mag(zdd1)
let r1 = real(zdd1)/2
wrdata zload1.txt zdd1
meas ac zdd1_8g  find zdd1m at=8e9
meas ac zdd1_14g find zdd1m at=14e9
meas ac zdd1_20g find zdd1m at=20e9
meas ac zdd1_max max zdd1m
meas ac r1_side_14g find r1 at=14e9
destroy all

alter @i1p[acmag] = 0
alter @i1n[acmag] = 0
alter @i2p[acmag] = 1
alter @i2n[acmag] = 1
alter @i2n[acphase] = 180
ac lin 119 1e9 60e9
let zdd2 = v(rf_outp) - v(rf_outn)
let zdd2m = mag(zdd2)
let r2 = real(zdd2)/2
let x2 = imag(zdd2)/2
wrdata zload2.txt zdd2
meas ac zdd2_8g  find zdd2m at=8e9
meas ac zdd2_14g find zdd2m at=14e9
meas ac zdd2_20g find zdd2m at=20e9
meas ac zdd2_max max zdd2m
meas ac r2_side_14g find r2 at=14e9
meas ac x2_side_14g find x2 at=14e9
.endc
.end

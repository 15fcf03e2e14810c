licwave stage gain bench
* ============================================================================
* stage_gain.sp   differential gain, match and noise at the top code
* ============================================================================
.include $ROOT/spice/licwave.spice

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* segment lines held at the register's top-code output levels
Rs0   seg0 vdd_logic 100
Rs1   seg1 vdd_logic 100
Rs2   seg2 vdd_logic 100
Rs3   seg3 vdd_logic 100
Rs4   seg4 vdd_logic 100
Rs5   seg5 vdd_logic 100
Rs6   seg6 vdd_logic 100
Rden  det_en 0 100

* ----------------------------------------------------------------------------
* Differential ports, 50 ohm a side, noiseless
* ----------------------------------------------------------------------------
Vin   ein 0 dc 0 ac 0
Ein1  b1 0 ein 0 0.5
Ein2  b2 0 ein 0 -0.5
Rp1   b1 rf_inp 50 noisy=0
Rp2   b2 rf_inn 50 noisy=0

Vout  eout 0 dc 0 ac 0
Eout3 b3 0 eout 0 0.5
Eout4 b4 0 eout 0 -0.5
Rp3   b3 o3 50 noisy=0
Rp4   b4 o4 50 noisy=0
Cb3   o3 rf_outp 1n
Cb4   o4 rf_outn 1n

* next-stage load and the tester's load on det_out
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xrf rf_inp rf_inn rf_outp rf_outn iref det_out
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 det_en vdd vdd_logic 0 licwave_rf

.control
save v(rf_inp) v(rf_inn) v(o3) v(o4)

* forward, Sdd11 and Sdd21
alter @vin[acmag] = 1
ac lin 119 1e9 60e9
let s11 = 2*(v(rf_inp)-v(rf_inn)) - 1
let s21 = 2*(v(o3)-v(o4))
let g21 = db(s21)
let r11 = db(s11)
meas ac gain_8g_db  find g21 at=8e9
meas ac gain_14g_db find g21 at=14e9
meas ac gain_20g_db find g21 at=20e9
meas ac gain_min_db min g21 from=8e9 to=20e9
meas ac gain_max_db max g21 from=8e9 to=20e9
meas ac s11_max_db  max r11 from=8e9 to=20e9
let gain_ripple_db = gain_max_db - gain_min_db
print gain_ripple_db
wrdata stage_forward.txt s11 s21

* reverse, Sdd22 and Sdd12
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 119 1e9 60e9
let s22 = 2*(v(o3)-v(o4)) - 1
let s12 = 2*(v(rf_inp)-v(rf_inn))
wrdata stage_reverse.txt s22 s12

* Edwards mu from the two runs
let s11r = ac1.s11
let s21r = ac1.s21
let delta = s11r*s22 - s12*s21r
let s11c = real(s11r) - j(imag(s11r))
let mu = (1 - mag(s11r)^2)/(mag(s22 - delta*s11c) + mag(s12*s21r))
meas ac mu_dd_min min mu
alter @vout[acmag] = 0

* noise, differential EMF against a noiseless 100 ohm source
reset
alter @vin[acmag] = 1
noise v(o3,o4) vin lin 13 8e9 20e9
setplot previous
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_max_db = vecmax(nf)
* 1 GHz steps from 8 GHz, so index 6 is 14 GHz
let nf_14g_db = nf[6]
print nf_max_db nf_14g_db
.endc
.end

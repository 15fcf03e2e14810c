licwave detector step bench
* ============================================================================
* det_step.sp   det_out step response to a tone switched on and off
* ============================================================================

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
* 0.3 % more reference current from 80 ns, as a code change can move vmir
Istep 0 iref      pwl(0 0 80n 0 80.1n {0.003*iref})

* reference diode of bias_mirror, the detector's vmir
XQM   iref iref em 0 npn13G2 Nx=1
XRM   em 0 0 rppd w=1e-6 l=3e-6 m=1 b=0

* ----------------------------------------------------------------------------
* Output of the gain stage, 42 ohm a side at its DC level
* ----------------------------------------------------------------------------
* The tone is the top code's at typical (-11.5 dBm into 100 ohm), on from 20
* to 50 ns, so the rising and the falling step both show.
.param amp=0.0595
Vgate gate 0 pwl(0 0 20n 0 20.1n 1 50n 1 50.1n 0)
Bsp   sp 0 v = {vdd-0.02}+{amp}*sin(2*pi*14e9*time)*v(gate)
Bsn   sn 0 v = {vdd-0.02}-{amp}*sin(2*pi*14e9*time)*v(gate)
Rsp   sp rf_outp 42
Rsn   sn rf_outn 42
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
* det_en rises at 2 ns, as the register's first load enables the detector
Vden  den 0 pwl(0 0 2n 0 2.1n {vdd_logic})
Rden  den det_en 100
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdet rf_outp rf_outn det_en iref vdd_logic det_out vdd 0 power_detector

.control
save v(det_out) v(xdet.c4) v(xdet.fe)
tran 10p 100n 0 20p
meas tran zero avg v(det_out) from=18n to=19n
meas tran high avg v(det_out) from=49n to=50n
meas tran peak max v(det_out) from=20n to=50n
meas tran low min v(det_out) from=50n to=80n
meas tran back avg v(det_out) from=79n to=80n
let step_mv = 1e3*(high-zero)
let overshoot_pct = 100*max(peak-high, zero-low)/(high-zero)
* time from each edge to within 1 % of the step, rising then falling
let band = 0.01*(high-zero)
meas tran rise_at when v(det_out)=high-band rise=1 from=20n
meas tran fall_at when v(det_out)=back+band fall=1 from=50n
let rise_ns = 1e9*(rise_at-20e-9)
let fall_ns = 1e9*(fall_at-50e-9)
let return_mv = 1e3*(back-zero)
meas tran moved avg v(det_out) from=89n to=90n
let iref_shift_mv = 1e3*(moved-back)
let vce_follower = v(xdet.c4)-v(xdet.fe)
meas tran enable_vce_v max vce_follower from=0 to=18n
meas tran step_vce_v max vce_follower from=18n to=100n
print step_mv overshoot_pct rise_ns fall_ns return_mv iref_shift_mv enable_vce_v step_vce_v
.endc
.end

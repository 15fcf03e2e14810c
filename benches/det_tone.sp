licwave detector tone bench
* ============================================================================
* det_tone.sp   14 GHz output amplitude against the integration step
* ============================================================================
.include $ROOT/spice/licwave.spice

* -35 dBm available from the 100 ohm differential source, code 0
.param emf={sqrt(0.8*pwr(10, -35/10))}

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
Vrst  rst_n 0 0
Rclk  sclk  0 100
Rld   sload 0 100
Rdat  sdata 0 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

Bsp   sp 0 v = {emf/2}*sin(2*pi*14e9*time)
Bsn   sn 0 v = {-emf/2}*sin(2*pi*14e9*time)
Rp1   sp rf_inp 50
Rp2   sn rf_inn 50
Rload rf_outp rf_outn 100
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

* the step control of testmode.sp, switched on for the last run alone
Vpace paceon 0 0
Bpace pace  0 v = v(paceon)*sin(2*pi*14e9*time)
Rpace pace  pace2 1
Cpace pace2 0 1p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
save v(rf_outp) v(rf_outn) v(pace2)

* output amplitude over the last 0.5 ns of a 2 ns tone, three ways
option method=gear
tran 1p 2n 0 1p
let vd = v(rf_outp)-v(rf_outn)
meas tran hi max vd from=1.5n to=2n
meas tran lo min vd from=1.5n to=2n
let fine_mv = 500*(hi-lo)

tran 1p 2n 0 40p
let vd = v(rf_outp)-v(rf_outn)
meas tran hi max vd from=1.5n to=2n
meas tran lo min vd from=1.5n to=2n
let gear40_mv = 500*(hi-lo)

option method=trap
alter vpace dc=1
tran 1p 2n 0 100p
let vd = v(rf_outp)-v(rf_outn)
meas tran hi max vd from=1.5n to=2n
meas tran lo min vd from=1.5n to=2n
let paced_mv = 500*(hi-lo)
let fine_mv = tran1.fine_mv
let gear40_mv = tran2.gear40_mv
let paced_error_db = 20*log10(paced_mv/fine_mv)
print fine_mv gear40_mv paced_mv paced_error_db
.endc
.end

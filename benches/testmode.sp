licwave testmode bench
* ============================================================================
* testmode.sp   detector reading at each forced code, -35 dBm at 14 GHz
* ============================================================================
.include $ROOT/spice/licwave.spice

* -35 dBm available from the 100 ohm differential source
.param emf={sqrt(0.8*pwr(10, -35/10))}

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* ----------------------------------------------------------------------------
* Register sequence, one 40 ns window a code from 7 down to 0
* ----------------------------------------------------------------------------
* Each window shifts force, det_en and the code MSB first on the sclk rising
* edges at 1, 3, 5, 7 and 9 ns, loads the shadow at 10 ns, reads the
* zero-input value at 17 to 19.5 ns and the tone from 35.5 to 37 ns.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vclk  clkd  0 pulse(0 {vdd_logic} 0.9n 0.1n 0.1n 0.9n 2n)
Vld   loadd 0 pulse(0 {vdd_logic} 14n 0.1n 0.1n 1.9n 40n)
Vdat  datad 0 pwl(0n 0 4n 0 4.1n {vdd_logic} 14n {vdd_logic} 14.1n 0 44n 0 44.1n {vdd_logic}
+ 52n {vdd_logic} 52.1n 0 84n 0 84.1n {vdd_logic} 90n {vdd_logic} 90.1n 0 92n 0 92.1n {vdd_logic}
+ 94n {vdd_logic} 94.1n 0 124n 0 124.1n {vdd_logic} 130n {vdd_logic} 130.1n 0 164n 0
+ 164.1n {vdd_logic} 168n {vdd_logic} 168.1n 0 170n 0 170.1n {vdd_logic} 174n {vdd_logic}
+ 174.1n 0 204n 0 204.1n {vdd_logic} 208n {vdd_logic} 208.1n 0 210n 0 210.1n {vdd_logic}
+ 212n {vdd_logic} 212.1n 0 244n 0 244.1n {vdd_logic} 248n {vdd_logic} 248.1n 0 252n 0
+ 252.1n {vdd_logic} 254n {vdd_logic} 254.1n 0 284n 0 284.1n {vdd_logic} 288n {vdd_logic}
+ 288.1n 0)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datad sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, gated off while shifting and reading the zero-input value
* ----------------------------------------------------------------------------
Vgate gate 0 pulse(0 1 24n 0.1n 0.1n 16.9n 40n)
Bsp   sp 0 v = {emf/2}*sin(2*pi*14e9*time)*v(gate)
Bsn   sn 0 v = {-emf/2}*sin(2*pi*14e9*time)*v(gate)
Rp1   sp rf_inp 50
Rp2   sn rf_inn 50
Cb3   rf_outp o3 1n
Cb4   rf_outn o4 1n
Rp3   o3 0 50
Rp4   o4 0 50
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
save v(det_out)
tran 4p 324n 0 4p
let zero = vector(8)
let tone = vector(8)
foreach code 7 6 5 4 3 2 1 0
  let start = 4e-9 + 40e-9*(7 - $code)
  let z1 = start + 17e-9
  let z2 = start + 19.5e-9
  let t1 = start + 35.5e-9
  let t2 = start + 37e-9
  * a failed meas keeps its old value, so an absurd one is set first
  let zread = 1e3
  let tread = 1e3
  meas tran zread avg v(det_out) from=$&z1 to=$&z2
  meas tran tread avg v(det_out) from=$&t1 to=$&t2
  let zero[$code] = zread
  let tone[$code] = tread
end
wrdata readings.txt zero tone
let rf_time_ns = 8*17
print rf_time_ns
.endc
.end

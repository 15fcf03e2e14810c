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
* Register sequence, 50 ns windows
* ----------------------------------------------------------------------------
* The window is a whole number of sclk periods, so every window sees the same
* clock phase. Each sends five sclk pulses, rising at 0.9, 2.9, 4.9, 6.9 and
* 8.9 ns, which shift force, det_en and the code MSB first, and loads the
* shadow at 10 ns. A code change kicks det_out through the output's common
* mode for about 20 ns, so the zero-input value is read at 36 to 38.5 ns and
* the tone from 46 to 47 ns. One window at code 7 comes first, since det_out
* takes about 50 ns to settle after det_en rises.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.9n 0.1n 0.1n 0.9n 2n)
Vbrst burst 0 pulse(0 1 4n 0.1n 0.1n 9.8n 50n)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pulse(0 {vdd_logic} 14n 0.1n 0.1n 1.9n 50n)
* sdata: per window at 4 + 50 k ns, bit j from 2 j to 2 j + 2 ns
Vdat  datad 0 pwl(0n 0 4n 0 4.1n {vdd_logic} 14n {vdd_logic} 14.1n 0 54n 0 54.1n {vdd_logic}
+ 64n {vdd_logic} 64.1n 0 104n 0 104.1n {vdd_logic} 112n {vdd_logic} 112.1n 0 154n 0
+ 154.1n {vdd_logic} 160n {vdd_logic} 160.1n 0 162n 0 162.1n {vdd_logic} 164n {vdd_logic}
+ 164.1n 0 204n 0 204.1n {vdd_logic} 210n {vdd_logic} 210.1n 0 254n 0 254.1n {vdd_logic}
+ 258n {vdd_logic} 258.1n 0 260n 0 260.1n {vdd_logic} 264n {vdd_logic} 264.1n 0 304n 0
+ 304.1n {vdd_logic} 308n {vdd_logic} 308.1n 0 310n 0 310.1n {vdd_logic} 312n {vdd_logic}
+ 312.1n 0 354n 0 354.1n {vdd_logic} 358n {vdd_logic} 358.1n 0 362n 0 362.1n {vdd_logic}
+ 364n {vdd_logic} 364.1n 0 404n 0 404.1n {vdd_logic} 408n {vdd_logic} 408.1n 0)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datad sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from 39 to 47 ns of each code window
* ----------------------------------------------------------------------------
Vgate gate 0 pulse(0 1 93n 0.1n 0.1n 7.9n 50n)
Bsp   sp 0 v = {emf/2}*sin(2*pi*14e9*time)*v(gate)
Bsn   sn 0 v = {-emf/2}*sin(2*pi*14e9*time)*v(gate)
Rp1   sp rf_inp 50
Rp2   sn rf_inn 50
Rload rf_outp rf_outn 100
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
save v(det_out)
tran 10p 454n 0 40p
wrdata det_out.txt v(det_out)
foreach code 7 6 5 4 3 2 1 0
  let start = 4e-9 + 50e-9*(8 - $code)
  let z1 = start + 36e-9
  let z2 = start + 38.5e-9
  let t1 = start + 46e-9
  let t2 = start + 47e-9
  * a failed meas keeps its old value, so an absurd one is set first
  let zread{$code} = 1e3
  let tread{$code} = 1e3
  meas tran zread{$code} avg v(det_out) from=$&z1 to=$&z2
  meas tran tread{$code} avg v(det_out) from=$&t1 to=$&t2
end
* the readings go to a plot of their own, so that wrdata gives no time scale
setplot new
let zero = vector(8)
let tone = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let zero[$code] = tran1.zread{$code}
  let tone[$code] = tran1.tread{$code}
end
wrdata readings.txt zero tone
let rf_time_ns = 8*8
print rf_time_ns
.endc
.end

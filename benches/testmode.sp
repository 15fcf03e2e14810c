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
* Register sequence, 25 ns windows
* ----------------------------------------------------------------------------
* Each window sends five sclk pulses, rising at 0.9, 2.9, 4.9, 6.9 and 8.9 ns,
* which shift force, det_en and the code MSB first, and loads the shadow at
* 10 ns. Two windows at code 7 come first, since det_out takes about 50 ns to
* settle after det_en rises. The code windows, 7 down to 0, read the
* zero-input value from 13 to 15.5 ns and the tone from 23 to 24 ns.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.9n 0.1n 0.1n 0.9n 2n)
Vbrst burst 0 pulse(0 1 4n 0.1n 0.1n 9.8n 25n)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pulse(0 {vdd_logic} 14n 0.1n 0.1n 1.9n 25n)
* sdata: per window at 4 + 25 k ns, bit j from 2 j to 2 j + 2 ns
Vdat  datad 0 pwl(0n 0 4n 0 4.1n {vdd_logic} 14n {vdd_logic} 14.1n 0 29n 0 29.1n {vdd_logic}
+ 39n {vdd_logic} 39.1n 0 54n 0 54.1n {vdd_logic} 64n {vdd_logic} 64.1n 0 79n 0
+ 79.1n {vdd_logic} 87n {vdd_logic} 87.1n 0 104n 0 104.1n {vdd_logic} 110n {vdd_logic}
+ 110.1n 0 112n 0 112.1n {vdd_logic} 114n {vdd_logic} 114.1n 0 129n 0 129.1n {vdd_logic}
+ 135n {vdd_logic} 135.1n 0 154n 0 154.1n {vdd_logic} 158n {vdd_logic} 158.1n 0 160n 0
+ 160.1n {vdd_logic} 164n {vdd_logic} 164.1n 0 179n 0 179.1n {vdd_logic} 183n {vdd_logic}
+ 183.1n 0 185n 0 185.1n {vdd_logic} 187n {vdd_logic} 187.1n 0 204n 0 204.1n {vdd_logic}
+ 208n {vdd_logic} 208.1n 0 212n 0 212.1n {vdd_logic} 214n {vdd_logic} 214.1n 0 229n 0
+ 229.1n {vdd_logic} 233n {vdd_logic} 233.1n 0)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datad sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from 16 to 24 ns of each code window
* ----------------------------------------------------------------------------
Vgate gate 0 pulse(0 1 70n 0.1n 0.1n 7.9n 25n)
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
tran 10p 254n 0 40p
let zero = vector(8)
let tone = vector(8)
foreach code 7 6 5 4 3 2 1 0
  let start = 4e-9 + 25e-9*(9 - $code)
  let z1 = start + 13e-9
  let z2 = start + 15.5e-9
  let t1 = start + 23e-9
  let t2 = start + 24e-9
  * a failed meas keeps its old value, so an absurd one is set first
  let zread = 1e3
  let tread = 1e3
  meas tran zread avg v(det_out) from=$&z1 to=$&z2
  meas tran tread avg v(det_out) from=$&t1 to=$&t2
  let zero[$code] = zread
  let tone[$code] = tread
end
wrdata readings.txt zero tone
let rf_time_ns = 8*8
print rf_time_ns
.endc
.end

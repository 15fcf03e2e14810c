licwave testmode bench
* ============================================================================
* testmode.sp   detector reading at each forced code, -35 dBm at 14 GHz
* ============================================================================
.include $ROOT/spice/licwave.spice
.options klu

* 200 Newton iterations a gmin step in place of 50, because the operating
* point at slow_cold failed with the shorter steps (convergence note)
.options itl2=200

* -35 dBm available from the 100 ohm differential source
.param emf={sqrt(0.8*pwr(10, -35/10))}

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* ----------------------------------------------------------------------------
* Register sequence
* ----------------------------------------------------------------------------
* Code k is read against its base time B, 18 ns plus the tone of code k - 1
* after the last one, from 31 ns for code 0. Its sload edge is at B, except
* code 0, whose load at 8 ns also raises det_en and so gets 23 ns more to
* settle. The five bits of a load (force, det_en, code MSB first) are
* clocked in on sclk edges 5.5 to 1.5 ns before its sload edge, while the
* tone is off. The 1 ns clock is gated only while it is low.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.5n 0.05n 0.05n 0.45n 1n)
Vbrst burst 0 pwl(0 0 2.1n 0 2.15n 1 7.1n 1 7.15n 0 53.1n 0 53.15n 1 58.1n 1 58.15n 0 81.1n 0
+ 81.15n 1 86.1n 1 86.15n 0 109.1n 0 109.15n 1 114.1n 1 114.15n 0 137.1n 0 137.15n 1 142.1n 1
+ 142.15n 0 165.1n 0 165.15n 1 170.1n 1 170.15n 0 193.1n 0 193.15n 1 198.1n 1 198.15n 0 223.1n 0
+ 223.15n 1 228.1n 1 228.15n 0)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pwl(0 0 8n 0 8.05n {vdd_logic} 9n {vdd_logic} 9.05n 0 59n 0 59.05n {vdd_logic}
+ 60n {vdd_logic} 60.05n 0 87n 0 87.05n {vdd_logic} 88n {vdd_logic} 88.05n 0 115n 0
+ 115.05n {vdd_logic} 116n {vdd_logic} 116.05n 0 143n 0 143.05n {vdd_logic} 144n {vdd_logic}
+ 144.05n 0 171n 0 171.05n {vdd_logic} 172n {vdd_logic} 172.05n 0 199n 0 199.05n {vdd_logic}
+ 200n {vdd_logic} 200.05n 0 229n 0 229.05n {vdd_logic} 230n {vdd_logic} 230.05n 0)
* bit i of a load is held from i - 6 to i - 5 ns about its sload edge
Vdat  datad 0 pwl(0 0 2n 0 2.05n 1 4n 1 4.05n 0 53n 0 53.05n 1 55n 1 55.05n 0 57n 0 57.05n 1 58n 1
+ 58.05n 0 81n 0 81.05n 1 83n 1 83.05n 0 84n 0 84.05n 1 85n 1 85.05n 0 109n 0 109.05n 1 111n 1
+ 111.05n 0 112n 0 112.05n 1 114n 1 114.05n 0 137n 0 137.05n 1 140n 1 140.05n 0 165n 0 165.05n 1
+ 168n 1 168.05n 0 169n 0 169.05n 1 170n 1 170.05n 0 193n 0 193.05n 1 197n 1 197.05n 0 223n 0
+ 223.05n 1 228n 1 228.05n 0)
Bdat  datab 0 v = {vdd_logic}*v(datad)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datab sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from B + 7.5 to B + 7.5 + T ns
* ----------------------------------------------------------------------------
* The tone lasts T = 10 ns at codes 0 to 5 and 12 ns at codes 6 and 7, where
* det_out settles slowest. The zero-input value is read from B + 7 to
* B + 7.5 ns, once the code change has settled, and again from B + T + 17 to
* B + T + 17.5 ns, and the tone over the last 0.5 ns of its T, so that a
* slow drift of the zero-input value cancels in their mean. The same
* readings 1 ns earlier show how far each one still moves.
Vgate gate 0 pwl(0 0 38.5n 0 38.55n 1 48.5n 1 48.55n 0 66.5n 0 66.55n 1 76.5n 1 76.55n 0 94.5n 0
+ 94.55n 1 104.5n 1 104.55n 0 122.5n 0 122.55n 1 132.5n 1 132.55n 0 150.5n 0 150.55n 1 160.5n 1
+ 160.55n 0 178.5n 0 178.55n 1 188.5n 1 188.55n 0 206.5n 0 206.55n 1 218.5n 1 218.55n 0 236.5n 0
+ 236.55n 1 248.5n 1 248.55n 0)
Bsp   sp 0 v = {emf/2}*sin(2*pi*14e9*time)*v(gate)
Bsn   sn 0 v = {-emf/2}*sin(2*pi*14e9*time)*v(gate)
Rp1   sp rf_inp 50
Rp2   sn rf_inn 50
Rload rf_outp rf_outn 100
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

* Step control. At the 20 to 40 ps steps that the circuit's own error allows,
* gear keeps a sixth of the 14 GHz output amplitude at code 0. The run
* integrates by trapezoid, and this dummy RC, driven only while the tone is
* on, holds the step near 9 ps there, within 0.1 dB of a 1 ps gear run.
Bpace pace  0 v = v(gate)*sin(2*pi*14e9*time)
Rpace pace  pace2 1
Cpace pace2 0 1p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
* The deck reruns itself as pass.sp, written from the netlist that ran with
* every HBT's collector and emitter saved, so that the run's greatest VCE
* covers whatever the blocks hold today. The lines below the quit run there.
shell PYTHONPATH=$ROOT python3 -m licwave.post hbt_scripts .
source pass.sp
quit

save v(det_out) v(gate)
option method=trap
tran 10p 258.5n 0 100p
wrdata det_out.txt v(det_out)

compose bases values 31e-9 59e-9 87e-9 115e-9 143e-9 171e-9 199e-9 229e-9
compose tones values 10e-9 10e-9 10e-9 10e-9 10e-9 10e-9 12e-9 12e-9
foreach code 0 1 2 3 4 5 6 7
  let base = bases[$code]
  let tone_end = base + 7.5e-9 + tones[$code]
  let z1 = base + 6e-9
  let z2 = base + 6.5e-9
  let z3 = base + 7e-9
  let z4 = base + 7.5e-9
  let t1 = tone_end - 1.5e-9
  let t2 = tone_end - 1e-9
  let t3 = tone_end - 0.5e-9
  let t4 = tone_end
  let a1 = tone_end + 8.5e-9
  let a2 = tone_end + 9e-9
  let a3 = tone_end + 9.5e-9
  let a4 = tone_end + 10e-9
  * a failed meas keeps its old value, so an absurd one is set first
  let ze{$code} = 1e3
  let zr{$code} = 1e3
  let te{$code} = 1e3
  let tr{$code} = 1e3
  let ae{$code} = 1e3
  let ar{$code} = 1e3
  meas tran ze{$code} avg v(det_out) from=$&z1 to=$&z2
  meas tran zr{$code} avg v(det_out) from=$&z3 to=$&z4
  meas tran te{$code} avg v(det_out) from=$&t1 to=$&t2
  meas tran tr{$code} avg v(det_out) from=$&t3 to=$&t4
  meas tran ae{$code} avg v(det_out) from=$&a1 to=$&a2
  meas tran ar{$code} avg v(det_out) from=$&a3 to=$&a4
end
let rf_on = 1e3
meas tran rf_on integ v(gate) from=0 to=258.5n

* the readings go to a plot of their own, where wrdata pairs each with zero
setplot new
let zero = vector(8)
let tone = vector(8)
let after = vector(8)
let zero_early = vector(8)
let tone_early = vector(8)
let after_early = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let zero[$code] = tran1.zr{$code}
  let tone[$code] = tran1.tr{$code}
  let after[$code] = tran1.ar{$code}
  let zero_early[$code] = tran1.ze{$code}
  let tone_early[$code] = tran1.te{$code}
  let after_early[$code] = tran1.ae{$code}
end
wrdata readings.txt zero tone after zero_early tone_early after_early
let rf_time_ns = 1e9*tran1.rf_on
print rf_time_ns
.endc
.end

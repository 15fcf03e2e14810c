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
* Code k is read against the base time B = 31 + 24 k ns. Its sload edge is
* at B, except code 0, whose load at 8 ns also raises det_en and so gets
* 23 ns more to settle. The five bits of a load (force, det_en, code MSB
* first) are clocked in on sclk edges 5.5 to 1.5 ns before its sload edge,
* while the tone is off. The 1 ns clock is gated only while it is low.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.5n 0.05n 0.05n 0.45n 1n)
Vbrst burst 0 pwl(0 0 2.1n 0 2.15n 1 7.1n 1 7.15n 0 49.1n 0 49.15n 1 54.1n 1 54.15n 0
+ 73.1n 0 73.15n 1 78.1n 1 78.15n 0 97.1n 0 97.15n 1 102.1n 1 102.15n 0 121.1n 0 121.15n 1
+ 126.1n 1 126.15n 0 145.1n 0 145.15n 1 150.1n 1 150.15n 0 169.1n 0 169.15n 1 174.1n 1
+ 174.15n 0 193.1n 0 193.15n 1 198.1n 1 198.15n 0)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pwl(0 0 8n 0 8.05n {vdd_logic} 9n {vdd_logic} 9.05n 0
+ 55n 0 55.05n {vdd_logic} 56n {vdd_logic} 56.05n 0 79n 0 79.05n {vdd_logic} 80n {vdd_logic} 80.05n 0
+ 103n 0 103.05n {vdd_logic} 104n {vdd_logic} 104.05n 0 127n 0 127.05n {vdd_logic} 128n {vdd_logic} 128.05n 0
+ 151n 0 151.05n {vdd_logic} 152n {vdd_logic} 152.05n 0 175n 0 175.05n {vdd_logic} 176n {vdd_logic} 176.05n 0
+ 199n 0 199.05n {vdd_logic} 200n {vdd_logic} 200.05n 0)
* bit i of a load is held from i - 6 to i - 5 ns about its sload edge
Vdat  datad 0 pwl(0 0 2n 0 2.05n 1 4n 1 4.05n 0 49n 0 49.05n 1 51n 1 51.05n 0 53n 0
+ 53.05n 1 54n 1 54.05n 0 73n 0 73.05n 1 75n 1 75.05n 0 76n 0 76.05n 1 77n 1 77.05n 0
+ 97n 0 97.05n 1 99n 1 99.05n 0 100n 0 100.05n 1 102n 1 102.05n 0 121n 0 121.05n 1
+ 124n 1 124.05n 0 145n 0 145.05n 1 148n 1 148.05n 0 149n 0 149.05n 1 150n 1 150.05n 0
+ 169n 0 169.05n 1 173n 1 173.05n 0 193n 0 193.05n 1 198n 1 198.05n 0)
Bdat  datab 0 v = {vdd_logic}*v(datad)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datab sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from B + 7.5 to B + 13.5 ns
* ----------------------------------------------------------------------------
* The zero-input value is read from B + 7 to B + 7.5 ns, once the code
* change has settled, and again from B + 23 to B + 23.5 ns, and the tone
* from B + 13 to B + 13.5 ns, so that a slow drift of the zero-input value
* cancels in their mean. The same readings 1 ns earlier show how far each
* one still moves.
Vgate gate 0 pwl(0 0 38.5n 0 38.55n 1 44.5n 1 44.55n 0 62.5n 0 62.55n 1 68.5n 1 68.55n 0
+ 86.5n 0 86.55n 1 92.5n 1 92.55n 0 110.5n 0 110.55n 1 116.5n 1 116.55n 0 134.5n 0
+ 134.55n 1 140.5n 1 140.55n 0 158.5n 0 158.55n 1 164.5n 1 164.55n 0 182.5n 0 182.55n 1
+ 188.5n 1 188.55n 0 206.5n 0 206.55n 1 212.5n 1 212.55n 0)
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
tran 10p 222.5n 0 100p
wrdata det_out.txt v(det_out)

foreach code 0 1 2 3 4 5 6 7
  let base = 31e-9 + 24e-9*$code
  let z1 = base + 6e-9
  let z2 = base + 6.5e-9
  let z3 = base + 7e-9
  let z4 = base + 7.5e-9
  let t1 = base + 12e-9
  let t2 = base + 12.5e-9
  let t3 = base + 13e-9
  let t4 = base + 13.5e-9
  let a1 = base + 22e-9
  let a2 = base + 22.5e-9
  let a3 = base + 23e-9
  let a4 = base + 23.5e-9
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
meas tran rf_on integ v(gate) from=0 to=222.5n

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

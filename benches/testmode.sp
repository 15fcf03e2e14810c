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
* Register sequence, 32 ns windows
* ----------------------------------------------------------------------------
* sload rises at 14 + 32 j ns, j = 0 to 8. Load 0 sets force and det_en with
* code 0 and lets the detector settle. Load j sets code j - 1. The five bits
* of each load (force, det_en, code MSB first) are shifted by an sclk burst
* rising 9.1 to 1.1 ns before its sload edge, while the tone is off.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.9n 0.1n 0.1n 0.9n 2n)
Vbrst burst 0 pulse(0 1 3n 0.1n 0.1n 10.4n 32n)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pulse(0 {vdd_logic} 14n 0.1n 0.1n 1.9n 32n)
* sdata: bit i of load j from 2 i - 10 to 2 i - 8 ns about its sload edge
Vdat  datad 0 pwl(0 0 4.0n 0 4.1n 1 8.0n 1 8.1n 0 36.0n 0 36.1n 1 40.0n 1 40.1n 0 68.0n 0 68.1n 1 72.0n 1
+ 72.1n 0 76.0n 0 76.1n 1 78.0n 1 78.1n 0 100.0n 0 100.1n 1 104.0n 1 104.1n 0 106.0n 0
+ 106.1n 1 108.0n 1 108.1n 0 132.0n 0 132.1n 1 136.0n 1 136.1n 0 138.0n 0 138.1n 1 142.0n
+ 1 142.1n 0 164.0n 0 164.1n 1 170.0n 1 170.1n 0 196.0n 0 196.1n 1 202.0n 1 202.1n 0
+ 204.0n 0 204.1n 1 206.0n 1 206.1n 0 228.0n 0 228.1n 1 236.0n 1 236.1n 0 260.0n 0 260.1n
+ 1 270.0n 1 270.1n 0)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datad sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from 9 to 19 ns after each code's sload
* ----------------------------------------------------------------------------
* The zero-input value is read from 7.9 to 8.9 ns and again from 28 to
* 29 ns, and the tone from 17.9 to 18.9 ns, so that a slow drift of the
* zero-input value cancels in their mean. The same readings 2 ns earlier show
* how far each one still moves.
Vgate gate 0 pulse(0 1 54.95n 0.1n 0.1n 9.9n 32n)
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

save v(det_out) v(gate) v(iref)
option method=trap
tran 10p 299.5n 0 100p
wrdata det_out.txt v(det_out) v(iref)

foreach code 0 1 2 3 4 5 6 7
  let load = 46e-9 + 32e-9*$code
  let z1 = load + 5.9e-9
  let z2 = load + 6.9e-9
  let z3 = load + 7.9e-9
  let z4 = load + 8.9e-9
  let t1 = load + 15.9e-9
  let t2 = load + 16.9e-9
  let t3 = load + 17.9e-9
  let t4 = load + 18.9e-9
  let a1 = load + 26e-9
  let a2 = load + 27e-9
  let a3 = load + 28e-9
  let a4 = load + 29e-9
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
meas tran rf_on integ v(gate) from=0 to=299.5n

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

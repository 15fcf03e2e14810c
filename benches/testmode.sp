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
* Register sequence, 28 ns windows
* ----------------------------------------------------------------------------
* sload rises at 14 + 28 j ns, j = 0 to 8. Load 0 sets force and det_en with
* code 0 and lets the detector settle. Load j sets code j - 1. The five bits
* of each load (force, det_en, code MSB first) are shifted by sclk bursts
* rising at 4.9 to 12.9 ns after the previous window, while the tone is off.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.9n 0.1n 0.1n 0.9n 2n)
Vbrst burst 0 pulse(0 1 3n 0.1n 0.1n 10.4n 28n)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pulse(0 {vdd_logic} 14n 0.1n 0.1n 1.9n 28n)
* sdata: bit i of load j from 2 i - 10 to 2 i - 8 ns about its sload edge
Vdat  datad 0 pwl(0 0 4.0n 0 4.1n 1 8.0n 1 8.1n 0 32.0n 0 32.1n 1 36.0n 1 36.1n 0 60.0n 0 60.1n 1 64.0n 1
+ 64.1n 0 68.0n 0 68.1n 1 70.0n 1 70.1n 0 88.0n 0 88.1n 1 92.0n 1 92.1n 0 94.0n 0 94.1n 1
+ 96.0n 1 96.1n 0 116.0n 0 116.1n 1 120.0n 1 120.1n 0 122.0n 0 122.1n 1 126.0n 1 126.1n 0
+ 144.0n 0 144.1n 1 150.0n 1 150.1n 0 172.0n 0 172.1n 1 178.0n 1 178.1n 0 180.0n 0 180.1n
+ 1 182.0n 1 182.1n 0 200.0n 0 200.1n 1 208.0n 1 208.1n 0 228.0n 0 228.1n 1 238.0n 1
+ 238.1n 0)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datad sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from 7 to 15 ns after each code's sload
* ----------------------------------------------------------------------------
* The zero-input value is read from 6 to 7 ns and again from 22 to 23 ns, and
* the tone from 13.9 to 14.9 ns, so that a slow drift of the zero-input value
* cancels in their mean. The same readings 2 ns earlier show how far each one
* still moves.
Vgate gate 0 pulse(0 1 48.95n 0.1n 0.1n 7.9n 28n)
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
* The deck reruns itself as pass.sp, written from the netlist that ran with
* every HBT's collector and emitter saved, so that the run's greatest VCE
* covers whatever the blocks hold today. The lines below the quit run there.
shell PYTHONPATH=$ROOT python3 -m licwave.post hbt_scripts .
source pass.sp
quit

save v(det_out) v(gate) v(iref)
tran 10p 261.5n 0 40p
wrdata det_out.txt v(det_out) v(iref)

foreach code 0 1 2 3 4 5 6 7
  let load = 42e-9 + 28e-9*$code
  let z1 = load + 4e-9
  let z2 = load + 5e-9
  let z3 = load + 6e-9
  let z4 = load + 7e-9
  let t1 = load + 11.9e-9
  let t2 = load + 12.9e-9
  let t3 = load + 13.9e-9
  let t4 = load + 14.9e-9
  let a1 = load + 20e-9
  let a2 = load + 21e-9
  let a3 = load + 22e-9
  let a4 = load + 23e-9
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
meas tran rf_on integ v(gate) from=0 to=261.5n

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

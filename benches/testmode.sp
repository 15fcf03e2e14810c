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
* Register sequence, 36 ns windows
* ----------------------------------------------------------------------------
* sload rises at 14 + 36 j ns, j = 0 to 8. Load 0 sets force and det_en with
* code 0 and lets the detector settle. Load j sets code j - 1. The five bits
* of each load (force, det_en, code MSB first) are shifted by sclk bursts
* rising at 4.9 to 12.9 ns after the previous window, while the tone is off.
Vrst  rstd  0 pwl(0 0 2n 0 2.1n {vdd_logic})
Vfree free  0 pulse(0 {vdd_logic} 0.9n 0.1n 0.1n 0.9n 2n)
Vbrst burst 0 pulse(0 1 3n 0.1n 0.1n 10.4n 36n)
Bclk  clkd  0 v = v(free)*v(burst)
Vld   loadd 0 pulse(0 {vdd_logic} 14n 0.1n 0.1n 1.9n 36n)
* sdata: bit i of load j from 2 i - 10 to 2 i - 8 ns about its sload edge
Vdat  datad 0 pwl(0 0 4.0n 0 4.1n 1 8.0n 1 8.1n 0 40.0n 0 40.1n 1 44.0n 1 44.1n 0 76.0n 0
+ 76.1n 1 80.0n 1 80.1n 0 84.0n 0 84.1n 1 86.0n 1 86.1n 0 112.0n 0 112.1n 1 116.0n 1
+ 116.1n 0 118.0n 0 118.1n 1 120.0n 1 120.1n 0 148.0n 0 148.1n 1 152.0n 1 152.1n 0 154.0n 0
+ 154.1n 1 158.0n 1 158.1n 0 184.0n 0 184.1n 1 190.0n 1 190.1n 0 220.0n 0 220.1n 1 226.0n 1
+ 226.1n 0 228.0n 0 228.1n 1 230.0n 1 230.1n 0 256.0n 0 256.1n 1 264.0n 1 264.1n 0 292.0n 0
+ 292.1n 1 302.0n 1 302.1n 0)
Rrst  rstd  rst_n 100
Rclk  clkd  sclk  100
Rld   loadd sload 100
Rdat  datad sdata 100
Rc0   code_in0 0 100
Rc1   code_in1 0 100
Rc2   code_in2 0 100

* ----------------------------------------------------------------------------
* Tone, on from 8 to 18 ns after each code's sload
* ----------------------------------------------------------------------------
* The zero-input value is read from 7 to 8 ns and the tone from 16.9 to
* 17.9 ns.
* The same reading 2 ns earlier shows how far each one still moves.
Vgate gate 0 pulse(0 1 57.95n 0.1n 0.1n 9.9n 36n)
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

save v(det_out) v(gate)
tran 10p 320.5n 0 40p

foreach code 0 1 2 3 4 5 6 7
  let load = 50e-9 + 36e-9*$code
  let z1 = load + 5e-9
  let z2 = load + 6e-9
  let z3 = load + 7e-9
  let z4 = load + 8e-9
  let t1 = load + 14.9e-9
  let t2 = load + 15.9e-9
  let t3 = load + 16.9e-9
  let t4 = load + 17.9e-9
  * a failed meas keeps its old value, so an absurd one is set first
  let ze{$code} = 1e3
  let zr{$code} = 1e3
  let te{$code} = 1e3
  let tr{$code} = 1e3
  meas tran ze{$code} avg v(det_out) from=$&z1 to=$&z2
  meas tran zr{$code} avg v(det_out) from=$&z3 to=$&z4
  meas tran te{$code} avg v(det_out) from=$&t1 to=$&t2
  meas tran tr{$code} avg v(det_out) from=$&t3 to=$&t4
end
let rf_on = 1e3
meas tran rf_on integ v(gate) from=0 to=320.5n

* the readings go to a plot of their own, so that wrdata gives no time scale
setplot new
let zero = vector(8)
let tone = vector(8)
let zero_early = vector(8)
let tone_early = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let zero[$code] = tran1.zr{$code}
  let tone[$code] = tran1.tr{$code}
  let zero_early[$code] = tran1.ze{$code}
  let tone_early[$code] = tran1.te{$code}
end
wrdata readings.txt zero tone zero_early tone_early
let rf_time_ns = 1e9*tran1.rf_on
print rf_time_ns
.endc
.end

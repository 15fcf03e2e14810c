licwave channel bench
* ============================================================================
* channel.sp   whole channel, top code then lowest code from the pins
* ============================================================================
.include $ROOT/spice/licwave.spice

* 200 Newton iterations a gmin step, as testmode.sp. KLU is left out, as in
* powerup.sp, because the operating point at slow_cold failed with it.
.options itl2=200

* -40 dBm available, well inside the linear range
.param emf={sqrt(0.8*pwr(10, -40/10))}

* The run starts from the operating point at code 7 with the register in
* reset. The tone is on from 2 ns and the top code is read over the eight
* periods before 6 ns. The code pins fall at 6 ns, the tone is gated off
* until 9 ns, and the lowest code is read over the eight periods before
* 14 ns, 8 ns after the change. Each gain is also read 0.6 ns earlier, and
* the bias nodes are written to show them at the operating point.
Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

Vcode code 0 pwl(0 {vdd_logic} 6n {vdd_logic} 6.1n 0)
Rc0   code code_in0 100
Rc1   code code_in1 100
Rc2   code code_in2 100
Vrst  rstd 0 pwl(0 0 1n 0 1.1n {vdd_logic})
Rrst  rstd rst_n 100
Rsclk sclk  0 100
Rsdat sdata 0 100
Rsld  sload 0 100

Vgate gate 0 pwl(0 0 2n 0 2.1n 1 6n 1 6.1n 0 9n 0 9.1n 1)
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
save v(rf_outp) v(rf_outn) v(sp) v(sn) v(gate)
save xdut.xrf.xcore.vb1 xdut.xrf.xcore.vcas1 xdut.xrf.xcore.vtail1
save xdut.xrf.xcore.vb2 xdut.xrf.vcas2 xdut.xrf.xcore.vtail2
tran 5p 14n 0 5p
let vout = v(rf_outp)-v(rf_outn)
let vemf = v(sp)-v(sn)
wrdata channel.txt vout vemf
wrdata bias.txt xdut.xrf.xcore.vb1 xdut.xrf.xcore.vcas1 xdut.xrf.xcore.vtail1 xdut.xrf.xcore.vb2 xdut.xrf.vcas2 xdut.xrf.xcore.vtail2

* time with the tone on, from the gate
meas tran rf_on integ v(gate) from=0 to=14n
let rf_time_ns = 1e9*rf_on
print rf_time_ns
.endc
.end

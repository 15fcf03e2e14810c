licwave channel bench
* ============================================================================
* channel.sp   whole channel, top code then lowest code from the pins
* ============================================================================
.include $ROOT/spice/licwave.spice
.options klu

* -40 dBm available, well inside the linear range
.param emf={sqrt(0.8*pwr(10, -40/10))}

* The run starts from power-up. The first-stage tail current comes within 1 %
* of its final value about 26 ns later at typical, so the top code is read at
* 39.4 to 40 ns. The code pins fall at 40 ns and the lowest code is read at
* 47.4 to 48 ns. The tone is gated off in between.

* power-up, supplies and reference from zero over 1 ns
Vdd   vdd       0 pwl(0 0 1n {vdd})
Vdl   vdd_logic 0 pwl(0 0 1n {vdd_logic})
Iref  0 iref      pwl(0 0 1n {iref})

* code 7 until 40 ns, then code 0; reset released at 2 ns
Vcode code 0 pwl(0 0 1n {vdd_logic} 40n {vdd_logic} 40.1n 0)
Rc0   code code_in0 100
Rc1   code code_in1 100
Rc2   code code_in2 100
Vrst  rstd 0 pwl(0 0 2n 0 2.1n {vdd_logic})
Rrst  rstd rst_n 100
Rsclk sclk  0 100
Rsdat sdata 0 100
Rsld  sload 0 100

Vgate gate 0 pwl(0 0 30n 0 30.1n 1 40n 1 40.1n 0 43n 0 43.1n 1)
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
save v(iref) l.xdut.xrf.xcoil.xl11p.lcoil#branch l.xdut.xrf.xcoil.xl11n.lcoil#branch
save l.xdut.xrf.xcoil.xl21p.lcoil#branch l.xdut.xrf.xcoil.xl21n.lcoil#branch
tran 5p 48n 0 5p uic
let vout = v(rf_outp)-v(rf_outn)
let vemf = v(sp)-v(sn)
wrdata channel.txt vout vemf

* Reference, bias nodes and both stages' supply-coil currents, for the
* settling time. At the top code each stage's tail current returns through
* its two supply coils, whose names are the same on the schematic and on the
* extracted core.
let tail1 = l.xdut.xrf.xcoil.xl11p.lcoil#branch + l.xdut.xrf.xcoil.xl11n.lcoil#branch
let tail2 = l.xdut.xrf.xcoil.xl21p.lcoil#branch + l.xdut.xrf.xcoil.xl21n.lcoil#branch
wrdata bias.txt v(iref) xdut.xrf.xcore.vb1 xdut.xrf.xcore.vcas1 xdut.xrf.xcore.vtail1 xdut.xrf.xcore.vb2 xdut.xrf.vcas2 xdut.xrf.xcore.vtail2 tail1 tail2

* time with the tone on, from the gate
meas tran rf_on integ v(gate) from=0 to=48n
let rf_time_ns = 1e9*rf_on
print rf_time_ns
.endc
.end

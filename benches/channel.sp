licwave channel bench
* ============================================================================
* channel.sp   whole channel, top code then lowest code from the pins
* ============================================================================
.include $ROOT/spice/licwave.spice

* -40 dBm available, well inside the linear range
.param emf={sqrt(0.8*pwr(10, -40/10))}

* The input bases charge through their 2 kohm bias resistors, about 5 ns, so
* the top code is read at 29.4 to 30 ns. The code pins fall at 30 ns and the
* lowest code is read at 37.4 to 38 ns. The tone is gated off in between.

* The run starts from the operating point with the supplies on, because the
* detector's mirror filter holds iref low for about 100 ns after power-up.
Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* code 7 until 30 ns, then code 0; reset released at 2 ns
Vcode code 0 pwl(0 0 1n {vdd_logic} 30n {vdd_logic} 30.1n 0)
Rc0   code code_in0 100
Rc1   code code_in1 100
Rc2   code code_in2 100
Vrst  rstd 0 pwl(0 0 2n 0 2.1n {vdd_logic})
Rrst  rstd rst_n 100
Rsclk sclk  0 100
Rsdat sdata 0 100
Rsld  sload 0 100

Vgate gate 0 pwl(0 0 20n 0 20.1n 1 30n 1 30.1n 0 33n 0 33.1n 1)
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
tran 5p 38n 0 5p
let vout = v(rf_outp)-v(rf_outn)
let vemf = v(sp)-v(sn)
wrdata channel.txt vout vemf

* time with the tone on, from the gate
meas tran rf_on integ v(gate) from=0 to=38n
let rf_time_ns = 1e9*rf_on
print rf_time_ns
.endc
.end

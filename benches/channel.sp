licwave channel bench
* ============================================================================
* channel.sp   whole channel from power-up, top code then lowest code
* ============================================================================
.include $ROOT/spice/licwave.spice

* -40 dBm available, well inside the linear range
.param emf={sqrt(0.8*pwr(10, -40/10))}

Vdd   vdd       0 pwl(0 0 1n {vdd})
Vdl   vdd_logic 0 pwl(0 0 1n {vdd_logic})
Iref  0 iref      pwl(0 0 1n {iref})

* code 7 until 7 ns, then code 0; reset released at 2 ns
Vcode code 0 pwl(0 0 1n {vdd_logic} 7n {vdd_logic} 7.1n 0)
Rc0   code code_in0 100
Rc1   code code_in1 100
Rc2   code code_in2 100
Vrst  rstd 0 pwl(0 0 2n 0 2.1n {vdd_logic})
Rrst  rstd rst_n 100
Rsclk sclk  0 100
Rsdat sdata 0 100
Rsld  sload 0 100

Vsp   sp 0 dc 0 sin(0 {emf/2} 14e9)
Vsn   sn 0 dc 0 sin(0 {emf/2} 14e9 0 0 180)
Rp1   sp rf_inp 50
Rp2   sn rf_inn 50
Cb3   rf_outp o3 1n
Cb4   rf_outn o4 1n
Rp3   o3 0 50
Rp4   o4 0 50
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
save v(o3) v(o4) v(sp) v(sn)
tran 1p 11n 0 1p
let vout = v(o3)-v(o4)
let vemf = v(sp)-v(sn)
linearize vout vemf
wrdata channel.txt vout vemf
let rf_time_ns = 11
print rf_time_ns
.endc
.end

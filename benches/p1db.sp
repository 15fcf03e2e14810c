licwave p1db bench
* ============================================================================
* p1db.sp   output compression at 14 GHz, top code, by transient
* ============================================================================
.include $ROOT/spice/licwave.spice

* available input power in dBm; the EMF is the differential peak
.param pin=-45
.param emf={sqrt(0.8*pwr(10, pin/10))}

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
Rc0   code_in0 vdd_logic 100
Rc1   code_in1 vdd_logic 100
Rc2   code_in2 vdd_logic 100
Rrst  rst_n 0 100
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
foreach pin -45 -36 -33 -31 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20
  alterparam pin = $pin
  reset
  tran 0.5p 2n 1.4n 0.5p
  let vout = v(o3)-v(o4)
  let vemf = v(sp)-v(sn)
  wrdata tone_{$pin}.txt vout vemf
  destroy all
end
.endc
.end

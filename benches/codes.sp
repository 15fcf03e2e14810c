licwave codes bench
* ============================================================================
* codes.sp   gain at 14 GHz at each code from the code pins
* ============================================================================
.include $ROOT/spice/licwave.spice

* 200 Newton iterations a gmin step in place of 50, because the operating
* point at code 4 at slow_cold failed with the shorter steps (convergence note)
.options itl2=200

.param code=7

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
Vc0   code_in0  0 {vdd_logic*(code-2*floor(code/2))}
Vc1   code_in1  0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
Vc2   code_in2  0 {vdd_logic*floor(code/4)}
Vrst  rst_n     0 0
Vsclk sclk      0 0
Vsdat sdata     0 0
Vsld  sload     0 0

* balanced 100 ohm source and 100 ohm load with 40 fF a side
Vin   nin 0 dc 0 ac 1
Ebp   b1 0 nin 0 0.5
Ebn   b2 0 nin 0 -0.5
Rp1   b1 rf_inp 50
Rp2   b2 rf_inn 50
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
save v(o3) v(o4)

* Each code alters the code pins of the parsed circuit, which saves the
* second a reset takes to parse the deck again.
foreach code 0 1 2 3 4 5 6 7
  let logic = @vdl[dc]
  alter vc0 dc = logic*($code - 2*floor($code/2))
  alter vc1 dc = logic*(floor($code/2) - 2*floor($code/4))
  alter vc2 dc = logic*floor($code/4)
  ac lin 1 14e9 14e9
  let gain = 2*(v(o3)-v(o4))
  wrdata gain_code{$code}.txt gain
  destroy all
end
.endc
.end

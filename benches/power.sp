licwave power bench
* ============================================================================
* power.sp   idle current from both supplies, taken from a transient
* ============================================================================
.include $ROOT/spice/licwave.spice

* top code, as the code pins give
.param code=7

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* top code from the code pins, register held in reset
Rc0   code_in0 vdd_logic 100
Rc1   code_in1 vdd_logic 100
Rc2   code_in2 vdd_logic 100
Vrst  rst_n 0 pwl(0 0 5n 0 5.1n {vdd_logic})
Rsclk sclk  0 100
Rsdat sdata 0 100
Rsld  sload 0 100

Rsp   rf_inp 0 50
Rsn   rf_inn 0 50
Rlo   rf_outp rf_outn 100
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
reset
save i(vdd) i(vdl) v(vdd) v(vdd_logic)
tran 20p 30n
let pdd = -i(vdd)*v(vdd)
let plg = -i(vdl)*v(vdd_logic)
meas tran pvdd avg pdd from=20n to=30n
meas tran plogic avg plg from=20n to=30n
let total_mw = 1e3*(pvdd + plogic)
print total_mw
.endc
.end

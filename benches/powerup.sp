licwave power-up bench
* ============================================================================
* powerup.sp   supplies and reference rising together over 1 us
* ============================================================================
.include $ROOT/spice/licwave.spice

* 200 Newton iterations a gmin step, as testmode.sp. KLU is left out: with it
* the operating point at slow_cold failed in every method down to the
* transient one, and with the default solver it converges.
.options itl2=200

* The ramp is the fastest that the operating conditions allow. Each source's
* dc value is the operating point's, which the op below solves on the same
* netlist before the transient starts from zero.
Vdd   vdd       0 dc {vdd}       pwl(0 0 1u {vdd})
Vdl   vdd_logic 0 dc {vdd_logic} pwl(0 0 1u {vdd_logic})
Iref  0 iref      dc {iref}      pwl(0 0 1u {iref})

* top code from the pins, register held in reset, no tone
Rc0   vdd_logic code_in0 100
Rc1   vdd_logic code_in1 100
Rc2   vdd_logic code_in2 100
Rrst  rst_n 0 100
Rsclk sclk  0 100
Rsdat sdata 0 100
Rsld  sload 0 100

Rp1   rf_inp 0 50
Rp2   rf_inn 0 50
Rload rf_outp rf_outn 100
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
* The deck reruns itself as pass.sp with every HBT's collector and emitter
* saved, as testmode.sp does. The lines below the quit run there.
shell PYTHONPATH=$ROOT python3 -m licwave.post hbt_scripts .
source pass.sp
quit

save v(iref) xdut.xrf.xcore.vb1 xdut.xrf.xcore.vcas1 xdut.xrf.xcore.vtail1
save xdut.xrf.xcore.vb2 xdut.xrf.vcas2 xdut.xrf.xcore.vtail2
save xdut.xrf.xdet.vloc xdut.xrf.xdet.vmf xdut.xrf.xdet.gr v(det_out)
op
tran 1n 1.5u 0 1n
wrdata powerup.txt v(iref) xdut.xrf.xcore.vb1 xdut.xrf.xcore.vcas1 xdut.xrf.xcore.vtail1 xdut.xrf.xcore.vb2 xdut.xrf.vcas2 xdut.xrf.xcore.vtail2 xdut.xrf.xdet.vloc xdut.xrf.xdet.vmf xdut.xrf.xdet.gr v(det_out)

* operating point, in the order of powerup.txt
setplot new
let final = vector(11)
let final[0] = op1.iref
let final[1] = op1.xdut.xrf.xcore.vb1
let final[2] = op1.xdut.xrf.xcore.vcas1
let final[3] = op1.xdut.xrf.xcore.vtail1
let final[4] = op1.xdut.xrf.xcore.vb2
let final[5] = op1.xdut.xrf.vcas2
let final[6] = op1.xdut.xrf.xcore.vtail2
let final[7] = op1.xdut.xrf.xdet.vloc
let final[8] = op1.xdut.xrf.xdet.vmf
let final[9] = op1.xdut.xrf.xdet.gr
let final[10] = op1.det_out
wrdata op.txt final
.endc
.end

licwave p1db bench
* ============================================================================
* p1db.sp   output compression at 14 GHz, top code, by transient
* ============================================================================
.include $ROOT/spice/licwave.spice

* available input power in dBm; the EMF is the differential peak
.param pin=-45
.param emf={sqrt(0.8*pwr(10, pin/10))}

* top code, detector off
.param code=7 det=0

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
* The register is static here, so the segment lines are held at its top-code
* output levels and the run skips its transistors.
Rs0   seg0 vdd_logic 100
Rs1   seg1 vdd_logic 100
Rs2   seg2 vdd_logic 100
Rs3   seg3 vdd_logic 100
Rs4   seg4 vdd_logic 100
Rs5   seg5 vdd_logic 100
Rs6   seg6 vdd_logic 100
Rden  det_en 0 100

Vsp   sp 0 dc 0 sin(0 {emf/2} 14e9)
Vsn   sn 0 dc 0 sin(0 {emf/2} 14e9 0 0 180)
Rp1   sp rf_inp 50
Rp2   sn rf_inn 50
Rload rf_outp rf_outn 100
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xrf rf_inp rf_inn rf_outp rf_outn iref det_out
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 det_en vdd vdd_logic 0 licwave_rf

.control
save v(rf_outp) v(rf_outn) v(sp) v(sn)
foreach pin -45 -37 -35 -33 -31 -29 -27 -25 -23
  alterparam pin = $pin
  reset
  tran 1p 2n 1.4n 1p
  let vout = v(rf_outp)-v(rf_outn)
  let vemf = v(sp)-v(sn)
  wrdata tone_{$pin}.txt vout vemf
  destroy all
end
.endc
.end

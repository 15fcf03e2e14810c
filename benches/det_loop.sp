licwave detector loop bench
* ============================================================================
* det_loop.sp   follower current-sense loop, broken at M7's gate
* ============================================================================

Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}

* reference diode of bias_mirror, the detector's vmir
XQM   iref iref em 0 npn13G2 Nx=1
XRM   em 0 0 rppd w=1e-6 l=3e-6 m=1 b=0

* output of the gain stage at its DC level, 42 ohm a side, no tone
Vsp   sp 0 {vdd-0.02}
Rsp   sp rf_outp 42
Rsn   sp rf_outn 42
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rden  vdd_logic det_en 100
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdet rf_outp rf_outn det_en iref vdd_logic det_out vdd 0 power_detector

.control
* The deck reruns itself as open.sp, with M7's gate moved to the node
* xdet.loop_gate behind 1 GH from n7 and driven through 1 F by a 1 V ac
* source, so the operating point is the closed loop's. The lines below the
* quit run there.
shell PYTHONPATH=$ROOT python3 -m licwave.post loop_scripts .
source open.sp
quit

save xdet.n7 xdet.loop_gate v(det_out)
op
let rest_det_out_v = v(det_out)
print rest_det_out_v
ac dec 40 10 100g
let loop = -xdet.n7/xdet.loop_gate
wrdata loop.txt loop
.endc
.end

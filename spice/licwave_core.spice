* ============================================================================
* licwave_core.spice   both stages, bias mirror and interstage coupling
* ============================================================================

.subckt licwave_core rf_inp rf_inn iref
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vcas2
+ l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n
+ vdd vss

* bias
Xbias iref vb1 vcas1 vtail1 vb2 vcas2 vtail2 vdd vss bias_mirror

* input stage
Xlna rf_inp rf_inn vb1 vcas1 vtail1 l1_outp l1_outn
+ l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n vdd vss lna_stage

* interstage coupling, 0.94 pF, Metal5 plate on the first-stage collector
XCCP g2p l1_outp cap_cmim w=25e-6 l=25e-6 m=1
XCCN g2n l1_outn cap_cmim w=25e-6 l=25e-6 m=1

* estimated interstage bottom plates, 26.2 um of Metal5 to substrate; the
* extracted core carries its own, and LVS reads this file without them
CPCP l1_outp vss 7.8f
CPCN l1_outn vss 7.8f

* gain stage
Xvga g2p g2n vb2 vcas2 vtail2
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n vdd vss vga_stage

.ends licwave_core

* ============================================================================
* licwave.spice   receive gain block with coils, gain switch, detector, logic
* ============================================================================

* ----------------------------------------------------------------------------
* Coils, collector end first
* ----------------------------------------------------------------------------
.subckt licwave_coils l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n
XL13P l1_outp  l1_tap1p coil l=0.25n
XL12P l1_tap1p l1_tap2p coil l=1.0n
XL11P l1_tap2p l1_tap3p coil l=2.0n
XL13N l1_outn  l1_tap1n coil l=0.25n
XL12N l1_tap1n l1_tap2n coil l=1.0n
XL11N l1_tap2n l1_tap3n coil l=2.0n

XL23P rf_outp  l2_tap1p coil l=0.15n
XL22P l2_tap1p l2_tap2p coil l=0.4n
XL21P l2_tap2p l2_tap3p coil l=0.6n
XL23N rf_outn  l2_tap1n coil l=0.15n
XL22N l2_tap1n l2_tap2n coil l=0.4n
XL21N l2_tap2n l2_tap3n coil l=0.6n
.ends licwave_coils

.subckt licwave_rf rf_inp rf_inn rf_outp rf_outn iref det_out
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 det_en vdd vdd_logic vss

Xcore rf_inp rf_inn iref
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vcas2
+ l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n
+ vdd vss licwave_core

Xcoil l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n licwave_coils

* ----------------------------------------------------------------------------
* Gain switch and detector
* ----------------------------------------------------------------------------
Xsw seg0 seg1 seg2 seg3 seg4 seg5 seg6 vcas2 iref vdd_logic
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sd0 sd1 sd2 sd3 sd4 sd5 sd6 vdd vss gain_switch

Xdet rf_outp rf_outn det_en iref vdd_logic det_out vdd vss power_detector

.ends licwave_rf

* ----------------------------------------------------------------------------
* Top level with the test-access register
* ----------------------------------------------------------------------------
.subckt licwave rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic vss

Xrf rf_inp rf_inn rf_outp rf_outn iref det_out
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 det_en vdd vdd_logic vss licwave_rf

Xtar sclk sdata sload rst_n code_in0 code_in1 code_in2
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 det_en vdd_logic vss licwave_tar

.ends licwave

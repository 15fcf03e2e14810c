* ============================================================================
* licwave.spice   receive gain block with coils, gain switch, detector, logic
* ============================================================================

* ----------------------------------------------------------------------------
* Coils, collector end first
* ----------------------------------------------------------------------------
* Tuned on the extracted core. Stage one peaks through L13 so that its load
* still rises at 20 GHz, which holds the input match there; the long L11
* keeps the supply end from shorting the load below 8 GHz. Stage two carries
* about 73 fF of drawn collector lines a side on top of its devices, and its
* 6.7 ohm supply end damps it, so its coils are 0.66 nH in all.
.subckt licwave_coils l1_outp l1_outn l1_tap1p l1_tap1n l1_tap2p l1_tap2n l1_tap3p l1_tap3n
+ rf_outp rf_outn l2_tap1p l2_tap1n l2_tap2p l2_tap2n l2_tap3p l2_tap3n
XL13P l1_outp  l1_tap1p coil l=0.9n
XL12P l1_tap1p l1_tap2p coil l=0.12n
XL11P l1_tap2p l1_tap3p coil l=4.0n
XL13N l1_outn  l1_tap1n coil l=0.9n
XL12N l1_tap1n l1_tap2n coil l=0.12n
XL11N l1_tap2n l1_tap3n coil l=4.0n

XL23P rf_outp  l2_tap1p coil l=0.26n
XL22P l2_tap1p l2_tap2p coil l=0.18n
XL21P l2_tap2p l2_tap3p coil l=0.22n
XL23N rf_outn  l2_tap1n coil l=0.26n
XL22N l2_tap1n l2_tap2n coil l=0.18n
XL21N l2_tap2n l2_tap3n coil l=0.22n

* estimated routes from the core to the coils, 100 um of TopMetal2 at 4 um
* (3.2 aF/um2 and 31 aF/um to substrate); vss of every bench is node 0
CR1OP l1_outp  0 8f
CR1ON l1_outn  0 8f
CR1AP l1_tap1p 0 8f
CR1AN l1_tap1n 0 8f
CR1BP l1_tap2p 0 8f
CR1BN l1_tap2n 0 8f
CR1CP l1_tap3p 0 8f
CR1CN l1_tap3n 0 8f
CR2OP rf_outp  0 8f
CR2ON rf_outn  0 8f
CR2AP l2_tap1p 0 8f
CR2AN l2_tap1n 0 8f
CR2BP l2_tap2p 0 8f
CR2BN l2_tap2n 0 8f
CR2CP l2_tap3p 0 8f
CR2CN l2_tap3n 0 8f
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

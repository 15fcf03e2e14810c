* ============================================================================
* attenuator_pair.spice   6.02 dB pi attenuators in place of licwave
* ============================================================================
* Each line carries a pi attenuator for 50 ohm that halves the voltage
* (150 ohm shunt arms, 37.5 ohm series arm). The other pins are loaded with
* resistors so that every node has a DC path.
.subckt licwave rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic vss

R1p   rf_inp  vss 150
Rsp   rf_inp  rf_outp 37.5
R2p   rf_outp vss 150
R1n   rf_inn  vss 150
Rsn   rf_inn  rf_outn 37.5
R2n   rf_outn vss 150

Rref  iref    vss 10k
Rdd   vdd     vss 10k
Rdl   vdd_logic vss 10k
.ends licwave

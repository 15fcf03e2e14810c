licwave sparam bench
* ============================================================================
* sparam.sp   four-port S-parameters at every code, noise at the top code
* ============================================================================
.include $ROOT/spice/licwave.spice

.param code=7

* ----------------------------------------------------------------------------
* Supplies, reference and code pins
* ----------------------------------------------------------------------------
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

* ----------------------------------------------------------------------------
* Ports, 50 ohm a side
* ----------------------------------------------------------------------------
* The sp analysis terminates each port in its z0, which makes no noise, so
* .noise counts the amplifier alone. The balanced drive vnin rides on the two
* input ports for .noise.
Vnin  nin 0 dc 0 ac 0
Vp1   s1 0  dc 0 ac 0 portnum 1 z0 50
Ebp   rf_inp s1 nin 0 0.5
Vp2   s2 0  dc 0 ac 0 portnum 2 z0 50
Ebn   rf_inn s2 nin 0 -0.5

Vp3   s3 0  dc 0 ac 0 portnum 3 z0 50
Cb3   s3 rf_outp 1n
Vp4   s4 0  dc 0 ac 0 portnum 4 z0 50
Cb4   s4 rf_outn 1n

* next-stage load, 40 fF a side, and the tester's load on det_out
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

* A junction gmin of 1e-11 S, ten times ngspice's default, dates from when the
* extracted core held shorted dummy HBTs. It stays because the failure counts
* of the convergence note were taken with it. The transient benches converge
* without it.
.options gmin=1e-11

* Each gmin step gets 200 Newton iterations in place of 50 before ngspice
* shortens it, because a step cut short now and then ended the whole
* operating point here. Set for every bench, it tripled the time of dc.
.options itl2=200

.control

* noise at the top code, where the deck starts
alter @vnin[acmag] = 1
noise v(s3,s4) vnin lin 13 8e9 20e9
setplot noise1
wrdata noise.txt inoise_spectrum
alter @vnin[acmag] = 0

* Each code alters the code pins of the parsed circuit, which saves the
* second a reset takes to parse the deck again. The codes run from the top
* down, after the noise. sp keeps nothing when a save list is given, so every
* node is kept.
foreach code 7 6 5 4 3 2 1 0
  let logic = @vdl[dc]
  alter vc0 dc = logic*($code - 2*floor($code/2))
  alter vc1 dc = logic*(floor($code/2) - 2*floor($code/4))
  alter vc2 dc = logic*floor($code/4)
  sp lin 119 1e9 60e9
  wrdata sp_code{$code}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
  destroy all
end
.endc
.end

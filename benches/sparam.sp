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
* Ports, 50 ohm a side, noiseless so that .noise counts the amplifier alone
* ----------------------------------------------------------------------------
* the balanced drive vnin rides on the two input ports for .noise
Vnin  nin 0 dc 0 ac 0
Vp1   s1 0  dc 0 ac 0
Ebp   b1 s1 nin 0 0.5
Rp1   b1 rf_inp 50 noisy=0
Vp2   s2 0  dc 0 ac 0
Ebn   b2 s2 nin 0 -0.5
Rp2   b2 rf_inn 50 noisy=0

Vp3   s3 0  dc 0 ac 0
Rp3   s3 o3 50 noisy=0
Cb3   o3 rf_outp 1n
Vp4   s4 0  dc 0 ac 0
Rp4   s4 o4 50 noisy=0
Cb4   o4 rf_outn 1n

* next-stage load, 40 fF a side, and the tester's load on det_out
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xdut rf_inp rf_inn rf_outp rf_outn iref det_out
+ code_in0 code_in1 code_in2 sclk sdata sload rst_n vdd vdd_logic 0 licwave

.control
save v(rf_inp) v(rf_inn) v(o3) v(o4)
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  foreach drive 1 2 3 4
    alter @vp1[acmag] = 0
    alter @vp2[acmag] = 0
    alter @vp3[acmag] = 0
    alter @vp4[acmag] = 0
    alter @vp{$drive}[acmag] = 1
    ac lin 119 1e9 60e9
    wrdata ports_code{$code}_drive{$drive}.txt v(rf_inp) v(rf_inn) v(o3) v(o4)
    destroy all
  end
end

* noise at the top code
alterparam code = 7
reset
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
alter @vp3[acmag] = 0
alter @vp4[acmag] = 0
alter @vnin[acmag] = 1
noise v(o3,o4) vnin lin 13 8e9 20e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end

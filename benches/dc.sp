licwave dc bench
* ============================================================================
* dc.sp   operating point at every code, detector off and on
* ============================================================================
.include $ROOT/spice/licwave.spice

.param code=7 det=0

* The segment lines and det_en are held at the register's output levels, so
* each state is a plain operating point and no latch is left to chance.
Vdd   vdd       0 {vdd}
Vdl   vdd_logic 0 {vdd_logic}
Iref  0 iref      {iref}
Vs0   seg0 0 {vdd_logic*(code>0)}
Vs1   seg1 0 {vdd_logic*(code>1)}
Vs2   seg2 0 {vdd_logic*(code>2)}
Vs3   seg3 0 {vdd_logic*(code>3)}
Vs4   seg4 0 {vdd_logic*(code>4)}
Vs5   seg5 0 {vdd_logic*(code>5)}
Vs6   seg6 0 {vdd_logic*(code>6)}
Vden  det_en 0 {vdd_logic*det}

* source and load
Rsp   rf_inp 0 50
Rsn   rf_inn 0 50
Cl3   rf_outp 0 40f
Cl4   rf_outn 0 40f
Rdet  det_out 0 1meg
Cdet  det_out 0 10p

Xrf rf_inp rf_inn rf_outp rf_outn iref det_out
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 det_en vdd vdd_logic 0 licwave_rf

.control
set filetype=ascii

* The states differ only in source values, so each one alters its sources
* and keeps the parsed circuit. A reset would parse the deck again, about a
* second a state.

* the corner, then 2.75 V at 85 C, where the input pair sees its highest VCE
foreach hot 0 1
  if $hot > 0
    alter vdd dc = 2.75
    option temp = 85
  end
  foreach det 0 1
    foreach code 0 1 2 3 4 5 6 7
      let logic = @vdl[dc]
      alter vden dc = logic*$det
      foreach seg 0 1 2 3 4 5 6
        if $code > $seg
          alter vs$seg dc = logic
        else
          alter vs$seg dc = 0
        end
      end
      op
      write op_hot{$hot}_det{$det}_code{$code}.raw
      destroy all
    end
  end
end
.endc
.end

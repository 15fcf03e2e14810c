# licwave

licwave is the receive gain block of an X/Ku-band SATCOM beamformer channel on
IHP SG13G2. It is a two-stage differential npn13G2 amplifier for 8 to 20 GHz
with eight gain codes set by current steering, a squaring detector read as DC
on a test pin, and a three-wire test-access register that lets a production
tester force every code.

The input stage is a differential cascode with an HBT tail, matched to 100 ohm
by rppd and cap_cmim shunt feedback. Its load is a multi-section damped load:
three series coils ending in an rppd resistor at the supply, with series-RC
shunts across the two sections nearest the supply, so that the load impedance
rises across the band and every resonance stays damped. The gain stage uses
the same load, rescaled, and splits its cascode into a fixed share and seven
unequal steering segments built from equal Nx = 1 unit devices.

```
              coils (off core)           coils (off core)
                  |  |                       |  |
rf_inp ---+--[ lna_stage ]--cmim--[ vga_stage ]--+-- rf_outp   100 ohm diff
rf_inn ---+     ^    5.0 mA         6.0 mA  ^  ^  +-- rf_outn   + 40 fF a side
                |                           |  |        |
iref ----[ bias_mirror ]--------------------+  |   [ power_detector ]-- det_out
                                               |        ^ det_en
code_in[2:0] --+                    seg[6:0]   |        |
sclk sdata     +--[ licwave_tar ]--[ gain_switch ]      |
sload rst_n ---+        |  det_en ------------------------+
```

## 1 Results

RESULTS_TABLE

## 2 Use

`make typical` netlists the schematics, synthesises the register and runs the
S-parameter, noise and code benches at the typical corner. `make check` is the
test command: it installs the Python packages, builds everything from source,
runs the unit tests and `signoff run signoff/licwave.toml`, and prints the
pending list. `.ci/run` calls it.

Other targets are `make corners` (every bench at the four corners),
`make mc VDD=2.25 TEMP=-40` (the 30 fixed-seed mismatch samples of the code
bench) and `make testmode` (the test-access bench at typical).

## 3 Tools

The project needs the following tools on PATH.

| Tool | Use |
|---|---|
| signoff | sign-off of every row against the locked limits; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics |
| Yosys with read_slang | synthesis of the register to sg13g2 cells |
| Icarus Verilog | the register's self-checking bench |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | measurement code and tests |

The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## 4 Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols: lna_stage, vga_stage, bias_mirror, gain_switch, power_detector |
| spice/ | licwave_core, licwave (with licwave_rf and the coils) and the coil model |
| rtl/, tb/, logic/ | the test-access register, its bench and its synthesis to a cell netlist |
| benches/ | plain ngspice decks, one a bench |
| licwave/ | measurement code that the benches call after each run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failure notes and plots |

## 5 Pending

Every row that is missed and every part not built yet is listed in
`signoff/pending`, which `make check` prints. The Python model, the
OpenROAD flow of the register, the drawn and extracted core and their planted
faults are not built yet.

# licwave

licwave is the receive gain block of an X/Ku-band SATCOM beamformer channel on
IHP SG13G2. It is a two-stage differential npn13G2 amplifier for 8 to 20 GHz
with eight gain codes set by current steering, a squaring detector read as DC
on a test pin, and a three-wire test-access register that lets a production
tester force every code.

The input stage is a differential cascode with an HBT tail, matched to 100 ohm
by rppd and cap_cmim shunt feedback. Its load, the multi-section damped load,
is the technique that sets the design apart. Three series coils end in an rppd
resistor at the supply, and series-RC shunts sit across the two sections
nearest the supply, so that the load impedance rises across the band and its
resonances are damped. The gain stage uses
the same load, rescaled, and splits its cascode into a fixed share and seven
unequal steering segments built from equal Nx = 1 unit devices.

```
              coils (off core)           coils (off core)
                  |  |                       |  |
rf_inp ---+--[ lna_stage ]--cmim--[ vga_stage ]--+-- rf_outp   100 ohm diff
rf_inn ---+     ^    5.0 mA         7.0 mA  ^  ^  +-- rf_outn   + 40 fF a side
                |                           |  |        |
iref ----[ bias_mirror ]--------------------+  |   [ power_detector ]-- det_out
                                               |        ^ det_en
code_in[2:0] --+                    seg[6:0]   |        |
sclk sdata     +--[ licwave_tar ]--[ gain_switch ]      |
sload rst_n ---+        |  det_en ------------------------+
```

## 1 Results

The figures below simulate the drawn core extracted (capacitance from Magic)
with every gain-stage unit its own device as drawn, and the coils, gain_switch,
the detector and the register as their schematics, at the four corners of
the locked limits (typical 2.5 V 27 C, slow_cold 2.25 V -40 C, slow_hot
2.25 V 85 C, fast_cold 2.75 V -40 C). They come from the clean-clone CI run
at commit 79cddce (2026-12-21, `signoff run signoff/licwave.toml`). The code
rows are 30 fixed-seed mismatch samples at 2.25 V and -40 C. Every CI run
writes them again to `build/signoff/licwave/spec/table.md`. signoff tags them
schematic because gain_switch, the detector and the register are simulated
as schematics: the detector and the register are not drawn, and gain_switch
is drawn but its extraction stops the slow_cold operating points (section 5).
The target column is the design's margin at the worst corner, and the last
three rows are the project's own.

| Row | Limit | Typical | Worst | Where | Target | Status |
|---|---|---|---|---|---|---|
| Gain, top code, 8 to 20 GHz | at least 14 dB | 18.77 dB | 15.20 dB | slow_hot | | met |
| Gain ripple, top code | at most 3 dB | 2.09 dB | 2.44 dB | slow_hot | 2.5 dB | met |
| Noise figure from .noise | at most 5.5 dB | 3.91 dB | 5.08 dB | slow_hot | | met |
| Input return loss, every code | at most -8 dB | -15.88 dB | -9.15 dB | slow_hot | -9 dB | met |
| Noise figure at 14 GHz (stretch) | at most 4.5 dB | 3.89 dB | 5.01 dB | slow_hot | | missed, stretch |
| Phase spread at 14 GHz (stretch) | at most 5 deg | 2.50 deg | 3.70 deg | slow_hot | | met |
| Rollett k and mu, differential | at least 1 | 29.1, 1.016 | 17.8, 1.012 | fast_cold | | met |
| Rollett k and mu, common mode | at least 1 | 1097, 1.028 | 1016, 1.023 | fast_cold | | met |
| Smallest and largest gain step | 1.5 to 3 dB | | 2.013, 2.665 dB | samples | | met |
| Gain range at 14 GHz | at least 15 dB | | 16.67 dB | samples | | met |
| Output 1 dB compression | at least -10 dBm | -8.27 dBm | -9.84 dBm | slow_hot | -9.5 dBm | met, target missed |
| Detector cut for one code step | at least 25 % | 38.51 % | 38.51 % | typical | | met |
| Detector reading at the lowest code | at least 2 mV | 4.97 mV | 2.004 mV | slow_hot | | met, 0.2 % margin |
| Greatest HBT VCE, every code | at most 1.5 V | 1.379 V | 1.443 V | fast_cold | 1.45 V | met |
| Greatest HBT VCE in test mode | at most 1.5 V | 1.342 V | 1.441 V | slow_cold | 1.45 V | met |
| Detector overshoot | at most 10 % | 0.65 % | 2.59 % | fast_cold | | met |
| Whole channel, top code from the pins | at least 14 dB | 20.32 dB | 16.79 dB | slow_hot | | met |
| Whole channel, gain range | at least 15 dB | 16.96 dB | | typical | | met |
| Power at 2.5 V | at most 60 mW | 38.82 mW | | | | met |
| Greatest HBT VCE over a 1 us power-up | at most 1.5 V | 1.217 V | 1.438 V | slow_cold | | met |
| Detector follower loop, phase margin | at least 45 deg | 133.5 deg | 121.9 deg | fast_cold | | met |
| Test-mode reading move over its last ns | at most 1 % | 0.31 % | 0.42 % | slow_hot | | met |

iref takes 100 uA into the pin, and vdd_logic is 1.2 V (1.08 to 1.32 V at
the corners). Every figure above is taken with these values. The supplies vdd
and vdd_logic and the reference current iref must rise together in 1 us or
longer. The power-up bench ramps them so and holds every HBT under 1.5 V over
the whole run. rst_n must be held low while the supplies rise. The register
has no power-on reset, so until rst_n has been low the gain may be forced to
any code, code_in ignored and the detector turned on.

The drawn core and the drawn gain_switch sign off together in
`signoff/licwave_core.toml`: DRC and LVS clean, and the core_gain row (both
cells extracted, with the coils and the 100 ohm load) at least 15.55 dB at
slow_hot against 14 dB (`signoff run signoff/licwave_core.toml`,
2026-12-24, SIGNOFF PASS). That DRC does not report every space under the
kit's wide-line rules M1.e and Mn.e, so on 2026-12-24 both drawn cells were
also measured against those two rules with KLayout's separation check taken
unshielded, by a script run by hand and not kept here: no space under either
rule on Metal1 to Metal5.

At the crossed corners of `doc/crossed_corners.rst` the shortest bench of
each block (dc, stage_gain, codes and det_step) meets its rows
(`make crossed`, 2026-12-21). The greatest VCE there is 1.458 V, on the gain
stage's input pair at 2.75 V and 85 C with slow HBTs and fast passives. The
test-mode readings are not among those benches. One testmode run at
fast_passives reads under 2 mV at the lowest code, and its figures are in
section 3 of `doc/crossed_corners.rst`.

The gain curves below are from the extracted core at typical
(`signoff sim signoff/licwave.toml sparam`, 2026-12-21, drawn by `make plots`).
The layout pictures are the drawn core of 2026-12-24 and the drawn gain_switch
of 2026-12-21.

![Gain at each code, input match and noise figure](doc/plots/gain_typical.png)

![Drawn core](doc/plots/core_layout.png)

![Drawn gain switch](doc/plots/gain_switch_layout.png)

## 2 Use

The gain code is normally set on code_in[2:0], from 0 (lowest gain) to 7 (top
code). A production tester can instead force the code and turn the detector
on through the test-access register, whose five-bit word is given in the
table below.

| Bit | Order sent | Name | Reset value | Function |
|---|---|---|---|---|
| 4 | first | force | 0 | at 1 the segment lines follow the code in bits 2 to 0 and code_in[2:0] is ignored |
| 3 | second | detect | 0 | drives det_en, so 1 turns the detector on |
| 2 to 0 | third to fifth | code | 000 | the forced gain code, MSB first |

While sload is low, sdata is shifted in on each rising edge of sclk, and the
last five bits clocked in form the word. A rising edge of sload copies the
word to the shadow register, which drives det_en and, when force is set, the
segment lines. With force clear the code comes from code_in[2:0]. rst_n low
clears both registers.

`make typical` netlists the schematics, synthesises the register, draws the
core, writes its extracted netlist with every unit as drawn and runs the
S-parameter, noise and code benches at the typical corner, printing the gain
of each code at 14 GHz. `make check` is the test command: it installs the
Python packages, builds everything from source, runs the unit tests and
`signoff run` on `signoff/licwave.toml` and `signoff/licwave_core.toml`, and
prints the pending list. `.ci/run` calls it.

The other targets are listed below. `JOBS=N` on any of them passes `-j N` to
signoff, so that `make mc JOBS=2` runs two simulations at a time; without it
signoff takes every core.

| Target | Work |
|---|---|
| `make corners` | every whole-channel bench at the four corners |
| `make mc VDD=2.25 TEMP=-40` | the 30 fixed-seed mismatch samples of the code bench |
| `make testmode` | the test-access bench at typical |
| `make layout` | the GDS of the core and of gain_switch from `layout/licwave_core.tcl` and `layout/gain_switch.tcl` |
| `make asdrawn` | the core's extracted netlist from `signoff extract`, with every gain-stage unit split back into its own device by `layout/asdrawn.py` |
| `make core` | the core and gain_switch drawn, their DRC, LVS, extraction and core bench at every corner, the extracted sparam bench at typical, and the layout pictures |
| `make crossed` | each block's shortest bench at the crossed corners of `benches/crossed_corners.toml` |
| `make plots` | the gain, match and noise curves of the extracted core at typical |
| `make sheets` | pictures of the two stage schematics (needs xvfb-run and ImageMagick) |

One bench is rerun at one corner with
`signoff sim signoff/licwave.toml BENCH --corner typical`. Every whole-channel
bench simulates the extracted core as drawn; `--schematic` runs the schematic
of the core instead, without its estimated wire loads.

## 3 Tools

The project needs the following tools on PATH.

| Tool | Use |
|---|---|
| signoff | sign-off of every row against the locked limits; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | the layouts of the core and gain_switch from their Tcl scripts |
| KLayout with its Python module | the kit's npn13G2 PCells, EXTBlock on the rppd, the layout picture |
| Yosys with read_slang | synthesis of the register to sg13g2 cells |
| Icarus Verilog | the register's self-checking bench |
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest, klayout | measurement code, the as-drawn netlist, layout scripts and tests |

The kit is read from `$PDK_ROOT/ihp-sg13g2`.

## 4 Layout of the repository

The folders are listed below.

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols: lna_stage, vga_stage, bias_mirror, gain_switch, power_detector |
| spice/ | licwave_core, licwave (with licwave_rf, the coils and their route estimates) and the coil model |
| layout/ | the Magic scripts of the core and gain_switch, the npn13G2 PCell script, the EXTBlock step and the picture script |
| rtl/, tb/, logic/ | the test-access register, its bench and its synthesis to a cell netlist |
| benches/ | plain ngspice decks, one a bench, and the crossed-corner configuration |
| licwave/ | measurement code that the benches call after each run |
| signoff/ | both sign-off configurations, the locked limits and the pending list |
| doc/ | design review, design failure notes, the crossed-corner table and plots |

## 5 Pending

Every row that is missed and every part not built yet is listed in
`signoff/pending`, with its best figure and its reason, and `make check`
prints it. The Python model, the OpenROAD flow of the register and
`make model` and `make datasheet` are not built yet. The stretch noise
figure at 14 GHz is listed with its figure. The channel simulates
gain_switch as its schematic, because its extraction stops the operating
points at slow_cold (the design-failure note on operating-point convergence,
section 11). The drawn gain_switch signs off with the core in
`signoff/licwave_core.toml`.

Three planted faults are in place: a stage-one feedback crossed to the
opposite output in the schematic and the layout alike (it must fail
input_match), a thermometer decoder off by one (it must fail logic_bench) and
a unit device of the gain-stage array left undrawn (it must fail lvs of the
core).

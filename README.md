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

The figures below are from the schematic, every analog block as transistors,
at the four corners of the locked limits (typical 2.5 V 27 C, slow_cold
2.25 V -40 C, slow_hot 2.25 V 85 C, fast_cold 2.75 V -40 C). The stage rows
come from `signoff sim signoff/licwave.toml BENCH --corner X` runs of
2026-12-20 on the stages as they are now, before the rebuilt detector was
joined to them; the detector rows come from testmode runs of the same day on
the rebuilt detector, and the test-mode VCE from the run at typical after the
disabled detector's cascode base was pulled down. The code rows are 30 fixed-seed mismatch samples at
2.25 V and -40 C. The CI run of each landing gives every row again in
`build/signoff/licwave/spec/table.md`. The margin column is the design target
before drawing, at the worst corner.

| Row | Limit | Typical | Worst | Where | Target | Status |
|---|---|---|---|---|---|---|
| Gain, top code, 8 to 20 GHz | at least 14 dB | 20.93 dB | 18.08 dB | slow_hot | | met |
| Gain ripple, top code | at most 3 dB | 1.88 dB | 2.09 dB | fast_cold | 2.5 dB | met |
| Noise figure from .noise | at most 5.5 dB | 3.79 dB | 4.87 dB | slow_hot | | met |
| Input return loss, every code | at most -8 dB | -15.21 dB | -10.86 dB | slow_hot | -9 dB | met |
| Noise figure at 14 GHz (stretch) | at most 4.5 dB | | 4.82 dB | slow_hot | | missed, stretch |
| Rollett k and mu, differential | at least 1 | 56.0, 1.032 | 40.3, 1.028 | fast_cold | | met |
| Rollett k and mu, common mode | at least 1 | 688, 1.036 | 660, 1.034 | slow_cold, fast_cold | | met |
| Smallest and largest gain step | 1.5 to 3 dB | | 2.057, 2.646 dB | samples | | met |
| Gain range at 14 GHz | at least 15 dB | | 16.59 dB | samples | | met |
| Output 1 dB compression | at least -10 dBm | -6.81 dBm | -8.11 dBm | slow_hot | -9.5 dBm | met |
| Detector cut for one code step | at least 25 % | 38.9 % | 38.9 % | typical | | met at three corners, slow_cold in CI |
| Detector reading at the lowest code | at least 2 mV | 5.87 mV | 3.02 mV | slow_hot | | met at three corners, slow_cold in CI |
| Greatest HBT VCE, every code | at most 1.5 V | 1.416 V | 1.4495 V | fast_cold | 1.45 V | met on the stages |
| Greatest HBT VCE in test mode | at most 1.5 V | 1.506 V | 1.506 V | typical | | missed, pending |
| Power at 2.5 V | at most 60 mW | 37.0 mW | | | | met |

The drawn core and the drawn gain_switch sign off together in
`signoff/licwave_core.toml`: DRC and LVS clean (106,480 um2 and 58,983 um2),
and the core_gain row (both cells extracted, with the coils and the 100 ohm
load) at least 15.55 dB at slow_hot against 14 dB, from the `signoff run` of
2026-12-20. The whole channel on the extracted core is not signed off yet: in
its run of 2026-12-20 the slow_hot operating point of sparam did not converge
and testmode at slow_cold ran past its limit. That run gave, extracted, at typical: gain 19.64 dB, ripple
2.35 dB, noise figure 3.87 dB, S11 -15.79 dB, mu_dd 1.009 and OP1dB
-8.13 dBm.

The gain curves below are from the extracted core at typical
(`signoff sim signoff/licwave.toml sparam`, 2026-12-20, drawn by `make plots`).
The layout pictures are the drawn core and gain_switch of 2026-12-20.

![Gain at each code, input match and noise figure](doc/plots/gain_typical.png)

![Drawn core](doc/plots/core_layout.png)

![Drawn gain switch](doc/plots/gain_switch_layout.png)

## 2 Use

`make typical` netlists the schematics, synthesises the register, draws the
core and runs the S-parameter, noise and code benches at the typical corner,
printing the gain of each code at 14 GHz. `make check` is the test command:
it installs the Python packages, builds everything from source, runs the unit
tests and `signoff run` on `signoff/licwave.toml` and
`signoff/licwave_core.toml`, and prints the pending list. `.ci/run` calls it.

The other targets are listed below.

| Target | Work |
|---|---|
| `make corners` | every whole-channel bench at the four corners |
| `make mc VDD=2.25 TEMP=-40` | the 30 fixed-seed mismatch samples of the code bench |
| `make testmode` | the test-access bench at typical |
| `make layout` | the GDS of the core and of gain_switch from `layout/licwave_core.tcl` and `layout/gain_switch.tcl` |
| `make core` | the core and gain_switch drawn, their DRC, LVS, extraction and core bench at every corner, the extracted sparam bench at typical, and the layout pictures |
| `make crossed` | each block's shortest bench at the crossed corners of `benches/crossed_corners.toml` |
| `make plots` | the gain, match and noise curves of the extracted core at typical |
| `make sheets` | pictures of the two stage schematics (needs xvfb-run and ImageMagick) |

One bench is rerun at one corner with
`signoff sim signoff/licwave.toml BENCH --corner typical`. Every whole-channel
bench simulates the extracted core; `--schematic` runs the schematic of the
core instead, without its estimated wire loads.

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
| Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest | measurement code and tests |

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
`make model` and `make datasheet` are not built yet.

Three planted faults are in place: a stage-one feedback crossed to the
opposite output in the schematic and the layout alike (it must fail
input_match), a thermometer decoder off by one (it must fail logic_bench) and
a unit device of the gain-stage array left undrawn (it must fail lvs of the
core).

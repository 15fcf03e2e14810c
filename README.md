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
rf_inn ---+     ^    5.0 mA         6.0 mA  ^  ^  +-- rf_outn   + 40 fF a side
                |                           |  |        |
iref ----[ bias_mirror ]--------------------+  |   [ power_detector ]-- det_out
                                               |        ^ det_en
code_in[2:0] --+                    seg[6:0]   |        |
sclk sdata     +--[ licwave_tar ]--[ gain_switch ]      |
sload rst_n ---+        |  det_en ------------------------+
```

## 1 Results

All figures below come from the schematic: the `signoff run` of commit 726206b
on a clean clone on 2026-12-19, every analog block as transistors, at the four
corners of the locked limits (typical 2.5 V 27 C, slow_cold 2.25 V -40 C,
slow_hot 2.25 V 85 C, fast_cold 2.75 V -40 C). The code rows are 30
fixed-seed mismatch samples at 2.25 V and -40 C. No layout is drawn yet, so
no figure is from an extracted layout. The power figure comes from
`signoff sim signoff/licwave.toml power --corner typical` after its bench was
mended, because that run gave no value.

| Row | Limit | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| Gain, top code, 8 to 20 GHz | at least 14 dB | 17.76 dB | slow_hot | 25.59 dB | met |
| Gain ripple, top code | at most 3 dB | 3.31 dB | slow_hot | 1.48 dB | missed, pending |
| Noise figure from .noise, 8 to 20 GHz | at most 5.5 dB | 4.40 dB | slow_hot | 2.38 dB | met |
| Input return loss, every code | at most -8 dB | -8.33 dB | slow_hot | -13.68 dB | met |
| Noise figure at 14 GHz (stretch) | at most 4.5 dB | 4.29 dB | slow_hot | 2.35 dB | met |
| Phase spread over the codes at 14 GHz (stretch) | at most 5 deg | 0.86 deg | slow_hot | 0.53 deg | met |
| Rollett k, differential, 1 to 60 GHz | at least 1 | 58.8 | fast_cold | 157.8 | met |
| mu, differential | at least 1 | 1.033 | fast_cold | 1.043 | met |
| Rollett k, common mode | at least 1 | 1277 | fast_cold | 1423 | met |
| mu, common mode | at least 1 | 1.039 | fast_cold | 1.045 | met |
| Smallest gain step at 14 GHz | at least 1.5 dB | 1.96 dB | sample 16 | 2.36 dB | met |
| Largest gain step at 14 GHz | at most 3 dB | 2.64 dB | sample 5 | 2.47 dB | met |
| Gain range at 14 GHz | at least 15 dB | 16.55 dB | sample 28 | 17.41 dB | met |
| Output 1 dB compression at 14 GHz | at least -10 dBm | -10.45 dBm | slow_hot | -8.04 dBm | missed, pending |
| Detector cut for one code step | at least 25 % | 0 % | slow_hot | 44.1 % | missed, pending |
| Detector reading at the lowest code | at least 2 mV | -1.02 mV | slow_hot | 4.11 mV | missed, pending |
| Power at 2.5 V | at most 60 mW | 35.1 mW | typical | | met |
| Greatest HBT collector-emitter voltage | at most 1.5 V | 1.487 V | fast_cold | 1.435 V | met |
| Whole channel from power-up, top code | at least 14 dB | 19.32 dB | slow_hot | 26.12 dB | met |
| Whole channel, top to lowest code | at least 15 dB | 16.81 dB | typical | | met |
| Register bench mismatches | 0 | 0 | | | met |
| Register outputs unknown after reset | 0 | 0 | | | met |
| Model against schematic | at most 0.5 dB | | | | not built, pending |
| Register flow: route, setup, hold | 0, at least 0, at least 0 | | | | not built, pending |

The curves below are from the schematic at the typical corner. The first is
from the sparam bench of the same sign-off run, and the second from the load
bench run on the same day, with the output open but for its 40 fF. With the
100 ohm load in place the gain stage's peak near 10 GHz is damped.

![Gain at each code, input match and noise figure](doc/plots/gain_typical.png)

![Differential collector impedance of both stages](doc/plots/load_typical.png)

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
| `make layout` | the core's GDS from `layout/licwave_core.tcl` |
| `make core` | the core drawn, its DRC, LVS, extraction and core bench at every corner, the extracted sparam bench at typical, and the layout picture |
| `make crossed` | each block's shortest bench at the crossed corners of `benches/crossed_corners.toml` |

One bench is rerun at one corner with
`signoff sim signoff/licwave.toml BENCH --corner typical`. Once the core has a
layout, every whole-channel bench simulates the extracted core; `--schematic`
runs the schematic instead.

## 3 Tools

The project needs the following tools on PATH.

| Tool | Use |
|---|---|
| signoff | sign-off of every row against the locked limits; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| xschem | netlists of the leaf schematics |
| Magic 8.3 | the core's layout from its Tcl script |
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
| layout/ | the core's Magic script, the npn13G2 PCell script, the EXTBlock step and the picture script |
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

# bondedphase-agc

bondedphase-agc is an AM-suppression front end for the carrier-regeneration path of a TV IF
demodulator, on SKY130 with 1.8 V devices. It levels a 40 MHz IF carrier of 25 to 250 mV peak
differential, from a 200 ohm differential source, to 200 mV peak differential, and slices it into a
square carrier for the synchronous demodulator.

The gain is set feed-forward, with no loop. A squarer senses the input, a current-mode RC low-pass
filter averages it, and a subthreshold MOS inverse-square-root cell sets the control voltage Vc in
proportion to 1/A. The variable-gain amplifier is the cross-coupled MOS quad of Qin and Geiger, as used
in "AM suppression with low AM-PM conversion with the aid of a variable-gain amplifier" (Klumperink et
al., IEEE JSSC 1996, Sections III to V): its gain is proportional to Vc and the drain capacitance at each
output does not change with steering, so the carrier phase does not move with gain. The residual
video-rate envelope passes linearly to a continuous-time slicer whose cross-coupled load stays short of
hysteresis. That load is half the first stage's diode load (gain 2), so the stage limits fast enough
that the envelope moves CAR's phase little. The slicer's input neutralisers are 1.5 times its input pair's
gate-drain capacitance, so its input capacitance, which loads the VGA output, rises with the swing and
offsets the VGA output's own phase movement under the envelope.

```
INP/INN --> vga_in --GP1/GN1, GP2/GN2--> vga (quad, Ro, absorbers) --OUTP/OUTN--> slicer_ac --> slicer --> CAR
   |                                      ^ VCP/VCN (Vc = alpha / A)
   +--> squarer --ISQ, IREF--> lpf --IF--> invsqrt
IBIAS, EN --> bias --> every current, VCM_IN, VCM_C, IR
```

The VGA sinks its two steering currents with single devices mirrored from a replica control pair
outside the stack, so the quad, its sinks and its absorbers fit 1.62 V. Each quad pair takes its gate
bias from a quad device at that pair's own current, so both pairs' sources stay at one voltage at every
gain, and a slow common-mode loop on part of the absorbers holds the output common mode. The quad's
gate-drain feedthrough is neutralised by four low-Vt NMOS devices, each with its gate on one quad gate
and its drain and source on the opposite output: their gate charge follows the quad's over process,
supply and temperature. Their balance follows the quad's drain-source voltage, so the output common
mode sits above the quad's sources by a third of the supply plus a current through RREF that follows
1/R (a difference of two gate-source voltages across a res_high_po), which holds it over the kit's R
corners. The phase holds over the gain range at the four sign-off corners and at the crossings of
supply, temperature and passives against the transistors that `make crossings` runs.

The VGA core (`vga`: quad, neutralisers, Ro and absorbers) is drawn in Magic by `layout/vga.tcl`.
Each quad pair sits in its own p-well in a deep n-well, common-centroid with dummies at both ends, and
the two outputs' drain straps are equal and cross the same gate fingers. The chain simulates the core's
extraction (capacitance only); the rest of the VGA (`vga_ctl`) and the other blocks are schematics.

![VGA core layout](doc/vga_layout.png)

## Results

These figures are from `signoff run signoff/agc.toml` (2026-12-25 08:46 to 09:11 UTC, 1468 s on 8
cores) and `signoff run signoff/vga.toml` (08:44 to 08:46 UTC, 147 s) of the sources of commit c665e28,
the sources that the datasheet's tables name (`make signoff`): both ended SIGNOFF PASS. The pending
list holds only the filter corner at the crossings of R and C against the transistors (below), rows
of the project's own that the sign-off does not judge. The clean-clone CI run of commit 0e2a8df
(`.ci/run`, 8 cores, 2026-12-25 10:56 to 11:23 UTC, 1658 s in all: agc 1650 s beside vga 305 s and
pytest, 379 passed) gave the same verdicts and the same values in both configurations' values.csv.
Each figure is the worst of the four corners (tt, ss_cold, ss_hot, ff_hot), or of the 10 fixed-seed
mismatch samples at tt (ss_cold for the headroom row, 50 samples for the pedestal row) where the row
names them, or of the crossing that the row names.
"Extracted core" means that the bench simulated the VGA core's merged extraction (capacitance only)
with every other block as a schematic (the sign-off prints "on the schematic" for such a mix); the lpf,
ctl_loop and pedestal benches hold no VGA and are all schematic; the model rows are the Verilog-A
model's, fitted to those netlists. The chain benches measure from the levelled state of every node
(design notes). `doc/datasheet.md` holds every row at every corner.

| figure | limit | result | where | netlist | configuration | status |
|---|---|---|---|---|---|---|
| level at 79 mV, tt | 178 to 224 mV | 198.2 mV | tt | extracted core | agc | met |
| level at 79 mV, every corner | 141 to 283 mV | 160.8 to 220.0 mV | ss_hot, ff_hot | extracted core | agc | met |
| AM-PM at the VGA output, 25 to 250 mV | at most 1 deg | 0.29 deg (tt 0.24, ss_hot 0.13, ff_hot 0.18) | ss_cold | extracted core | agc | met |
| AM-PM at fast devices, 1.98 V, 0 C | at most 1 deg | 0.42 deg | ff_hot at 0 C | extracted core | agc | met |
| AM-PM at fast devices, 1.62 V, 70 C | at most 1 deg | 0.40 deg | ff_hot at 1.62 V | extracted core | agc | met |
| AM-PM at slow devices with R and C low, 1.62 V, 70 C | at most 1 deg | 0.37 deg | ss_hot_lowrc | extracted core | vga | met |
| AM-PM of the VGA alone, top to bottom of its range, four corners and two crossings | at most 1 deg | 0.40 deg (ss_hot_lowrc 0.08, ff_hot_lowvdd 0.14) | ss_cold | extracted core | vga | met |
| stretch: AM-PM, extracted, worst corner | at most 0.5 deg | 0.29 deg | ss_cold | extracted core | agc | met |
| AM-PM over 10 mismatch samples, tt | at most 1 deg | 0.801 deg | tt sample 7 | extracted core | agc | met |
| spread, 25 to 250 mV | at most 2 dB | 0.88 dB | ss_cold | extracted core | agc | met |
| HD3 at 250 mV | at most 1 % | 0.192 % | ff_hot | extracted core | agc | met |
| slicer AM-PM, 100 to 200 mV | at most 2 deg | 0.59 deg | ss_hot | extracted core | agc | met |
| phase under 1 MHz AM | at most 2 deg | 0.94 deg (tt 0.69, ss_cold 0.64, ss_hot 0.64) | ff_hot | extracted core | agc | met |
| phase under 1 MHz AM at fast devices, 1.98 V, 0 C | at most 2 deg | 0.79 deg | ff_hot at 0 C | extracted core | agc | met |
| phase under 1 MHz AM at fast devices, 1.62 V, 70 C | at most 2 deg | 1.23 deg | ff_hot at 1.62 V | extracted core | agc | met |
| duty over mismatch | 45 to 55 % | 46.17 to 51.09 % | tt samples 7 and 3 | extracted core | agc | met |
| settling after a 10 dB step | at most 4 us | 3.85 us | ss_hot | extracted core | agc | met |
| supply current, tt | at most 2.5 mA | 2.17 mA | tt | extracted core | agc | met |
| slicer hysteresis | at most 1 mV | 0.053 mV | ss_cold | extracted core | agc | met |
| common-mode loop phase margin, Vc from the live control path (0 to 9 uA into ISQ) | at least 60 deg | 74.1 deg | ff_hot | extracted core | agc | met |
| control path's feedback amplifiers, phase margin | at least 60 deg | 65.8 deg | ff_hot | schematic | agc | met |
| start-up from EN | at most 10 us | 9.53 us (tt 7.03 us), at 25 mV | ss_cold | extracted core | agc | met |
| filter corner | 150 to 250 kHz | 151.0 to 239.3 kHz | ss_hot, ff_hot | schematic | agc | met |
| headroom, quad, sinks and absorbers | at least 100 mV | 183.8 mV | ss_hot | extracted core | agc | met |
| headroom over 10 samples, ss_cold | at least 100 mV | 127.6 mV | ss_cold sample 6 | extracted core | agc | met |
| model against transistors on AM-PM | at most 0.3 deg | 0.126 deg | ss_hot | model, extracted core | agc | met |
| stretch: 1 kHz AM suppression | at least 20 dB | 32.7 dB | tt | model | agc | met |
| control law | at most 1 dB | 0.63 dB | ff_hot | schematic | agc | met |
| filter corner at 0 and 70 C, each corner's own R and C | 150 to 250 kHz | 151.0 to 247.8 kHz | ss_cold 70 C, ff_hot 0 C | schematic | agc | met |
| pedestal error, sigma over 50 samples, tt | at most 42 nA | 34.0 nA | tt | schematic | agc | met |
| stretch: spread over 10 samples | at most 2 dB | 5.35 dB | tt sample 4 | extracted core | agc | missed |

The drawn core is DRC clean (the kit's KLayout deck and Magic's rules), matches its schematic in LVS
(area 4019 um2), and its planted fault (a drain strap to the wrong output) is caught. The slicer's
swapped loads, one of the chain's two planted faults, are caught by the hysteresis row (25.6 to 52.9
mV). The other, a 25 fF estimate from one quad drain to its own gate route (`quad_drain_cap`), is
caught by the ampm row: 2.87 to 3.42 deg at the four corners against 0.13 to 0.29 without it (fault
check of the same run).

The filter corner holds 150 to 250 kHz at each corner with its own R and C, at 0 and 70 C, but not
with R and C crossed against the transistors: 256.2 to 265.3 kHz at slow transistors with R and C
low, 141.7 to 147.1 kHz at fast transistors with R and C high, and 253.5 to 256.6 and 146.4 kHz at
typical transistors with R and C low and high (`make crossings` run of the sources of c665e28,
2026-12-25 09:12 to 09:24 UTC). res_high_po and cap_mim_m3_1, which the specification names, spread
R C by about 1.7:1 between the kit's low and high passives, and no allowed resistor is flat over
temperature (design notes); these cases stand in `signoff/pending` with their figures. Every other
row of the crossing run held, AM-PM of the VGA alone 0.06 to 0.35 deg at the seven crossings. `doc/design-notes.md` records the attempts made on each row that missed, the crossing runs, the
50-sample mismatch run and what changed from schematic to extracted. A sign-off run leaves the full
table of every row at every corner in `build/signoff/NAME/spec/table.md`.

## Getting started

You need the machine's tools: `ngspice`, `openvaf` (the model bench compiles the Verilog-A model),
`xschem`, `magic`, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges
the project. The layout picture also needs the Python with the klayout module (`$PYTHON_EXE`). Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands
in `signoff/pending` with its reason.

Run the main job (netlists the leaf cells, draws and extracts the VGA core, then runs the whole chain
at the typical corner, printing each level's progress and then its figures; about 3 minutes on one
core: the chain took 2 min 33 s in a `signoff sim` run of the sources of 049a6d7):

    make main

Run the tests (the measurement code's and the model's pytest cases, the netlist and layout rules,
beside the whole sign-off of the drawn core, `signoff/vga.toml`, and of the chain, `signoff/agc.toml`,
at every corner, crossing and mismatch sample, which run side by side; about 28 minutes on 8 cores):

    make test

`.ci/run` does the same from a fresh machine: it installs the Debian packages that the project uses
(make, python3, python3-numpy, python3-pytest, python3-matplotlib) and calls `make test`.

Longer runs are kept out of CI: `make crossings` runs each block's shortest bench where the
specification's ranges cross, `make mismatch50 MISMATCH_JOBS=8` runs chain_range over 50 mismatch
samples at tt, `make limiter` runs the hard limiter that the datasheet compares, `make temperature`
runs chain_range at tt at 0, 27 and 70 C, and `make schematic` runs every bench with every leaf a
schematic. Their last results are recorded in `doc/design-notes.md` and `doc/datasheet.md`;
`make datasheet RUN_LABEL="..." CROSSINGS_LABEL="..."` rewrites the datasheet's tables and plots from the runs and lists the crossing run's misses.

## Files

| path | contents |
|---|---|
| `xschem/` | the nine leaf cells, netlisted by `make netlist` into `build/netlist/` |
| `layout/` | the Magic script of the VGA core (`make layout` writes `build/gds/vga.gds`), the finger merge of its extraction (`make pex`) and the layout picture's script |
| `spice/agc.spice` | the top level, ports `VDD VSS INP INN IBIAS EN CAR` |
| `spice/routes.spice` | the estimated loads of the top-level routes around the drawn core |
| `benches/` | ngspice testbenches, one per bench of the sign-off, their shared fixtures (`source.inc`, `chain.inc`, `block.inc`, `control.inc`, `slicer_alone.inc`), and the hard limiter that the datasheet compares (`limiter.spice`, `limiter.sp`) |
| `meas/` | zero-crossing phase, amplitude, duty, HD3, settling, start-up, hysteresis and the control law, run after each bench |
| `model/agc.va` | the Verilog-A model for OpenVAF (VGA with its residual zero, squarer, filter, inverse square root, tanh slicer); the `model` bench (`meas/model.py`, decks in `benches/model/`) fits it from block runs at each corner and compares it with the transistors |
| `signoff/` | the sign-off configurations (`agc.toml`, the chain; `vga.toml`, the drawn core at the four corners and two crossings), the locked limits and the pending list |
| `sweeps/` | runs too long for CI: the crossings of the specification's ranges (`make crossings`), 50 mismatch samples of chain_range (`make mismatch50`) and the hard-limiter comparison (`make limiter`), with the scripts that tabulate them |
| `tests/` | pytest cases, the inputs that they use, and the planted faults |
| `doc/datasheet.md` | the user guide: pins, conditions, every row at every corner and over mismatch, plots, the model, the temperature cost of the MOS loop and the limiter comparison; its tables and plots are written by `doc/datasheet.py` (`make datasheet`) |
| `doc/design-notes.md` | each design failure met, with its cause and fix, and the attempts on each missed row |
| `doc/design_review.rst` | the design review table and the status of each case |

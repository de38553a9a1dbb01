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
hysteresis.

```
INP/INN --> vga_in --GP1/GN1, GP2/GN2--> vga (quad, Ro, absorbers) --OUTP/OUTN--> slicer_ac --> slicer --> CAR
   |                                      ^ VCP/VCN (Vc = alpha / A)
   +--> squarer --ISQ, IREF--> lpf --IF--> invsqrt
IBIAS, EN --> bias --> every current, VCM_IN, VCM_C, IR
```

The VGA sinks its two steering currents with single devices mirrored from a replica control pair
outside the stack, so the quad, its sinks and its absorbers fit 1.62 V. Each quad pair takes its gate
bias from a quad device at that pair's own current, so both pairs' sources stay at one voltage at every
gain, and a slow common-mode loop on part of the absorbers holds the output common mode.

The VGA core (`vga`: quad, neutralisers, Ro and absorbers) is drawn in Magic by `layout/vga.tcl`.
Each quad pair sits in its own p-well in a deep n-well, common-centroid with dummies at both ends, and
the two outputs' drain straps are equal and cross the same gate fingers. The chain simulates the core's
extraction (capacitance only); the rest of the VGA (`vga_ctl`) and the other blocks are schematics.

![VGA core layout](doc/vga_layout.png)

## Results

The chain levels at typical. These figures are from one `signoff run signoff/agc.toml` on the work
tree of this change (schematic, tt, ss_cold and ff_hot, and 10 mismatch samples at tt and at
ss_cold), which ended SIGNOFF OPEN in 1303 s on 8 cores. Each is the worst of the corners, or of the
samples where the row names them.

| figure | limit | result | status |
|---|---|---|---|
| level at 79 mV, tt | 178 to 224 mV | 195.6 mV | met |
| level at 79 mV, every corner | 141 to 283 mV | 163.9 (ss_cold) to 206.3 mV | met |
| AM-PM, VGA output, 25 to 250 mV | at most 1 deg | 0.44 deg (ff_hot) | met |
| AM-PM over 10 mismatch samples, tt | at most 1 deg | 1.85 deg (sample 7) | missed |
| spread, 25 to 250 mV | at most 2 dB | 0.85 dB (ss_cold) | met |
| HD3 at 250 mV | at most 1 % | 0.84 % (ss_cold) | met |
| slicer AM-PM, 100 to 200 mV | at most 2 deg | 1.67 deg (ss_cold) | met |
| phase under 1 MHz AM | at most 2 deg | 1.69 deg (ss_cold) | met |
| duty over mismatch | 45 to 55 % | 48.2 to 54.2 % | met |
| settling after a 10 dB step | at most 4 us | 4.28 us (ss_cold) | missed |
| supply current, tt | at most 2.5 mA | 1.75 mA | met |
| slicer hysteresis | at most 1 mV | 0.024 mV (ss_cold) | met |
| common-mode loop phase margin | at least 60 deg | 61.6 deg (ff_hot) | met |
| start-up from EN | at most 10 us | no value (25 mV not settled in 14 us) | missed |
| filter corner | 150 to 250 kHz | 157.6 to 240.3 kHz | met |
| headroom, quad, sinks and absorbers | at least 100 mV | 171.7 mV (ss_cold) | met |
| control law, Vc A over 25 to 250 mV | at most 1 dB | 1.44 dB (ff_hot) | missed |
| model agreement | at most 0.3 deg | no model yet | not built |

Every missed row stands in `signoff/pending` with its reason, and `doc/design-notes.md` records the
attempts made on each. Every figure above is from the schematic (transistors with estimated wire
loads, no layout yet), simulated by `signoff` in the run that the table names. A sign-off run leaves
the full table of every row at every corner in `build/signoff/agc/spec/table.md`.

## Getting started

You need the machine's tools: `ngspice`, `xschem`, the SKY130 kit under `$PDK_ROOT`, and the sign-off
command `signoff`, which judges the project. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

Run the main job (netlists the leaf cells, then the whole chain at the typical corner, printing its
figures):

    make main

Run the tests (the measurement code's pytest cases and the netlist rules, then the whole sign-off run
at every corner and mismatch sample):

    make test

`.ci/run` does the same from a fresh machine: it installs the Debian packages that the project uses
(make, python3, python3-numpy, python3-pytest, python3-matplotlib) and calls `make test`.

## Files

| path | contents |
|---|---|
| `xschem/` | the nine leaf cells, netlisted by `make netlist` into `build/netlist/` |
| `layout/` | the Magic script of the VGA core (`make layout` writes `build/gds/vga.gds`), the finger merge of its extraction (`make pex`) and the layout picture's script |
| `spice/agc.spice` | the top level, ports `VDD VSS INP INN IBIAS EN CAR` |
| `benches/` | ngspice testbenches, one per bench of the sign-off, and their shared fixtures (`source.inc`, `chain.inc`, `block.inc`) |
| `meas/` | zero-crossing phase, amplitude, duty, HD3, settling, start-up, hysteresis and the control law, run after each bench |
| `signoff/` | the sign-off configurations (`agc.toml`, the chain; `vga.toml`, the drawn core), the locked limits and the pending list |
| `sweeps/` | runs too long for CI: the crossings of the specification's ranges (`make crossings`) and 50 mismatch samples of chain_range (`make mismatch50`), with the scripts that tabulate them |
| `tests/` | pytest cases, the inputs that they use, and the planted faults |
| `doc/design-notes.md` | each design failure met, with its cause and fix, and the attempts on each missed row |
| `doc/design_review.rst` | the design review table and the status of each case |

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
INP/INN --> vga_in --GP/GN--> vga (quad, Ro, absorbers) --OUTP/OUTN--> slicer_ac --> slicer --> CAR
   |                               ^ VCP/VCN (Vc = alpha / A)
   +--> squarer --ISQ, IREF--> lpf --IF--> invsqrt
IBIAS, EN --> bias --> every current, VCM_IN, VCM_Q, VCM_C, IR
```

## Results

The first cut does not level yet: the chain is whole at transistor level, but its level control
is not tuned against the VGA gain. These figures are from one `signoff run signoff/agc.toml` on the
schematic at tt, ss_cold and ff_hot (worst of the corners, or of the 10 mismatch samples at tt).

| figure | limit | result | status |
|---|---|---|---|
| level at 79 mV, tt | 178 to 224 mV | 408.7 mV | missed |
| AM-PM, VGA output | at most 1 deg | 5.31 deg (tt) | missed |
| spread, 25 to 250 mV | at most 2 dB | 20.0 dB (ff_hot) | missed |
| HD3 at 250 mV | at most 1 % | 14.9 % (ff_hot) | missed |
| slicer AM-PM, 100 to 200 mV | at most 2 deg | 1.35 deg (ss_cold) | met |
| phase under 1 MHz AM | at most 2 deg | 2.59 deg (ss_cold) | missed |
| duty over mismatch | 45 to 55 % | 47.2 to 54.0 % | met |
| slicer hysteresis | at most 1 mV | 0.024 mV (ss_cold) | met |
| supply current, tt | at most 2.5 mA | 1.68 mA | met |

Every missed row stands in `signoff/pending` with its reason.

Every figure above is from the schematic (transistors with estimated wire loads, no layout yet),
simulated by `signoff` in the run that the table names. The full table of every row at every corner,
with the pending rows and their reasons, is in the datasheet.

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
| `xschem/` | the eight leaf cells, netlisted by `make netlist` into `build/netlist/` |
| `spice/agc.spice` | the top level, ports `VDD VSS INP INN IBIAS EN CAR` |
| `benches/` | ngspice testbenches, one per bench of the sign-off |
| `meas/` | zero-crossing phase, amplitude, duty, HD3, settling and hysteresis, run after each bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, the inputs that they use, and the planted faults |
| `docs/` | datasheet, design notes and plots |
| `doc/design_review.rst` | the design review table and the status of each case |

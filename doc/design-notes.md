# Design notes

Each design failure met while building the chain, with its cause and fix. The first-cut sections
below record the first transistor-level cut; the second-cut sections record the rebuild that levels
the chain. Figures are from block testbenches or `signoff sim` runs at the corner named, outside the
sign-off run, unless a section says otherwise.

## vga, first cut


- The common-mode loop first latched with both outputs at 0.41 V. The fixed absorbers could only supply
  the tail current, so the loop found a second equilibrium. The fixed absorbers are sized well below
  Ig/2, so that the controlled part has range.
- HD3 at a quad overdrive of 0.27 V was 2.3 to 2.4 % (tt, gate-driven), against 0.67 % from square law.
  It scaled with amplitude squared and did not depend on Vc or L, so it comes from the short-channel
  device law. The overdrive was raised to about 0.43 V, which gave 0.87 % and halved the gain per volt
  of Vc (16.4 per volt at tt). The gain of 8 that 25 mV needs is not reached yet: 4.45 at Vc = 0.25 V.
- The control pair was in triode at tt (Vds 0.14 V) with VCM_Q too low. The VCM_Q resistor was raised
  from 27.5 to 39 kohm. At ss_cold the control pair still has only 0.16 V (open).
- At ff_hot the fixed absorbers carry too large a share of the tail, so the common-mode loop hits its
  limit and the quad leaves saturation (gain 1.5 at Vc = 0.25 V). Open: the fixed share is to come
  down to about 0.7 Ig/2 with more range on the controlled absorbers.

## squarer and lpf, first cut

- The squared part at 25 mV was 0.24 % of the pedestal with the pair biased well above Vt. A block
  sweep at tt showed that a pair of W/L = 20 at about 3 uA each gives 0.61 % with a law error of
  0.01 dB from 25 to 250 mV; the squarer is still to be resized to that.
- The lpf's AC output sits near -50 dB at the currents of 25 and 79 mV. The likely cause is that the
  output mirror or the inverse-square-root input loses saturation at small filtered current (open).
- The corner read 168.6 kHz at 250 mV and tt because the diode's 1/gm adds to R; R is to come down by
  about 12 %.
- The filter corner cannot be held in 150 to 250 kHz at every crossing of passives and temperature.
  Every allowed kit resistor has a positive temperature coefficient (res_high_po +5.1e-4/K,
  res_generic_po +8.9e-4/K, res_generic_nd +1.4e-3/K, res_generic_pd +1.3e-3/K, from the kit's model
  files and a DC run at 0, 27 and 70 C), so no series pair is flat over temperature, and the process
  spread of res_high_po and MIM alone is about 1.70:1 against the 1.67:1 window.

## slicer, first cut

- The differential-to-single-ended stage had its gates crossed, so OUT was in antiphase with INP. The
  gates were swapped.
- With input L = 0.25 um and loads 2.4/1.8 um, swapping the load widths gave only 0.045 mV of
  hysteresis, because output conductance outweighed the regeneration margin. With input L = 0.5 um and
  loads 4.8/3.6 um the swap gives 3.85 mV at tt and 7.8 mV at ss_cold, and the AM-PM improved from 1.52
  to 1.17 degree. At ff_hot the swap still gives 0.05 mV (open).

## vga, second cut

The second cut sinks the steering currents with single devices (MC1, MC2) mirrored from a replica
control pair outside the stack, biases each quad pair's gates from its own replica device, and closes
the output common mode with a slow loop on part of the absorbers. Figures are from the vga and cm_loop
benches (`signoff sim`, schematic, no mismatch samples) unless a scratch run is named.

- The output conductance fell 7 % with steering and moved the output pole from 94 to 88 MHz, which
  gave 1.6 degree of AM-PM (scratch `.ac`, tt). The on-pair's sources dropped 90 mV at the top of the
  range, and the output conductance of these short devices follows gm. Each pair's gates now get
  their own DC bias from a quad device at that pair's current on a common source node ZQ, so both
  sources stay at ZQ at every Vc. The phase change across the range fell to 0.01 to 0.3 degree.
- Split gate bias broke the Cgd cancellation of the quad and added about 25 uS of output conductance
  that depended on gain. 6.5 fF MIM neutralisers from each gate to the opposite output restore it.
- A PMOS replica control pair did not fit at ss_cold (VCM_C 0.34 V, VCN 0.09 V, pair in triode). It
  was replaced by an NMOS replica pair with lvt PMOS mirrors.
- The common-mode loop ran out of range at ff_hot (output CM 1.40 V against a 1.36 V reference, the
  amplifier's output device in triode), and at ss_cold the device driving the controlled absorbers was
  in triode. VREF is now taken from ZQ rather than VDD, the fixed absorbers carry a larger share, and
  the controlled absorbers are wider.
- The common-mode loop had 12.6 degree of phase margin at tt with a 20 MHz unity-gain frequency: the
  open-loop output CM impedance falls from 16 to 5 kohm between 100 kHz and 10 MHz with its phase near
  -25 degree. The unity-gain frequency was lowered to 0.6 to 1 MHz (1 uA tail, 330 kohm degeneration,
  10 pF dominant capacitor): 66 degree at tt, 73 at ss_cold, 61.7 at ff_hot.
- HD3 at 250 mV was 1.26 % at ss_cold, with the gate-side HD3 only 0.006 %, so the quad set it. The
  gate division went from 0.58 to 0.50 and the top of the control range from 0.35 to 0.38 V: 0.81 %.
  A narrower quad (W = 20 um) also cured HD3 but raised the AM-PM at ff_hot to 1.04 degree.
- The headroom of MRT (ff_hot, 95 mV) and MPG1 (ss_cold, 95 mV) was short of 100 mV. The MTD reference
  was widened so MRT runs at lower density, and ZQ was lowered (RZ 14 to 12.5 um).
- The vga bench's `compose` read a list of negative phases as a subtraction; each value is now
  parenthesised.

## squarer, lpf and invsqrt, second cut

Figures are from the lpf bench (`signoff sim`, schematic, no mismatch samples) unless a scratch run
is named.

- The filter corner had no value at ss_cold: the subtracting PMOS mirror (pfet_01v8, L = 2 um) needed
  1.37 V of Vsg there, which left the output NMOS mirror in triode. The subtraction now uses lvt PMOS
  devices and holds the reference branch's drain at the IF node's voltage with an amplifier, so both
  branches see the same Vds at every IF. The pedestal residual at 25 mV is -0.0019 % (tt), -0.0067 %
  (ss_cold) and +0.0037 % (ff_hot) of the pedestal.
- That amplifier first oscillated (IF swinging +-2 uA at tt, 79 mV): the output mirror shares its gate,
  and the IF node's voltage follows the output current through the inverse-square-root input, which
  closes a positive loop. A dominant pole at the shared gate (1.8 pF to VDD), a 0.5 uA tail and no
  Miller capacitor cured it.
- The amplifier's offset was 4.9 mV because its load ran at another current density than the mirror.
  The load was resized: under 1 mV.
- At ss_cold the IF node latched at 1.31 V with the amplifier's input pair in triode (`.ac` gain -63 dB,
  no corner). The mirror was widened to W = 16 um, which raises its gate by 0.18 V.
- A 1 ns maximum step overstated the squared part at 25 mV by about 19 % (0.5 ns: 10 %, 0.1 ns:
  1.5 %). The lpf bench uses 0.1 ns.
- The VCN output mirror, in weak inversion at L = 1 um, drifted 9.6 % over the range. L = 8 um NMOS
  and L = 2 um PMOS bring it to 3 to 6 %.
- At ff_hot, 25 mV sat at 0.85 of the ceiling; the ceiling reference was raised to 4.5 IR.
- The inverse-square-root loop constant Iout^2 IF / Ir^3 read 4.19 at tt, 3.19 at ss_cold and 5.31 at
  ff_hot against 2.52 from the W/L ratios (scratch DC runs of invsqrt alone, IR = 1 uA, IF = 0.5 uA).
  The cause is drain-induced barrier lowering in the L = 0.5 um loop devices: the stacked diodes run at
  Vds = Vgs (about 0.33 V) while MX ran at about 1.2 V and MY at about 1.0 V. Holding those two drains
  near the diodes' Vds with ideal sources gave 2.27, 2.10 and 2.47. MX and MY now have cascodes (MXC
  with its gate one diode above e, MYC with its gate at e), and the constant stays within 3 % over the
  corners at 60 nA, 0.6 uA and 6 uA.
- The fourth diode that biases MXC did not fit at ss_cold (0.14 V left for the Ir source). The stacked
  diodes were made twice as wide, and the fourth four times wider again.
- The Ir mirror (W = 2 um into W = 0.58 um) gave 0.293 to 0.380 of IR over the corners against 0.29,
  from the narrow device and unequal Vds. It is now made of equal W = 4 um, L = 4 um units, 7 in and 3
  out: 0.415 to 0.464 against 0.429.
- With L = 1 um output mirror devices the law read 2.14 dB at tt: in weak inversion their Vds
  mismatch moved the Vc/Iout ratio 20 % over 10:1 of Iout. L = 4 um leaves 3.5 %.
- In the chain, the IF node ran up to VDD whenever the squared current was zero (disabled state, or
  the operating point of a transient, whose carrier starts at zero). The lpf's hold amplifier then
  rails, and the node came back only at the squared current of the input (about 50 nA at 25 mV), so a
  chain_range coarse run at 25 mV ended at the ceiling (Vc 0.80 V against 0.27 V). Two stacked nfet
  diodes now clamp IF near 1 V (0.2 to 0.4 nA of leakage at the 25 mV operating point over the
  corners, under 1 % of its IF), and the chain benches take their operating point with EN high.
- MX (W/L 224) and MY, MZ (W/L 200) loaded the IF node with about 0.3 pF, which slowed the response at
  the smallest IF and added to the ff_hot law error (1.44 dB). Halving MX and MY, MZ (Rc from 95 to
  269 um to keep the scale) brought the law at ff_hot to 1.18 dB and at tt to 0.59 dB.

## The chain, second cut

- The first chain runs at tt read 286 mV at 25 mV input against 217 mV at 79 mV (scratch copies of
  chain_range, Rc = 76 um on the earlier inverse-square-root cell). The coarse run started with EN low,
  so the IF node started at the rail and was still coming down at the end of the 7.5 us run, with Vc at
  its 0.80 V ceiling. With the operating point taken with EN high and the IF clamp in the lpf, the
  coarse run ends at Vc 0.278 V and the fine run holds 0.280 V.
- The scale was set by Rc: 90 um gave 188.8 mV at 79 mV (`signoff sim ... chain_range --corner tt`),
  95 um is kept for the middle of the level window. With it, chain_range met ampm, spread, hd3, level
  and headroom at tt, ss_cold and ff_hot (runs of 19:26 to 19:42: spread 0.84 dB at ss_cold and 0.66 dB
  at ff_hot, AM-PM 0.20 and 0.41 degree, level 167 and 209 mV at 79 mV).

## vga, split for layout

- The vga leaf held the quad and its loads together with the sinks, the replica control pair, the
  gate-bias replicas and the common-mode amplifier, 34 devices in all. It is now two leaves: `vga`,
  the core that is drawn (quad, neutralisers, Ro and both absorber pairs), and `vga_ctl`, which stays a
  schematic. The sink-to-quad wiring (SP, SN) got an estimated 5 fF each. After the split, chain_range
  at tt read what the last sign-off run read there (195.6 mV at 79 mV, AM-PM 0.242 against 0.241
  degree, headroom 229.9 mV; `signoff sim` run of 22:10), and the vga bench at tt read gain_max 10.53
  and AM-PM 0.415 degree.
- An extracted netlist renumbers its devices, so the headroom figures could no longer name the quad
  and absorbers by instance. The vga and chain_range benches now read Vds and Vdsat from probe copies
  (`benches/probe_core.inc`): kit devices of the core's sizes, held by controlled sources at the core's
  terminal voltages, which draw nothing from the core's nets. They gave the same margins as the
  devices themselves (217.8 and 180.1 mV in the vga bench at tt).

## vga, drawn

The core is drawn by `layout/vga.tcl` (Magic, the kit's device cells only). Each quad pair sits in
its own p-well in one deep n-well: MQ1 MQ2 MQ2 MQ1 with dummies at both ends, and the second pair
turned by 180 degrees, so the outputs read N P P N and P N N P. The OUTP and OUTN straps are equal and
cross the same gate fingers. RLP and RLN alternate over eight rows with a dummy row at each end, MB is
drawn C D D C and MA in two rows (B A over A B). The quad went from 5 to 4 fingers, MA from 19 to 20 and
MB from 6 to 8, so that each device splits into two equal halves. W and L are unchanged.

- LVS first found two res_generic_po where the schematic has res_high_po. Magic's DRC had switched its
  output style, and the GDS written after it lacked the high-resistance implant. The script now
  writes the GDS first (`cif ostyle gdsii`), then checks DRC.
- Magic's DRC flagged capm.11 (the neutraliser's via stack too close to its plate) and LU.3 (p-diffusion
  more than 15 um from an n-tap in the middle of the MA rows). The via moved, and an n-tap strip now runs
  between the MA rows.
- The first extraction gave OUTP 84.55 fF against OUTN 82.49 fF (about 0.3 degree by the paper's
  eq. 7). With 3 fingers per half, each MB half ended in a drain, and in the C D D C row the OUTP ends
  faced VDD sources while the OUTN ends faced each other. With 4 fingers per half both ends are sources:
  83.08 against 82.84 fF (`signoff extract signoff/vga.toml vga`).
- On the extracted core the vga bench read AM-PM 0.715 degree at tt, 0.070 at ss_cold and 0.771 at ff_hot
  (`signoff sim signoff/vga.toml vga`), against about 0.4 on the schematic. The drain contact columns
  couple to each device's own gate fingers, about 1.1 to 1.3 fF per device that the neutralisers
  do not cancel. In scratch copies of the extracted netlist at tt, AM-PM fell to 0.34 degree with the
  neutralisers at 1.8 um and 0.04 degree at 1.9 um. The architecture's estimate that a strap crossing a
  gate line (about 1 fF) moves AM-PM by under 0.1 degree is too low by about three: the drawn core
  moves by about 0.33 degree per fF of drain-gate imbalance at tt.
- The neutralisers were swept on the extracted core at the three corners (vga bench, AM-PM as the
  25 mV phase minus the 250 mV phase, positive when under-neutralised):

  | CN side (um) | tt | ss_cold | ff_hot | worst |
  |---|---|---|---|---|
  | 1.75 | +0.315 | -0.397 | +0.587 | 0.587 |
  | 1.78 | +0.229 | -0.505 | +0.525 | 0.525 |
  | 1.80 | +0.169 | -0.580 | +0.482 | 0.580 |
  | 1.85 | +0.013 | -0.777 | +0.370 | 0.777 |
  | 1.90 | -0.155 | -0.989 | +0.249 | 0.989 |

  1.78 um is kept. ss_cold and ff_hot stay about 1 degree apart at any size, because the MIM moves
  with the kit's capacitor corner (+23 % at high, -20 % at low, about 1.5 fF here) while the
  drain-gate capacitance that it cancels does not. The specification's 0.5 degree stretch needs a
  neutraliser that tracks the quad's own capacitance, such as off quad fingers cross-coupled, and is
  not reached by sizing.
- Magic extracts every finger as a device, 82 in the core instead of 8, and a chain_range run at tt
  took about 10 minutes on a loaded machine instead of 5.5. The benches now simulate the extraction
  with its fingers merged (`layout/merge_fingers.py`, run by `make pex`): fingers of one model, length
  and width that join the same nets become one device with nf fingers and the summed width, junction
  areas and perimeters, on the nets where they sit, and shorted dummies are dropped. Every wiring
  capacitor is kept. The same run then took about 7 minutes.
- The first whole run of `signoff/vga.toml` listed every leaf that the vga bench instantiates, and
  the kind-analog spec check failed vga_ampm because those leaves have no layout ("met on the
  schematic"). The configuration now lists only the drawn leaf and gives the bench's fixture (bias,
  input network, control, squarer and slicer load, all schematics) through `[spice] include`. The
  row then read 0.227, 0.514 and 0.529 degree at tt, ss_cold and ff_hot on the merged extraction
  (`signoff run signoff/vga.toml --only spec` of 00:37).

## The chain, third cut

- A 20 us run of chain_start at tt showed the output at 25 mV swinging between 140 and 200 mV with a
  period of about 1.1 us, long after it had levelled. The same deck on the committed schematics with
  the operating point taken with EN high gave 171 to 195 mV (scratch runs). The 0.6 us fine window of
  chain_range could not see it. Opening the VGA's common-mode loop, or feeding the squarer from an ideal
  copy of the pin signal around VCM_IN, left it in place. Feeding the squarer around a fixed voltage
  removed it. Cause: the squarer's pair takes the pins' common mode through its coupling capacitors, and
  its replica does not, so a common-mode ripple of 1 mV moves the pedestal by about 0.7 %, as much as
  the squared part itself at 25 mV. Which path carries Vc's motion back to the pins and VCM_IN (the
  quad's gate bias follows Vc through its replica, and the output common mode moved by 20 mV) was not
  traced further. Fix: the replica's gate now takes 0.9 pF from each pin, so the pins' common mode moves pair and replica alike while the carrier
  cancels at the replica's gate. The scratch run then held 184 to 187 mV from 4 us on.
- chain_range now checks that the levelled state holds still: the coarse run writes Vc's mean over
  four 0.5 us windows at its end, and the post fails when they differ by more than 1 % (figure
  `vc_wander_pct`).
- The chain benches' first coarse run started with the filter capacitors forced to 0 V by their
  `.ic` (whose parameters start at 0), so at 25 mV, the first level, Vc was still falling by 7 % over
  the last 2 us of the coarse run and the new check refused the run. The decks now take an operating
  point first and start the filter from it: Vc then moved by 0.4 % over those 2 us at tt.
- With the drawn core and the larger bias mirrors, the level at 79 mV read 180.2 mV at tt, 2 mV inside
  level_tt. Rc went from 95 to 104 um: 169.8 mV at ss_cold and 214.9 mV at ff_hot (`signoff sim` runs
  of 00:07, extracted core), with AM-PM 0.78 and 0.80 degree there.
- Start-up from EN took 14.6 us at tt (`signoff sim` of 22:14, 20 us window). The common-mode loop
  was the cause, not the control path: with EN low, CY charges to VDD, and the loop's 1 uA tail slews
  it at 0.1 V/us, so MX holds PC low and the controlled absorbers pull both outputs to VDD for 10 us.
  Two slew aids were added in vga_ctl: a PMOS that conducts only when MID is about 0.4 V over VREF, and
  an NMOS that conducts only when it is 0.4 V under, each mirrored four times onto CMO. Both are off in
  the levelled state. In the scratch run the loop settled in 1.5 us and the output reached its level
  at 5 us at 25 and 250 mV. With them, and the squarer's fix above, chain_start read 6.45 us at tt,
  7.35 us at ss_cold and 5.53 us at ff_hot (`signoff sim` runs of 00:08 to 00:20, extracted core), and
  the row startup is met.

## Schematic against extracted

The same tree was run with the core's schematic (`--schematic`; the drawn leaf carries no wire-load
estimate any more, so this is the core with no wiring at all) and with its merged extraction, the
rest of the chain being schematics in both. The extraction adds about 83 fF to each output (wiring
and drawn junctions), which lowers the gain at 40 MHz by about 13 %.

| figure | corner | schematic core | extracted core |
|---|---|---|---|
| chain_range level at 79 mV | tt | 227.2 mV (over level_tt) | 197.0 mV |
| chain_range AM-PM | tt | 0.42 deg | 0.40 deg |
| chain_range spread | tt | 0.49 dB | 0.43 dB |
| chain_range HD3 at 250 mV | tt | 0.52 % | 0.44 % |
| chain_range headroom | tt | 209.7 mV | 211.6 mV |
| vga gain_max | tt, ss_cold, ff_hot | 11.14, 11.92, 9.37 | 9.69, 10.41, 8.17 |
| vga AM-PM | tt, ss_cold, ff_hot | 0.19, 0.83, 0.11 deg | 0.23, 0.51, 0.53 deg |

Schematic figures are `signoff sim ... --schematic` runs of 01:08 to 01:19 on commit 7a6ef48; the
extracted figures are the clean-clone CI run of that commit (chain_range in `signoff/agc.toml`, the
vga bench in `signoff/vga.toml`). The level moved most: Rc was set on the extracted core.
The neutralisers are sized for the drawn core, so the schematic core is over-neutralised at
ss_cold (0.83 degree) and AM-PM there is better extracted.

A whole schematic run for the datasheet (`make schematic`'s commands: every bench of signoff/agc.toml
with `--schematic`, 2026-12-23 03:09 to 04:36, the model bench from 04:23, and the vga bench of
signoff/vga.toml), on the working tree that became commit a116a3e (route estimates included; the
fixtures of the lpf and slicer benches were moved into shared files later, with the same figures):
level_tt reads 225.9 mV,
over its 224 mV (the extracted core is the sign-off's, and Rc was set on it); every other row measured
at the corners is met but the three pending ones and the stretch AM-PM (0.88 deg at ss_cold). Two of
the ten mismatch samples gave no figures: sample 7 at 44 mV (Vc 0.326 to 0.302 V over the last 2 us,
7.76 %) and sample 9 at 79 mV (13.75 %). Both are samples whose pedestal error holds Vc at its ceiling
at 25 mV (and 44 mV in sample 9); at the next level the squared part only just exceeds that error, the
filtered current is a few nA, and Vc leaves the ceiling slowly. The cause is the one of the pending
row ampm_mismatch; duty_mismatch and spread_mismatch have no figure in those two samples of that run.

## Rows still missed, with their attempts

Each attempt below is a change to the circuit and the figure that the row's bench gave after it.

ampm_mismatch (1 degree over the 10 samples at tt, chain_range) and headroom_mismatch_ss_cold (100 mV
over the 10 samples at ss_cold, vga bench). The last sign-off read 1.85 degree (sample 7) and 46 mV
(sample 1). Sensitivities to a 1 mV gate source on each device, scaled by the kit's mismatch
coefficient over the root of W L (scratch runs, schematic core), gave:
- The VGA's phase change over its gain range had a sigma of 0.61 degree, mostly from the output common
  mode (sigma 54 mV at about 0.01 degree per mV): the common-mode amplifier's lvt loads MCL1 and MCL2
  (28 mV each, the input pair being degenerated and the loads not), the VREF chain MN0, MIBP, MPD and
  MRF (16 to 21 mV each), and the sink diodes MD1 and MD2 (0.22 degree). The same common-mode error set
  the absorbers' margin at ss_cold (sigma 63 mV).
- The squarer and filter pedestal error has a sigma of 278 nA against a squared part of 55, 169 and
  544 nA at 25, 44 and 79 mV (filter MP1 and MP2 124 nA each, MD1, MM1, MD2 and MM2 84 nA each, squarer
  M1 to M4 68 nA each). In many samples Vc therefore sits at its ceiling at 44 or even 79 mV, where an
  output of 400 to 600 mV moves the VGA's phase by 0.7 to 1.0 degree even without mismatch, and the
  core's untrimmed output offset (sigma about 50 mV) can exceed the output at the lowest levels.
1. Bias mirrors and MPD at four times the area, MRF at L = 4 um, degenerated common-mode loads (RLD1,
   RLD2), MPL, MPS and MPG twice as wide, MD1 and MD2 twice the area: common-mode sigma 54 to 27 mV,
   phase-range sigma 0.61 to 0.35 degree (scratch sensitivities). In the chain (extracted core, a run
   cut at 141 mV by its time limit) sample 2 read 1.30 degree with 44 mV at the ceiling.
2. Attempt 1 with RV (twice RREF) from VDD to VREF, so the output common mode follows the supply
   (1.04, 1.09 and 1.14 V at ss_cold, tt and ff_hot): small-signal phase range over Vc 0.03 to 0.38 V of
   0.34, 0.33 and 0.33 degree at ss_cold, tt and ff_hot, against 0.71, 0.50 and 0.47 before.
   headroom_mismatch_ss_cold is met at 136.0 mV (sample 6, MA1; 136 to 210 mV over the samples,
   `signoff sim ... vga --corner ss_cold --samples 10`). ampm_mismatch read 2.7 degree (sample 8, 79 mV
   at the ceiling, 622 mV out) over 25 to 141 mV, in a run cut by its time limit; samples 4, 6 and 7 gave
   no value because the output offset exceeded the output at the low levels. The pedestal floor sets it.
   With the filter mirrors at 16 times their area (scratch DC), the pedestal sigma would be 152 nA,
   and the squarer would then set it at 139 nA.
3. The squarer's replica coupled to the pins' common mode, the start-up slew aids, the neutralisers
   resized for the drawn core and Rc at 104 um, with the chain's output crossings taken at its own
   mean (sample 7's offset of -172 mV exceeded its 111 mV carrier at 25 mV, and left no figure
   before): 3.64 degree at sample 6, 1.37 at sample 8, 1.01 at sample 5 and 0.27 to 0.96 degree in the
   other seven; headroom_mismatch_ss_cold 146.2 mV (clean-clone CI run of 7a6ef48). Sample 6's 79 mV
   level read 595 mV with Vc at its ceiling, and that run's operating point came from ngspice's
   transient fallback after gmin and source stepping failed, so its figure is not trusted as a design
   value. The row stays pending: the pedestal floor is the cause that analysis found, and the filter
   mirrors at about 16 times their area are the next step.
   With the top-level route estimates added (no change to any mismatched device), the clean-clone CI
   run of a116a3e read 1.36 degree at sample 8, 1.01 at sample 5 and 0.27 to 0.96 degree in the other
   eight; sample 6 took a proper operating point this time and read 0.60 degree.
4. The control path over mismatch (section below): pedestal sigma 34 nA, and every part leaves Vc's
   ceiling below 44 mV. Sign-off run of the sources of 049a6d7: 1.311 degree at sample 2, 0.27 to
   0.91 degree in the other nine. The pedestal is no longer the cause (attempts 5 and 6 below).
5. Cause of sample 2, from scratch runs of its own chain_range deck (same seed and instance order,
   so the same part) with Vc driven by an ideal source and an `.ac` at 40 MHz at each Vc: with Vc set
   for 200 mV out at each level (a perfect control path) the VGA alone moves 1.20 degree over 25 to
   250 mV (the typical part 0.41); with the Vc that its control path gave, 1.67 degree in `.ac`. So the
   VGA's own phase over gain, not the control, sets it: from a gain of 2.7 to 8 its phase falls 1.06
   degree behind (typical 0.40). Setting each device's threshold shift of that part back to zero in
   turn gave the shares of that excess: the steering sink diodes MD1 and MD2 +0.12 degree each, the
   control pair's reference MTD +0.115, a quad device of pair 2 +0.08, MPL1 +0.08, MRT +0.07, MPG1
   +0.07, MC2 +0.05, MPL2 -0.09. On the typical part, a 1 mV shift on each device scaled by the kit's
   sigma gave a sigma of 0.26 degree for the phase at a gain of 8 against a gain of 2.5 (MD2 0.16, MQR1
   0.075, the common-mode loads MCL1 and MCL2 0.075 each, MTD 0.06, MD1 0.06). At the top of the range
   the off pair carries 3 to 4 % of the tail and its sink diode 1.4 uA, in weak inversion, so a
   millivolt in that branch is several percent of the off pair's current, and the phase at the top
   follows that current (design review T3).
   First try: MD1, MD2, MC1 and MC2 at L = 1 um with twice the area, MTD and MRT at L = 4 um, MCL1 and
   MCL2 at W 8 L 4 um. Over the 10 samples the worst fell to 0.993 degree (sample 10; sample 2 0.72),
   but the typical part rose from 0.33 to 0.55, ss_cold from 0.83 to 1.18 and the common-mode loop's
   margin fell to 51.4 degree at ff_hot (`signoff sim signoff/agc.toml chain_range` and `cm_loop`,
   scratch output folders). The longer sinks removed much of the typical part's lag at the top of the
   range, which at tt and ss_cold had been offsetting a lag at the bottom: at the same output level the
   chain lags 0.37 degree more at 250 mV than at 25 mV beyond what `.ac` predicts (block fixture with
   an ideal Vc, transient at tt). That bottom lag is the quad's own large-signal transfer: it did not
   move with the squarer taken off the pins, the slicer replaced by capacitors, 300 fF more on the
   quad's source nodes (+0.03 degree), 20 pF on the sink gates, or the quad model's charge partition
   set to 0, 0.5 or 1. Taken back. Also tried in `.ac` on the ten parts and dropped: a 30 uA floor in
   each tail from the reference (sample 2 still 1.09 degree, top gain 8.4), and the output common mode
   moved by +-20 mV (sample 2 1.31 or 1.08 degree, other samples worse the other way); the
   gate-bias replicas at four times the width and the same current put the quad sources at 0.17 V.
6. Matching without a change of length or of the typical curve: MTD and MRT at L = 4 um (same W/L),
   MD1 and MD2 at three times the area (W 16.8 um, L 0.5 um) with MC1 and MC2 at three times (W 480 um),
   the gate-bias replicas MQR1 and MQR2 at four times the width with four times their current (MPG1 and
   MPG2 at W 256 um, RZ at L 3.3 um so that the quad sources stay at 0.36 V). In `.ac` the typical part
   keeps its curve (0.41 degree) and sample 2 falls from 1.20 to 0.86 degree. In the chain
   (`signoff sim signoff/agc.toml chain_range --corner tt --samples 10`, VGA core extracted, 00:27 to
   00:35 UTC on 2026-12-24): 0.30 degree at tt, 0.909 degree worst over the 10 samples (sample 2;
   sample 10 0.863, the rest 0.23 to 0.70). At the other corners (same kind of run): ss_cold 0.875
   (0.829 before), ff_hot 0.616 (0.686), ss_hot 2.18 (2.31, still pending); cm_stability 62.2 to 76.5
   degree, settle 3.58 us at ss_cold, vga_ampm 0.29, 0.37 and 0.53 degree at tt, ss_cold and ff_hot.
   The tail runs 6 % above its old current (1.36 mA at Vc 0.1 V in a scratch operating point: the
   reference pair's tail MRT carries 2.7 % more and the sink mirrors 3.4 % more; the device effect
   behind each was not traced) and the replicas take 58 uA more: idd
   2.07 mA at tt (1.92 before). In the signoff run of the sources of 283eade (with the start-up change
   below): 0.914 degree worst (sample 10; sample 2 0.864), tt 0.297, ss_cold 0.873, ff_hot 0.660.
   Met, with 0.09 degree to spare; the row is no longer pending. What is
   left is the off pair's weak inversion at the top of the range, which the next issue's VGA work
   (design review T3, K1) removes at its cause.

settle (4 us, chain_step), missed at ss_cold only. The slowest case is the step down from 79 to 25 mV,
where the filter needs 3.55 time constants (3.6 us at 158 kHz) and the IF node's response at its
smallest current adds the rest.
1. Second cut as built: 4.28 us at ss_cold (3.68 us at tt, 3.03 us at ff_hot). The window was too
   short at first: after the step down to 25 mV the output was still rising at its end (0.11 dB), so
   the post refused the run; the window now runs 8.5 us past the second step.
2. MX, MY and MZ of the inverse-square-root cell halved (less capacitance on IF), Rc from 95 to 269 um:
   4.35 us. This also moved the 25 mV level in chain_range to 270 mV at tt and 283 mV at ss_cold, and
   was taken back.
3. Quad gate bias resistors from 200 to 100 kohm (faster re-bias of the gates after a change of Vc),
   with attempt 2: 4.33 us. Taken back with attempt 2.
4. With the squarer's common-mode fix, the start-up slew aids, Rc at 104 um and the benches' coarse
   runs started from the filter's operating point: 3.63 us at ss_cold, 3.03 us at tt and 2.43 us at
   ff_hot (clean-clone CI run of 362b6b7). Met; the row is no longer pending. Which of these changes
   made the difference was not separated.
Cause found before attempt 4: the filter itself takes 90 % of the budget at ss_cold, and R C spreads 1.52:1 between ss_cold
(158 kHz) and ff_hot (240 kHz), so the corner cannot rise at ss_cold without leaving the 250 kHz limit
at ff_hot. The next step is a filter whose R tracks C over process, or a faster IF node (a low-impedance
IF input with a fixed voltage, which would also cure the start-up below).

startup (10 us, chain_start), not measured at first: at 25 mV the output was not within 1 dB of its
final level at the end of the 14 us window.
1. First cut of the second round (earlier inverse-square-root cell, no clamp): 4.98 us at tt and
   5.75 us at ss_cold, no value at ff_hot, where the IF node fell from 2.05 V to 0.76 V over 13 us with
   Vc at its ceiling; in a 30 us scratch run the output stayed within 1 dB from 5.85 us.
2. IF clamp (two nfet diodes) and the cascoded loop: at tt the lpf's hold amplifier takes about 5 us to
   slew its 1.8 pF from the disabled state, the IF node overshoots to 1.32 V and then falls at about
   0.1 V/us at the 25 mV squared current (about 50 nA on 0.5 pF); the output reaches its level after
   about 11 us (scratch run of the chain_start deck).
3. Hold amplifier tail raised four times, alone and with its capacitor cut to a quarter: the IF node
   latched at 1.70 V with the amplifier's output at 1.0 V and Vc at its ceiling for the whole window
   (scratch runs). Taken back.
The cause given then (the IF node and its hold amplifier) was only part of it. A 20 us run with the
nodes saved showed the control path settled by 5 us while the output stayed small until 10 us: the
common-mode loop's slow slew from the disabled state held both outputs at VDD (third cut, above).
4. Slew aids on the common-mode loop, with the squarer's common-mode fix: 6.45 us at tt, 7.35 us at
   ss_cold, 5.53 us at ff_hot. Met; the row is no longer pending.

law (1 dB, project row), missed at ff_hot: Vc A rises 1.44 dB from 25 to 250 mV there (0.86 at tt, 0.63
at ss_cold). The squarer and lpf lose 16 % of IF/A^2 from 25 to 250 mV at ff_hot (about 0.74 dB), and
the inverse-square-root cell adds about 0.7 dB of its own.
1. First round: 1.058 dB. 2. Cascoded loop, equal-unit Ir mirror, L = 4 um output mirror: 1.44 dB.
3. MX and MY, MZ halved (settle attempt 2): 1.18 dB, taken back because of its 25 mV level.
4. The control path over mismatch (pedestal subtracted ahead of the filter, degenerated squarer, held
   filter diode; section below): 0.37 dB at tt, 0.52 at ss_cold, 0.43 at ss_hot, 0.70 at ff_hot
   (`signoff run signoff/agc.toml` on the sources of 049a6d7). Met; the row is no longer pending. The
   330 ohm common-source degeneration of the squarer now offsets the inverse square root's rise.

lpf_corner_crossing (150 to 250 kHz at 0 and 70 C at every corner): 251.5 kHz at ff_hot and 0 C
(150.7 kHz at ss_cold and 70 C), a spread of 1.669:1 against the 1.667:1 window, already centred
(geometric mean 194.7 kHz against 193.6 kHz). Figures from `signoff sim signoff/agc.toml lpf --corner
ss_cold,ff_hot --at temp=0,70` (schematic) unless marked scratch.
Cause, from the kit's models: res_high_po is 325 ohm/sq +45/-48 (+13.8/-14.8 %) with tc1 +0.514e-3/K,
partly offset by the poly width at the fet corner (+-3 % at W = 0.35 um); cap_mim_m3_1 is
2 fF/um2 +-11.5 % with dw +-0.095 um and no tempco. Process alone gives 1.596:1 (ff_hot against ss_cold
at one temperature), the resistor's tempco 1.037:1 over 0 to 70 C, and the diode's 1/gm (about 5 % of
the series resistance) 1.014:1 between 25 and 250 mV. res_generic_po has the larger tempco
(+0.89e-3/K); res_xhigh_po (negative tempco) is excluded by the project's rules.
1. Gate-oxide filter capacitor (nfet_01v8_lvt, W = L = 13.2 um, Vgs about 0.9 V, 7.5 fF/um2, within 1 %
   over corners and 0 to 70 C in the kit) in place of each MIM: 177.5 to 230.2 kHz (margins 18 % and
   8 %), lpf_corner 184.4 to 222.2 kHz, law 1.442 dB at ff_hot (1.443 before), settle 3.80 us at ss_cold
   (4.28 before), am_phase 1.77 deg at ss_cold (1.69 before). Taken back: the specification puts the
   filter on cap_mim_m3_1, and the kit holds the oxide thickness fixed at its corners, so the gate
   capacitor's spread is understated there (the kit's unused corner values are +-3.6 %).
2. R against C at the same R C (scratch, 25 and 250 mV): R 285, 427, 570, 855, 1140 um with MIM 36.9,
   30.1, 26, 21.2, 18.4 um gave spreads 1.679, 1.671, 1.669, 1.669, 1.672:1. A larger R cuts the
   diode's share but adds the MIM's dw and the resistor's substrate capacitance; 570 um sits at the floor.
3. Filter mirror devices MD1, MM1, MD2, MM2 from W = 1 to 4 um (diode 1/gm halved) and MIM 26 x 26.06 um
   to centre: 150.72 to 248.87 kHz, met by 0.5 % at each end; law 1.399 dB at ff_hot, 0.749 at ss_cold
   (0.623 before); but the pedestal residual at 25 mV rose from 0.003 % to 0.04 to 0.056 % (budget
   0.02 %, design review V2), MM1's gate grew to about 4 % of the filter capacitance (plan: 2 %), and
   settle stays at the ss_cold corner of 157 kHz. Taken back.
The row is out of reach with res_high_po and cap_mim_m3_1: their process and temperature floor
(1.596 x 1.037 = 1.655:1 with the diode's share removed) leaves under 0.4 % at each end even when
centred, before mismatch. Attempt 1 is the design that meets it, and it needs the filter off MIM.
4. The new filter (section "The control path over mismatch"), whose diode's gate is driven by a
   follower, so that its 1/gm no longer adds to R: 151.1 to 247.8 kHz over every corner's R and C at
   0 and 70 C (ss_cold at 70 C and ff_hot at 0 C), met by 0.7 % and 0.9 %; lpf_corner 151.1 to
   239.3 kHz (`signoff run signoff/agc.toml` on the sources of 049a6d7). Met; the row is no longer
   pending. What remains of the spread is the resistor and MIM's process and the resistor's tempco.

## Fifty mismatch samples

### With the output common mode's reference current following 1/R

`make mismatch50 MISMATCH_JOBS=8` on the sources of commit c665e28, 09:25 to 09:45 UTC on
2026-12-25 (same bench and samples as below; the new devices in vga_ctl move the draws of the slicer,
squarer, filter and inverse square root, see "The quad's drain-source voltage over the R corner"):
every sample levelled at every level. AM-PM worst 0.958 deg (sample 27), median 0.245, none over
1 deg. Spread worst 5.35 dB (sample 4), median 1.65 dB, 17 of 50 over 2 dB. Level at 79 mV 158.7 to
255.6 mV, 11 outside the tt row's 178 to 224 mV, none outside 141 to 283 mV. Duty 46.17 (sample 7)
to 51.95 %.

### With the slicer's input neutralisers at 1.5 times its Cgd

`make mismatch50 MISMATCH_JOBS=8` on the sources of commit d835fda, 04:14 to 04:35 UTC on 2026-12-25
(same bench and samples as below; the draws can move with the netlist: the stretch spread of the 10
sign-off samples went from 6.17 to 4.22 dB between 5cb567a and 8d3b8b9 with the squarer and filter
unchanged, so a sample number may name another part than in the runs below): every sample levelled at every level. AM-PM worst 0.912 deg (sample
27), median 0.283, none over 1 deg. Spread worst 4.28 dB (sample 4), median 1.88 dB, 23 of 50 over
2 dB. Level at 79 mV 159.8 to 244.3 mV, 7 outside the tt row's 178 to 224 mV. Duty 48.87 to 53.51 %
(sample 7). On 8d3b8b9 (input neutralisers at twice the Cgd, 03:12 to 03:32 UTC) AM-PM reached
1.012 deg in sample 27 (median 0.344); see the section on CAR's phase at the fast crossings.

### With the slicer's first stage at gain 2

`make mismatch50 MISMATCH_JOBS=8` on the sources of commit 5cb567a, 21:49 to 22:10 UTC on 2026-12-24
(same bench and samples as below): every sample levelled at every level. AM-PM worst 0.885 deg
(sample 27), median 0.260. Spread worst 6.17 dB (sample 7), median 2.07 dB, 25 of 50 over 2 dB. Level
at 79 mV 162.8 to 241.4 mV, 10 outside the tt row's 178 to 224 mV. Duty 48.80 to 51.60 % (48.94 to
51.77 % with the first stage at gain 4, whose gain divided the second stage's offset by 4 instead
of 2).

### With the MOS neutralisers

`make mismatch50 MISMATCH_JOBS=8` on the sources of commit 0cf1f9f, 18:05 to 18:20 UTC on 2026-12-24
(chain_range at tt from the levelled state, extracted core, 50 fixed-seed samples; samples 1 to 10
are the sign-off run's): every sample levelled at every level. AM-PM worst 0.888 deg (sample 27),
median 0.260, none over 1 deg (0.913 and 0.43 with the MIM neutralisers, b5c09e8). Spread worst
6.18 dB (sample 7), median 2.07 dB, 25 of 50 over 2 dB. Level at 79 mV 163.0 to 241.6 mV, 10 outside
the tt row's 178 to 224 mV. Duty 48.94 to 51.77 %.

### With the VGA's steering sinks and gate-bias replicas matched

`make mismatch50 MISMATCH_JOBS=4` on the sources of commit b5c09e8, 00:50 to 01:26 UTC on 2026-12-24
(chain_range at tt, VGA core extracted, the other leaves schematics, 50 fixed-seed samples). The
target exited 0: no sample was refused, the largest wander 0.47 % over the last 2 us of a coarse run
(limit 1 %). From `build/mismatch50.md` and the samples' post logs:

| figure | limit | worst | median | samples outside |
|---|---|---|---|---|
| AM-PM, 25 to 250 mV | at most 1 deg | 0.913 deg (sample 15) | 0.428 deg | none |
| spread, 25 to 250 mV | at most 2 dB (stretch) | 6.82 dB (sample 19) | 2.31 dB | 27 of 50 |
| duty | 45 to 55 % | 48.52 to 52.34 % | | none |
| level at 79 mV | 141 to 283 mV (every corner); 178 to 224 mV (tt) | 159.9 to 234.7 mV | | none; 13 of 50 outside the tt row's band |
| output at 44 mV | | at most 280.4 mV | | |

Against the run below (the same control path, the VGA's control before its matching): no sample over
1 deg instead of 2 of 50, the worst 0.913 instead of 1.311 deg and the median 0.43 instead of 0.47;
the spread, level and duty columns, which the control path and the slicer set, moved little (the
tables side by side; the spread's worst sample is still sample 19, at 6.8 dB against 8.5 dB before;
what moved it was not traced).
The spread stays the stretch row's miss. Its worst samples slope over the range one way or the
other (sample 19 from 272 mV at 44 mV to 124 mV at 250 mV, sample 7 from 121 mV at 25 mV to 222 mV
at 250 mV); the pedestal error moves the low levels and an offset of the VGA's zero-gain point would
move the high ones, but their shares were not separated in this run.

### On the control path over mismatch, before the VGA's control was matched

`make mismatch50 MISMATCH_JOBS=7` on the sources of commit 049a6d7, 22:14 to 22:37 UTC on
2026-12-23 (chain_range at tt, VGA core extracted, the other leaves schematics, 50 fixed-seed
samples; 22.5 minutes, 141 minutes of CPU). No sample was refused: all 50 levelled at every level,
the largest wander 0.46 % over the last 2 us of a coarse run (limit 1 %). The target ended with
status 1 because the first 10 samples, which are the sign-off's, include sample 2 at 1.31 deg
(row `ampm_mismatch`). From `build/mismatch50.md` and the samples' post logs:

| figure | limit | worst | median | samples outside |
|---|---|---|---|---|
| AM-PM, 25 to 250 mV | at most 1 deg | 1.311 deg (sample 2) | 0.467 deg | 2 of 50 (samples 2 and 15, 1.228 deg) |
| spread, 25 to 250 mV | at most 2 dB (stretch) | 8.52 dB (sample 19) | 2.30 dB | 28 of 50 |
| duty | 45 to 55 % | 48.50 to 52.29 % | | none |
| level at 79 mV | 141 to 283 mV (every corner); 178 to 224 mV (tt) | 160.4 to 236.6 mV | 194.6 mV | none; 15 of 50 outside the tt row's band |
| output at 44 mV | | at most 292.6 mV | 200.8 mV | |

Against the run on the old path (below): no sample is refused (4 were), AM-PM exceeds 1 deg in 2
samples instead of 10 of 46, the median spread fell from 5.9 to 2.3 dB, and the level at 79 mV spans
160 to 237 mV instead of 121 to 652 mV. Every part leaves Vc's ceiling below 44 mV (its output at
44 mV is at most 293 mV, against 458 mV at the ceiling), as design review T1 asks.

Sample 2, the binding row's miss, is not a part held at its ceiling: its Vc is 16 % above the
typical part's at 25 mV and 24 % at 44 mV (9 to 12 % at 79 to 250 mV, the Vc scale's own error, plus
a negative pedestal error at the low levels), and its phase moves 1.31 deg between 25 and 141 mV at
outputs of 228 to 198 mV. At the top of the gain range the pair being steered off leaves strong
inversion (design review T3 and K1), and a part whose Vc sits higher there moves more; the same
cause gives ss_hot its 2 deg. That is the VGA's phase over gain, the work of the issue after this one.
Sample 15 (1.23 deg, outside the sign-off's 10) is different: its Vc is within 7 % of the typical
part's at every level, and its phase rises steadily from 48.91 deg at 25 mV to 50.14 deg at 250 mV,
so the quad's own mismatch moves its phase with gain.

### On the old control path

`make mismatch50 MISMATCH_JOBS=8` on commit 7a6ef48, 01:36 to 02:22 (chain_range at tt, extracted
core, 50 fixed-seed samples). The target ended with status 1, as it should: 4 of the 50 samples
(11, 12, 16 and 17) were refused at 44 mV because Vc wandered by 2.7 to 22.6 % over the last 2 us of
the coarse run, so the chain did not level there, and `sweeps/mismatch.py` then stopped on the
missing figures. Over the other 46 samples (read from their post logs):

| figure | limit | worst | median | samples outside |
|---|---|---|---|---|
| AM-PM, 25 to 250 mV | at most 1 deg | 3.64 deg (sample 6) | 0.47 deg | 10 of 46 |
| spread | at most 2 dB | 11.1 dB (sample 6) | 5.9 dB | 44 of 46 |
| duty | 45 to 55 % | 45.3 to 54.0 % | | none |
| level at 79 mV | | 121 to 652 mV | | |

The untrimmed squarer and filter pedestal sets all of these (rows ampm_mismatch and spread_mismatch
above). The refused samples show that near Vc's ceiling the control path does not settle in the
coarse run; they are kept as misses, not dropped.

## Crossing runs

Run of 2026-12-22, 22:49 to 23:14 UTC, by `make crossings` (configuration `sweeps/crossings.toml`,
which includes `signoff/agc.toml` and adds four corners), no mismatch samples, on the working tree
after commit 2ef029d with the vga split, its layout and bench edits not yet committed: the vga core
came from its extracted layout (cm_loop, slicer and vga benches), which changed twice during the run;
the other blocks are schematics. Corners:
ss_cold_lowrc (ss, 1.62 V, 0 C, R and C low), ff_hot_lowvdd (ff, 1.62 V, 70 C, R and C low), tt_highrc
(tt, 1.8 V, 27 C, R and C high), tt_lowrc (tt, 1.8 V, 27 C, R and C low). Rows are judged by
`sweeps/table.py` (build/crossings/table.md); the lpf bench adds 0 and 70 C for lpf_corner_crossing.

| Bench | Row | ss_cold_lowrc | ff_hot_lowvdd | tt_highrc | tt_lowrc |
|---|---|---|---|---|---|
| cm_loop | cm_stability (>= 60 deg) | 63.1 | 69.4 | 75.9 | 61.9 |
| lpf | lpf_corner (150 to 250 kHz) | **262.9 to 267.4** | 237.0 to 240.2 | 150.6 to 152.2 | **251.3 to 255.3** |
| lpf | lpf_corner_crossing, 0 C | **262.9 to 267.4** | **247.8 to 251.4** | 153.0 to 154.6 | **255.7 to 259.6** |
| lpf | lpf_corner_crossing, 70 C | **252.9 to 255.3** | 237.0 to 240.2 | **146.4 to 148.0** | 245.1 to 247.9 |
| lpf | law (<= 1 dB) | 0.77 | **1.45** | 0.82 | 0.91 |
| slicer | slicer_ampm (<= 2 deg) | 1.62 | 1.56 | 1.49 | 1.44 |
| slicer | slicer_hysteresis (<= 1 mV) | 0.024 | 0.009 | 0.011 | 0.011 |
| vga | vga_ampm (<= 1 deg) | 0.27 | **1.21** | 0.57 | 0.15 |
| vga | margin_mv (>= 100 mV) | 128.6 | 138.6 | 230.2 | 141.6 |

Where a block misses a row:
- lpf, the filter corner (specification row lpf_corner at ss_cold_lowrc and tt_lowrc; project row
  lpf_corner_crossing at all four crossings, at 0 C, 70 C or both). Cause: R C alone spreads 255.3 / 150.6 =
  1.695:1 between the kit's low and high passives at tt and 27 C, above the 1.667:1 window before any
  temperature. The three sign-off corners hide part of it: the poly width at the ss fet corner lowers
  res_high_po by about 3 % and raises it at ff, so ss with low R and C (267.4 kHz at 0 C) is the fastest
  case, faster than ff_hot. Listed, not mended: with res_high_po and cap_mim_m3_1, as the specification
  asks, no centring fits (1.83:1 over the crossings, 146.4 to 267.4 kHz). The gate-oxide capacitor of
  attempt 1 under lpf_corner_crossing gave 244.6 kHz at ss_cold_lowrc and 0 C and 172.6 kHz at tt_highrc
  and 70 C (scratch runs, 25 and 250 mV), 1.42:1: it would fit with about 8 % at each end once centred
  (estimate from those two ends), but it leaves MIM.
- lpf, law at ff_hot_lowvdd: 1.45 dB, as at ff_hot (1.44 dB, pending row law): the same cause (squarer
  compression and the inverse-square-root loop at fast and hot), not the supply.
- vga at ff_hot_lowvdd: the gain ceiling falls with the supply at fast and hot, and 25 mV no longer
  levels. In the crossing run AM-PM read 1.21 deg against 1 deg (vga_ampm) with gain_max 7.11 and the
  25 mV level at 190.5 mV. Rerun at 23:24 (same configuration, `--corner ff_hot_lowvdd`): gain_max
  7.01, 25 mV reaches 188.6 mV and the vga bench's post refuses the run (more than 5 % off 200 mV).
  Runs at 23:17 on ff_hot (1.98 V) and with `--corner ff_hot_lowvdd --at vdd=1.8` gave gain_max 8.34
  and 7.82, AM-PM 0.25 and 0.46 deg (the extracted core was being revised between these runs, so
  rerun them on the final core). Likely cause (not yet probed): Vc at the top of its range,
  where one pair of the quad is nearly off and the phase moves with steering. Listed for the vga and
  vga_ctl cells: at least 6 % more gain (200 / 188.6 mV) at the top of the range at 1.62 V, fast and
  hot, plus margin.
- chain_range at ff_hot_lowvdd (23:24, `signoff sim sweeps/crossings.toml chain_range --corner
  ff_hot_lowvdd`, extracted core): no figure; the post refuses the run because at 25 mV Vc wanders by
  1.85 % over the last 2 us of the coarse run (limit 1 %), so the chain does not level there. Not
  analysed; presumably the vga bench's case, 25 mV at the gain ceiling.
- cm_loop at tt_lowrc: 61.9 deg, met, with 1.9 deg of margin (ff_hot: 61.6 deg).

## Top-level routes and the model's fault

- The routes that join the drawn core to vga_in and to slicer_ac are not drawn, and had no estimate. They now have one, in the hand-written leaf `vga_routes` (spice/routes.spice): 2 fF on each gate route, 3 fF on each output route, symmetric. The top level and the block fixture both instantiate it. Effect (extracted core, tt, `signoff sim`, 2026-12-23 03:09): level_tt 197.0 to 195.8 mV, ampm 0.396 deg (unchanged), vga gain_max 9.69 to 9.63, vga_ampm 0.227 to 0.232 deg.
- The plan's model fault was "one quad drain given a few tens of fF more than its partner, as a wire-load estimate placed on one drain only". As a capacitor to ground it is not a fault of AM-PM: 30 fF from OUTP to ground moved the vga's phase at 40 MHz by 1.4 deg at every Vc from 0.038 to 0.38 V, and the span over Vc stayed at 0.74 deg (.ac, tt). The quad's outputs carry no common-mode signal current, so an unequal load to ground turns no gain into phase. Eq. 7 needs a gate-drain inequality.
- The planted fault (`quad_drain_cap`, tests/faults/quad_drain_cap.patch) therefore ties one drain's estimate to the gate route beside it: 25 fF from OUTN to GP1, in parallel with MQ1's own gate-drain capacitance. In the .ac (tt), 20 fF there cut the gain by 20 % and moved the phase by 1.35 deg over Vc, most of it at low gain, as eq. 7 has it. With 25 fF the chain at tt reads ampm 2.27 deg (0.40 without it) and level_tt 149.3 mV (195.8 without it): the ampm row catches it.
- Tied the other way (OUTP to GP1, the neutraliser's side), 30 fF raised the gain by 32 % and moved the phase by 6.6 deg: over-neutralisation, a positive feedback through the gate network. The fault uses the side that a real drain route would couple to.

## Hard-limiter comparison

The specification asks for the VGA's AM-PM beside that of a hard limiter of the same supply current in the same kit, through the same zero-crossing measurement. `benches/limiter.spice` is that limiter: three DC-coupled, resistor-loaded NMOS pairs (the stage of the paper's Fig. 2(a)), 0.15 um low-Vt pairs, tails mirrored from the bench's 10 uA, loads that give 200 mV peak differential into the same slicer_ac, slicer and 50 fF gate. It is a comparison circuit, not part of the IP: not drawn, no row reads it. `make limiter` runs it at the three corners (sweeps/limiter.toml).

Run: `make limiter`, 2026-12-23 03:17 UTC, schematic, exit status 0.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| AM-PM, 25 to 250 mV (deg) | 0.109 | 0.263 | 0.015 |
| amplitude spread (dB) | 0.11 | 0.44 | 0.47 |
| supply current (mA) | 1.853 | 1.772 | 1.928 |
| small-signal gain (dB) | 28.3 | 32.1 | 22.0 |
| -3 dB bandwidth (MHz) | 1099 | 889 | 1436 |

At this current the limiter's AM-PM is lower than the VGA's (chain `ampm` 0.40, 0.78 and 0.80 deg at tt, ss_cold and ff_hot). Its bandwidth is 22 to 36 times the carrier, and eq. 2 then bounds the sine-to-square change at 0.64 deg at tt; the measured shift is a sixth of that. The 3 to 5 deg that the paper quotes (Section V) came from a process where the bandwidth was a few times the carrier. The limiter was not run over mismatch; being DC-coupled with 28 dB of gain, its offset is not bounded here.

Failures met on the way:
- 25 mV did not limit at ff_hot: with 0.94 kohm loads the gain was 19.7 dB, and 25 mV gave 163 mV against 184 mV at 250 mV (1.07 dB). Hot devices and low R cut the gain by 6 dB from tt. Loads went to 1.14 kohm: 22.0 dB and 0.47 dB at ff_hot, and the tt AM-PM rose from 0.061 to 0.109 deg.
- The supply current read 1.794 mA in the first `signoff sim` against 1.856 mA in scratch runs of the same netlist: the scratch runs lacked the start-up lines that signoff gives ngspice (`set ngbehavior=hsa` among them), and the tails differed by 3.7 %. The tails went from 50/50/73 to 52/52/75 fingers (1.853 mA).
- A four-stage version (36.9 dB, 953 MHz) moved its crossings by 0.32 deg at tt, more than three stages: the least gain that limits at every corner was kept.

## Behavioural model

`model/agc.va` (OpenVAF, continuous time only) holds three modules: `agc_vga` (gain alpha_m Vc with a bend, eq. 5; Ro || Cout; the residual zero of eq. 6 as a ddt(dCgd v_in) feedthrough, with dCgd = dc0 + dc2 Vc^2 + dc4 Vc^4 for the mismatch and bias dependence of Section IV-A; a third-order term, eq. 8), `agc_control` (squarer, eq. 13 and 16, with its compression; first-order current-mode RC filter; the inverse square root of eq. 14, 17 and 18 with a fitted exponent and the no-signal ceiling) and `agc_slicer` (tanh). The command bench `model` (meas/model.py, decks in benches/model/) fits it at the run's corner from transistor runs that share the other benches' fixtures (block.inc, control.inc, slicer_alone.inc): the control path as the lpf bench drives it, the vga's .ac at 40 MHz over 16 values of Vc and its output impedance at 20 to 80 MHz, a 250 mV block run for the third-order term, and the slicer's DC transfer. It then runs the transistors' block fixture and the model at chain_range's five levels; the five transient points are compared, never fitted.

First runs (`signoff sim signoff/agc.toml model --corner C`, 2026-12-23 03:45 to 03:56, VGA core extracted):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ampm_err_deg | 0.159 | 0.163 | 0.134 |
| transistors' / model's AM-PM (deg) | 0.396 / 0.257 | 0.780 / 0.512 | 0.794 / 0.811 |
| am1k_db (output depth) | 35.19 (0.522 %) | 36.27 (0.461 %) | 34.98 (0.535 %) |
| alpha_m (1/V), output pole (MHz) | 30.82, 57.5 | 36.31, 53.6 | 23.71, 61.8 |
| dc0 (fF) | -0.23 | -0.33 | +0.21 |
| filter corner (kHz), Vc ceiling (mV), law exponent | 192.3, 353.7, 0.484 | 158.4, 303.6, 0.493 | 239.0, 408.5, 0.472 |
| command wall time | 5 min 05 s | 5 min 12 s | 5 min 33 s |

With the planted fault `quad_drain_cap` applied to a copy (tt), the fitted dc0 moved from -0.23 to +3.11 fF, the transistors' AM-PM read 2.27 deg and the model's 2.23 deg (ampm_err_deg 0.025 deg): the model follows the fault through its fitted zero.

Failures met on the way:
- The .ac fit read alpha_m 463/V, an 8.5 pF input and an 8.5 deg AM-PM error: `compose ... values` read unbracketed negative numbers as subtractions. The values are bracketed, as vga.sp does.
- Scratch runs with plain `ngspice -b` read a gain of 9.514 and -36.67 deg at Vc 0.38 V (tt), against 9.634 and -36.15 deg with the sign-off's start-up settings (`ngbehavior=hsa`). The command writes those settings into its own run folder.
- With the law's exponent held at 1/2, Vc was off by up to 1.4 % (0.1 dB), as large as the law slope that sets the 1 kHz figure. The exponent is fitted (0.484 at tt), residual 0.02 %.
- The slicer's DC gain (89 k at tt) was not resolved by a 20 uV sweep step; a second sweep of 0.2 mV either side of the crossing at 0.5 uV gives it.
- The 1 kHz figure read 35 to 42 dB with the step: at reltol 1e-4 Newton stops one linearisation short on the squarer, an error of one sign that the filter integrates (a plain RC test read its mean 3.7 % low at 32 steps a cycle, exact at reltol 1e-7). The model deck runs fixed steps of 1/16 carrier period at reltol 1e-7: 0.522 % output depth against 0.520 % from the static law. The model's input capacitance is left out, because its 1 GHz pole rang at that step.
- Seen, not chased: the same tolerance effect in the transistor benches. In a scratch run of the lpf fixture (tt, 25 mV) the squared part read 54.89 nA at 0.1 ns and reltol 1e-4 (as the benches run), 53.51 nA at reltol 1e-7, and 53.49 nA at 1 ns and reltol 1e-7; Vc 282.48, 285.72 and 285.81 mV. So the lpf and chain benches probably read Vc about 1 % low at 25 mV, and the lpf bench's note that a 1 ns step overstates the squared part may be this effect. Other levels and corners were not run.

## Temperature runs

- `make temperature` runs chain_range at tt at 0, 27 and 70 C for the datasheet's temperature section. Its first run (2026-12-23 03:00, 7.5 us coarse runs) gave no figures at 70 C: chain_range refused the 25 mV level, because Vc moved by 1.32 % over the last 2 us of the coarse run (0.3643, 0.3614, 0.3600, 0.3595 V in four 0.5 us means; the bound is 1 %). It was still settling, not oscillating. At 70 C and 25 mV Vc is highest (0.36 V) and the control path's currents smallest, and the coarse run starts from the filter's operating point with no carrier, so Vc comes down from its ceiling.
- Fix: chain_range's coarse run length is a parameter (`coarse_us`, 7.5 by default, which the sign-off keeps), and `make temperature` sets 12 us. The run of 2026-12-23 03:25 (all three temperatures at 12 us) settles to 0.02 %; at 27 C it gives the same figures as the 7.5 us run to 0.01 mV.
- Not mended: the slow tail itself. A 10 dB step settles within the settle row's 4 us at every sign-off corner; tt at 70 C is not one of them, and its settling was not measured.

## Benches

- The slicer bench measured a start-up transient: the VGA output envelope grew from 7 to 18 mV over
  its window, so `slicer_ampm` was taken at about 25 and 50 mV instead of 100 and 200 mV. EN rose at
  20 ns while the bias was still settling. The bench now takes its operating point with EN high,
  searches the source amplitude for 100 and 200 mV at the VGA output, measures the last 0.3 us of a
  0.9 us run, and its post fails beyond 5 % of either level or with 2 % of envelope motion.
- Even with EN high, the first-cut VGA's 200 mV level fell from 242 to 203 mV over the first 0.6 us
  at ff_hot as the circuit adjusted to the carrier. The measured window starts after 0.6 us.
- Scaling the source amplitude by the measured gain took four tries per level, because the gain at
  a fixed Vc grew with input (0.78 at 40 mV to 0.97 at 240 mV at ff_hot). A secant search takes two to
  three.
- chain_start could not use zero-crossing cycles: before the output grows, microvolt crossings made
  cycles of fewer than four samples. Its amplitude is taken over fixed carrier periods counted from the
  EN edge, and a final level under 20 mV fails as a dead output instead of reading as settled at 0 us.
- With the chain levelled, the untrimmed squarer pedestal mismatch leaves the 25 mV level at 60 to
  130 mV in some of the 10 samples, and the slicer's input offset (about 10 mV in sample 3) then gave
  a duty of 55.3 % at 60 mV out (sign-off run of 19:55). The first stage's input pair was widened from
  8 to 16 um (neutralisers from 4 to 8 um): 48.2 to 54.2 % over the samples, slicer AM-PM 1.43 degree
  at tt (`signoff sim` runs of 20:17).
- The model bench's first decks copied the lpf and slicer benches' fixtures line for line, so a change
  to one would have missed the other. The control path's fixture is now `benches/control.inc` (lpf
  bench and the model's control run) and the lone slicer's `benches/slicer_alone.inc` (slicer bench
  and the model's slicer run). The lpf and slicer benches gave the same figures before and after
  (`signoff sim`, tt, 2026-12-23 04:10: fc 191.214 kHz, law 0.848 dB, hysteresis 0.0105 mV).
- Moving those fixtures broke the model bench twice before it ran whole: its control and slicer decks
  were not given the path of the shared fixtures (the template filler refused the unfilled token), and
  the slicer fit's fallback for a step too steep to sample lost its crossing index when the crossing
  was taken from `meas/signals.py` (a NameError). Both were mended; the fallback has its own test.
- Benches and post scripts share no results, so the model bench cannot read chain_range's phases: it
  runs the VGA block at the levels' Vc from its own control-path run. At tt those phases are within
  0.02 deg of chain_range's (35.533 against 35.549 deg at 25 mV).

## Tools

- With xschem 3.4 here, two `--tcl` options keep only the last, so `set top_is_subckt 1` was lost and
  the `.subckt` line came out commented. The Makefile passes both settings in one `--tcl` string.
- ngspice control `if $name eq word` does not compare strings. The benches loop over numbers instead.

## The control path over mismatch

The squarer and filter were rebuilt so that the level holds over mismatch. Figures are `signoff
sim signoff/agc.toml BENCH --corner C` runs of 2026-12-23 (schematic control path) unless a scratch
run is named; the matched devices' shares of the pedestal sigma come from `make shares`.

The old path filtered the squarer's current (pedestal and squared part) and the replica's current
(pedestal) in two current-mode RC mirrors and subtracted them at IF, so six filter devices and the
four squarer devices carried the 6.7 uA pedestal into the error. The new pedestal bench read a sigma
of 308 nA over 20 samples on that path (278 nA by the sensitivities of the design notes above),
against 55 nA of squared current at 25 mV.

What was built:
- The pedestal is subtracted ahead of the filter. The replica's current enters a wide-swing
  cascode mirror (MR1, MRC1), whose copy MR2 takes it out of the squarer's node ISQ. One matched
  pair (L = 20 um, Vov 0.39 V) carries the pedestal instead of six devices: 7.5 nA each.
- The filter's input device MD1 carries the squared part and a standing current I_alpha of
  0.55 uA (MPB1 in, MPB2's 3/5 copy out of IF), so it never starves at zero signal. Its gate g1 is
  driven by the follower MF1 from ISQ, which holds ISQ at low impedance (the hold loop, CX its
  dominant pole) and drives R1 from about 10 kohm, so R and C set the corner at every level. MD1
  and the output device MM1 (3 units against MD1's 5, which scales the 94 nA squared part at
  25 mV to 55 nA at IF) sit under matched cascodes.
- The squarer's four devices went from W L 20 to 400 um2 in weak inversion at 6.25 uA, with
  10 pF coupling capacitors (89 % of the pin swing), cascodes, and a common-source degeneration of
  330 ohm per pair. Each device now gives 17.1 nA.
- The sigma of the zero-signal IF error is 34.1 nA over 50 fixed-seed samples at tt (pedestal
  bench), 36.5 nA as the sum in quadrature of the kit's sigmas (`make shares`), against 42 nA.

Failures met on the way:
- A first cut with a ripple pre-filter (20 kohm and 6 pF between the squarer and ISQ) put the
  filter corner at 80 kHz at 25 mV: at that current ISQ's own impedance is 250 kohm, and the
  pre-filter's capacitor hung on it. The pre-filter went; CX and the hold loop carry the 80 MHz
  ripple, which reaches g1 at about 10 mV at 250 mV.
- The squarer's devices first had 48 mV across them in weak inversion, where the current still
  depends on Vds: ISQ and IREF sit 0.13 V apart, the cascodes pass 0.7 mV of it, and the pair and
  replica differed by 19 nA with no mismatch at all. RC now drops 0.2 V, 0.14 V across each device.
- MD1 at ISQ (about 1.0 V) and MM1 at IF (about 0.7 V) differed by 3.5 to 5 % through drain-induced
  barrier lowering, a systematic error of -4 to -13 nA at 25 mV on I_alpha. Both now sit under
  matched cascodes at vb2: -1.3 to +0.8 nA over the corners.
- With gate-bias resistors of 186 kohm, the squarer's gates crept 0.3 to 0.5 mV from their bias
  over 1 to 7 us of carrier, which added up to 43 nA to the squared part and made it fall from 44 to
  79 mV. At 18.6 kohm they move 0.05 mV.
- Without degeneration the squarer is expansive (squared part per A^2 up 17 % at 250 mV at
  ss_cold) and the law read 1.27 dB there. RS at 1.1 kohm overcompensated (law 1.23 dB at ff_hot,
  where the inverse square root adds +8 % of its own from 50 nA to 1.5 uA of IF); 330 ohm gives
  0.39 to 0.72 dB over the four corners.
- The degeneration resistors first measured W 1 um by L 2.3 um. Their mismatch (2 % over the root
  of W L in the kit) added about 40 nA: the 20-sample sigma read 52 nA against 36 nA from the
  transistors alone. They are now W 10 um, L 8 um (1.1 nA each).
- I_alpha first came from two stacked W = 0.42 um, L = 20 um devices, and the cascode bias from a
  W = 0.42 um diode. At ss_cold the operating point failed (NaN), and later a single such device
  carried 23 uA at a 0.94 V gate: the kit's nfet_01v8 at that width and length has no usable model
  at 0 C. Every device of the path is now at least 1 um wide.
- The lpf transient stopped at ss_cold on "timestep too small" at the squarer's cascode gate node,
  which had only gate capacitance and a resistor; 1 pF to VDD (CBC) holds it.
- At 25 mV the chain first wandered by 7.7 % at tt (chain_range refused it). When Vc left its
  ceiling, the pins' common mode moved about 0.8 mV; the replica's gate node, with two couplings
  and two gates on one resistor, had twice the pair's high-pass time constant, so the step reached
  pair and replica unequally. RBR is now half of RBP: 0.8 % at tt.
- The loop-gain bench found the hold loop at 50 to 55 deg of margin at the largest squared current
  (the follower's pole at g1 sits at 50 to 60 MHz against MD1's gate, not above 100 MHz as first
  assumed). CX went from 0.5 to 1 pF: 66.0 to 69.1 deg over the corners. The slower loop pulled the
  filter corner at 25 mV down by 2.5 %; I_alpha from 0.27 to 0.55 uA brought that to 1 %.
- The chain's level over ten samples spread from 164 to 259 mV at 79 mV, and Vc in one sample was
  30 % high at every level: the bias block's IR mirror (W 2 um, L 2 um) and the inverse square
  root's input mirror and Ir units, each a few percent, enter Vc as IR^1.5. Those devices are now
  W L 64 to 128 um2: the sigma of Vc at 79 mV from the kit's sigmas fell from 10.2 % to 6.5 %
  (scratch sensitivity run of the control fixture).
- The lpf bench's residual at 25 mV compared IF with the filtered difference at a path gain of
  one; the new path has a gain of 0.6 by design. The bench now prints that gain (`if_gain_25`),
  and the pedestal bench measures the zero-signal error.
- chain_range refused 25 mV at tt for wander (3.37 % over the last 2 us of the coarse run; 7.88 % in
  mismatch sample 1): the coarse runs went from 25 mV up, and the first started from the operating
  point with no carrier, where IF is about zero and Vc at its ceiling. Rising from there at 25 mV is
  slow: the inverse square root's input node and the held diode move at the 55 nA of squared current.
  The levels now run from 250 mV down; each starts from the levelled state of the one above, and
  250 mV's squared current levels the first in well under a microsecond. Wander at tt: 0.16 % at
  25 mV, at most 0.22 % at any level (250 mV, which starts from the ceiling) (`signoff sim
  signoff/agc.toml chain_range --corner tt`, with the squarer bias below).

## Start-up after the new squarer

`signoff sim signoff/agc.toml chain_start --corner tt` runs and scratch copies of its deck with
more nodes saved (the same start-up file), 2026-12-23.

- chain_start refused 250 mV at tt: the output sat at 950 mV (Vc at its ceiling) for 9 us after
  EN. With EN low the squarer's bias node ib1 floats to 1.47 V and the pins' common mode to
  0.15 V; at enable the pins rise to 1.14 V through 40 pF of squarer couplings, which lifts all four
  gates to 1.78 V, and the bias diode can only source: the 6.25 uA sink slewed ib1 and the gates
  down at about 0.1 V/us, with the squarer off until they arrived. Two fixes, each needed (scratch
  runs at 250 mV: with the bias branch alone the output drifted from 287 to 184 mV between 4 and
  14 us while the pins' common mode crept up; with VCM_IN alone it sat at 950 mV until 10 us): the bias branch is four devices'
  worth (MB W 1600 um at 25 uA, RSB and RC a quarter), so ib1 slews in about 2 us; and the pins'
  common-mode source VCM_IN runs at 40 uA (MPI 4x, MNI 4x at the same density, same voltage),
  which charges the 40 pF in about 1 us. Supply at tt 1.87 to 1.92 mA. 250 mV now starts in
  5.68 us (row `startup`, tt).
- At 25 mV the row is still missed: 13.2 us at tt (chain_start at 20 us, so that the final level is
  there to read; at 14 us the post refused it as still drifting). Start times of the scratch runs
  below are read as the row reads them (the time after which every carrier period stays within 1 dB
  of the mean of the last 2 us of a 20 us run). Traced in a scratch run: the
  squarer conducts from about 3 us; the filter's f node then travels from 0.12 V (disabled) to
  0.55 V, about four R1 C1 time constants in the log domain, and is there by 7 us; meanwhile the
  I_alpha copy MPB2, which reaches IF at once while MM1's matching copy waits for the filter, puts
  about (3/5) I_alpha R1 C1 = 0.28 pC onto the IF node. That lifts it from 0.72 V to its clamp near
  1.0 V, and only the 55 nA of net current brings it back, by 12.5 us. Attempts, each a scratch run
  at tt, 25 mV:
  1. Bias branch and VCM_IN at four times their current (above): 13.2 us (kept: it fixes 250 mV).
  2. I_alpha's reference at four times its current with a short diode (MR3 W 4 um, MPA L 4 um), so
     that its gate line settles in under 1 us instead of 6 us: 11.8 us. Not kept.
  3. MPB2 moved below MM1's cascode, so that its start-up excess charges the small node between MM1
     and MMC instead of IF: 9.4 us. Not kept: below the cascode a negative zero-signal error clips
     at zero, so the pedestal row would read a sigma smaller than the parts have, and 9.4 us at tt
     leaves nothing for ss_cold (2.2 us slower than tt in the sign-off run).
  4. I_alpha from the bias block's reference (a new 3.75 uA sink from NB, MPA W 34 um L 4 um), so
     that it is there within 1 us of EN, before the squarer conducts, and f waits at I_alpha's level
     instead of travelling from 0.12 V: the squarer's own start (pair and replica unequal while ib1
     slews, by more than the 94 nA squared part) now throws f to 0.72 V at 3 us and back under its
     level by 5 us, and the undershoot sends IF to its clamp again: 10.7 us. With MPB2 behind an RC
     of 1.3 R1 C1 as well (R2 W 0.35 um L 296 um, C2 2 pF), 8.25 us; with MPB2 below the cascode as
     in 3, 8.5 us; with both, 8.6 us. Not kept: each needs a new pin between bias and filter and a
     new check of the filter's rows, for at best 8.25 us at tt, which the 2.2 us that ss_cold adds
     would take over 10 us.
  Shorter MPB1 and MPB2 (L 8 or 4 um, for a faster gate line) were also tried and dropped: their
  different drain voltages (ISQ against IF) moved the levelled Vc by 13 % at L 8 um and kept Vc at
  its ceiling at L 4 um. At 25 mV every node of the control path runs on tens of nanoamps, and
  any transient that takes IF below zero (MPB2's copy of I_alpha ahead of MM1's, or the filter's
  undershoot after the squarer's own start) parks the IF node at its clamp, from where 55 nA brings
  it back in microseconds. What would cure it: an IF input that sinks as well as sources near its
  operating point, so that a negative IF cannot move the node, and a squarer whose pair and replica
  start together. The row then stood in `signoff/pending`: 13.2 us at tt and 15.35 us at ss_cold,
  both at 25 mV (ff_hot 4.08 us, ss_hot 7.28 us).
- A trace of 2026-12-24 (scratch copy of the chain_start deck at tt, 25 mV, with the inverse square
  root's nodes saved) split the 13 us in two. First, the gate line pa of I_alpha (about 8 pF at
  0.55 uA) settles between 3 and 7 us; MPB2's copy reaches IF at once while MM1's waits for R1 C1, so
  the net IF current is negative from 5.5 to 9.5 us (MX carries nothing), the IF node rises to its
  clamp near 1.04 V, and the 50 nA of IF brings it back to 0.72 V by 11.5 us. Second, while IF is
  under the value that puts Iout at its ceiling, MLIM limits the MO branch and the node m (about
  2 pF of mirror gates) falls from 0.95 to 0.36 V; it comes back at the ceiling's excess over Iout,
  0.3 to 0.4 uA, which took 11.5 to 14.5 us, with Vc at its ceiling (219 mV out against 191 mV) until
  then.
5. MPB2's gate behind R2 C2 (R2 W 0.35 um L 280 um, C2 2 pF to VDD, with MPB2's own gate 1.26 R1 C1),
   so that its copy of I_alpha ramps with MM1's, and the pins' common-mode resistors RIP and RIN at
   5 kohm (L 15 um) instead of 20 kohm, so that the pins' common mode, and the squarer's replica with
   it, settles within 1 us of the squarer's bias instead of 2 us. R2 C2 carries no DC current, so the
   levelled state does not move; RIP and RIN load the 200 ohm source by 4 % instead of 1 %
   (0.13 dB at the pins). Scratch chain_start runs of the same sources with the old vga_ctl (same
   command, `--corner` each): 6.9, 9.525, 9.1 and 3.65 us at tt, ss_cold, ss_hot and ff_hot, against
   13.2, 15.35, 7.28 and 4.08 before; pedestal sigma over 20 samples 28.574 nA against 28.577,
   law 0.350 dB against 0.375 at tt (the lpf bench holds vga_in), ctl_loop and chain_step unchanged
   at tt, chain_range at tt ampm 0.324 against 0.331 deg. In the signoff run of the sources of
   283eade (with the VGA's control matched, section above): 7.03, 9.55, 9.18 and 3.68 us; 250 mV
   5.5 to 6.98 us. Met; the row is no longer pending, with 0.45 us to spare at ss_cold.
   Tried on the way and dropped (scratch runs at 25 mV): the RC alone (tt 8.35 us and ss_cold 9.73,
   but ss_hot 10.48 and ff_hot 7.35, because I_alpha, which follows IREF, creeps for about 10 us at
   the hot corners, and a lagging MPB2 then leaves IF high and Vc low, down to -4.8 dB); shorter or
   two-section RCs (IF parked again, up to 11.8 us) and a longer one (-6 dB undershoot); a faster pa
   line (MR3 four times, MPA L 4 um: 0.1 us alone, worse with the 5 kohm resistors); a catch on
   node m from gl (7.7 us at tt, but it leaks 40 nA at ff_hot, where the 25 mV point sits at the
   ceiling's knee, MY 1.886 uA against MLIM's 1.887 uA); a replica-referenced catch on m (leaks at tt
   and ff_hot or catches under the collapse at ss_cold: no reference holds at every corner, so m
   keeps its collapse); an nfet diode from ISQ to IREF against the squarer's start spike (9.15 us at
   tt: the spike helps f climb, the dip after it is what hurts); a diode across R2 (no change); half
   of I_alpha (moves the levelled output). What remains at ss_cold is the filter node's travel from
   0.12 V once the squarer starts at about 3.5 us; a squarer bias that slews its 40 pF of coupling
   faster is the next lever. The spread of start-up over mismatch was not run.

## The VGA's phase at the fast crossings

The specification's AM-PM limit holds at every crossing of supply and temperature. Two crossings that
none of the four sign-off corners covers missed it on the core of 17df341: fast transistors with R and
C low at 1.98 V and 0 C read 1.35 deg (chain_range as it then stood; 1.31 deg levelled), and at 1.62 V
and 70 C 1.05 deg. The project rows `ampm_ff_cold` and `ampm_ff_lowvdd` (`signoff/agc.toml`: the
ff_hot corner with `at` set to each crossing) now hold them.

Cause, from scratch `.ac` runs of the chain deck at 40 MHz with the inverse-square-root outputs
replaced by a held Vc (source EMF to OUTP - OUTN, the chain's load), on the extraction of 17df341:
- The phase moved at the top of the gain range, in opposite directions with supply and temperature.
  From a gain of 0.8 to 8: +1.70 deg (lead) at ss_hot, +0.80 at fast, 1.62 V, 70 C, -1.48 (lag) at
  fast, 1.98 V, 0 C, -0.56 at ff_hot, -0.35 at tt, +0.33 at ss_cold.
- The differential output admittance followed it. Its conductance fell from 116.8 to 109.0 uS over
  Vc 0.03 to 0.30 V at fast, 1.98 V, 0 C and rose from 105.4 to 112.1 uS at ss_hot, with its
  capacitance fixed (268 and 296 fF). With the four gates held at AC ground the change was -5.3 and
  +4.7 uS: the quad's own output conductance, summed over the pair steered on and the pair steered
  off, is not constant in steering. The on device's gds per unit current falls with current at fast
  and cold, where DIBL sets it, and rises at slow, hot and 1.62 V, where Vds - Vdsat is least (0.30 V
  at ss_hot). The gate feedback through the drain-gate and neutraliser capacitances added -2.5 and
  +1.9 uS in the same directions.
- The output common mode moves it by only 0.0045 deg per mV (60 mV either way at fast, 1.98 V, 0 C).
- The MIM neutralisers balanced it at the four corners only: a MIM moves with the kit's capacitor
  corner and not with temperature. Without any neutraliser the top of the range lagged at every
  crossing (-2.86 deg at fast, 1.98 V, 0 C; -0.24 at ss_hot); the 1.78 um MIMs added +1.19 to
  +1.94 deg, most at ss_hot.

Attempts, as the worst phase range over a gain of 0.8 to 8 at the six crossings in the same `.ac`
fixture unless a bench is named:
1. A wider quad at the same current, W 35 and W 50: the spread between crossings fell from 3.18 to
   1.41 deg, but the top of the range lagged at every crossing (1.4 to 3.1 deg), and MIMs large
   enough to cancel that spread the crossings again (2.46 deg). Rejected.
2. The MIM alone at 1.6 to 1.95 um: worst 1.78 to 3.39 deg, no size between. Rejected.
3. A MOS neutraliser beside each MIM: nfet_01v8_lvt, gate on the quad gate, drain and source on the
   opposite output, body at VSS. Its overlap charge follows the quad's over process, and its
   weak-inversion gate charge moves with the gate bias, that is with steering, and with temperature,
   against the quad's conductance. On the old extraction with the MIMs at 1.15 um and W 24, L 0.5:
   worst 0.60 deg; scratch chain_range decks (not yet levelled) read 0.14 to 0.67 deg at the six
   crossings, and the ten mismatch samples at tt 0.44 deg worst. Drawn (7f70e60), the MOS cell added
   about 2.2 fF from each gate to its neutralised output (poly fingers against the contacted
   diffusion columns, inside the kit's cell) and the core was over-neutralised: vga_ampm 1.75 to
   2.42 deg on that extraction. The MIM cannot shrink below its 1 um minimum by the 2 fF this needs.
4. The MOS neutralisers alone, the MIMs removed (on 7f70e60's extraction, MIMs taken out): W 20,
   24, 26, 28 at L 0.5 gave 0.89, 0.63, 0.70, 0.86 deg; L 0.4 and 0.7 at W 24 gave 1.30 and
   4.86 deg (L sets the share of channel charge); W 22, 24, 26 at L 0.45 gave 0.37, 0.52, 0.71 deg.
   Drawn at W 22, L 0.45 without the MIMs' routes (88b9220) the core had 0.7 fF less wiring to the
   neutralised outputs and was under-neutralised (vga_ampm 0.65 deg at tt, 0.77 at ss_cold); on that
   extraction W 22, 24, 25 gave 0.64, 0.47, 0.39 deg. W 25, L 0.45 was drawn first (cf70efa), and
   W 24 is kept (below). At W 25: 0.24 (tt), 0.27 (ss_cold), 0.16 (ss_hot), 0.31 (ff_hot), 0.35
   (fast, 1.98 V, 0 C) and 0.36 deg (fast, 1.62 V, 70 C); vga bench (`signoff sim`) 0.04, 0.30,
   0.49 and 0.08 deg at tt, ss_cold, ss_hot and ff_hot, where ss_hot now reaches its 25 mV level
   (196.6 mV, gain_max 8.24); cm_stability 60.5 deg at ff_hot (62.2 before: the neutralisers'
   junctions load the outputs).
- W 25 failed the model bench at ff_hot in the sign-off run of the sources of b1ef383: its check that
  the output is one pole within 5 % over 20 to 80 MHz read Cout 5.2 % lower at 20 MHz than at the
  carrier (145.1 against 153.0 fF; tt 3.7 %). In the chain fixture the same fall is there with the
  MOS neutralisers replaced by ideal 12 fF capacitors (3.2 %), and goes with the four gates held at AC
  ground: it is the gate feedback, which grows with the neutralisation, not the MOS device itself.
  W 24 reads 4.8 % at ff_hot and 3.4 % at tt, and model_agreement 0.078 and 0.031 deg (`signoff sim`,
  model bench); W 24 is kept, at a worst of 0.47 deg in `.ac` (ff_hot) against 0.39 at W 25.
- A MIM of 1.15 um with a smaller MOS device (W 10, 14, 18 at L 0.5, on 7f70e60's extraction) put
  ss_hot back at 1.24 to 1.47 deg (`.ac`): the MIM's capacitor corner again. Rejected.
- The neutralisers' feedback raised the VGA's gain by about 20 %. Rc, which sets Vc per unit of the
  inverse-square-root cell's output current, went from 109 to 95 um so that 79 mV gives about 200 mV
  at tt; the Vc ceiling moves with it, and the higher gain lets ss_hot level its 25 mV input.

Result, signoff run of the sources of 0cf1f9f (2026-12-24 17:34 to 17:55 UTC; W 24, L 0.45; chain
benches from the levelled state): ampm 0.29 (tt), 0.24 (ss_cold), 0.21 (ss_hot, 2.16 before) and
0.31 deg (ff_hot); ampm_ff_cold 0.34 and ampm_ff_lowvdd 0.67 deg, which on the circuit of 17df341
read 1.35 and 1.05 deg (`signoff sim signoff/agc.toml chain_range --corner ff_hot --at temp=0`,
and `--at vdd=1.62`, the benches as they then stood); ampm_mismatch 0.881 deg (sample 7); vga_ampm
0.26, 0.47, 0.42 and 0.15 deg at tt, ss_cold, ss_hot and ff_hot (vga run of the same sources, 17:55
UTC); model_agreement 0.189 deg at worst; the drain-cap fault caught at 3.08 to 3.36 deg. Margins
that narrowed: cm_stability 60.6 deg at ff_hot (62.2 before), settle 3.85 us at ss_hot (3.63 before),
headroom_mismatch_ss_cold 127.3 mV (133.7 before).

Cost: phase under fast AM (am_phase, CAR's phase peak to peak with 1 MHz AM at 30 % on 80 mV). The
MOS neutralisers' weak-inversion charge, which holds the phase over the gain range, also moves with
the output swing, which 1 MHz AM varies by 30 % at a nearly fixed Vc. The VGA output's own phase moved
0.73 deg peak to peak at tt (0.42 with the MIM neutralisers, same levelled bench) and 0.98 deg at
ff_hot (W 25, sign-off run of b1ef383), and CAR's 1.91 and 2.16 deg (1.61 and 1.32 before). Attempts,
each a scratch run of that run's chain_am decks:
1. Rc at 85 and 109 um (output about 10 % lower and 15 % higher): 1.81 and 2.07 deg at tt, 2.03 and
   2.37 deg at ff_hot. The level counts, but 85 um would put ss_hot's level under the level row's
   141 mV before ff_hot met 2 deg.
2. W 24: 2.11 deg at ff_hot.
3. A MIM with a smaller MOS device: fails the phase over gain at ss_hot (above).
In the sign-off run of the sources of 0cf1f9f: 1.90 (tt), 1.88 (ss_cold), 2.07 (ss_hot, 2.05
before) and 2.11 deg (ff_hot, 1.32 before), missed at ff_hot and ss_hot.

Split of that figure, from the same runs' `am.txt` (CAR against the EMF, and the VGA output against
the EMF, cycle by cycle): the VGA output moved 0.70 (tt), 0.48 (ss_hot) and 0.94 deg (ff_hot) peak
to peak, and CAR against the VGA output 1.47, 1.65 and 1.38 deg, largest where the envelope is
smallest. The slicer, not the VGA, set most of it. In a scratch fixture of the slicer alone
(slicer_ac, slicer and the gate load, driven from an ideal differential sine) its phase at tt fell
1.37 deg from 140 to 270 mV, and per stage (zero crossings of each stage's output) the first stage
took 1.02 deg of that, the second 0.17 and the third 0.16. The first stage limits at these levels
(its output 750 to 820 mV for 140 to 270 mV in), and its cross-coupled load at 0.75 of the diode
made it slow: gain 4, delay 9.5 to 10.5 deg at 40 MHz. A limiting stage's crossing moves with drive
by roughly the square of its time constant (a tanh of 60 mV linear range into one pole, computed
in a few lines of Python: 0.05 deg at 0.2 ns and 0.59 deg at 0.67 ns for 140 against 270 mV).

4. The first stage's cross-coupled loads MLX1 and MLX2 at 0.5 of the diode (W 2.4 um, was 3.6),
   gain 2, and the common-mode replica MCM at the new load's quarter (W 1.8 um). Slicer alone at tt,
   140 to 270 mV: 0.45 deg (first stage 0.08, second 0.09, third 0.21); with 1 MHz AM at 30 % on
   200 mV: 0.43 deg (1.29 before), 0.23 to 0.67 deg at the other corners. A ratio of 0.25 gave no
   more (0.44 deg), and a shorter input pair (W 8, L 0.25) with 0.5 gave 0.59 deg. In the chain
   (`signoff sim signoff/agc.toml chain_am`, MCM still at 2.1 um): 1.53 deg at ff_hot and 1.01 at
   ss_hot.
   Signoff run of the sources of 5cb567a (2026-12-24 21:16 to 21:46 UTC, SIGNOFF PASS): am_phase
   1.03 (tt), 0.66 (ss_cold), 1.01 (ss_hot) and 1.54 deg (ff_hot); slicer_ampm 0.56, 0.29, 0.86 and
   0.67 deg (1.33, 1.56, 1.85 and 1.21 before); duty over the 10 samples 48.80 to 51.48 %
   (48.97 to 51.77 before); slicer_hysteresis 0.015 to 0.052 mV. Met; the row is no longer pending.
   The VGA output's own share, 0.94 deg at ff_hot, is now the larger part.
   The planted fault that swaps the first stage's load widths now gives a ratio of 2, not 1.33, and
   latches by 20.5 to 46.1 mV (fault check of the same run). The slicer bench's DC sweep went from
   +-20 to +-100 mV (at 5 ns, 25 uV a step) so that it switches inside the sweep; at +-20 mV the
   faulted slicer never switched at ss_cold and ss_hot and gave no figure. The faster sweep reads
   the design's hysteresis about twice as high as the slower one did (0.052 against 0.025 mV at
   ss_cold), the slicer's delay against the sweep's slope.

## Chain benches from the levelled state

chain_range, chain_am and chain_step restarted each measured run from an operating point in which
only the filter node f was held. With no carrier in that operating point, the nodes that rectify it
start at their no-carrier values (ISQ 55 mV low, the held diode's gate g1 44 mV low, the squarer
pair's node 3 mV low at tt and 79 mV), and the coupling capacitors start off their levelled charge.
Catching up in the first 0.2 us, they pulled f down 2.5 mV, and f (time constant about 1 us) dragged
the output from 182 to 194.5 mV and back to 186.6 mV over 3.5 us, inside and past the measured
window. Holding a few slow nodes at their means over the last cycles still left 0.1 to 0.3 %
re-levelling; holding only the top-level nets kicked the squarer's gates by 7 mV, whose capacitor
partners were not held. Only one instant of the levelled cycle is a consistent state across every
coupling capacitor. The benches now hold every node of `benches/levelled.inc` (101 nodes: every
leaf's nets but those a source sets, resistor bodies and the drawn core's internal wiring, whose
ports are held) at the coarse run's last point, which ends on whole carrier cycles (and, for
chain_am, whole AM periods: 12 us, since 8 us left ss_hot's two AM periods 0.0054 deg apart in mean
phase in the sign-off run of the sources of c8081d5) where the source restarts. The first cycle of the fine run is then
already levelled (186.49 mV, -48.067 deg at tt, 79 mV).

The posts check it: chain_range splits its 0.5 us window into halves and refuses a level whose
amplitude moves by over 0.1 % or phase by over 0.005 deg (`drift_amp_pct`, `drift_phase_deg`);
chain_am compares its two AM periods (0.1 %, 0.005 deg, and 0.05 deg of phase peak to peak: each
period's peak to peak is the spread of 40 single cycles, and at ss_hot two levelled periods differed
by 0.029 deg in it with 0.004 deg in mean phase, from cycle-to-cycle jitter of about 0.01 deg; the
first setting, 0.02 deg from runs at tt, refused that run). On the
core of 17df341 (scratch `signoff sim` runs): the new chain_range read at most 0.026 % and
0.0018 deg at tt, ff_hot, ss_cold, ss_hot and mismatch samples 1 and 2, the end of a 5 us
self-levelled run 0.008 % and 0.0006 deg, and the old restart up to 2.0 % (44 mV, ff_hot) and
0.25 deg. Against that 5 us reference (its last 0.5 us), every level's phase agreed within
0.008 deg at tt and ff_hot, and the amplitude within -0.08 to -0.17 % at tt; at ff_hot and 25 mV
the bench read 0.40 % under the reference, both still settling from opposite sides (a 25 us coarse
run puts the bench 0.15 % off). ampm read 0.390 deg at tt (0.297 before) and 0.771 at ff_hot
(0.660 before), the level at 79 mV 186.6 mV at tt (194.2 before). chain_am at tt read 1.607 deg of
phase peak to peak against 1.608 for its reference. chain_range took 122 s at tt (125 s before).

## Run time of the chain benches

Each setting was checked against the sign-off's at tt, the official `signoff sim` run against a
scratch copy of its deck that differs only in that setting (same start-up file), 2026-12-23:

| bench | setting | CPU time | largest change of a figure |
|---|---|---|---|
| chain_range | fine run 50 ps against 25 ps | 165 s against 237 s | phase 0.0004 deg, ampm 0.000001 deg, duty 0.004 % |
| chain_range | coarse run at reltol 1e-3 against 1e-4 | 237 s against 462 s | levelled Vc 0.10 % (25 mV), output 0.09 %, ampm 0.0002 deg |
| vga | fine runs 50 ps against 25 ps | 79 s against 145 s | phase 0.0004 deg, HD3 0.00007 % of 0.394 % |
| slicer | fine runs 50 ps against 25 ps | 89 s against 122 s | AM-PM 0.005 deg of 1.458, duty 0.007 % |
| chain_am | fine run 50 ps against 25 ps | 71 s against 104 s | phase peak to peak 0.006 deg of 1.647 |

The whole `.ci/run` on a clean clone took 1400 s on 8 cores (commit accf929, 2026-12-23 22:12 to
22:35 UTC: make test 1397 s, of which signoff/vga.toml 72 s and signoff/agc.toml 1294 s, its spec
check 1112 s and faults 181 s), against 2494 s for the run of 1a4cc23 (vga 160 s, agc spec 1893 s,
faults 403 s), with ss_hot added, chain_start 20 us long instead of 14, and every corner, sample, row
and fault kept. Summed run time of each bench in the sign-off run of 049a6d7 (from its run folders):
chain_range 2563 s over 14 runs (5140 s over 13 runs before), lpf 1674 s, model 1153 s, chain_step
1090 s, chain_start 1052 s, vga 761 s, slicer 378 s, chain_am 307 s; pedestal, ctl_loop and cm_loop
under 40 s together. `make main` on a fresh clone with an empty HOME printed each level's progress
and the chain's figures at tt and exited 0 in 2 min 47 s.

The clean-clone CI run of f8a308d took 2294 s (2026-12-24 22:11 to 22:50 UTC: agc 2126 s, its spec
check about 1910 s), over the 30 minutes that CI aims at. Two causes showed in its run folders. The
two crossing rows, listed last, ran their chain runs alone for the last 350 s with six cores idle;
and the machine ran slower than earlier that day: the same two fault checks took 136, 174 and 216 s
in three runs between 20:53 and 22:50 UTC, on the same sources but for the slicer bench's sweep. The
crossing rows now come first among the project's rows, and their runs start beside chain_start
(794 and 834 s into the spec check). The clean-clone CI run of 1f4ba92 took 1455 s (22:57 to 23:22
UTC: vga 106 s, agc 1296 s, spec check 1164 s, faults 132 s). The slicer bench's longer hysteresis
sweep costs about 21 s a corner (68 against 89 s at tt, scratch `signoff sim` runs).
The clean-clone CI run of 46fde79 took 1526 s (2026-12-25 04:36 to 05:02 UTC: vga 91 s, agc
1379 s, its spec check 1219 s and faults 160 s, pytest 364 passed), with the two chain_am crossing
rows and chain_am's fine run at 4.15 us instead of 2.15.

A `reset` keeps an option set in the control section (checked in a small deck: reltol stays at
1e-3 after `alterparam` and `reset`), so each bench sets the sign-off's reltol 1e-4 again before
its measured run; `tests/test_bench_options.py` holds that value to `[spice]` options of
`signoff/agc.toml`. The probe devices' Vds and Vdsat are saved only in the runs whose headroom is
read (25 and 250 mV). The model bench's transistor runs (`benches/model/vga_tran.sp`) also went to
50 ps; that step was compared on the vga bench (same VGA and fixture), not on the model bench itself,
whose `model_agreement` read 0.201 deg at ss_cold in the sign-off run of 049a6d7 (limit 0.3).

With the drawn core's configuration running chain_range at one crossing (2026-12-25), three
clean-clone CI runs: b55075e, both configurations side by side, 1761 s (agc 1712 s, vga 259 s;
pytest first); 9f39ae5, one after the other, 1874 s (vga 168 s, agc 1650 s, pytest 47 s first);
0e2a8df, both configurations and pytest side by side, 1658 s (agc 1650 s, vga 305 s). The agc
spec check kept all 8 cores busy from start to end in the run of 9f39ae5 (11,281 core-seconds of
runs: chain_range 2972, lpf 2122, chain_start 1321, model 1254, chain_step 1119, vga 1095,
chain_am 850, slicer 464), against 1164 to 1267 s of spec check in the runs of the day before: the
machine was slower that day. Side by side, chain_range's first runs took about 265 s against 180 s
alone, but the whole ended sooner. All three ended SIGNOFF PASS in both configurations; the run of
0e2a8df gave values.csv identical to the signoff run of c665e28 (the other two were not compared).

## CAR's phase under AM at the fast crossings

The project's crossing rows held AM-PM over the gain range at fast transistors, 1.98 V, 0 C and
1.62 V, 70 C, but not CAR's phase under the 1 MHz AM. Scratch `signoff sim` runs of the sources of
0ba245d (2026-12-25, `chain_am --corner ff_hot --at vdd=1.62` and `--at temp=0`): 2.207 deg at
1.62 V, 70 C, against at most 2; at 1.98 V, 0 C the post refused the run (the output moved 0.71 %
in amplitude between its two AM periods). The rows `am_phase_ff_cold` and `am_phase_ff_lowvdd` now
hold `chain_am.phase_pp_deg` there.

Cause, from scratch runs at 1.62 V, 70 C (copies of that run's deck and netlists, one change each):
- Split cycle by cycle (`am.txt`): the VGA output moved 1.365 deg peak to peak, CAR against the VGA
  output 0.871.
- `.ac` from the EMF to OUTP - OUTN, Vc set by a DC current into ISQ (1 uA): -71.4 deg at 40 MHz,
  and the sidebands at 39 and 41 MHz see 1.0209 and 0.9798 of the carrier's gain, which alone turns
  30 % AM into 0.71 deg. The differential output admittance is 24.3 uS with 160 fF; with the MOS
  neutralisers replaced by ideal 12 fF capacitors, 41.8 uS with 143 fF and -53.4 deg. The MOS
  neutralisers' gate feedback takes about 17 uS off the output conductance: the output pole falls
  from about 46 to 24 MHz. In the chain those ideal capacitors gave 1.34 deg (VGA output 0.77), but
  they do not hold the phase over the gain range at the crossings (the fast-crossing notes above).
- The slicer's input, through the 1.8 pF coupling, is part of the VGA output's load. Its
  capacitance at 40 MHz (fundamental of the input current against the drive, slicer alone driven
  through 10 ohm per side): 25.3 fF at 100 mV, 24.8 fF at 300 mV with the input neutralisers MNE1 and
  MNE2 at W 8. Halving them raised the VGA output's share to 1.607 deg (2.458 in all).

Attempts, each the whole chain_am deck at 1.62 V, 70 C, CAR peak to peak (VGA output, CAR against
VGA output):
1. Slicer tails and loads x1.5: first stage 2.085 (1.350, 0.753); first and second 1.968 (1.345,
   0.645); all three 1.990; first stage x2 2.038; third stage x1.5 2.303 (its gates load the
   second stage); first stage's cross-coupled loads halved 2.064.
2. Input neutralisers MNE1, MNE2 at W 10, 12, 14, 16 and 20: 2.081, 1.944, 1.833, 1.693 (0.853,
   0.887) and 1.471 deg. At W 16 the slicer's input capacitance rises with the swing as its first
   stage compresses (17.3 fF at 100 mV to 22.4 fF at 300 mV), which offsets the VGA output's own
   phase movement; at W 8 it held flat. At W 16: tt 0.710, ss_cold 0.925, ss_hot 0.333, ff_hot
   1.035, 1.98 V and 0 C 0.865 deg (the last by the split, the post refusing the run as above).
3. W 16 with the first two stages at 120 uA (x1.5): 1.515 deg (0.937, 0.631); tt 0.700, ss_cold
   0.934, ss_hot 0.410, ff_hot 0.937, 1.98 V and 0 C 0.912. MNE treats the VGA output's share and
   the current the slicer's own, for 80 uA more supply current. W 20 was run at this crossing
   only; at W 16, ss_cold already rose from 0.66 to 0.93 deg, the compensation's other side. This
   was committed first (60e9203); the width went to 12 after the runs below.
4. A 1 pF capacitor across Vc (tried for the common-mode loop, below) gave 0.822 deg here, but the
   settling row read 4.05 us at ss_hot against at most 4. Not kept.

At 1.98 V and 0 C the chain_am post refused the run with the old lead-in: the coarse run levels at
1 ns steps and reltol 1e-3, and the fine run's own level there lies about 1.5 % higher, which it
reaches in about 2 us (a 5 us fine run: 230.05, 233.06, 233.45, 233.57 and 233.55 mV over its AM
periods). A longer coarse run did not help (24 us, slicer as before: 0.59 % drift), nor the coarse
run at reltol 1e-4 (MNE at W 16: 1.57 %). The fine run now starts its two measured AM periods after a 2.1 us lead-in (4.15 us in
all); from 2.1 us that run drifted 0.047 %.

Result at W 16 (`signoff sim` of chain_am at ff_hot and its crossings, and the same deck at the
other corners, 2026-12-25, the circuit of 60e9203): tt 0.713, ss_cold 0.938, ss_hot 0.393, ff_hot 0.947, 1.98 V
and 0 C 0.920, 1.62 V and 70 C 1.540 deg. The planted fault that swaps the first stage's loads
(now 3.6 against 7.2 um) latched by 25.6 to 52.9 mV at the four corners (slicer bench on a patched
copy).

Signoff run of the sources of 8d3b8b9 (2026-12-25 02:40 to 03:07 UTC, SIGNOFF PASS; MNE at W 16,
with the common-mode loop's zero below): am_phase 0.701 (tt), 0.982 (ss_cold), 0.422 (ss_hot),
0.829 deg (ff_hot); am_phase_ff_cold 0.900 and am_phase_ff_lowvdd 1.328 deg (the zero took 0.2 deg
off the 1.540 above); slicer_ampm 0.108, 0.605, 0.304, 0.094 deg (0.56, 0.29, 0.86, 0.67 before);
idd 2.163 mA (2.066 before); the load-swap fault caught at 25.6 to 52.9 mV. But HD3 at 250 mV read
0.432 (tt) and 0.466 % (ff_hot) against 0.227 and 0.155 (limit 1 %), ampm 0.337 at tt (0.292), and
`make mismatch50` on the same sources (03:12 to 03:32 UTC) read AM-PM 1.012 deg in sample 27, over
1 deg, with a median of 0.344 (0.885 and 0.260 on 5cb567a); spread median 1.85 dB, 22 of 50 over
2 dB; level at 79 mV 161.6 to 245.5 mV; duty 48.90 to 53.47 %.

Cause, from scratch copies of those runs' chain_range decks, one change each (ampm in sample 27,
HD3 at tt): MNE at W 8 0.826 deg and 0.203 %; W 12 0.912 and 0.145 %; W 14 0.958 and 0.166 %; W 16
1.012 and 0.432 %. The slicer's first two stages back at 80 uA: 1.137 deg and 0.582 %; without the
common-mode loop's zero 1.149 deg and 0.435 %. An input capacitance that moves with the swing
also moves the VGA output's phase with its level, and sample 27's level spreads by 2.55 dB over
the input range; at W 16 it drew harmonics from the output. CAR's phase at 1.62 V and 70 C: W 12
1.553, W 14 1.464, W 16 1.328 deg. At W 12 (slicer alone, 80 uA stages, 1.62 V and 70 C) the input
capacitance rises from 21.3 fF at 100 mV to 23.6 fF at 300 mV.

5. Kept: MNE at W 12, 1.5 times the pair's Cgd, with the first two stages at 120 uA and the zero.
   Signoff run of the sources of d835fda (2026-12-25 03:45 to 04:11 UTC, SIGNOFF PASS): am_phase
   0.682 (tt), 0.636 (ss_cold), 0.663 (ss_hot), 0.990 deg (ff_hot); am_phase_ff_cold 0.803 and
   am_phase_ff_lowvdd 1.553 deg; ampm 0.315, 0.286, 0.205, 0.320 deg, crossings 0.311 and 0.684;
   ampm_mismatch 0.795 deg (sample 7); HD3 0.169 % at worst (ff_hot); slicer_ampm 0.184, 0.084,
   0.596, 0.266 deg; idd 2.163 mA; settle 3.85 us (ss_hot); duty over the 10 samples 48.87 to
   53.51 % (sample 7, as at W 16, so not the neutralisers; 48.80 to 51.48 % on 5cb567a, whose
   draws may differ); the load-swap fault caught at 25.6 to 52.9 mV.

## The common-mode loop with the control path live

`benches/cm_loop.sp` set Vc with ideal sources at 0.038 and 0.38 V only. It now keeps the agc's own
control path live (squarer, filter, inverse square root, with Vc behind Rc) and sets Vc with a DC
current into ISQ, 0 to 9 uA at ten points; the post reads Vc from each run, refuses a sweep whose Vc
does not fall or does not span the control range, and takes the worst margin. On the sources of
0ba245d with the slicer above (`signoff sim`, ff_hot): 59.28 deg at 0.15 uA (Vc 246 mV), 61.02 deg at
no carrier and 60.55 at 9 uA; tt 64.47, ss_cold 70.85, ss_hot 74.69 deg at their lowest.

Cause, by holding one node at a time at AC ground (1 uF) in the ff_hot deck, margin at 0.15 uA: the
input pins 60.94, ISQ 60.52, IF 60.82, IREF 63.54, the squarer replica's gate 64.52, the pair's
gates 56.56; VCM_C and IR 59.3 (no change). The loop's own signal at the outputs' common mode reaches
the quad gates through their gate-drain and neutraliser capacitances and the pins through the series
couplings; the squarer's pair and replica cancel it only in part at 1.2 MHz, and the filter and the
inverse square root carry the rest to Vc, which moves the output common mode. The inverse square
root is steepest just under its ceiling, so the dip sits in the top third of the control range.

Attempts, ff_hot, worst margin over the sweep:
1. A capacitor across Vc: 0.3, 0.5 and 1 pF gave 59.96, 60.24 and 60.50 deg; 1 pF to VCM_C from
   each side 60.27, 0.5 pF to VSS 59.92. At 1 pF the settling row read 4.05 us at ss_hot (3.83
   without), 3.93 at 0.5 pF. Not kept.
2. The CM pair's degeneration RCS1, RCS2 at L 400 and 420 (330 kohm at L 350): 59.94 and 60.27;
   L 400 with 0.3 pF across Vc 60.58. Margins of a few tenths. Not kept.
3. The squarer replica's bias resistor RBR at L 8 and 12 (10): 59.72 and 58.90. Not kept.
4. 1 or 2 pF across P1-P2, VG1-VG2 or ND1-ND2 in vga_ctl: 59.53, 59.26, 59.39. Not kept.
5. A resistor RZC in series with CY, a zero above unity gain: L 2.5, 3.5, 5 and 10 gave 71.5, 75.0,
   80.3 and 98.0 deg. At L 5 the loop gain stays under 0.6 above 2 MHz and is 0.028 where its phase
   reaches -180 deg (near 100 MHz). Kept at L 3, about 2.8 kohm, a zero near 5.5 MHz.

Result (`signoff sim` of cm_loop and chain_start at the four corners, 2026-12-25): phase margin
79.2 (tt), 84.9 (ss_cold), 85.3 (ss_hot) and 73.3 deg (ff_hot) at the worst point of each sweep;
start-up 6.95, 9.525, 9.225 and 3.6 us (6.95, 9.53, 9.18 and 3.68 before). The node between RZC and
CY is held with the rest in `benches/levelled.inc` (101 nodes). The signoff run of the sources of
8d3b8b9 read the same margins (cm_stability 73.27 deg at ff_hot) and start-up, and settle 3.83 us at
ss_hot (3.88 before).

## The quad's drain-source voltage over the R corner

The crossing run of 756eb3f (`make crossings CROSS_JOBS=5`, 2026-12-25 08:05 to 08:18 UTC, three
crossings added: slow with R and C low at 70 C, fast with R and C high at 0 and at 70 C) missed AM-PM
of the VGA alone at slow transistors with R and C low, 1.62 V, 70 C: vga_ampm 1.762 deg, against
0.414 at ss_hot (the same transistors with R and C high). The chain there read ampm 1.170 deg
(`signoff sim sweeps/crossings.toml chain_range --corner ss_hot_lowrc`, 08:12 UTC): the 25 mV level
at Vc's ceiling, 178.1 mV, at 71.07 deg against 71.93 to 72.24 deg from 44 to 250 mV. The same run
also missed vga_ampm at fast transistors, 1.62 V, 70 C, R and C low: 1.023 deg (the chain's row
there read 0.68).

Cause, from scratch copies of the vga bench's ss_hot_lowrc deck with parts of the kit's corner
swapped (vga_ampm, deg):
- R low and C high 1.972, R high and C low 0.157: the resistor corner.
- Each block's resistors lengthened by 370/277 (high against low sheet resistance) in turn: bias
  1.745, vga_in 1.726, the core's Ro 1.860, vga_ctl 0.187. In vga_ctl: RZ alone 2.868, RREF and RV
  0.170, RCS and RZC 1.690, RLD 1.844.
- RREF and RV set the output common mode above the quad's sources, CM - ZQ = (VDD - ZQ) / 3 +
  I x (RV || RREF), with I (MRF, 3.7 uA) taken from the bias current, so the second term follows R.
  RZ raises ZQ with R and takes a third of that back. The quad's Vds (mean over the levelled 25 mV
  run) was 666 mV at ss_hot and 626 mV at ss_hot_lowrc.
- A current added into VREF moved it as expected: +0.5 and +1 uA at ss_hot_lowrc gave 0.640 and
  0.011 deg; -0.5 and -1 uA at ss_hot gave 1.613 and 3.664 deg. About 1.7 deg a microampere, or
  about 35 deg a volt of quad Vds (RV || RREF is about 51 kohm at R low), at slow and hot.
- The MOS neutralisers sit with drain and source on the outputs and gate on the quad gates, so
  their weak-inversion charge follows VG - Vout, that is Vgs - Vds of the quad: the balance that
  holds the phase over the gain range moves with the quad's Vds, exponentially. At slow or fast and
  hot at 1.62 V the supply's third and the R corner both take Vds down; the four corners pair low
  supply with high R and high supply with low R, so the two cancel there.

Attempts (scratch runs of the vga bench, deg):
1. An ideal current in VREF that follows 1/R and absolute temperature (0 at ss_hot, +1.26 uA at
   slow or fast, R low, 70 C; -0.74 uA at R high, 0 C): ss_hot_lowrc 0.177, ff_hot_lowvdd 0.248,
   ss_cold 0.178, ss_cold_lowrc 0.470, ff_hot 0.131, ff_cold_highrc 0.200.
2. The same law from transistors (kept): MXS, 4 x MTD's width at L 4 with its gate on IBT, and RX
   (res_high_po W 0.35, L 26) under its source, so I = (Vgs(MTD) - Vgs(MXS)) / RX; MXP, a diode
   matched to MRF, mirrors it into VREF. 3.91 uA at tt, 3.84 at ss_hot (R high), 4.73 at slow, R
   low, 70 C, 3.49 at ss_cold, 3.34 at fast, R high, 0 C (DC runs of the cell alone, L 25 to 27
   swept). Its temperature slope is about 40 % of absolute temperature's, and R high at 70 C still
   reads 0.98 of tt. The quad's Vds (same measure) is now 725 mV at tt, 674 at ss_hot, 682 at
   ss_hot_lowrc, 687 at ff_hot_lowvdd and 644 at ss_cold (vga runs of the signoff run of c665e28).

Result. vga_ampm (deg) before (crossing run of 756eb3f as above; the four corners from the signoff
run of d835fda, whose circuit 756eb3f shares) and after (crossing run of c665e28, `make crossings
CROSS_JOBS=8`, 2026-12-25 09:12 to 09:24 UTC; the four corners and the vga configuration's two
crossings from the signoff run of c665e28, 08:44 to 09:11 UTC):

| Corner or crossing | before | after |
|---|---|---|
| tt | 0.249 | 0.189 |
| ss_cold | 0.412 | 0.404 |
| ss_hot | 0.414 | 0.068 |
| ff_hot | 0.170 | 0.060 |
| slow, R and C low, 1.62 V, 0 C | 0.491 | 0.345 |
| slow, R and C low, 1.62 V, 70 C | **1.762** | 0.079 |
| fast, R and C high, 1.98 V, 0 C | 0.166 | 0.165 |
| fast, R and C high, 1.98 V, 70 C | 0.213 | 0.209 |
| fast, R and C low, 1.62 V, 70 C | **1.023** | 0.144 |
| typical, R and C high | 0.291 | 0.290 |
| typical, R and C low | 0.312 | 0.061 |

The chain's AM-PM (chain_range) at slow, R and C low, 1.62 V, 70 C: 1.170 deg before (the new row
ampm_ss_hot_lowrc of `signoff/vga.toml`, `signoff sim` on 756eb3f's circuit, 08:46 UTC) and 0.368
after (signoff run of c665e28). The signoff run of c665e28 ended SIGNOFF PASS in both
configurations: ampm 0.24, 0.29, 0.13 and 0.18 deg at tt, ss_cold, ss_hot and ff_hot (0.31, 0.29,
0.21 and 0.32 before), ampm_ff_cold 0.42 (0.31), ampm_ff_lowvdd 0.40 (0.68), am_phase 0.94 at ff_hot
(0.99), am_phase_ff_lowvdd 1.23 (1.55), settle 3.85 us and start-up 9.53 us (3.85 and 9.50), headroom
183.8 mV at ss_hot (199.1), cm_stability 74.1 deg at ff_hot (73.3). The crossing run after the change
missed only the filter corner (below; signoff/pending lists it): cm_stability 73.7 to 86.1 deg,
slicer_ampm 0.16 to 0.52 deg, law 0.16 to 0.91 dB at the seven crossings.

The filter corner at the crossings of R and C against the transistors (both runs read the same; the
filter holds no part of the change): 256.2 to 265.3 kHz at slow with R and C low (70 and 0 C), 141.7
to 147.1 kHz at fast with R and C high (70 and 0 C), 253.5 and 256.6 kHz at typical with R and C low
(27 and 0 C), 146.4 kHz at typical with R and C high and 70 C. The reason is the one in "Crossing
runs" above: R C alone spreads about 1.7:1 between the kit's low and high passives, and no allowed
resistor is flat over temperature.

Mismatch draws: the new devices sit in vga_ctl, before the slicer, squarer, filter and inverse square
root in the netlist, and the draws follow netlist order, so a sample number no longer draws the same
part for those blocks. From the expanded netlists of sample 7 (seed 7) with the old and the new
vga_ctl: the 25 devices compared before the new ones (bias, and vga_ctl's sinks and common-mode
devices) kept their delvto; all 54 compared after them (slicer, squarer, filter) drew another.
The ten samples' figures therefore moved: duty 46.17 to 51.09 % (48.87 to 53.51 before), spread up
to 5.35 dB in sample 4 (4.28), ampm_mismatch 0.801 deg in sample 7 (0.795).

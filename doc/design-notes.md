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

## Rows still missed, with their attempts

Each attempt below is a change to the circuit and the figure that the row's bench gave after it.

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
Cause: the filter itself takes 90 % of the budget at ss_cold, and R C spreads 1.52:1 between ss_cold
(158 kHz) and ff_hot (240 kHz), so the corner cannot rise at ss_cold without leaving the 250 kHz limit
at ff_hot. The next step is a filter whose R tracks C over process, or a faster IF node (a low-impedance
IF input with a fixed voltage, which would also cure the start-up below).

startup (10 us, chain_start), not measured: at 25 mV the output is not within 1 dB of its final level
at the end of the 14 us window.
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
Cause: the IF node of the lpf-invsqrt interface is high-impedance at small squared currents, and the
hold amplifier feeds back positively through it when MX is off. The fix is a structural one: an
inverse-square-root input that holds IF at a fixed low-impedance voltage, so that the subtraction needs
no hold amplifier.

law (1 dB, project row), missed at ff_hot: Vc A rises 1.44 dB from 25 to 250 mV there (0.86 at tt, 0.63
at ss_cold). The squarer and lpf lose 16 % of IF/A^2 from 25 to 250 mV at ff_hot (about 0.74 dB), and
the inverse-square-root cell adds about 0.7 dB of its own.
1. First round: 1.058 dB. 2. Cascoded loop, equal-unit Ir mirror, L = 4 um output mirror: 1.44 dB.
3. MX and MY, MZ halved (settle attempt 2): 1.18 dB, taken back because of its 25 mV level.

lpf_corner_crossing (150 to 250 kHz at 0 and 70 C at every corner): 251.5 kHz at ff_hot and 0 C. Every
allowed kit resistor has a positive temperature coefficient, so no series pair is flat, and the process
spread of res_high_po and MIM alone is about 1.5:1 to 1.7:1 against the 1.67:1 window.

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

## Tools

- With xschem 3.4 here, two `--tcl` options keep only the last, so `set top_is_subckt 1` was lost and
  the `.subckt` line came out commented. The Makefile passes both settings in one `--tcl` string.
- ngspice control `if $name eq word` does not compare strings. The benches loop over numbers instead.

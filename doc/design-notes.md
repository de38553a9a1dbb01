# Design notes

Each design failure met while building the first cut, with its cause and fix. Figures are from block
testbenches at the corner named, outside the sign-off run.

## vga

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

## squarer and lpf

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

## slicer

- The differential-to-single-ended stage had its gates crossed, so OUT was in antiphase with INP. The
  gates were swapped.
- With input L = 0.25 um and loads 2.4/1.8 um, swapping the load widths gave only 0.045 mV of
  hysteresis, because output conductance outweighed the regeneration margin. With input L = 0.5 um and
  loads 4.8/3.6 um the swap gives 3.85 mV at tt and 7.8 mV at ss_cold, and the AM-PM improved from 1.52
  to 1.17 degree. At ff_hot the swap still gives 0.05 mV (open).

## Tools

- With xschem 3.4 here, two `--tcl` options keep only the last, so `set top_is_subckt 1` was lost and
  the `.subckt` line came out commented. The Makefile passes both settings in one `--tcl` string.
- ngspice control `if $name eq word` does not compare strings. The benches loop over numbers instead.

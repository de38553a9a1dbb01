Design review
=============

The plan was reviewed by reading, before any circuit existed. Each finding below
was worked as a concrete case against the plan; the table gives the fix that the
design carries and the bench, row or test that covers it. A second reading of
the plan added the cases S1 and S2. Status is that of the runs named in the
datasheet's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VGA output common mode at VDD - Vsg of diode-connected absorbers
       (0.75 V at tt) puts the quad in triode, so Cgd grows with level.
     - serious
     - Absorbers are current sources at 0.9 Ig/2; the rest of Ig returns
       through one resistor from the Ro midpoint, output CM about VDD - 0.55 V.
     - ``chain_range.margin_mv``, row ``headroom`` (>= 100 mV, every corner)
   * - R2
     - HD3 at 250 mV above 1 % at a 0.4 V quad overdrive.
     - serious
     - 2:1 MIM divider at the quad gates (``vga_in``); quad Vov about 0.27 V.
     - row ``hd3``, every corner
   * - R3
     - Maximum gain 4.3 instead of 8: Ro loaded by absorber and quad output
       resistance, pair in moderate inversion.
     - serious
     - Ig (Ro || ro) >= 7.5 V, long absorbers, output pole >= 120 MHz.
     - ``chain_range.vout_25mv_mv`` inside row ``spread``; gain and Vc printed
       per level by ``chain_range``
   * - R4
     - Control pair in triode at full steering, 25 mV, ss_cold.
     - serious
     - Tail 0.15 to 0.2 V, control pair Vds >= 0.35 V, quad sources >= 0.55 V.
     - row ``headroom`` (control devices included), every corner
   * - R5
     - Settling 4.03 us at ss_cold; a bypass across R cannot tell a step from
       the pedestal ripple.
     - serious
     - Corner 192 kHz at tt, fast inverse-square-root nodes, no bypass.
     - row ``settle`` at ss_cold, row ``lpf_corner`` at ff_hot
   * - R6
     - Spread budget added systematic errors by root-sum-square.
     - serious
     - Linear budget of 1.7 dB.
     - row ``spread``, every corner
   * - R7
     - Output level 135 to 143 mV at ff_hot with Ir from the bench alone.
     - serious
     - Ir derived as a voltage over a res_high_po, so the level goes as R^0.5.
     - row ``level`` at ff_hot and ss_cold
   * - R8
     - Squarer pedestal mismatch swamps the squared part at 25 to 44 mV.
     - serious
     - Squarer near Vgs = Vt, common-centroid squarer and replica, mirrors at
       Vov >= 0.3 V, Iout ceiling.
     - stretch row ``spread_mismatch`` (10 samples)
   * - R9
     - Hysteresis unmeasurable through the slicer's coupling; the planned
       latch fault (ratio 1) has no hysteresis.
     - serious
     - ``slicer_ac`` is its own leaf; the slicer is swept DC-coupled through
       1 kohm per side; the fault swaps the load widths.
     - ``slicer.hyst_mv``, row ``slicer_hysteresis``, planted fault
   * - R10
     - A limiting preamp's Miller capacitance changes with amplitude and moves
       the VGA output phase.
     - serious
     - Cgd neutralised by cross-coupled dummies.
     - ``slicer.vga_ampm_deg`` (printed), rows ``slicer_ampm``, ``am_phase``
   * - R11
     - Levelled state preset too short (2.86 tau at ss_cold).
     - serious
     - Coarse run 7.5 us at <= 1 ns, ``.ic`` of the filter capacitors, fine
       window at <= 25 ps.
     - row ``level`` at ss_cold; CI prints the sign-off run's duration
   * - R12
     - HD2 was booked as phase error.
     - minor
     - Mean of rising and falling crossing; HD2 shows as duty.
     - ``tests/test_signals.py`` (even harmonic and offset cases)
   * - S1
     - Output CM unregulated: a tail 3 % high against the absorbers lowers the
       outputs by about 0.1 V and puts the quad in triode at ss_cold.
     - serious
     - Held for the plan's no-loop load: a 3 % error moves the output CM by
       0.18 to 0.27 V with Ro of 10 to 15 kohm per side. The vga now has a
       common-mode loop from the Ro midpoint to part of the absorbers, with
       its reference taken from the quad's source node; it stays in range at
       every corner and its phase margin is judged by ``cm_loop``.
     - row ``headroom``; row ``headroom_mismatch_ss_cold`` (10 samples at
       ss_cold, vga bench); row ``cm_stability``
   * - S2
     - Filter corner leaves 150 to 250 kHz when passives and temperature
       cross (high R and C at 70 C, low at 0 C).
     - serious
     - Held. Every allowed kit resistor has a positive temperature
       coefficient, so the suggested flat series resistor cannot be built,
       and the process spread alone (about 1.70:1) exceeds the window. Still
       open and listed.
     - row ``lpf_corner_crossing`` (each corner's own R and C at 0 and
       70 C), met; R and C crossed against the transistors listed (K10)

Review of the first landing and of the revised plan
---------------------------------------------------

The first cut was read as netlists and run outside the sign-off (cases L1 to
L7), and the revised plan was read again (cases V1 to V5). Status is that of
the sign-off run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 22 12

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - The control law collapsed below 100 mV: the subtraction's error
       exceeded the squared current and Vc sat at its ceiling.
     - The lpf holds its reference branch at the IF node's voltage with an
       amplifier; squarer resized (0.8 % squared part at 25 mV); cascoded
       inverse-square-root loop.
     - ``lpf.vc_*_mv``, ``lpf.law_db``, row ``law``; ``lpf.residual_25_pct``
     - met at tt and ss_cold; ``law`` missed at ff_hot (pending)
   * - L2
     - VGA gain ceiling 6.2 from the EMF.
     - Quad at W = 25 um, L = 1 um, absorbers at L = 1 um with saturation
       spare, Ro 93 kohm; sinks outside the stack.
     - ``vga.gain_max`` (at least 8, every corner)
     - met (10.7, 11.4, 8.7)
   * - L3
     - vga and slicer benches measured a start-up transient.
     - Operating point with EN high; the slicer bench searches the EMF for
       100 and 200 mV and fails beyond 5 %.
     - ``slicer.vout_100_mv``, ``slicer.vout_200_mv``; row ``slicer_ampm``
     - met
   * - L4
     - The common-mode loop had no stability or start-up bench and once
       latched.
     - Slow loop (0.6 to 1 MHz) on part of the absorbers, reference from ZQ;
       bench ``cm_loop``; bench ``chain_start``.
     - rows ``cm_stability``, ``startup``
     - ``cm_stability`` met; ``startup`` not measured (pending)
   * - L5
     - The stack did not fit 1.62 V.
     - Steering sinks outside the stack, quad wells tied to sources, gate
       bias from per-pair replicas.
     - rows ``headroom``, ``headroom_mismatch_ss_cold``
     - see the results table
   * - L6
     - Settling and HD3 could not be judged on an unlevelled chain.
     - Read again once the chain levels.
     - rows ``settle``, ``hd3``
     - ``hd3`` met; ``settle`` missed at ss_cold (pending)
   * - L7
     - HD3 at the levelled output 1.5 to 1.9 %, set by the absorbers near
       triode.
     - Absorbers with saturation spare at the crest; gate division 0.50.
     - ``vga.hd3_pct`` at 25, 79 and 250 mV; row ``hd3``
     - met
   * - V1
     - Gain at 40 MHz is a gain-bandwidth budget.
     - C_out 182 fF per side, pole 88 MHz (tt, scratch ``.ac``).
     - ``vga.gain_max``
     - met
   * - V2
     - A 0.1 % pedestal residual costs 1 dB at 25 mV.
     - Residual under 0.011 % at every corner.
     - ``lpf.residual_25_pct``, row ``law``
     - met at tt and ss_cold
   * - V3
     - The control pair's moderate inversion compresses the gain law.
     - Replica control pair in moderate inversion, whose compression
       cancels the quad's expansion.
     - ``vga.gain_law_db``
     - -0.01, 0.33, -0.28 dB
   * - V4
     - A gate-bias replica of balance starves the control pair at full
       steering.
     - Each pair's gates biased from a quad device at that pair's current on
       a common source node.
     - ``vga.margin_mv``, row ``headroom``
     - met
   * - V5
     - The output common-mode window is empty at ss_cold.
     - Sinks outside the stack: 0.39 + 0.58 + 0.26 + 0.38 = 1.61 V at
       ss_cold, every device with at least 0.1 V to spare.
     - ``chain_range.margin_mv`` (quad, sinks, absorbers)
     - met

Review of the drawn core and of the long runs
---------------------------------------------

The drawn core was run on its extraction, and the chain was run for 20 us
from EN and from the levelled state, outside the sign-off (cases D1 to D3).
Status is that of the CI run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 18 12

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1
     - The plan puts a strap that crosses a gate line at about 1 fF and under
       0.1 deg by eq. 7. The extracted core moves by about 0.33 deg per fF of
       drain-gate imbalance at tt, and each device's drain contacts add 1.1 to
       1.3 fF to its own gate that the neutralisers did not cancel (0.715 deg
       at tt, 0.771 at ff_hot).
     - Neutralisers sized against the drawn drain-gate capacitance.
     - row ``vga_ampm`` (extracted), row ``ampm``
     - met: vga_ampm 0.47 deg, ampm 0.31 deg, stretch 0.5 deg met (signoff
       run of the sources of 0cf1f9f)
   * - D2
     - At 25 mV the levelled chain swings by 15 % at about 0.9 MHz. The
       squarer's pair takes the pins' common mode and its replica does not,
       so a 1 mV common-mode ripple moves the pedestal as much as the squared
       part at 25 mV, and the control path closes a loop through it. The
       0.6 us fine window cannot see a 1.1 us period.
     - Replica gate coupled to both pins; chain_range fails when Vc wanders
       by over 1 % at the end of its coarse run.
     - ``chain_range.vc_wander_pct``
     - met
   * - D3
     - With EN low the common-mode loop's capacitor charges to VDD, and its
       1 uA tail slews it at 0.1 V/us: the absorbers hold both outputs at VDD
       for 10 us after EN.
     - Slew aids that conduct only when MID is about 0.4 V from VREF.
     - row ``startup`` (chain_start)
     - met for this case (7.35 us in the CI run of a116a3e); the row was
       missed after the control path over mismatch, for another cause
       (13.2 us at 25 mV, tt), and is met again at 9.55 us (ss_cold, 25 mV;
       signoff run of the sources of 283eade) with MPB2's gate behind an RC
       (design notes' section on start-up)
   * - D4
     - The plan's model fault, "one quad drain given a few tens of fF more
       than its partner, such as a wire-load estimate placed on one drain
       only", read as a capacitor to ground, moves no AM-PM: 30 fF from OUTP
       to ground shifted the vga's phase at 40 MHz by 1.4 deg at every Vc
       from 0.038 to 0.38 V (span 0.74 deg with it and without it, .ac at
       tt). Eq. 7 needs a gate-drain inequality. The routes between the
       drawn core and its neighbours also had no estimate at all.
     - The top-level routes get their own estimated loads (``vga_routes``,
       2 to 3 fF a net, symmetric). The planted fault ties one drain's
       estimate to the gate route beside it: 25 fF from OUTN to GP1, which
       is MQ1's own drain and gate.
     - fault ``quad_drain_cap`` (row ``ampm``)
     - caught: ampm 1.71 to 2.91 deg over the three corners, against 0.40
       to 0.80 without it (fault check of the CI run of a116a3e); the
       model's fitted dc0 moves from -0.23 to +3.11 fF with it (model
       bench at tt on a patched copy)

Review of the control path over mismatch
----------------------------------------

The plan for holding the level over mismatch was reviewed in the same way
(cases T1 and T2), with two cases on the control path's stability and on CI
time (K4 and K5). Figures are from the runs named in the design notes'
section on the control path over mismatch and in its fifty-sample record.
Cases K6 to K10 were found later, at the crossings and with the control
path live; their status figures are from the signoff run of the sources of
c665e28 (2026-12-25) and, for K10, from the crossing run of the same sources.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 18 12

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - T1
     - The pedestal budget was set against IF = 0, not against Vc's ceiling,
       which Vc leaves only above IF = 32.5 nA: with a sigma of 80 nA a
       -2 sigma part puts out 458 mV at 44 mV, where the phase moves.
     - Budget the ceiling exit: a sigma of at most 42 nA, so that the worst
       of 50 parts leaves the ceiling below 38.5 mV.
     - row ``pedestal_sigma`` (pedestal bench, 50 samples, tt);
       ``make mismatch50``
     - met: 34.0 nA (50 samples, tt); every one of the 50 chain samples
       puts out at most 280 mV at 44 mV (``make mismatch50`` of b5c09e8).
       ``ampm_mismatch`` is met at 0.881 deg (sample 7, signoff run of the
       sources of 0cf1f9f)
   * - T2
     - Subtracting the pedestal ahead of the filter moves the mirror error
       into the subtraction mirror, and the filter's diode, left with only
       the squared part, rises to 120 kohm at ss_cold and 25 mV, pulling
       the corner to 134 kHz.
     - One wide-swing cascode mirror (L 20 um) takes the pedestal out of
       ISQ; the squarer's devices are W L 400 um2 in weak inversion; the
       diode MD1 carries a standing 0.55 uA and its gate is driven by a
       follower from ISQ, so R and C set the corner at every level.
     - rows ``pedestal_sigma``, ``lpf_corner``, ``lpf_corner_crossing``,
       ``law``, ``ctl_stability``
     - met at the four corners (signoff run of the sources of 049a6d7):
       law 0.37 to 0.70 dB, lpf_corner 151.1 to 239.3 kHz, crossing 151.1
       to 247.8 kHz, ctl_stability 65.8 to 69.1 deg; shares written beside
       each device in the squarer and lpf schematics
   * - K4
     - The control path's feedback amplifier (the hold of the filter's
       node) has no stability shown, and at 25 mV it runs at the smallest
       squared current.
     - The ``ctl_loop`` bench breaks the hold loop and the replica diode
       loop, each with its loading kept, at the smallest and largest squared
       current; CX went from 0.5 to 1 pF for margin.
     - row ``ctl_stability`` (at least 60 deg, every corner)
     - met: 65.8 deg (ff_hot) to 69.1 deg (ss_hot)
   * - K5
     - CI ran about 40 minutes against the 30 it aims at; the quad's
       drain-to-gate fault reruns chain_range at every corner.
     - The chain benches' coarse runs at reltol 1e-3 and fine runs at 50 ps
       (each checked against the sign-off's setting at tt, design notes),
       probe devices saved only where headroom is read, the levels run from
       the top down. The fault stays on ``ampm``: the vga bench, the only
       shorter bench with a phase row, refuses the faulted VGA for missing
       its 25 mV level, which gives no figure to catch.
     - the clean-clone CI time, read in the closing note
     - met: 1400 s for the whole ``.ci/run`` of commit accf929 on 8 cores
       (2494 s before), with the fourth corner and every sample, row and
       fault; 1483 s for that of 669eacc (agc 1343 s), 1196 s for that of
       ed8cf82 (agc 1101 s, two crossings added), 1455 s for that of
       1f4ba92 (agc 1296 s), 1526 s for that of 46fde79 (agc 1379 s,
       two more crossings and a longer chain_am), 1658 s for that of 0e2a8df
       (agc 1650 s, with the drawn core's configuration and pytest beside
       it); the fault is caught at 2.87 to 3.42 deg (signoff run of the
       sources of c665e28)
   * - K6
     - Phase over gain held at four corners only, not at fast devices at
       1.98 V, 0 C or 1.62 V, 70 C.
     - MOS neutralisers that track the quad; slicer first stage at gain 2
       for ``am_phase``.
     - rows ``ampm_ff_cold``, ``ampm_ff_lowvdd``, ``am_phase``
     - met: 0.42, 0.40 and 0.94 deg

   * - K7
     - CAR's phase under 1 MHz AM missed 2 deg at fast, 1.62 V, 70 C.
     - Slicer input neutralisers 1.5 times the pair's Cgd; first two stages
       at 120 uA; longer chain_am lead-in.
     - rows ``am_phase_ff_cold``, ``am_phase_ff_lowvdd``
     - met: 0.79 and 1.23 deg
   * - K8
     - Common-mode loop margin fell under 60 deg at ff_hot with Vc from the
       live control path.
     - ``cm_loop`` sweeps ISQ, control path live; RZC in series with CY.
     - row ``cm_stability``
     - met: 74.1 deg (ff_hot)
   * - K9
     - AM-PM above 1 deg at slow, R and C low, 1.62 V, 70 C (chain 1.17).
     - Common-mode reference current follows 1/R.
     - row ``ampm_ss_hot_lowrc``; ``vga_ampm`` at two crossings
     - met: 0.37 deg
   * - K10
     - Filter-corner row described as holding with R and C crossed.
     - Text corrected; crossed cases listed.
     - ``crossings:lpf_corner:*`` pending
     - listed: 141.7 to 265.3 kHz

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
       common-mode loop from the Ro midpoint to part of the absorbers. Still
       open: the loop runs out of range at ff_hot and ss_cold and has no
       stability bench yet.
     - row ``headroom``; row ``headroom_mismatch_ss_cold`` (10 samples at
       ss_cold, vga bench); both pending
   * - S2
     - Filter corner leaves 150 to 250 kHz when passives and temperature
       cross (high R and C at 70 C, low at 0 C).
     - serious
     - Held. Every allowed kit resistor has a positive temperature
       coefficient, so the suggested flat series resistor cannot be built,
       and the process spread alone (about 1.70:1) exceeds the window. Still
       open and listed.
     - row ``lpf_corner_crossing`` (every corner at 0 and 70 C), pending

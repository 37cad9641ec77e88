Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand and by difference equations, and reported only faults that they could show.
A second reading of the plan and the specification later added four cases (C1 to C4). The table keeps
each finding with its failing case, its severity, the fix, and what covers it now. Where a cover is
still open, the reason is given and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed split of the stage-one DAC into V1m and V2 segments leaks 0.02 z^-2 E1m unshaped at a
       2 % segment error, 4 to 13 dB of mode A SNDR; unit mismatch of 0.12 % leaves some mode B seeds
       below 60 dB.
     - high
     - Both DACs convert the one word Y = V1m - V2; stage one selects its nine units by DWA, stage two
       by a thermometer code.
     - Row ``dwa_equal_use`` (bench ``dwa_use``, transistor DWA with its drivers). The model rows
       ``sndr_b`` and ``coef_loss_a`` and the seeded unit-mismatch estimate are open until the model
       exists.
   * - R2
     - A PMOS pair at a 0.6 V virtual ground needs 1.31 V of supply at ss_cold.
     - high
     - Top plates and OTA inputs sit near vcmi (tap 1 of the ladder, 0.3375 V); the outputs stay at vcm.
     - Row ``ota_headroom`` (bench ``ota_dc``) at ss_cold and ff_hot; ``ota_pm``, ``ota_cm_pm`` and
       ``startup`` at every corner.
   * - R3
     - Mid-rail transmission gates are off at ss_cold; long gates sized for Cs1 cost 1 to 1.4 mW of
       drive.
     - high
     - NMOS switches at vcmi and refn, PMOS at refp, bootstrapped NMOS where a terminal sits near
       mid-rail (input and U1 sampling).
     - Rows ``switch_ron_boot`` and ``switch_ron_plain`` (bench ``switch_ron``) at ss_cold; ``settle_int1``;
       ``power_a``.
   * - R4
     - A dead OTA2, a missing YLS term or a one-cycle slip keeps the sinc2 DC average within 0.004 %.
     - high
     - The conversion bench samples U1 and U2 at every strobe and prints ``loop_residual``.
     - Row ``loop_residual_tt`` with the planted fault ``int2_samples_in_p2``; the combiner's own bench
       (flipped YLS) is open until the combiner testbench exists.
   * - R5
     - U1 reaches 0.17 to 0.18 V per side against a 0.15 V budget; the largest step is 0.36 V
       differential; stage two overloads at -0.34 V.
     - medium
     - A budget of +-0.2 V per side with 50 dB of gain over it at ss_cold, a 0.36 V settling step from
       the edge of the swing, and the DC input moved to -0.28 V.
     - Rows ``ota_gain_swing`` (bench ``ota_dc``, ss_cold) and ``settle_int1`` (two 0.36 V steps, one
       ending at the edge). The model's U1 and U2 histograms are open with the model.
   * - R6
     - OTA2 in its hold phase has a feedback factor near 0.9 and a light load, so its phase margin falls
       to 31 to 56 degrees.
     - medium
     - ``ota_loop`` measures both integrators in both phases and both modes.
     - Rows ``ota_pm`` and ``ota_cm_pm``.
   * - R7
     - At the outermost threshold the input-pair offset grows 1.25 to 1.41 times.
     - medium
     - The comparator is measured at 0 and 0.225 V, and its pairs are sized for the outer one.
     - Row ``comp_offset`` (40 mismatch samples at each threshold).
   * - R8
     - About 4 s of CPU per clock cycle makes twelve conversion runs take about 38 minutes.
     - medium
     - 16 settling cycles, CPU seconds per cycle measured and recorded, no planted fault judged by the
       conversion bench at every corner, a CI cap of 90 minutes.
     - ``cpu_s_per_cycle`` printed by every conversion run, recorded in the README with the CI wall time.
   * - C1
     - With every DAC unit resting at refn in p1 and the sampling capacitors' bottom plates returning to
       vcm in p2, each cycle adds 9 Cu x 0.3 V of common-mode charge to the summing node; it settles at
       vcmi + 0.3 x 9/17 = 0.50 V in stage one (0.45 V in stage two), where the PMOS pair has no
       headroom at ss_cold. A one-step int1 bench that starts at vcmi does not show it.
     - high
     - In p2 the sampling capacitors' bottom plates go to refn through plain NMOS switches. The summing
       nodes then sit at vcmi + 0.3 x (9 - 8)/17 = 0.355 V in stage one and vcmi - 0.3 x 7/25 = 0.25 V
       in stage two, and the OTA is designed for an input common mode of 0.2 to 0.5 V.
     - ``ota_headroom`` at input common modes of 0.25 and 0.5 V; ``startup`` and the conversion runs,
       which run for hundreds of cycles.
   * - C2
     - A stage two that is dead only at a slow or fast corner passes every row, because
       ``loop_residual`` was held at tt alone; the circuit is then a first-order modulator.
     - high
     - ``loop_residual`` is held at every corner from the runs that ``dc_corners`` already makes.
     - Row ``loop_residual`` (every corner, three inputs); ``loop_residual_tt`` keeps the planted fault
       to one run.
   * - C3
     - A DWA pointer that never advances changes no DC figure, since the conversion bench has equal
       units.
     - high
     - The conversion bench captures the nine stage-one selections (and stage two's) every cycle and
       checks them against k and the pointer rule, with no mismatch allowed.
     - Rows ``unit_select`` and ``unit_select_tt`` with the planted fault ``dwa_stuck_pointer``.
   * - C4
     - Comparators 1, 3 and 5 on the taps of 2, 4 and 6, and comparator 7 stuck at 0, leave YLS at -1
       and change no row.
     - high
     - At every strobe the conversion bench compares the ten latched decisions with the sampled U1 and
       U2 and the nominal thresholds, and counts decisions wrong by more than 20 mV.
     - Rows ``decisions`` and ``decisions_tt`` with the planted fault ``comparators_on_even_taps``.

Findings of the first cut
-------------------------

Building the whole modulator in transistors showed five more faults of the plan. Each is listed with the
run that showed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The strobe fires at the end of p2 and lasts into p1, where stage two connects Cs2 (0.8 pF, charged to
       refn) to U1. The common mode of U1 fell from 0.6 to 0.37 V within 1.5 ns of the strobe while the
       NMOS StrongARM pairs were still deciding, and the run stopped with a step too small at the next such
       event (bench ``conversion``, tt, 16-cycle trial).
     - high
     - p1 now waits for a delayed copy of p2 as well, so the gap from p2 to p1 is 3.2 ns at tt and 4.4 ns at
       ss_hot, longer than the strobe delay plus the slowest decision (2.3 ns at ss_hot).
     - Row ``clk_gap`` (bench ``clk_phases``); ``decisions`` in every conversion run.
   * - F2
     - R8's 2 to 4 s of CPU per clock cycle is short by an order of magnitude. The modulator has 1,440 PSP
       transistors; each Newton iteration takes 25 ms, a cycle about 270 time points and 4 iterations each, so
       30 s per cycle at tt (bench ``conversion``, tt, 16-cycle trial, ``cpu_s_per_cycle``). The XSPICE
       bridges also cut ``trtol`` from 7 to 1 for the whole circuit, which doubled the time points until
       ``xtrtol`` was set. Twelve 272-cycle runs then take about 2.3 h each.
     - high
     - ``xtrtol=7``, a hand-written DWA with far fewer transistors, and a maximum step of 1 ns. The CI time
       that remains is recorded in the README; the 90-minute cap is not met (see there).
     - ``cpu_s_per_cycle`` of every conversion run.
   * - F3
     - R2's 50 mV of Vds - Vdsat cannot be met by a cascoded PMOS load at 0.8 V out and 1.08 V supply: the
       PSP models give vdsat of about 4.5 kT/q in weak inversion (92 mV at -40 C, 135 mV at 85 C), so the two
       devices need 0.284 V of the 0.28 V left at ss_cold, and more when hot (bench ``ota_dc``).
     - medium
     - None yet; a narrower output swing or a gain-boosted or non-cascoded load is for the corner work.
     - Row ``ota_headroom``, pending.
   * - F4
     - About 300 uA per OTA does not settle int1 to 0.5 % at ss_hot once the input pair's gate capacitance
       (feedback factor 0.42, not 0.45), the CMFB capacitors and the switches are included: 0.64 % in a
       settling trial.
     - medium
     - 379 uA per OTA at tt.
     - Row ``settle_int1``; ``power_a``.
   * - F5
     - The DWA and encoder were planned at about 500 transistors; synthesis to the kit's cells gave 690 and the
       drivers 184, 60 % of the modulator's device count and of its simulation time.
     - medium
     - A hand-written DWA and drivers.
     - Row ``dwa_rule`` (bench ``dwa_use``), with the device count in the cell.

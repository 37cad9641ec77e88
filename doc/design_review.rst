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
     - Row ``ota_headroom`` (bench ``ota_dc``) at every corner in both modes, pending (F3, V3);
       ``ota_pm``, ``ota_cm_pm`` and ``startup`` at every corner.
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
     - Rows ``ota_gain_swing`` (bench ``ota_dc``, ss_cold), ``ota_gain_swing_corners`` (every corner,
       pending, V3) and ``settle_int1`` (two 0.36 V steps, one ending at the edge). The model's U1 and U2
       histograms are open with the model.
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
     - About 4 s of CPU per clock cycle makes twelve conversion runs take about 38 minutes. Measured, a
       cycle costs 13 to 25 s (finding F2), so one 272-cycle run takes one to two hours of one core, and
       twelve cannot finish within CI's two hours on eight cores, let alone its 90 minutes.
     - high (was medium)
     - 16 settling cycles, CPU seconds per cycle measured and recorded, no planted fault judged by the
       conversion bench at every corner. Beyond the plan (V9): one ngspice thread per run, the operating
       point from a committed point, and 64 measured cycles at the corners other than tt, whose sinc2
       average was shown to move by at most 0.06 % of the span against the 256-cycle one.
     - ``cpu_s_per_cycle`` printed by every conversion run, recorded in the README with the CI wall time;
       ``dc_corners`` runs at every corner.
   * - C1
     - With every DAC unit resting at refn in p1 and the sampling capacitors' bottom plates returning to
       vcm in p2, each cycle adds 9 Cu x 0.3 V of common-mode charge to the summing node; it settles at
       vcmi + 0.3 x 9/17 = 0.50 V in stage one (0.45 V in stage two), where the PMOS pair has no
       headroom at ss_cold. A one-step int1 bench that starts at vcmi does not show it.
     - high
     - In p2 the sampling capacitors' bottom plates go to refn through plain NMOS switches. The summing
       nodes then sit at vcmi + 0.3 x (9 - 8)/17 = 0.355 V in stage one and vcmi - 0.3 x 7/25 = 0.25 V
       in stage two, and the OTA is designed for an input common mode of 0.2 to 0.5 V.
     - ``ota_headroom`` at input common modes of 0.2 to 0.5 V; ``startup`` and the conversion runs, which
       print the summing nodes' common modes at the end of integration (0.35 V in stage one, 0.27 to
       0.30 V in stage two).
   * - C2
     - A stage two that is dead only at a slow or fast corner passes every row, because
       ``loop_residual`` was held at tt alone; the circuit is then a first-order modulator.
     - high
     - ``loop_residual`` is held at every corner, from the runs that ``dc_corners`` makes.
     - Rows ``loop_residual`` (tt, three inputs, 256 cycles) and ``loop_residual_corners`` (every corner,
       three inputs); ``loop_residual_tt`` keeps the planted fault ``int2_samples_in_p2`` to one short
       48-cycle run at tt.
   * - C3
     - A DWA pointer that never advances changes no DC figure, since the conversion bench has equal
       units.
     - high
     - The conversion bench captures the nine stage-one selections (and stage two's) every cycle and
       checks them against k and the pointer rule, with no mismatch allowed.
     - Rows ``unit_select`` (tt), ``unit_select_corners`` and ``unit_select_tt`` with the planted fault
       ``dwa_stuck_pointer``.
   * - C4
     - Comparators 1, 3 and 5 on the taps of 2, 4 and 6, and comparator 7 stuck at 0, leave YLS at -1
       and change no row.
     - high
     - At every strobe the conversion bench compares the ten latched decisions with the sampled U1 and
       U2 and the nominal thresholds, and counts decisions wrong by more than 20 mV.
     - Rows ``decisions`` (tt) and ``decisions_corners``. Both fail now on real kickback errors (finding
       F6), so the planted wiring fault would be caught trivially; it is not built and stands in
       ``signoff/pending`` as ``fault_decisions`` until the rows are met.

Findings of the first cut
-------------------------

Building the whole modulator in transistors showed six more faults of the plan (F1 to F6), one of the
project's own benches that the plan did not foresee (F7), one of its LVS netlist (F8) and one of CI's time on a
slower machine (F9). Each is listed with the run that showed it.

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
     - R8's 2 to 4 s of CPU per clock cycle is short by a factor of four to six. The modulator has 1,122
       PSP transistors. One PSP evaluation through OSDI takes about 12 us (1,000 transistors alone: 11.9 ms
       per Newton iteration), so one iteration of the whole circuit takes 12.6 ms on a quiet machine and
       up to 33 ms with eight runs sharing it. A cycle takes about 140 accepted time points and 1,000 Newton
       iterations with the trapezoidal rule (1,430 with gear): 13 s per cycle when quiet, 20 to 25 s under
       CI's load (bench ``conversion``, tt, 12- and 24-cycle trials, ``rusage``). R8 counted time points
       but not the four to seven iterations that each takes.
     - high
     - ``xtrtol=7``, the trapezoidal rule, a hand-written DWA with far fewer transistors. Looser tolerances
       (reltol 2e-3 or 3e-3, chgtol 1e-13) cut the time points but stopped the runs or moved U1 by 0.1 V
       within two cycles, and were not taken. The 272-cycle run is made at tt only (R8).
     - ``cpu_s_per_cycle`` of every conversion and loop_check run; the README records it with the CI wall
       time.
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
   * - F6
     - Kickback of seven StrongARM latches onto U1. When the strobe rises, U1's common mode falls by about
       100 mV and its difference by 21 mV within 0.3 ns, while the latches are deciding; the +75 mV
       comparator read 0 with U1 at +125 mV, and four decisions of twelve cycles were wrong by more than
       20 mV (bench ``conversion``, tt, 12-cycle trial). The plan gives the comparators no preamplifier or
       input isolation and judges offset on a comparator alone (``comp_offset``), which cannot show it.
     - high
     - None yet; for the corner work: isolate the latch inputs from U1 (a preamplifier, or sampling U1 onto
       small capacitors before the strobe), or strobe while the OTA still drives U1 hard.
     - Rows ``decisions`` and ``decisions_corners``, pending.
   * - F7
     - The whole-circuit transient stopped with "timestep too small; cause unrecorded" at instants that
       depend on the run (benches ``conversion`` and ``loop_check`` in ``.ci/run`` and in trials: tt at
       557 ns, 1.63 us and 2.58 us, ff_hot at 380 ns, ss_cold at 454 and 466 ns),
       with gear as with the trapezoidal rule. The first analysis blamed 1 ns steps jumping over the
       clock generator's delayed edges, and was wrong. The stops that named no node were XSPICE's
       limiting of the combiner bridges' inputs (V1). Once that was off, the tt run at 0.23 V stopped at
       2.40 us, one 0.13 ns step after the strobe's rising edge, with the trouble named at the bias
       block's static ``mode_a`` node; the start-up deck stopped the same way at tt.
     - high
     - ``convstep`` and ``convabsstep`` off the bridges (V1), and a maximum step of 0.1 ns in the
       conversion and start-up decks, which carried that run through at the same CPU per cycle as 0.2 ns.
     - Every conversion run at every corner and input.
   * - F8
     - ``build/lvs/int1.spice`` defined ota, cmfb, bootswitch and dac_unit again without their wire loads;
       which copy a reader keeps depends on file order (read from the netlists, no figure moved).
     - low
     - The inlined copies take names of their own (``int1_ota`` and so on).
     - ``tests/test_lvs_netlist.py``.
   * - F9
     - R8's cap does not hold on a slower machine. There a cycle took 19.4 to 23.5 s of CPU under CI's load
       and 26.7 s alone (``loop_check`` at tt, 48 cycles), so each tt run needs 5,300 to 7,300 s. In the
       ``.ci/run`` of commit df69613 the spec check's runs added up to about 76,000 s of one core
       (conversion about 40,000, its cut tt runs taken at 272 cycles of 22 s, ``int1_settle`` 9,400, ``startup`` 7,000,
       ``model`` 6,800, ``comp_threshold`` 5,600, ``comp_offset`` 3,600, the rest 4,100), over 9,500 s on
       eight cores before the planted faults: 10,745 s in all, against CI's cap of 7,200 s.
     - high
     - In part, with no circuit change: the planted circuit faults run from ``signoff/loop.toml`` beside the
       long runs, each conversion run's model beside its transient, and ``int1_settle``'s reference at four
       times the period. The ``.ci/run`` of commit 4e37580 took 5,620 s at 11.3 to 13.8 s per cycle; at
       20 s it would still need about 1.6 times that. The model's block decks now run once at each corner,
       shared by the model bench and the corner's three conversion runs; ``signoff/int1.toml`` simulates the
       merged extraction (in CI 03a5524 about 1,180 s a run on Magic's finger instances, about 350 s merged); ``comp_offset``
       steps at up to 25 ps. The ``.ci/run`` of commit abeb4ff, on a 2.0 GHz Xeon at 20.3 to 23.7 s per
       cycle, then took 9,968 s, against 10,403 s for commit 03a5524 on the same machine. Its three tt
       conversion runs alone took 7,200 to 7,300 s of wall time, so the longest run binds as well as the sum.
       The official CI run of commit a19cd46 ended six corner conversion runs at 24.6 to 26.3 s per cycle,
       16 to 26 % above the same runs there, and was stopped at the cap. The ``.ci/run`` of commit 902dd91
       here, whose progress lines match that run's within 1.1 s per cycle, ran the tt runs at 25.7 to 25.8 s
       per cycle, about 7,000 s of CPU each; they ended 8,140 to 8,230 s after the start, and the whole run
       took 10,542 s. Tried and not
       kept, on CI 03a5524's tt conversion deck at 0.05 V cut to 14 cycles and run alone (``ngspice -b``,
       ``rusage all``): two ngspice threads (266 against 341 s of wall time, 483 against 340 s of CPU) and
       KLU (313 against 337 s); and reading ``startup`` 1 us after the ramp (``signoff sim
       signoff/tacit_mash.toml startup --corner ss_cold`` with the deck's finish at ramp + 1u), which gave
       7.6 mV at ss_cold against CI abeb4ff's 9.9 mV at 2 us, the common mode still moving there, so it
       would hide part of the row. Looser tolerances on the tt deck at 0.05 V that the ``.ci/run`` of commit
       df73395 wrote, cut to 12 cycles (five ``ngspice -b`` runs at once, ``rusage all``): ``vntol=1e-5``
       with ``abstol=1e-9`` took 4 % fewer Newton iterations (14,879 against 15,523), and ``chgtol=1e-13``
       on top 25 % fewer (11,685), but let U1 part from the default run by 0.1 mV and U2 by 0.6 mV within
       the 12 cycles; the default run took 27.0 s of CPU per cycle, 18 ms a Newton iteration. The
       ``.ci/run`` of commit ce47454, with the circuit, benches and rows of 902dd91, took 5,364 s on eight
       cores of an AMD EPYC at 13.0 to 14.0 s per cycle. The commits named here that are not in the history
       are listed at the head of ``doc/failures.rst``.
       Left: the cost of a cycle follows the instance count (matrix load 83 % of the
       analysis time), and of the 1,487 MOS, 650 are in the ten comparators (each with its own bootstrapped
       gate generators, 16 MOS, and clock buffers, 10), 364 in the DWA and 158 in the DAC drivers. The
       conversion bench's time-out is 150 minutes.
     - ``.ci/run`` prints the machine, and every 15 minutes the run folders made and the CPU per cycle.

Review of the first cut
-----------------------

The first whole-circuit cut was read again as netlists and waveforms, its block benches were rerun at the
corners they skipped, and the whole circuit was run for 8 to 80 cycles at every corner. The findings
(V1 to V9) and what covers each now:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The tt run at 0.23 V stopped at 477 ns with "timestep too small; cause unrecorded". XSPICE limits
       how far a code model's input may move in one Newton iteration, and the combiner's bridges see a
       full logic swing at every comparator edge.
     - high
     - ``.option convstep=1000 convabsstep=1000`` in the conversion deck.
     - Every ``conversion`` run at every corner and input, which must run to its end.
   * - V2
     - The operating point of the whole modulator diverges to NaN at ff_hot, and at ss_cold for -0.28 V
       and ss_hot for 0.23 V.
     - high
     - Each run first finds its operating point from the committed tt point
       (``benches/conversion.nodeset``, made by ``make nodeset``), with the nodes above 1 V moved with
       the supply, and starts its transient from that point.
     - The ``conversion`` runs at ff_hot, ss_cold and ss_hot.
   * - V3
     - ``ota_gain_swing`` was held at ss_cold alone, where it is met, while tt, ss_hot and ff_hot miss;
       ``ota_headroom`` left out ss_hot, its worst corner, and named the wrong devices.
     - high
     - Both rows at every corner and in both modes, over input common modes of 0.2 to 0.5 V and output
       common modes of 0.55 to 0.65 V, with the device printed. The OTA got thick-oxide NMOS cascodes and
       sinks and a cascode bias that tracks the supply: the gain is at least 51.3 dB everywhere. The
       headroom is out of reach at 1.08 V with 0.2 V of swing per side, because the PMOS Vdsat alone stays
       near 127 mV at 85 C; the best figure is -24.5 mV (ss_hot, xm5), after three recorded attempts.
     - Rows ``ota_gain_swing`` (ss_cold) and ``ota_gain_swing_corners`` (every corner), met;
       ``ota_headroom`` pending with its attempts (bench ``ota_dc``).
   * - V4
     - The four-input StrongARM's thresholds scale with the difference between U1's common mode and the
       taps', and the strobe pulls U1's common mode down 120 mV, so outer comparators err outward.
     - high
     - A switched-capacitor front end with one input pair: each side's capacitor holds its tap from p1 and
       takes the integrator output through a bootstrapped switch, with its top plate reset to vcm in p1e.
       The threshold is then the taps' difference whatever the common modes, and U1 carries no comparator
       in p1. Dummy channels on the gates cancel most of the charge that the pair draws at the strobe.
     - Rows ``threshold_accuracy`` (bench ``comp_threshold``: seven comparators on the ladder and the clock
       generator, every corner, input common modes 0.55 and 0.65 V), ``decisions``, ``decisions_corners``
       and ``decisions_tt`` with the planted wiring fault ``comparator_taps`` (C4); ``comp_offset`` and
       ``comp_delay`` for the new cell.
   * - V5
     - The common-mode loop crosses unity at 22 to 32 MHz, slower than the charge that Cs2 and the
       comparators move each cycle.
     - medium
     - Cs2's bottom plates return to vcm in p2 through bootstrapped switches, so U1 gives no common-mode
       charge to stage two; four of stage two's DAC units rest at refp in p1, which keeps its summing nodes
       near 0.35 V. A short part of each OTA sink carries the common-mode loop, which now crosses at 85 to
       112 MHz (tt, mode A).
     - Rows ``common_mode_strobe`` and ``common_mode_p1`` (U1's and U2's common modes within 20 mV of vcm
       50 ps before the strobe leaves ground and at the end of p1) and ``output_swing`` (no output beyond
       vcm +- 0.25 V), from the conversion runs at every corner; ``startup``.
   * - V6
     - ``int1_settle`` failed at ff_hot only through its fixed CMFB preset, and sampled U1 at the strobe;
       ``startup`` averaged the common mode over a whole cycle.
     - medium
     - ``int1_settle`` takes its presets from the bias block's operating point at each corner and samples
       at the fall of p2e; ``startup`` takes the common modes just before the strobe and at the end of p1.
       "Just before the strobe" was first the strobe's 10 % crossing, which with the comparators' dummy
       channels lies inside their coupling; the conversion bench and ``startup`` now read U1 and U2 50 ps
       before the strobe leaves ground (design failures, "Common modes read inside the strobe").
     - Rows ``settle_int1`` (every corner), ``startup`` and ``loop_residual_corners``.
   * - V7
     - The bootstrapped switch puts 1.355 V across a gate oxide at ff_hot, above the 1.32 V supply maximum.
     - medium
     - A charging PMOS that holds the top plate while the gate rises, in the integrators' switch (6u) and
       the comparators' (2u). At ff_hot the supply is the limit itself, so any device resting with its gate
       at one rail and a terminal at the other is at 1.32 V before an edge kicks it; three attempts are
       recorded (design failures, "Bootstrapped switch oxide at turn-on").
     - Row ``switch_oxide`` (bench ``oxide``: both integrators' six switches and one comparator's two, every
       corner), pending at ff_hot only.
   * - V8
     - A wrong stage-two decision, V1m taken from comparators 3, 5 and 7, and the word weighting, sampling
       instants and power signs of the conversion bench passed every test.
     - medium
     - Tests that fail on each: ``tests/test_measure.py`` (stage-two decisions, V1m for all eight
       thermometer codes) and ``tests/test_conversion.py`` (the bench's figures from an ideal loop's
       waveforms, with a late word, a wrong unit, missing nodes and short records).
     - pytest in ``.ci/run``.
   * - V9
     - Twelve 272-cycle runs at 12 to 16 s of CPU per cycle need about 14 hours of CPU.
     - high
     - One ngspice thread per run (ngspice's OpenMP default of two had put 16 threads on eight cores),
       the operating point from a committed point, and 64 measured cycles at the corners other than tt.
       KLU was tried and dropped (design failure note "Operating point at ff_hot and with KLU").
     - ``cpu_s_per_cycle`` of every conversion run and the CI wall time, recorded in the README.

Two levers of V9 did not hold in 272-cycle runs. KLU stopped the tt run at 0.23 V at 227 ns with a step too
small, where the sparse solver went on, and the 0.2 ns step that carried the 80-cycle runs through stopped
the same run at 2.40 us, one step after a strobe; 0.1 ns carried it through at the same CPU per cycle (design
failures, "Operating point at ff_hot and with KLU" and "Step too small at the strobe"). The 12 to 16 s of CPU
per cycle that V9 started from were inflated by ngspice's default of two OpenMP threads per run, eight runs
then sharing eight cores (design failures, "Two threads per run"). C1's stage-two summing node is measured at
0.27 V (tt) to 0.30 V (ss_hot) at the end of integration, against the 0.25 V it predicts.

Three more faults of the plan came out of the corner work. C1's fix, Cs2's bottom plates at refn in p2,
balanced stage two's summing node but made U1 give 0.24 pC per side of common-mode charge to stage two at
the start of every p1, which pulled U1's common mode to 0.41 V and left it 35 to 75 mV low at the end of
p1 (bench ``startup``, every corner). Returning the bottom plates to vcm and resting four of stage two's
DAC units at refp in p1 keeps the same summing node (0.34 to 0.35 V in the runs) without that charge. R2's
50 mV of headroom cannot be had over the plan's swing of 0.2 V per side at 1.08 V: the kit's PMOS Vdsat
stays near 127 mV at 85 C in deep weak inversion, so a 0.85 V output leaves at best -12 mV for each of the
two upper devices, and ``ota_headroom`` stays pending. The plan's OTA, a thin-oxide folded cascode, cannot
hold 50 dB over that swing at ss_hot or ff_hot (39.7 and 42.7 dB), because thin-oxide NMOS reach an
intrinsic gain of only 15 to 28 there; the cascodes and sinks are now thick-oxide devices, which the drawn
int1 must carry.

The plan gives both integrators the same amplifier. Drawn and extracted, int1 settled to 0.90 % at ss_hot
against 0.5 % (bench ``int1_settle`` on ``signoff/int1.toml``, CI run of commit 64e5324), and tighter wiring
alone brought it only to 0.64 % (``doc/failures.rst``, "Extracted settling of int1", attempt 2). Its first 2
to 3 ns of every integration are slewing, since the summing nodes jump about 105 mV when p2 starts, so
int1's amplifier now has 30 current-source fingers against int2's 20 (every device 1.5 times wider at the
same densities, 0.27 mW more): 0.29 % at ss_hot and 0.30 % at ss_cold, extracted (CI run of commit 21a85f2).
The OTA benches run both sizes (``ota_dc`` with ``fingers`` 20 and 30, ``ota_loop`` with int1's two loops at
30).

Findings of the model and the logic
-----------------------------------

The plan expects a slip in one block to show in the model's figures. The sturdy MASH hides most of them.
With the tt parameters of the block decks edited by hand and run through the model bench (``python3
benches/model.py --params``), Ci1 drawn with 8 units in place of 16 gave sndr_a 49.7 dB and sndr_b 63.9 dB
against rows of 48 and 60 dB, Cs2 drawn with 32 units gave 54.6 and 65.6 dB and a coefficient loss of
2.99 dB, and the bias block's vbnc leg left open (amplifier curves from ``params_ota.sp`` on the edited
netlist) gave 56.8 and 63.7 dB. A row moves only below about 24 dB of amplifier gain (sndr_b 59.3 dB) or
with thirty times the amplifier noise (53.5 dB). No planted circuit fault moves a model figure yet, and
``fault_model`` stays in ``signoff/pending`` with these attempts.

ngspice's own integrated noise totals (``setplot noise2``) disagree with the integral of its spectrum when
PSP devices are present, so ``tacit_mash/params.py`` integrates the amplifier's output spectrum itself and
keeps only the amplifier's and the bias block's devices.

The plan's R8 prices a whole-circuit cycle from the schematic. Drawn, int1 extracted by Magic holds every
finger as an instance of its own, 644 PSP instances where the schematic has 47 lines, and a cycle took 7.2 s
of CPU before the extraction and 11.2 s after (CI runs of commits 21a85f2 and e8a1d57). The CI run with the
model bench added passed the 2-hour cap. Whole-circuit runs now take Magic's extraction with parallel
fingers merged (``layout/merge_devices.py``), which signoff matches against the schematic as the project's
own extraction. The same 12.5-cycle ss_hot deck took 196 s of CPU with Magic's netlist and 139 s merged,
with both runs sharing the machine, and the int1_settle step agreed to 0.1 uV.

The combiner is specified for thermometer codes. On a bubble code (t3 high with t2 low) V1m, taken from
comparators 2, 4 and 6, no longer brackets V1, YLS reaches 3 in place of 1, and the 5-bit output word, which
spans -13 to 13 on thermometer codes, can wrap (read from ``rtl/combiner.sv``, not simulated). The comparators' decisions are checked against their inputs
in every whole-circuit run (``decisions``), so no bubble reaches it there, and the self-checking bench
drives it from the model's thermometer decisions only.

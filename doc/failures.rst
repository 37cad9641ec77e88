Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that showed them. Six commits named here and in design review F9 are not in the project's history;
they held the changes that 6fc603f and 751f448 hold: 44fb2c1 those of 6fc603f, 03a5524 those and the
operating point's attempt with KLU, and abeb4ff, a19cd46, df73395 and 902dd91 all of 751f448, with the
circuit, benches and rows of ce47454.

Modulator
---------

Operating point of the whole modulator
   ngspice found no operating point for the modulator at tt (gmin and source stepping failed, then the
   transient operating point stopped with a step too small). The switched-capacitor CMFB leaves each
   ``cmc`` node with no DC path, and the integrators have no DC feedback, so the outputs and summing nodes
   are undefined at DC. Starting from ``uic`` did not serve either: the capacitors' inner nodes start at
   0 V, so the sense capacitors carry the wrong charge and both integrators ran into the supply within five
   cycles. Fix: the conversion bench first takes the bias lines from an operating point of the bias block
   alone, then holds the bias lines, the integrator outputs (0.6 V), the summing nodes and both ``cmc``
   nodes at those levels with ``.ic`` for the operating point, and releases them at the start of the run.

Simulation time
   The first conversion trials (bench ``conversion``, tt, 16 cycles) took 33 s of CPU per clock cycle,
   against the plan's 2 to 4 s. The XSPICE bridges of the combiner make ngspice cut ``trtol`` from 7 to 1
   for the whole circuit, which doubled the time points; the DWA and DAC drivers, 871 of the 1,440
   transistors, took 63 % of each Newton iteration. Fix: ``set xtrtol=7`` in the conversion deck and a
   hand-written DWA with far fewer transistors. A later count (12-cycle trials at tt, ``rusage``): gear took
   1,430 Newton iterations a cycle and the trapezoidal rule 1,000, at 12.6 ms each, since each of the 1,122
   PSP transistors costs about 12 us per evaluation; the trapezoidal rule is now used and followed gear's U1
   within 0.1 mV for nine cycles. A relative tolerance of 2e-3 or 3e-3, or ``chgtol=1e-13``, stopped the run
   or moved U1 by 0.1 V within two cycles, and was dropped. With eight runs sharing the machine an iteration
   took up to 33 ms, so a 272-cycle run took one to two hours (design review R8, F2).

Two threads per run
   ngspice evaluates devices on two OpenMP threads unless told otherwise, and the conversion decks did not
   say, so eight runs in CI put 16 threads on eight cores; an operating point at tt took 53 s of CPU in 28 s
   (``time``, tt, 0.23 V). Fix: ``set num_threads=1`` in every conversion deck. Together with the changes
   above, a 48-cycle tt run then took 4.7 s of CPU per cycle with the machine otherwise quiet, against
   12.6 s before (KLU, commit 1ab51aa); the shares of the thread count and of the solver were not measured
   apart. With eight to twelve runs sharing the machine a cycle takes 8 to 11 s, so the corners other than
   tt measure 64 cycles instead of 256 (design review V9).

Step too small in the whole-circuit runs
   The conversion runs stopped with "timestep too small; cause unrecorded" at instants that moved with
   the settings: tt at 557 ns (vin 0.05), 507 and 477 ns (vin 0.23), 1.627 and 2.577 us, ff_hot at 380 ns,
   ss_cold at 454 ns (bench ``conversion``, trials and ``.ci/run``). The cause is XSPICE's limiting of
   code-model inputs: ngspice refuses a Newton iteration in which an input of a code model moves by more
   than 25 % or 0.1 V, and every comparator edge moves the combiner's ``adc_bridge`` inputs by a full
   swing, so the limit flags non-convergence without naming a node until the step falls below its minimum.
   The tt run at 0.23 V stopped at the same instant with the combiner removed and its bridges kept, and ran
   through with the limiting off. Fix: ``.option convstep=1000 convabsstep=1000`` in the conversion deck.
   The first analysis was wrong: it blamed 1 ns steps jumping over the clock generator's delayed edges,
   and a maximum step of 0.2 ns moved the stops but did not remove them.

Step too small at the strobe
   With the bridges' limiting off, the 272-cycle tt run at 0.23 V still stopped at 2.40 us, with the sparse
   solver as with KLU (at 227 ns), and the start-up deck stopped at 2.03 us at tt. In each case the last
   accepted step (0.13 ns) crossed the strobe's rising edge while the ten latches regenerated, and ngspice
   then cut the step to 2.5e-22 s without converging. Every such stop, in three decks and at several
   corners, named the bias block's ``mode_a``, a static node a few fF from vdd through an on PMOS, so the
   name is probably where the convergence test first failed rather than the cause. A tighter truncation
   error (``xtrtol`` 3) stopped the same run at 603 ns, and gear ran about 1.4 times slower. Fix: a maximum
   step of 0.1 ns in the conversion and start-up decks, which carried the run through at the same CPU per
   cycle as 0.2 ns, because the shorter steps take fewer Newton iterations and are rejected less often
   (bench ``conversion``, tt, 0.23 V, 98 cycles). ``int1_settle`` stopped the same way at 53 ns in one of
   its 20 mismatch samples with 0.5 ns steps (CI run of commit 700c054) and now takes 0.1 ns in its
   25 ns run and 0.5 ns in its 200 ns reference run; its reference still stops at the crossed corner
   ff_hot_wcs (``doc/corners.rst``).

Operating point at ff_hot and with KLU
   With the sparse solver the operating point of the whole modulator diverged to NaN at ff_hot from a cold
   start, and also at ss_cold for -0.28 V and at ss_hot for 0.23 V. With KLU it failed at tt as well
   (source stepping failed, then the transient operating point stopped with a step too small; bench
   ``loop_check``, tt, 0.23 V). Fix: each conversion run first finds its operating point from
   ``benches/conversion.nodeset``, the tt operating point written by ``make nodeset``, with the nodes above
   1 V moved with the supply, and writes it to its own ``nodeset.inc``; the transient starts from there.
   KLU from that exact point converged at once and took about 8 % less CPU per cycle than the sparse solver
   (tt, 0.23 V, 8 cycles), but the 272-cycle KLU run at tt and 0.23 V then stopped at 227 ns with a step too
   small on the bias block's static ``mode_a`` node, where the sparse solver went through (bench
   ``conversion``, commit 1ab51aa). The transient therefore keeps the sparse solver.

Start-up bench without a figure
   ``startup`` ran through 2.2 us at all four corners and printed nothing: ``.meas tran cm1 avg par(...)``
   makes a hidden B source, which the deck's ``.save`` list dropped, so the measure found no vector (CI
   trial). Fix: the common modes are formed with ``let`` and averaged by ``meas`` in the control section.

Default step of the integrator bench
   ``int1_settle`` took ten minutes a run because ``tran 20p 237.5n`` and ``tran 100p 1.9u`` without a
   maximum step let ngspice cap the step at 20 ps and 100 ps. With 0.5 ns and 2 ns it takes two to three
   minutes, and the settling error at tt moved from 0.0067 and 0.0031 % to 0.0041 and 0.0092 %, both within
   the bench's noise and far below the 0.5 % limit.

Stage-two comparators shorted to the DWA outputs
   In the top level the complements of the stage-two comparators were named ``sb1`` to ``sb3``, the names of
   the DWA's stage-two selections, so each pair of outputs fought: ``sb1`` sat at 0.21 V and the DAC of stage
   two took wrong words (bench ``conversion``, tt, 16-cycle trial). Fix: the unused complements are ``tq`` and
   ``sq``.

Operating point at ss_cold
   At ss_cold neither gmin nor source stepping nor ngspice's transient operating point converged for the
   bias block together with the clock generator (benches ``int1_settle`` and ``conversion``); the bias block
   alone reached one only by the transient fallback. Fix: the benches that hold presets also set
   ``rshunt=1e12``, 1 Tohm from every node to ground, with which source stepping converges at tt, ss_cold and
   ss_hot. At ff_hot the operating point of the whole modulator still fails; that corner stays open.

Analog copies of the combiner output
   With the combiner's output word turned back into voltages by a ``dac_bridge``, the whole-modulator run
   stopped with a step too small at instants that moved with the bridge delays (bench ``conversion``, tt, at
   828 ns; at 281 ns with 100 ps bridge delays). The same deck without the bridges, or with the output word
   kept as event nodes, ran through. Fix: the word stays on event nodes and is written as VCD with
   ``eprvcd``; the bench reads it from there.

Comparator kickback on U1
   When the strobe rises, the seven stage-one StrongARM latches pull the common mode of U1 from 0.6 to
   about 0.47 V and its difference by about 21 mV, and the latches that decide first disturb those still
   deciding. In the 256-cycle CI runs at tt the check counted 154 wrong decisions at -0.28 V and 40 at
   0.05 V (bench ``conversion``, tt, ``.ci/run`` of commit 0988288), every one an outer comparator erring
   outward. The four-input latch ran its input and threshold pairs in parallel near weak inversion on one
   tail, so the current split between the pairs, and with it every threshold, followed the difference
   between U1's common mode and the taps': +225 mV tripped at 236 mV with both at 0.60 V and at 325 mV with
   U1 at 0.55 V (design review V4). Fix: a switched-capacitor front end with one input pair. Each side's
   capacitor takes its tap in p1 and the integrator output otherwise, and its top plate, the input gate,
   is reset to vcm in p1e, so the gates hold vcm + (U - tap) at the strobe whatever the common modes, and U1
   carries no comparator in p1. In a 24-cycle run at tt and 0.05 V the wrong decisions fell to 0 (bench
   ``loop_check`` with ``--window 8``).

Transmission gates moved the outer thresholds
   With transmission gates between the integrator output and the comparator capacitors, the strobe's
   common-mode kick flowed through two resistances that differ by up to four times between the two signal
   levels of an outer comparator at ss_cold, and moved its threshold by about 25 mV. Fix: bootstrapped NMOS
   switches on the signal side, whose resistance barely depends on the level. The outer trip points still
   lay more than 12 mV outward at tt with a 0.55 V input common mode, and 7.5 mV at ss_cold and ss_hot
   with 0.65 V (bench ``comp_threshold``): the channel charge that each pair draws at the strobe depends
   on its gate level, so the comparators far from their thresholds kick U1 differentially through their
   capacitors while the nearest one is still deciding. Fix: dummy channels on the gates, released as the
   strobe rises. The worst error was then 5.7 mV (tt, 0.55 V), 4.5 mV (ss_hot, 0.55 V) and 5.1 mV
   (ss_cold, 0.65 V) with 8u dummies; with the 6u dummies of the next note it is 8.6 mV (tt, 0.55 V),
   7.5 mV (ss_cold), 5.9 mV (ss_hot) and 4.3 mV (ff_hot) over all eight cases.

Strobe's common-mode kick past the swing limit
   The CI run of commit f4d1039 found U1 252.7 mV from vcm at ff_hot, -0.28 V, against 250 mV
   (``output_swing``; 236 mV in the run of 687f02b at the same point, on another trajectory of the loop).
   The peak sat on the strobe's edge: the comparators' dummy channels release their charge as the strobe
   leaves ground, before the pairs draw theirs, so U1's common mode rose 103 to 105 mV for about 0.3 ns on
   top of a 0.3 V difference (bench ``conversion``, ff_hot). Taking the dummies' strobe through two gates
   of delay cut the rise only to 93 mV. Fix: 6u dummies instead of 8u, which lift U1's common mode 82 to
   85 mV (24-cycle runs of the whole modulator at ff_hot, -0.28 V) and move the worst trip point from
   5.7 to 8.6 mV (bench ``comp_threshold``, every corner, both input common modes).

Run time of the threshold bench
   With the configuration's gear and a relative tolerance of 1e-4, seven comparators with the ladder and
   the clock generator took about 5 s of CPU per cycle, so 186 cycles did not finish in 28 minutes.
   Steps of 0.5 ns stopped with a step too small at 54 ns. Fix: the trapezoidal rule at 1e-3, 0.1 ns
   steps and seven cycles per threshold and direction (98 cycles), about 7 minutes a run.

Start-up common mode off by 35 to 75 mV
   Taken where it is used, in the last four cycles before 2.2 us, the common mode missed 20 mV at every
   corner (bench ``startup``). Just before the strobe U1 and U2 sat 3.9 to 19.4 mV from 0.6 V; at the end
   of p1, when int2 samples U1, U1 sat 35 to 75 mV low (0.525 V at ss_hot) and U2 32 to 63 mV high. Cs2's
   bottom plates returned to refn in p2, so every p1 drew 0.24 pC per side from U1 and pulled its common
   mode down faster than the common-mode loop, which crossed unity at 22 to 32 MHz, restored it (design
   review V5). Fix: Cs2's bottom plates go to vcm in p2 through bootstrapped switches, so U1 gives no
   common-mode charge when it is sampled, and four of stage two's nine DAC units rest at refp in p1, which
   balances the common-mode charge of the other five and keeps stage two's summing nodes at about 0.35 V
   (0.347 V in a 24-cycle run at tt) instead of the 0.45 V that vcm alone would give. The OTA's sinks were
   split so that a short part carries the common-mode loop, and the kick of the strobe settles within the
   phase.

Start-up run stopped after a strobe
   With 0.25 ns steps the ``startup`` run at the crossed corner ff_hot_wcs stopped with a step too small at
   652 ns, about 1.5 ns after a strobe, and with gear at 2.102 us; with 0.2 ns the tt run stopped at
   2.027 us, and gmin of 1e-10 S stopped it at the same instant. Fix: ``rshunt=1e12`` and 0.1 ns steps,
   with which the four locked and the five crossed corners go through. KLU was tried at 0.25 ns and left
   out, because it moved the tt figures by up to 2.3 mV.

OTA headroom and gain over the corners
   Held at ss_cold and ff_hot alone, the smallest Vds - Vdsat of the OTA devices was -5.6 mV and 3.5 mV, and
   the gain over +-0.2 V was met at ss_cold only (50.4 dB). Swept at every corner in both modes, over input
   common modes of 0.2 to 0.5 V and output common modes of 0.55 to 0.65 V, the headroom was -117.4 mV at
   ss_hot (xm5, the PMOS cascode) and the gain 39.7 dB at ss_hot and 46.9 dB at tt in mode A (bench
   ``ota_dc``). Thin-oxide NMOS reach an intrinsic gain of only 15 to 28 at any length at these levels.
   Fix: thick-oxide NMOS cascodes and sinks (about 40), a wider tail with 0.35u current sources, output
   branches of about a quarter of the tail, and a cascode bias that tracks 0.8 of the supply. The gain is
   now 51.3 dB at ss_hot and 54.5 dB at tt in mode A, and at least 54.6 dB in mode B. The headroom is out of
   reach at the swing's ends: the kit's PMOS Vdsat stays near 127 mV at 85 C even in deep weak inversion,
   so a 0.85 V output at 1.08 V leaves at best -12 mV for each of xm3 and xm5. Three attempts are recorded
   in ``signoff/pending``; the best is -24.5 mV (ss_hot, xm5).

Common-mode loop
   The sinks' 2 um gates put several pF on ``cmc`` behind one unit of sense capacitance per side, so the
   common-mode loop crossed unity at 22 to 32 MHz (bench ``ota_loop``, tt). The OTA has no ``vbn`` pin, so
   the split is made inside it: a short part of each sink sits on ``cmc``, and the long part takes ``cmc``
   through a 60 kohm rppd resistor, which hides its gate above the loop's crossover. With two sense units
   per side the loop crosses at 85 to 112 MHz (tt, mode A) and its phase margin is at least 80 deg. The
   thick-oxide cascode inside the ``vbn`` replica's diode loop made the operating point of ``int1_settle``
   fail in three to five of five trials at ss_cold; a thin-oxide cascode on its own level converges at
   every corner.

Loop residual read inside the strobe, and stage two short of U1
   The CI run of commit 1e0e35e missed ``loop_residual_corners`` at ss_cold (0.619 at -0.28 V; the run of
   687f02b had 0.685 there and 0.512 at 0.23 V). Two causes, read off those runs' waves. The bench read U1
   and U2 50 ps before the strobe's 50 % crossing, 0.2 to 0.4 ns into its edge, where the comparators'
   coupling had already moved U1 by up to 13 mV; read where the strobe leaves ground, the worst fell to
   0.32 (ss_cold) and 0.033 (tt). The rest was stage two's: within each decision value its step took only
   94 to 95 % of U1 at the slow corners (99.3 % at tt), because int2's 4u top-plate switches left its
   1.25 pF of top plates about 2 % of the p1 kick short of vcmi at the end of p1 at ss_cold. Fix: the
   integrators are read 50 ps before the strobe leaves ground (``tacit_mash.measure.edge_starts``), and
   int2's top-plate switches to vcmi are 12u like those to the summing nodes. Stage two then takes 98.9 %
   of U1 and 98.9 % of its DAC step, and the residual at ss_cold, -0.28 V, is 0.041 (24-cycle run of the
   whole modulator with its nodeset, 20 cycles measured).

Common modes read inside the strobe
   ``common_mode_strobe`` and ``startup`` took the common modes at the strobe's 10 % crossing, meant as
   before the comparators draw charge. The dummy channels on the comparators' gates couple the strobe into
   U1 from its first tens of millivolts: U1's common mode is 7 to 12 mV from vcm just before the edge, 20 to
   27 mV at 10 % and up to 59 mV 0.2 ns later (conversion runs of commit 687f02b, ss_hot). So both rows
   measured the comparators' own coupling, which ``threshold_accuracy`` already judges. Fix: both take the
   common modes 50 ps before the strobe leaves ground (its 10 % to 50 % segment extended back to 0 V). Read
   so, the runs of 687f02b give 4.0 to 10.9 mV at tt and the slow corners and 17.4 mV at ff_hot, where
   p2e's fall 0.36 ns before the strobe has pulled U2 down 17 to 20 mV; ``startup`` at ss_hot gives
   9.0 mV (was 25.1 mV).

Mismatch runs that stopped with a step too small
   In the CI runs of commits 64e5324 and 49fef3f, two of the 20 mismatch samples of ``int1_settle`` at tt
   stopped with a step too small (sample 3 at 6.3 ns, at the ladder's tap5; sample 20 at 207 ns, at the bias
   block's mode_a), so ``settle_int1_mismatch`` had no value. Setting one thread in every deck did not
   change it. The decks of signoff's own run folder stop the same way when run by hand. Sample 3 runs
   through with the bench's stage-two reset switches at 4u instead of int2's 12u and with the comparator of
   commit 1e0e35e, but not with a 0.05 ns step, and reltol 1e-4 lost the presets of both samples. Fix: the
   deck integrates with the trapezoidal rule, as the conversion deck does, and its settled reference run
   takes steps of at most 0.2 ns (with 0.5 ns under trap, sample 11 stopped at 803 ns at mode_a).
   All 20 samples then run (0.125 % worst), within 0.008 % of the step of gear's figures where gear ran.
   Gear with ``chgtol=1e-16`` also ran samples 3 and 20, at twice the CPU time.

Planted fault that crashed
   In the CI run of commit 49fef3f the planted fault ``int2_samples_in_p2`` was not caught: with the patch
   the whole modulator found no operating point at tt from the committed nodeset, and a crash is no catch.
   The patch shorts U1 to vcm through two switches in p2, far from the committed point. Fix: the conversion
   bench tries once more from a cold start when the committed point gives no operating point. The patched
   run then converged in 3.5 minutes and missed ``loop_residual_tt`` with 1.23 (16 decision errors). With
   int1's amplifier at 30 fingers the cold start failed as well (CI run of commit 21a85f2), so the cold start
   now uses gmin stepping, which converged in about a minute. In the CI run of commit 44fb2c1, with xccp0
   moved 0.01 um (the same devices, the wiring within 2.6 aF, Magic's device numbers new), the committed
   point and the cold start both stopped with a step too small at the first time point, and the fault gave
   no value. On the saved decks, run by hand at tt: the committed point with KLU converged in 7 s of CPU;
   with gmin stepping it failed; the cold start converged with gear (125 s) and with rshunt 1e9 (57 s) and
   failed with KLU. Fix: the bench tries the committed point with KLU second, before the cold start. The
   patched copy then ran (``signoff sim signoff/loop.toml loop_check --corner tt --at vin_dc=0.05``) and
   missed ``loop_residual_tt`` with 1.727, with no wrong decision, at 22.6 s of CPU per cycle.

Integrator bench measures
   The first ``int1_settle`` deck measured ``v(u1p,u1n)`` in ``.meas ... find``, which ngspice 45 does not
   accept there, so every figure failed. Fix: ``par('v(u1p)-v(u1n)')``.

OTA, CMFB and bias
------------------

Wide single fingers
   A single finger wider than 10 um ran at about 1/40 of its intended current in the PSP model, whose
   valid range ends at 10 um. Fix: every device is split into fingers of 10 um or less.

Low OTA gain
   The first sizing gave 46 to 49 dB (bench ``ota_dc``), because the LV NMOS gm/gds is only 20 to 25 and
   the sinks limit the folding node. Fix: sink length 2 um and a wider input pair at 0.2 um.

Bench leakage
   1 Gohm DC paths in the loop bench moved the output common mode by 40 to 60 mV through the sinks' gate
   leakage. Fix: 100 Mohm and 1 Mohm paths, with the leakage drop added back.

vbn replica
   One 4.3 um replica finger against 10 um sink fingers put the output common mode 18 mV low. Fix: equal
   4.5 um fingers.

Cascode bias over corners
   A fixed I x R for vbpc could not follow vdsat from ss_cold to ff_hot (-2 mV margin at ff_hot). Fix: vbpc
   from a long PMOS diode. Halving that diode's current in mode B then dropped the current sources' Vds by
   40 mV, so only a quarter of it is switched.

Phase margin in the hold phase
   An NMOS cascode at 0.7 um gave 61 degrees for int2 in its hold phase at ff_hot (bench ``ota_loop``). Fix:
   0.5 um, 65 degrees.

OTA current for settling
   At 280 to 314 uA per OTA a settling trial at ss_hot left 0.64 % of the step. Fix: widths 1.2 times at
   equal current density, 379 uA, 0.34 %.

Comparator and ladder
---------------------

SR latch load moved the trip point
   The NAND SR latch loaded the StrongARM nodes with a state-dependent capacitance, so the trip points of
   the two last decisions split by about 20 mV and the offset sigma was 9.1 and 11.2 mV over 40 samples
   (bench ``comp_offset``, tt). Fix: equal inverter buffers with a NOR latch behind them.

Latch mismatch barely divided down
   With a wide, short tail the pairs ran in strong inversion with a gain of 1 to 2, so the cross-coupled
   NMOS added as much offset as each pair: 7.5 mV at the outer threshold. Fix: a current-limited tail, larger
   latch devices and 6u/0.6u pairs: 5.7 mV.

Slow SR latch
   Driving its load directly, the SR latch took 0.72 ns of the 1.05 ns large-overdrive delay at ss_cold
   (bench ``comp_delay``). Fix: output inverters, 0.63 ns.

Systematic trip shift at the outer threshold
   With the wide tail, kickback through the unequal input and tap impedances shifted the trip point by
   3.7 mV, so a 2 mV overdrive did not trip. Fix: the smaller tail (0.5 to 2 mV now); the delay bench takes
   its overdrive from the searched trip point.

Bootstrapped switch oxide at turn-on
   At ff_hot the bootstrap capacitor's top plate sagged into the gate while its bottom plate floated, and a
   device gated by ``on`` saw 1.52 V (bench ``switch_ron``). Fix: a 6u charging PMOS that holds the top plate
   at vdd while the gate rises, and a 0.5u transfer PMOS. The ``oxide`` bench, with all four switches on the
   clock generator's own edges, still finds 1.384 V at ff_hot across the transfer PMOS (between ``pass``
   and the gate) at the rising edge of p1 with a 0.9 V input, and 1.38 to 1.41 V at the crossed corners
   with the high supply. It stays open in ``switch_oxide``. At ff_hot every device that rests with its gate
   at one rail and a terminal at the other already sees 1.32 V, and the clock edges kick the resting nodes
   by 20 to 60 mV (``p1b`` itself reaches 1.345 V); three attempts on the switch (a 13 fF MIM capacitor from
   ``pass`` to the bottom plate: 1.361 V; also ``xground`` and ``xdischarge`` halved: 1.350 V; a 30 fF
   capacitor: 1.345 V, where the worst device became ``xground`` from the clock line alone) did not reach
   1.32 V and were not kept.

Comparator front-end switch oxide
   Once the ``oxide`` bench took one comparator's bootstrapped switches too, they showed 1.359 V at tt
   (``xss``, gate to the bootstrap capacitor's bottom plate): with a 1u charging PMOS the top plate sagged as
   the gate rose and the floating bottom plate fell about 0.16 V below ground, the fault that the
   integrators' switch had shown at ff_hot. A 3u charging PMOS gave 1.292 V at tt, but with it the
   operating point of the whole modulator failed at ss_cold in every conversion run of the CI run of
   commit f4d1039 (source stepping, then the transient operating point, from the committed nodeset). Fix:
   a 2u charging PMOS, with which that operating point converges, and 1.308 V at tt, 1.246 V at ss_cold
   and 1.203 V at ss_hot (1.404 V at ff_hot, open with the integrators' switches in ``switch_oxide``).

Clocks and logic
----------------

DWA width slip
   In the first, synthesised DWA, ``{t2+t4+t6, 1'b0}`` took the sum at one bit, so synthesis tied three bits
   of k to x and four thermometer outputs to 0. Fix: explicit 2-bit counts. That DWA was later replaced by a
   hand-written one (see below).

Synthesised DWA too large to simulate
   Synthesis to the kit's cells gave 690 transistors for the DWA and 184 for the drivers, 60 % of the
   modulator's transistors and of its simulation time. Fix: a hand-written DWA of 364 transistors (sorted
   decision counts, a two-layer transmission-gate rotator by the base-3 digits of the pointer, four static
   flip-flops) and drivers of 148, where each negative-side gate is NAND(positive-side gate, p2).

Pointer reset at k = 0 or 9
   The hand-written DWA reads the next pointer off the unit where the selection falls from 1 to 0. At k = 0
   or 9 there is no such fall, so the pointer would have been cleared (found in its logic model before any
   simulation). Fix: the pointer clock ticks only for k from 1 to 8.

Select lines on a weakly held node
   A slave latch with a weak keeper would have driven the rotator's select lines, and coupling from the
   rotator could flip it (found on paper). Fix: a slave with clocked feedback, so both outputs are driven.

Swapped pins in the clock delay helper
   The RC delay cell's gate drove its own input, so there were no phases and 650 uA flowed (bench
   ``clk_phases``). Fix: the pin order.

Early-copy spread
   With gates alone the delay spread between ss_cold and ff_hot is about 2.4:1, wider than the 0.2 to 0.4 ns
   window. Fix: the late NOR reads the RC node directly, and the NOR gates are wider: 0.22 to 0.38 ns.

Clock generator operating point
   The operating point failed at ss_cold with clk low. Fix: ``.nodeset`` on p1 and p2 inside clkgen.

Strobe width
   The strobe's RC had a 19 ns time constant against an 11 ns p2, so its width followed the p2 length. Fix: a
   one-shot node that a PMOS recharges during p2.

A bench check that read zero without running
   After ``linearize`` the threshold vector went out of scope and ``{$i}`` did not expand inside ``if``, so
   every error count of ``dwa_use`` read 0 with no comparison made. Fix: samples indexed by time, every
   comparison in ``let``, and any unchecked cycle counted as an error.

Layout
------

Wire-load estimates in LVS
   LVS refused a schematic that holds the wire-load estimates (``cparasitic``), which it counts as ideal
   elements that can't be drawn (found on a single DAC unit drawn as a trial). Fix: LVS compares
   ``build/lvs/int1.spice``, which ``layout/lvs_netlist.py`` makes from ``cells/int1.spice`` and the cells
   it includes, without the estimates. The simulation netlists keep them.

Drops that missed their vias
   In the first assembly of int1 every drop from a part's pad to its channel track stopped 0.2 um short of
   the via on the pad's stub, so the drops floated: LVS found 121 nets in the layout against 85 in the
   schematic, and DRC found Metal2 and Metal4 notches and islands below the minimum area at each via. Fix:
   each drop runs 0.5 um past the stub's end, over its via.

Metal1 risers of the single-finger input devices
   The input pair at 45 fingers per side has a single-finger device of each side at the centre of its row,
   and each got the two gate risers of a wide device, 0.14 um apart. The CI run of commit cc8ad29 stopped at
   the int1 configuration's DRC (M1.b, two places), which the kit's ``run_drc.py`` run by hand with
   ``--no_density`` had not reported. Fix: a single-finger device gets one riser at its centre, and the
   layout is checked with ``signoff run signoff/int1.toml --only drc,lvs`` (seconds).

Metal5 plates of the common-mode capacitors 0.22 um apart
   The two halves' xccp0, 5.8 um MIM capacitors whose Metal5 plates reach 0.6 um past the MIM, had their
   plates 0.22 um apart over 7 um across the mirror line at (49.0, 9.3), under the 0.24 um of rule M5.e beside
   lines wider than 0.39 um. signoff's DRC and the kit's ``run_drc.py`` run by hand (deep and flat) reported
   nothing: the kit's deck writes M1.e, M1.f, Mn.e and Mn.f as a separation check between a metal layer and
   its own wide part, which in KLayout 0.30.8 reports no pair. Fix: xccp0 moved 0.01 um away from the mirror
   line, which leaves 0.24 um on both of its sides, and ``layout/wide_spacing.py`` checks those rules as they
   are written, in pytest on the drawn int1 and on int1 with the slip planted back. The merged extraction
   moved by 2.6 aF at most (outn to outp, 6.531 to 6.528 fF).

Extracted settling of int1
   The drawn int1 settled to 0.602 % at ss_cold and 0.904 % at ss_hot (bench ``int1_settle`` on the
   extracted netlist, ``signoff run signoff/int1.toml`` in the CI run of commit 64e5324), against 0.135 %
   and 0.451 % on the schematic. The extraction put 156 fF on each summing node against an estimate of
   10 fF, 206 fF on each output against 30 fF, and 31 fF between each output and its sampling bottom plate.
   Removing single groups of couplings from the extracted netlist of commit 45394e8 and rerunning the
   ss_hot deck of ``signoff sim signoff/int1.toml int1_settle --corner ss_hot`` by hand (0.902 % as it
   stood) showed the outputs' wiring as the largest part (0.53 % without it), and the output to bottom-plate coupling as the worst per fF (0.75 %
   without its 74 fF): bp steps from the input to refn at the start of every integration and kicks the
   output through it. The waveform of the schematic's ss_hot deck (``signoff sim signoff/tacit_mash.toml
   int1_settle --corner ss_hot``, run by hand with the waveforms written) shows why the schematic itself had no margin: the summing
   nodes jump about 105 mV as p2 starts, the input pair is driven past its linear range, and the output
   slews for the first 2 to 3 ns of the 11.3 ns window. Three attempts:

   1. Wider spacing of the array's output, summing-node and top-plate spines, the bottom-plate row tracks
      on Metal2 and the output's on Metal3, and cleared channel tracks (commit 849e622, not merged):
      0.036 / 0.459 / 0.683 / 0.019 % (tt, ss_cold, ss_hot, ff_hot); the bench's ss_cold operating point
      then converged for only two of eight geometry variants.
   2. The same on the one-file script, with the array's columns 8.2 um apart instead of 7.4 um (the bottom
      plates' side coupling), the bottom-plate spine 2.6 um from the DAC spines, and the OTA's output rails
      outside its cascode rows: each output 128 fF and each bottom plate 63 fF, 7.5 fF between them
      (``signoff extract``). 0.033 / 0.475 / 0.638 / 0.016 % (``signoff sim signoff/int1.toml int1_settle
      --corner tt,ss_cold,ss_hot,ff_hot`` on that layout, not committed alone).
   3. As 2, with int1's amplifier at 30 current-source fingers instead of 20 (every device 1.5 times
      wider, the same densities), drawn as such: 0.009 / 0.299 / 0.286 / 0.006 %, schematic 0.156 % at
      ss_hot (both in the CI run of commit 21a85f2). It costs 0.27 mW (power_a 1.84 mW at tt, the same
      run). Kept.

   The bias block's reference legs 24 % wider (every amplifier's current up by as much) gave 0.467 % at
   ss_hot on the first layout (the same hand-run ss_hot deck, bias block edited), at the cost of vbnc
   rising to 1.00 V at 1.08 V; not kept.

DAC unit lost with int1's schematic
   A trial of int1's layout key in ``signoff/tacit_mash.toml`` (not committed) stopped every whole-circuit
   run at once with "unknown subckt ... dac_unit" in int2 (``signoff sim signoff/tacit_mash.toml loop_check
   --corner ff_hot --at vin_dc=0.23``): int2 takes ``dac_unit`` through ``cells/int1.spice``'s includes,
   which the extracted view replaces. Fix, for when the key is given: ``dac_unit`` becomes a listed cell;
   with it the same run went through.


Model bench stopped by a low-gain amplifier
   The model bench first failed its run when the fitted output tone was more than 0.5 dB from the 0.3 V input.
   A parameter file whose amplifier curves had 80 times the input error (about 17 dB of gain, tried with
   ``python3 benches/model.py --params`` on an edited copy of ``model/nominal_params.txt``) then ended in
   an error instead of a low SNDR, so a slip of that kind could never fail a row. Fix: the tolerance is 3 dB, which
   still stops a model scaled by 2 (6 dB), and the SNDR rows judge the rest. The same file then gave
   sndr_a 42.9 dB and sndr_b 47.4 dB.

Clock tree without parasitics in the combiner's flow
   The stock flow's clock buffers and nets take their names from the port ``in[10]``. OpenRCX writes those
   brackets unescaped in the SPEF, and ``read_spef`` then annotated none of the tree (29 warnings STA-1650 and
   STA-1648 in the flow's own final report). Fix: ``flow/post_cts.tcl`` renames those nets and instances once
   the tree is built, and ``benches/flow.py`` fails if any driver is left without parasitics.

CI past its time limit with the model bench
   The CI run of the commit that added the model bench (4 model runs of about 800 s of CPU each beside the 12
   conversion runs) did not finish within the 2-hour cap; its report stopped after the goals line. Cause: the
   extracted int1 held each transistor finger as its own PSP instance (644 against 47 schematic lines), so
   every whole-circuit cycle and every block deck with int1 cost 40 to 55 % more CPU than the schematic
   did. Fix: ``make layout`` merges parallel fingers of Magic's extraction into instances with m
   (``layout/merge_devices.py``), and ``signoff/tacit_mash.toml`` names that netlist as int1's extraction. The
   same ss_hot deck took 139 s of CPU in place of 196 s, and params_settle_1a 57 s in place of 99 s, with the
   same figures. ``signoff/loop.toml`` and ``signoff/int1.toml`` name the same netlist.

The typical corner's conversion runs past their time-out on a slower machine
   A whole ``.ci/run`` on a clean clone of commit df69613, with an empty HOME, took 10,745 s and ended
   ``SIGNOFF FAIL`` for ``signoff/tacit_mash.toml``: the three tt runs of bench ``conversion`` (272 cycles
   each) had not finished after 90 minutes, so every row that reads them gave no value. The other nine
   conversion runs printed ``cpu_s_per_cycle`` 20.4 to 23.5 s, against 10.4 to 12.2 s in the passing CI runs,
   with int1's extraction byte for byte that of commit 807d748; 272 cycles at 22 s are about 6,000 s.
   ``signoff/int1.toml`` ended ``SIGNOFF PASS`` in the same run. A second run, on a clone of commit 4c9af3c
   beside ``../shared``, printed 19.4 to 23.3 s per cycle, and its tt runs were stopped at 90 minutes in the
   same way; that run was then ended by hand. Later, alone on the same machine, ``signoff sim
   signoff/tacit_mash.toml loop_check --corner tt`` (48 cycles) took 1,307 s and printed 26.7 s per cycle,
   so a tt run needs up to 7,300 s there whatever else runs beside it. Fix, in part: the conversion bench's
   time-out is 150 minutes, so that a machine this slow still finishes the runs and judges their rows, and
   ``.ci/run`` prints the machine, and every 15 minutes the run folders made and the CPU per cycle of the
   conversion runs that have ended, so that a run stopped from outside shows how far it got. A whole
   ``.ci/run`` on such a machine still takes about three hours (design review, R8).

CI past its cap at 19.5 to 22 s per cycle
   The official CI run of commit 2135f0c was stopped at its cap of 7,200 s. Its progress lines showed the
   nine corner conversion runs ended by 6,308 s, at 19.1 to 20.3 s of CPU per cycle at ss_cold and ss_hot and
   21.9 to 22.1 s at ff_hot; the three tt runs (272 cycles) had not ended, and the planted faults and their
   reruns of ``loop_check`` waited for them. The spec check's runs come to more CPU than eight cores give in
   7,200 s at that speed. Fix, in part: the planted circuit
   faults and their rows moved to ``signoff/loop.toml``, which runs beside the whole modulator's
   configuration; each conversion run's model goes beside its transient; and ``int1_settle``'s settled
   reference runs at four times the period instead of eight. None of these changes the circuit, and none
   brings the CPU of the runs within eight cores' 7,200 s on a machine at 20 s per cycle (design review F9).

CI past its cap at 24 to 26 s per cycle
   The official CI run of commit 03a5524 was stopped at its cap of 7,200 s: its last progress line, at 6,300 s,
   showed 6 of the 12 conversion runs ended, at 24.2 to 26.3 s of CPU per cycle, where the ``.ci/run`` of the
   same commit here had ended its 9 corner runs about 6,400 s in, at 19.8 to 22.5 s; the commit before it passed in
   6,933 s. Cause: as in the note above, the runs need more CPU than eight cores give in 7,200 s on a machine this
   slow; ngspice's matrix load is 83 % of a whole-circuit run's analysis time (``rusage all`` after ``ngspice
   -b`` on CI 03a5524's tt deck at 0.05 V cut to 14 cycles).
   Fix, in part: the model's block decks run once at each corner instead of four times, ``signoff/int1.toml``
   simulates the merged extraction, and ``comp_offset`` steps at up to 25 ps. The ``.ci/run`` of commit abeb4ff
   on the 2.0 GHz Xeon took 9,968 s (design review F9).

CI past its cap with a tt run longer than the cap
   The official CI run of commit a19cd46, with every cut of the note above, was stopped at 7,200 s. Its last
   progress line, at 6,301 s, showed six conversion runs of the corners other than tt ended, at 24.6 to 26.3 s
   of CPU per cycle, 16 to 26 % above those of ss_cold and ss_hot in the ``.ci/run`` of commit abeb4ff. Cause:
   at that speed each tt run takes about 7,000 s of CPU, so with the machine shared it ends past the cap (the
   ``.ci/run`` of commit 902dd91 in design review F9). No fix yet. Only a cheaper whole-circuit cycle shortens
   these runs, and its cost follows the instance count, of which the ten comparators hold 650 of 1,487 MOS.
   A second official CI run of the same work, on a faster machine, was stopped at the cap as well: its progress
   lines showed the nine runs of the other corners ended by 6,301 s at 19.6 to 23.3 s of CPU per cycle, and no
   tt run. There a tt run needs about 5,300 to 6,300 s of CPU, which leaves no room under the cap for the
   sharing of the cores with the other runs. The ``.ci/run`` of commit ce47454 on an AMD EPYC, at 13.0 to
   14.0 s, ended its tt runs 4,274 s after the start and passed in 5,364 s.

CI's progress loop ended at its first empty search
   The first ``.ci/run`` of commit 6d91cb2 printed no progress line after 15 minutes: the loop ran in a
   subshell that inherited ``set -euo pipefail``, and ``grep`` found no ended conversion run yet, so the
   failed pipeline ended the subshell. That run was stopped after 18 minutes. Fix: the loop turns errexit
   and pipefail off (commit c465fb3); the next whole ``.ci/run`` printed a line every 15 minutes to its end.

Planted layout fault stopped in its own build
   In the CI run of commit e950bf1 ``signoff/int1.toml`` ended ``SIGNOFF FAIL``: the fault
   ``dac_top_plate_on_summing_node`` builds with ``make layout``, which now also makes the merged extraction,
   and ``signoff extract`` refuses a layout that does not match its schematic. A build that fails is no catch.
   Fix: the fault builds only ``build/gds/int1.gds`` and ``build/lvs/int1.spice``, and LVS refuses it again
   (``signoff run signoff/int1.toml``, ``SIGNOFF PASS``).

Crossed corners
===============

These runs predate the switched-capacitor comparators, stage two's sampling to vcm and the OTA with
thick-oxide cascodes and split sinks, and were not repeated for them.

The locked corners pair slow transistors with slow passives at the low supply and fast with fast at the
high supply. Each block's shortest bench was also run once, outside CI, at five crossings that the
specification's ranges allow. They are defined in ``benches/crossed.toml``, which includes the project's
configuration, and ``make crossed`` runs them all.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.32 V
     - -40 C
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Slow and cold at the low supply is the locked corner ss_cold itself, so its figures are those of the
locked runs.

Results
-------

Every figure below is from the schematic, one run of each bench at each corner, with
``signoff sim benches/crossed.toml BENCH --corner CORNER --samples 0`` (the comparator offset with no
mismatch samples, so it is the nominal device's systematic offset, not judged against the sigma row). The
block benches were those of commit aefa721 and the start-up deck that of commit 700c054. A figure in bold
misses its row's limit.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_cold_hv
     - ff_hot_lv
     - ff_cold
     - ss_cold_bcs
     - ff_hot_wcs
     - Limit
   * - ``ota_dc`` gain_db, mode A / B
     - **48.79** / 50.72
     - **38.64** / **42.27**
     - 50.88 / 52.13
     - **48.29** / 51.11
     - **39.26** / **41.14**
     - at least 50 dB
   * - ``ota_dc`` vds_margin_mv, mode A / B
     - **-15.1** (xm7) / **-7.3**
     - **-138.8** (xm6) / **-110.5**
     - **15.0** (xm8) / **24.0**
     - **-19.9** (xm6) / **-7.8**
     - **-76.3** (xm8) / **-65.7**
     - at least 50 mV
   * - ``ota_loop`` pm_deg / cm_pm_deg, lowest
     - 64.1 / 94.7
     - 65.3 / 100.0
     - 64.6 / 97.8
     - 64.3 / 97.8
     - 65.8 / 95.9
     - 60 / 45 deg
   * - ``int1_settle`` error_pct
     - 0.0053
     - 0.0297
     - 0.0079
     - 0.0042
     - **no figure**
     - at most 0.5 %
   * - ``switch_ron`` boot / plain, ohm
     - 204 / 4968
     - 326 / 4175
     - 187 / 2795
     - 424 / 16706
     - 216 / 2885
     - 1000 / 20000
   * - ``oxide`` oxide_max_v
     - **1.411**
     - 1.139
     - **1.399**
     - 1.180
     - **1.382**
     - at most 1.32 V
   * - ``comp_delay`` delay_ns, slowest
     - 1.017
     - 1.159
     - 0.667
     - 1.551
     - 0.949
     - at most 2 ns
   * - ``comp_offset`` offset_mv, nominal device, threshold 0 / 0.225 V
     - 0.01 / 2.04
     - -0.01 / 1.94
     - -0.01 / 4.09
     - -0.01 / 1.55
     - 0.01 / 2.04
     - sigma at most 10 mV over 40 samples
   * - ``clk_phases`` gap_ns / gapb_ns, smallest
     - 0.587 / 0.612
     - 0.579 / 0.609
     - 0.378 / 0.398
     - 0.958 / 1.001
     - 0.426 / 0.445
     - at least 0.3 ns
   * - ``dwa_use`` settle_ns / steady_gate_min_v
     - 0.925 / 0.914
     - 0.934 / 0.723
     - 0.607 / 0.876
     - 1.491 / 0.777
     - 0.692 / 0.867
     - 10 ns / 0.6 V
   * - ``startup`` cm_error_mv, worst
     - **56.0**
     - **48.5**
     - **84.3**
     - **45.2**
     - **68.4**
     - at most 20 mV

``dwa_use`` also gave a use spread of 1 and no rule, thermometer or driver error at every crossing. Every
run found its operating point, every latch decided and every clock phase was there.

The OTA rows miss at every crossing as they do at the locked corners (``signoff/pending``), worst at
fast and hot on the low supply, where the PMOS cascode xm6 leaves saturation by 139 mV. Every oxide
miss is the transfer PMOS of a bootstrapped switch, between its gate (``pass``) and the main switch's
gate on the rising edge of p1 with a 0.9 V input, and comes with the high supply. Both are faults of the
circuit and are taken with the locked corners' misses. The start-up common mode misses at every crossing
as at the locked corners, set at the end of p1 in each case (U2 at 0.684 V at ff_cold), for the same
reason (design review V5).

int1_settle has no figure at ff_hot_wcs. Its settled reference, then the run at eight times the period,
stopped with "timestep too small" at 1.00 us while the seven comparators resolved after a strobe, with
maximum steps of 2, 1 and 0.5 ns alike (the last with the deck of commit 0988288), the same signature as
the whole-circuit stops (design failures, "Step too small at the strobe"); the 25 ns run went through. With reltol 1e-4 the reference went through (0.0096 and 0.0139 %),
but that tolerance loses the operating point at ss_cold, so the deck keeps 1e-3. The case stands in
``signoff/pending`` as ``crossed_int1_settle_ff_hot_wcs``.

# tacit-mash

tacit-mash is a switched-capacitor delta-sigma ADC modulator for the baseband of a multi-standard radio
receiver on IHP SG13G2, from one 1.2 V core. It is a resolution-enhanced sturdy MASH 1+1: stage one is a
first-order loop with a 3-bit flash quantiser that feeds back its top two bits (V1m) and keeps the last bit
digital (Leslie-Singh extended quantisation), and stage two integrates the MSB error with a 2-bit
quantiser whose output returns through the input DAC. The combiner forms

    Yout = (V1m - V2) + (1 - z^-1)^2 YLS,    YLS = V1 - V1m

A pin selects mode A (fs = 40 MHz, OSR 16, full OTA bias) or mode B (fs = 20 MHz, OSR 32, half bias).
Full scale is the bench reference, refp - refn = 0.6 V about vcm = 0.6 V, a 1.2 V differential span.

```
             vinp,vinn                      refp refn
                 |                            |    |
                 v          +-------------- ladder (rppd, 16 segments) --- taps, vcmi
   clk --> clkgen --p1,p2,early copies,strobe,dclk--> switches, comparators, dwa
                 |
          +------v------+  U1   +-------------+  U2
          |    int1     |------>|    int2     |------+
          | ota + cmfb  |   |   | ota + cmfb  |      |
          | Cs1 8 Cu    |   |   | Cs2 16 Cu   |      |
          | DAC 9 Cu    |   |   | DAC 9 Cu    |      |
          | Ci1 16 Cu   |   |   | Ci2 16 Cu   |      |
          +------^------+   |   +------^------+      |
                 |          v          |             v
                 |   7 StrongARM       |      3 StrongARM
                 |   t1..t7            |      s1..s3
                 |          |          |             |
                 |          +----> dwa: k = 2(t2+t4+t6) + 3 - (s1+s2+s3)
                 |                 stage one: DWA pointer and rotator
                 |                 stage two: thermometer
                 +------ dac_driver <------+
                                           t, s, dclk ---> combiner (SystemVerilog) ---> y[4:0]
          bias: OTA gate voltages from the 10 uA bench current, half legs for mode B
```

## Results

Every figure below is from `.ci/run` on a clean clone of commit ce47454 with an empty HOME ("CI ce47454"),
on eight cores of an AMD EPYC, read from `build/signoff/tacit_mash/spec/values.csv` and the runs' logs, unless
a row names another run. int1 is simulated as drawn and extracted in every run that includes it; every other block
is its schematic in transistors, and the model takes its parameters from block simulations at the same corner. Only a `signoff
run` whose last line is `SIGNOFF PASS` is signed off. In that run `signoff/int1.toml` and `signoff/loop.toml`
ended `SIGNOFF PASS`, and `signoff/tacit_mash.toml` ended `SIGNOFF OPEN` (41 of 43 spec items met, the two
others in `signoff/pending`); every planted fault was caught.
The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR, model, mode A, -6 dBFS, 1.25 MHz (`sndr_a`) | 48 dB | 57.1 dB | 58.2 dB | 57.1 dB | 56.5 dB |
| SNDR, model, mode B, -6 dBFS, 312.5 kHz (`sndr_b`) | 60 dB | 66.2 dB | 67.1 dB | 66.3 dB | 65.2 dB |
| SNDR loss, model, 2 % coefficient errors (`coef_loss_a`) | 3 dB | | 1.15 dB | 0.85 dB | |
| model against transistors, DC averages (`model_agree`) | 0.5 % | 0.173 % | 0.037 % | 0.159 % | 0.220 % |
| wrong comparator decisions (`decisions`, `decisions_corners`) | 0 | 0 | 0 | 0 | 0 |
| DC error, sinc2 average (`dc_tt` 256 cycles, `dc_corners` 64) | 1 % | 0.1408 % | 0.0529 % | 0.0920 % | 0.1652 % |
| power, mode A (`power_a`) | 2 mW | 1.86 mW | | | |
| loop residual (`loop_residual_corners`) | 0.5 | 0.079 | 0.104 | 0.075 | 0.067 |
| output common mode before the strobe (`common_mode_strobe`) | 20 mV | 12.4 mV | 10.1 mV | 5.2 mV | 12.8 mV |
| output common mode at the end of p1 (`common_mode_p1`) | 20 mV | 5.4 mV | 1.7 mV | 5.9 mV | 13.5 mV |
| largest output excursion from vcm (`output_swing`) | 250 mV | 201.9 mV | 197.1 mV | 198.1 mV | 193.2 mV |
| output common mode 2 us after the supply ramp (`startup`) | 20 mV | 12.7 mV | 9.9 mV | 5.2 mV | 13.1 mV |
| stage-one trip points against nominal (`threshold_accuracy`) | 10 mV | 8.6 mV | 7.5 mV | 5.9 mV | 4.3 mV |
| comparator offset sigma, 40 samples (`comp_offset`) | 10 mV | 6.19 mV (stretch 5 mV missed) | | | |
| comparator delay (`comp_delay`) | 2 ns | 0.95 ns | 1.45 ns | 1.63 ns | 0.77 ns |
| OTA gain over +-0.2 V, both amplifiers (`ota_gain_swing_corners`) | 50 dB | 54.4 dB | 56.6 dB | 51.2 dB | 51.5 dB |
| OTA headroom, Vds - Vdsat (`ota_headroom`) | 50 mV | 30.3 mV | 1.1 mV | -24.5 mV | 15.0 mV |
| OTA phase margin, differential / common mode (`ota_pm`, `ota_cm_pm`) | 60 / 45 deg | 63.2 / 81.7 | 62.1 / 79.8 | 63.1 / 84.9 | 64.5 / 84.0 |
| int1 settling, extracted (`settle_int1`) | 0.5 % | 0.008 % | 0.297 % | 0.285 % | 0.003 % |
| int1 settling, extracted, 20 mismatch samples (`settle_int1_mismatch`) | 0.5 % | 0.025 % | | | |
| gate oxide of the bootstrapped switches (`switch_oxide`) | 1.32 V | 1.308 V | 1.246 V | 1.203 V | 1.404 V |
| non-overlap gaps (`clk_gap`, `clk_gap_b`) | 0.3 ns | 0.60 ns | 1.00 ns | 1.00 ns | 0.41 ns |
| combiner testbench failures, 10,251 words (`combiner_bench`) | 0 | 0 | | | |
| unknown outputs after reset (`combiner_reset`) | 0 | 0 | | | |
| combiner flow: setup / hold slack, 5 % derate; route violations (`flow_*`) | 0 ns / 0 ns / 0 | 4.08 ns / 0.108 ns / 0 | | | |

Rows with a cell left empty are held only at the corners that the specification names. `ota_headroom` stays pending as out
of reach with three recorded attempts, and `switch_oxide` at ff_hot, where the supply is the limit itself,
with three more (`signoff/pending`). The thinnest met margins are `threshold_accuracy` at tt and `startup`
and `common_mode_strobe` at tt and ff_hot. With int1 extracted in place of its schematic (CI 21a85f2 against CI e8a1d57), the DC
error at tt and -0.28 V went from 0.0180 % to 0.1400 %, `common_mode_strobe` at tt from 7.0 to 12.4 mV,
`startup` at tt from 6.9 to 12.7 mV, and the CPU per cycle from 7.2 to 11.2 s.

The conversion bench at every corner (16 settling cycles, then 256 measured at tt and 64 elsewhere):

| corner | input | DC error | model gap | loop residual | CM before strobe | CM end of p1 | excursion | CPU per cycle |
|---|---|---|---|---|---|---|---|---|
| tt | -0.28 V | 0.1408 % | 0.173 % | 0.079 | 11.7 mV | 5.4 mV | 197.6 mV | 13.41 s |
| tt | 0.05 V | 0.0148 % | 0.008 % | 0.047 | 12.2 mV | 4.2 mV | 165.6 mV | 13.52 s |
| tt | 0.23 V | 0.0571 % | 0.084 % | 0.059 | 12.4 mV | 4.8 mV | 201.9 mV | 13.55 s |
| ss_cold | -0.28 V | 0.0179 % | 0.012 % | 0.104 | 9.9 mV | 1.7 mV | 197.1 mV | 13.33 s |
| ss_cold | 0.05 V | 0.0529 % | 0.037 % | 0.069 | 10.1 mV | 0.9 mV | 134.8 mV | 13.86 s |
| ss_cold | 0.23 V | 0.0505 % | 0.012 % | 0.062 | 10.0 mV | 0.8 mV | 175.6 mV | 13.97 s |
| ss_hot | -0.28 V | 0.0920 % | 0.159 % | 0.075 | 4.7 mV | 5.9 mV | 198.1 mV | 13.29 s |
| ss_hot | 0.05 V | 0.0285 % | 0.012 % | 0.068 | 5.2 mV | 4.6 mV | 133.3 mV | 13.53 s |
| ss_hot | 0.23 V | 0.0016 % | 0.037 % | 0.059 | 4.7 mV | 5.0 mV | 172.3 mV | 12.97 s |
| ff_hot | -0.28 V | 0.1652 % | 0.220 % | 0.067 | 12.8 mV | 13.5 mV | 187.3 mV | 13.61 s |
| ff_hot | 0.05 V | 0.0163 % | 0.000 % | 0.043 | 12.5 mV | 13.4 mV | 140.9 mV | 13.58 s |
| ff_hot | 0.23 V | 0.0838 % | 0.122 % | 0.055 | 12.7 mV | 13.5 mV | 193.2 mV | 13.57 s |

Every run made zero wrong decisions, selection errors and word mismatches. The model gap is `model_gap_pct`:
the real-number model at the same input with mode A's parameters from that corner's block decks, averaged
over the same window. The block decks run once at each corner, in whichever run of the model bench and the
corner's three conversion runs reaches each first, and the others take its output (`tacit_mash.params.run_deck`).
CPU per cycle is `cpu_s_per_cycle`, with eight runs sharing the machine's eight cores and one ngspice thread per
run. CI ce47454 took 5,364 s of wall time, against an aim of 30 minutes and a cap of 120 (`tacit_mash.toml`'s
spec check 5,318 s and its planted fault 2 s; `loop.toml`'s spec 891 s and faults 1,125 s; `int1.toml`'s spec
334 s and fault 11 s); its tt conversion runs ended 4,230 to 4,274 s after the start. On a 2.0 GHz Xeon the same
runs take longer than the cap (Known issues). The other whole-circuit runs of CI ce47454, all at tt but
`startup`: `loop.toml`'s `loop_check` (48 cycles) 13.78 s of CPU per cycle, and its reruns with the planted
faults comparator_taps 15.40 s, dwa_stuck_pointer 15.74 s and int2_samples_in_p2 15.56 s (its committed
operating point failed and the second attempt, with KLU, converged); `startup` (88 cycles, a deck that prints
no CPU time) 1,189 / 1,143 / 1,049 / 1,171 s of wall time at tt / ss_cold / ss_hot / ff_hot, about 12 to 13.5 s
per cycle with the machine shared.

The comparators take their thresholds through a switched-capacitor front end: each side's capacitor
holds its tap from p1 and the integrator output from the end of p1 until the strobe, with its top plate
reset to vcm in p1e. Stage two's sampling capacitors return to vcm in p2, and four of its DAC units rest at
refp in p1, so U1 gives stage two no common-mode charge and stage two's summing nodes stay near 0.35 V.
The integrators and the common modes at the strobe are read 50 ps before the strobe leaves ground, since
the strobe moves U1 and U2 through the comparators from its first tens of millivolts.

## Drawn int1

![int1 layout](doc/int1_layout.png)

The first integrator is drawn by `layout/int1.py` (`make layout`; the picture is `make picture`). The script
draws three parts as cells of their own, each wired inside itself: the 66 MIM units of both sides in one
common-centroid array with a ring of 51 dummy units, the DAC units interleaved among Cs1 and Ci1 and the n
side the p side turned 180 degrees (`draw_caps`); the switches and the common-mode feedback, the n half a
mirror of the p half (`draw_switches`); and the OTA at 30 current-source fingers, its input pair in a
dummy-A22-B22-A1-B1-B22-A22-dummy row (centroids 0.05 finger apart) and every other pair interdigitated
about the centre line (`draw_ota`). A channel of Metal3 tracks joins their pads, with wide spaces below
the outputs, the summing nodes and tp. The output's row tracks in the array run on Metal3 and the other
bottom-plate tracks on Metal2, under columns 8.2 um apart, so that the outputs keep 7.5 fF to the sampling
bottom plates. It passes signoff's DRC (the kit's KLayout deck) and LVS (Magic and netgen) in
`signoff run signoff/int1.toml`, against `cells/int1.spice` less its wire-load estimates, and it has no marker
in the project's check of the spaces beside wide metal lines (`layout/wide_spacing.py`, run by pytest), which
stands in for rules the kit's deck does not report (Known issues). The planted
layout fault `dac_top_plate_on_summing_node` taps DAC unit 0's top plate from the summing-node track, and
LVS refuses it.

| figure | value | run |
|---|---|---|
| size | 191.8 x 234.1 um, 44,902 um2 | `make layout`, `signoff run signoff/int1.toml` (CI ce47454) |
| extracted wiring capacitance | 2,328 fF | pex of the same run |
| summing node xp, output outp, bottom plate bp | 165.2 fF (72.6 fF of it to tp), 148.2 fF, 62.9 fF | the capacitors on each net in `build/extracted/int1.spice` (`make layout`, CI ce47454) |

Settling error of int1 at the end of integration, mode A (bench `int1_settle`, two steps, the larger shown):

| corner | schematic (CI 21a85f2) | extracted (CI ce47454) | limit |
|---|---|---|---|
| tt | 0.005 % | 0.008 % | 0.5 % |
| ss_cold | 0.039 % | 0.297 % | 0.5 % |
| ss_hot | 0.156 % | 0.285 % | 0.5 % |
| ff_hot | 0.009 % | 0.003 % | 0.5 % |

The schematic column is row `settle_int1` of `signoff/tacit_mash.toml` in CI 21a85f2, before int1 had its
layout key there, with the settled reference then at eight times the period. The extracted column is the same
row in CI ce47454, on the merged extraction, with the reference at four times the period (at eight times, in
CI e950bf1: 0.009 / 0.298 / 0.286 / 0.006 %); row `settle_int1_drawn` of `signoff/int1.toml`, on the same
netlist, gave the same four figures in that run. With 20 current-source fingers in
int1's amplifier, as int2 still has, the drawn int1 settled to 0.90 % at ss_hot; the steps that led to 30
are in `doc/failures.rst` ("Extracted settling of int1"). Magic's extraction holds every finger as an instance of its own, 644 MOS
instances against 47 lines of the schematic. `make layout` merges parallel fingers into instances with m
(`layout/merge_devices.py`, 770 instances into 122), and every run of int1 in `signoff/tacit_mash.toml`,
`signoff/loop.toml` and `signoff/int1.toml` simulates that netlist, which signoff matches against the schematic
and whose capacitance it holds against Magic's. Magic's netlist itself comes from `layout/extract.toml`, a
configuration that names no extracted netlist, since `signoff extract` returns the named one where a
configuration has it. `cells/int1.spice` carries no wire-load estimates since the extraction holds the real ones.

## Known issues

- signoff's DRC reports no marker of the kit's rules M1.e, M1.f, M2.e to M5.e and M2.f to M5.f (the space
  beside a metal line wider than 0.3 or 0.39 um, and beside one wider than 10 um). The kit's KLayout deck
  writes them as a separation check between a metal layer and its own wide part, and in KLayout 0.30.8 that
  form reports no pair even for two lone 7 um Metal5 plates 0.22 um apart (a two-box cell through the deck's
  own lines, `klayout -b`). `layout/wide_spacing.py` checks these rules as they are written, with the kit's
  values, and `tests/test_wide_spacing.py` runs it on the drawn int1 (no marker), on cells of known answer
  and on int1 with a planted slip of its xccp0 plates. The deck's other checks of a layer against a part of
  itself (TM2.bR, M1.i and Mn.i beside 45-degree lines, the PWell-block rules) were not examined; int1 draws
  no TopMetal2.
- A whole `.ci/run` needs more than CI's cap of 7,200 s on eight cores of a 2.0 GHz Xeon, and two limits bind
  there. Each tt conversion run needs 272 cycles. In a `.ci/run` there of the circuit, benches and rows of CI
  ce47454 (10,542 s in all) they took 25.7 to 25.8 s of CPU per cycle, about 7,000 s each, and ended 8,140 to
  8,230 s after the start, with the machine shared. The runs together also need about 2,080 whole-circuit
  cycles (tt 3 x 272, the other corners 9 x 80, `startup` 4 x 88, `loop.toml` 4 x 48) and about 30,000 s of
  block benches and the model bench (summed run times in that run), against the 57,600 core-seconds that
  eight cores give in 7,200 s. Both limits follow the cost of a whole-circuit cycle, which follows the
  instance count (design review F9). An official CI run of the same work, at 19.6 to 23.3 s per cycle, was
  stopped at the cap too, with no tt run ended by 6,301 s (`doc/failures.rst`). On the AMD EPYC of CI
  ce47454, at 13.0 to 14.0 s per cycle, the whole run took 5,364 s.

## Running it

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD with the stock
OpenROAD flow scripts under `FLOW_HOME`, Magic and netgen, KLayout 0.30 with the kit's PCells, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

Main job, the whole modulator converting a DC input at the typical corner for 16 settling and 256
measured cycles (sets up the test venv first; one core for about an hour at the 13 to 14 s of CPU per cycle of
an AMD EPYC in CI ce47454, and for about two at the 24 s per cycle of a 2.0 GHz Xeon running 14 cycles alone,
design review F9):

    make sim VIN=0.05

Tests, as CI runs them (installs what is missing, runs pytest and then `signoff run` on every
configuration in `signoff/`, and prints the pending list):

    .ci/run

`make plots` draws the datasheet's curves from the folders of a whole `signoff run` (it installs
matplotlib into the test venv). Two more targets serve the design work. `make nodeset` makes `benches/conversion.nodeset`, the tt
operating point from which every conversion run finds its own, anew after a circuit change. `make
crossed` runs each block's bench once at the crossed corners of `benches/crossed.toml`, outside CI;
the results are kept in `doc/corners.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block; `tacit_mash.spice` joins them |
| benches | ngspice decks; `conversion.py`, the whole-modulator bench; `model.py`, the real-number model bench with its block decks `params_*.sp`; the combiner's testbench, reset test and OpenROAD flow runners |
| rtl | the combiner in SystemVerilog, its self-checking testbench and its reset test |
| model | the real-number model of the modulator in SystemVerilog, and its testbench |
| flow | the combiner's configuration and constraints for the stock OpenROAD flow |
| tacit_mash | measurement code of the benches, the model's runner and the parameter benches' code |
| tests | pytest tests of the measurement code, and planted faults in `tests/faults` |
| layout | the klayout.db script that draws int1, the LVS netlist generator, the configuration that `make layout` hands to `signoff extract` for Magic's netlist, the merge of its parallel fingers, the check of the spaces beside wide metal lines and the picture script |
| signoff | the locked limits, the project's three configurations (`tacit_mash.toml`, the whole modulator; `loop.toml`, its short run at tt and the planted circuit faults that rerun it; `int1.toml`, the drawn int1) and the pending list |
| doc | datasheet and its plot script, design review, design failures, crossed corners |

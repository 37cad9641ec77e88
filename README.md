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

Every figure below is from `.ci/run` on a clean clone of commit 21a85f2 with an empty HOME ("CI 21a85f2"),
read from `build/signoff/tacit_mash/spec/values.csv` and the runs' logs, unless a row names another run.
Figures are from the schematic in transistors, except the drawn int1's own rows (next section). Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. In CI 21a85f2 the planted fault
`int2_samples_in_p2` crashed, since its patched modulator found no operating point; the cold start of the
conversion bench now uses gmin stepping. The CI run of commit c92593b, which holds that fix, exited 0 in
3,582 s: `signoff/int1.toml` ended `SIGNOFF PASS`, `signoff/tacit_mash.toml` `SIGNOFF OPEN` (every failed
item is in `signoff/pending`), all three planted faults were caught, and every figure in the tables below
came out the same, except the CPU times.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| wrong comparator decisions (`decisions`, `decisions_corners`) | 0 | 0 | 0 | 0 | 0 |
| DC error, sinc2 average (`dc_tt` 256 cycles, `dc_corners` 64) | 1 % | 0.0180 % | 0.0106 % | 0.0163 % | 0.1286 % |
| power, mode A (`power_a`) | 2 mW | 1.84 mW | | | |
| loop residual (`loop_residual_corners`) | 0.5 | 0.044 | 0.061 | 0.072 | 0.149 |
| output common mode before the strobe (`common_mode_strobe`) | 20 mV | 7.0 mV | 4.8 mV | 9.1 mV | 16.3 mV |
| output common mode at the end of p1 (`common_mode_p1`) | 20 mV | 2.8 mV | 3.6 mV | 7.3 mV | 5.6 mV |
| largest output excursion from vcm (`output_swing`) | 250 mV | 215.8 mV | 204.8 mV | 210.7 mV | 229.5 mV |
| output common mode 2 us after the supply ramp (`startup`) | 20 mV | 6.9 mV | 3.5 mV | 7.3 mV | 15.6 mV |
| stage-one trip points against nominal (`threshold_accuracy`) | 10 mV | 8.6 mV | 7.5 mV | 5.9 mV | 4.3 mV |
| comparator offset sigma, 40 samples (`comp_offset`) | 10 mV | 6.18 mV (stretch 5 mV missed) | | | |
| comparator delay (`comp_delay`) | 2 ns | 0.95 ns | 1.46 ns | 1.63 ns | 0.77 ns |
| OTA gain over +-0.2 V, both amplifiers (`ota_gain_swing_corners`) | 50 dB | 54.4 dB | 56.6 dB | 51.2 dB | 51.5 dB |
| OTA headroom, Vds - Vdsat (`ota_headroom`) | 50 mV | 30.3 mV | 1.1 mV | -24.5 mV | 15.0 mV |
| OTA phase margin, differential / common mode (`ota_pm`, `ota_cm_pm`) | 60 / 45 deg | 63.2 / 81.7 | 62.1 / 79.8 | 63.1 / 84.9 | 64.5 / 84.0 |
| int1 settling, schematic (`settle_int1`) | 0.5 % | 0.005 % | 0.039 % | 0.156 % | 0.009 % |
| int1 settling, schematic, 20 mismatch samples (`settle_int1_mismatch`) | 0.5 % | 0.039 % | | | |
| gate oxide of the bootstrapped switches (`switch_oxide`) | 1.32 V | 1.308 V | 1.246 V | 1.203 V | 1.404 V |
| non-overlap gaps (`clk_gap`, `clk_gap_b`) | 0.3 ns | 0.60 ns | 1.00 ns | 1.00 ns | 0.41 ns |

Rows with a cell left empty are held at tt alone by the specification. `ota_headroom` stays pending as out
of reach with three recorded attempts, and `switch_oxide` at ff_hot, where the supply is the limit itself,
with three more (`signoff/pending`). The thinnest met margins are `threshold_accuracy` at tt and
`common_mode_strobe` at ff_hot. int1's amplifier has 30 current-source fingers against int2's 20, which
brought `output_swing` at tt from 248.0 mV to 215.8 mV and power from 1.57 mW to 1.84 mW.

The conversion bench at every corner (16 settling cycles, then 256 measured at tt and 64 elsewhere):

| corner | input | DC error | loop residual | CM before strobe | CM end of p1 | excursion | CPU per cycle |
|---|---|---|---|---|---|---|---|
| tt | -0.28 V | 0.0180 % | 0.041 | 7.0 mV | 2.8 mV | 215.8 mV | 7.21 s |
| tt | 0.05 V | 0.0028 % | 0.040 | 7.0 mV | 2.6 mV | 179.4 mV | 7.26 s |
| tt | 0.23 V | 0.0121 % | 0.043 | 7.0 mV | 2.8 mV | 198.1 mV | 7.20 s |
| ss_cold | -0.28 V | 0.0065 % | 0.052 | 4.8 mV | 3.6 mV | 204.8 mV | 6.96 s |
| ss_cold | 0.05 V | 0.0041 % | 0.044 | 3.8 mV | 3.1 mV | 129.9 mV | 6.99 s |
| ss_cold | 0.23 V | 0.0106 % | 0.061 | 4.5 mV | 3.2 mV | 180.8 mV | 6.97 s |
| ss_hot | -0.28 V | 0.0057 % | 0.072 | 9.1 mV | 7.3 mV | 210.7 mV | 6.72 s |
| ss_hot | 0.05 V | 0.0163 % | 0.054 | 7.7 mV | 6.5 mV | 132.0 mV | 6.71 s |
| ss_hot | 0.23 V | 0.0138 % | 0.058 | 8.4 mV | 6.8 mV | 188.8 mV | 6.44 s |
| ff_hot | -0.28 V | 0.1286 % | 0.149 | 16.3 mV | 5.6 mV | 229.5 mV | 7.10 s |
| ff_hot | 0.05 V | 0.0081 % | 0.028 | 15.6 mV | 4.5 mV | 170.6 mV | 7.21 s |
| ff_hot | 0.23 V | 0.0838 % | 0.148 | 15.7 mV | 4.7 mV | 208.1 mV | 7.09 s |

Every run made zero wrong decisions, selection errors and word mismatches. CPU per cycle is
`cpu_s_per_cycle`, with up to twelve runs sharing the machine's cores and one ngspice thread per run.
That CI run took 3,889 s of wall time, against an aim of 30 minutes.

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
bottom plates. It is clean in the kit's KLayout DRC and in LVS (Magic and netgen through
`signoff run signoff/int1.toml`), against `cells/int1.spice` less its wire-load estimates. The planted
layout fault `dac_top_plate_on_summing_node` taps DAC unit 0's top plate from the summing-node track, and
LVS refuses it.

| figure | value | run |
|---|---|---|
| size | 191.8 x 234.1 um, 44,902 um2 | `make layout`, `signoff run signoff/int1.toml` (CI 21a85f2) |
| extracted wiring capacitance | 2,328 fF | pex of the same run |
| summing node xp, output outp, bottom plate bp | 165.4 fF (72.6 fF of it to tp), 148.2 fF, 62.9 fF | `signoff extract signoff/int1.toml int1` on the layout of commit cc8ad29, per net |

Settling error of int1 at the end of integration, mode A (bench `int1_settle`, two steps, the larger shown):

| corner | schematic | extracted | limit |
|---|---|---|---|
| tt | 0.005 % | 0.009 % | 0.5 % |
| ss_cold | 0.039 % | 0.299 % | 0.5 % |
| ss_hot | 0.156 % | 0.286 % | 0.5 % |
| ff_hot | 0.009 % | 0.006 % | 0.5 % |

Both columns are from CI 21a85f2: the schematic from `signoff/tacit_mash.toml` (row `settle_int1`), the
extracted netlist from `signoff/int1.toml` (row `settle_int1_drawn`, `SIGNOFF PASS`). With 20 current-source
fingers in int1's amplifier, as int2 still has, the drawn int1 settled to 0.90 % at ss_hot; the steps that
led to 30 are in `doc/failures.rst` ("Extracted settling of int1").

`signoff/tacit_mash.toml` does not yet give int1 its layout key, so the locked rows `settle_int1` and
`settle_int1_mismatch` and every whole-circuit run still simulate int1's schematic (`layout_int1` in
`signoff/pending`). The extracted int1 has 644 MOS instances against about 90 in the schematic.

## Running it

The project needs ngspice 45 with OSDI and XSPICE, Verilator, KLayout 0.30 with the kit's PCells, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

Main job, the whole modulator converting a DC input at the typical corner for 16 settling and 256
measured cycles (sets up the test venv first; about 30 minutes of one core on a quiet machine):

    make sim VIN=0.05

Tests, as CI runs them (installs what is missing, runs pytest and then `signoff run` on every
configuration in `signoff/`, and prints the pending list):

    .ci/run

Two more targets serve the design work. `make nodeset` makes `benches/conversion.nodeset`, the tt
operating point from which every conversion run finds its own, anew after a circuit change. `make
crossed` runs each block's bench once at the crossed corners of `benches/crossed.toml`, outside CI;
the results are kept in `doc/corners.rst`.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block; `tacit_mash.spice` joins them |
| benches | ngspice decks, and `conversion.py`, the whole-modulator bench |
| rtl | the combiner in SystemVerilog |
| tacit_mash | measurement code of the conversion bench |
| tests | pytest tests of the measurement code, and planted faults in `tests/faults` |
| layout | the klayout.db script that draws int1, the LVS netlist filter and the picture script |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review, design failures, crossed corners |

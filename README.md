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

Every figure is from the schematic in transistors (no layout is drawn yet). Only a `signoff run` whose
last line is `SIGNOFF PASS` is signed off, and nothing here is. Two sets of runs give the figures below,
and each row names its own. "CI 687f02b" is `.ci/run` on a clean clone of commit 687f02b with an empty
HOME; its figures were read from the runs' logs under `build/signoff/tacit_mash/spec/`. The commit after
it widened the OTA tail from 800u to 1000u, because that run showed `settle_int1` at 0.73 to 0.80 % at
ss_hot. "sim" marks a `signoff sim` run of the block bench after that change, at the corner named. The
whole-circuit runs were not repeated after the change.

| row | limit | result | run |
|---|---|---|---|
| DC error, sinc2 average of 256 cycles (`dc_tt`) | 1 % | 0.0172 % (-0.28 V), 0.0074 % (0.05 V), 0.0152 % (0.23 V) | CI 687f02b, `conversion`, tt |
| DC error at the other corners, 64 cycles (`dc_corners`) | 1 % | 0.141 % worst (ff_hot, -0.28 V) | CI 687f02b, `conversion` |
| Power, mode A (`power_a`) | 2 mW | 1.411 to 1.412 mW | CI 687f02b, `conversion`, tt |
| Wrong comparator decisions (`decisions`, `decisions_corners`) | 0 | 0 in every run, 256 cycles at tt and 64 elsewhere | CI 687f02b, `conversion` |
| Output common mode as the strobe rises (`common_mode_strobe`) | 20 mV | ff_hot 14.6 to 15.0 mV; tt 20.6 to 22.1 mV, ss_cold 19.9 to 22.6 mV, ss_hot 25.2 to 27.0 mV; pending | CI 687f02b, `conversion` |
| Output common mode at the end of p1 (`common_mode_p1`) | 20 mV | 8.5 mV worst (ss_hot); tt 4.1 to 5.6 mV | CI 687f02b, `conversion` |
| Largest output excursion from vcm (`output_swing`) | 250 mV | 244.1 mV worst (ss_hot, -0.28 V); tt 207 to 244 mV | CI 687f02b, `conversion` |
| int1 settling error (`settle_int1`) | 0.5 % | tt 0.034 %, ss_cold 0.141 %, ss_hot 0.465 %, ff_hot 0.025 % | sim, `int1_settle`, every corner |
| OTA gain over +-0.2 V (`ota_gain_swing_corners`) | 50 dB | tt 54.4, ss_cold 56.6, ss_hot 51.2, ff_hot 51.5 dB (mode A); mode B higher | sim, `ota_dc`, every corner |
| OTA gain, outputs at vcm (`ota_gain_swing`) | 50 dB | 57.3 dB (mode A) | sim, `ota_dc`, ss_cold |
| OTA headroom, Vds - Vdsat (`ota_headroom`) | 50 mV | -24.5 mV worst (ss_hot, xm5); out of reach, pending with three attempts | sim, `ota_dc`, every corner |
| OTA differential / CM phase margin (`ota_pm`, `ota_cm_pm`) | 60 / 45 deg | 62.1 deg (ss_cold) / 79.8 deg (ss_cold) worst | sim, `ota_loop`, every corner |
| Loop residual (`loop_residual`, `loop_residual_corners`) | 0.5 | tt 0.233 worst | CI 687f02b, `conversion` |
| Comparator offset sigma, 40 samples (`comp_offset`) | 10 mV | 6.97 mV (middle), 6.92 mV (outer threshold); stretch 5 mV missed | CI 687f02b, `comp_offset`, tt |
| Stage-one trip points against nominal (`threshold_accuracy`) | 10 mV | tt 5.7 mV (input common mode 0.55 V), ss_hot 4.5 mV (0.55 V), ss_cold 5.1 mV (0.65 V); the other five cases not run | sim, `comp_threshold` |
| Gate oxide of the bootstrapped switches (`switch_oxide`) | 1.32 V | ff_hot 1.384 V; pending; the comparators' switches are not covered | commit 0988288, `oxide` |
| Planted faults `int2_samples_in_p2`, `dwa_stuck_pointer`, `comparator_taps` | caught | not yet judged in CI | `loop_check`, tt |

The conversion bench at every corner (16 settling cycles, then 256 measured at tt and 64 elsewhere):

| corner | input | DC error | wrong decisions | CM at strobe | CM end of p1 | excursion | CPU per cycle |
|---|---|---|---|---|---|---|---|
| tt | -0.28 V | 0.0172 % | 0 | 22.1 mV | 5.6 mV | 244 mV | 9.72 s |
| tt | 0.05 V | 0.0074 % | 0 | 20.6 mV | 4.1 mV | 207 mV | 9.72 s |
| tt | 0.23 V | 0.0152 % | 0 | 21.0 mV | 4.5 mV | 228 mV | 9.67 s |
| ss_cold | -0.28 V | 0.0187 % | 0 | 22.6 mV | 5.2 mV | 227 mV | 6.42 s |
| ss_cold | 0.05 V | 0.0163 % | 0 | 19.9 mV | 2.7 mV | 151 mV | 6.38 s |
| ss_cold | 0.23 V | 0.0228 % | 0 | 20.5 mV | 3.2 mV | 201 mV | 6.41 s |
| ss_hot | -0.28 V | 0.0065 % | 0 | 27.0 mV | 8.5 mV | 244 mV | 6.15 s |
| ss_hot | 0.05 V | 0.0163 % | 0 | 25.2 mV | 6.9 mV | 190 mV | 6.13 s |
| ss_hot | 0.23 V | 0.0016 % | 0 | 25.2 mV | 6.9 mV | 215 mV | 8.97 s |
| ff_hot | -0.28 V | 0.1408 % | 0 | 14.8 mV | 4.9 mV | 236 mV | 9.52 s |
| ff_hot | 0.05 V | 0.0081 % | 0 | 14.6 mV | 4.5 mV | 195 mV | 9.61 s |
| ff_hot | 0.23 V | 0.0960 % | 0 | 15.0 mV | 4.9 mV | 226 mV | 9.60 s |

A cycle of the whole modulator took 6.1 to 9.7 s of CPU at these corners, with eight to twelve runs
sharing the eight cores and one ngspice thread per run (`cpu_s_per_cycle`). The CI run of commit 687f02b
had not ended when its figures were read, so its wall time is not recorded here; the one of commit
0988288 took 50 minutes, against an aim of 30.

The comparators take their thresholds through a switched-capacitor front end: each side's capacitor
holds its tap from p1 and the integrator output from the end of p1 until the strobe, with its top plate
reset to vcm in p1e. Stage two's sampling capacitors return to vcm in p2, and four of its DAC units rest at
refp in p1, so U1 gives stage two no common-mode charge and stage two's summing nodes stay near 0.35 V.

## Drawn int1

![int1 layout](doc/int1_layout.png)

The first integrator is drawn by `layout/int1.py` (`make layout`; the picture is `make picture`). It places
three parts, each wired inside itself: the 66 MIM units of both sides in one common-centroid array with a
ring of 51 dummy units, the DAC units interleaved among Cs1 and Ci1 and the n side the p side turned 180
degrees (`layout/part_caps.py`); the switches and the common-mode feedback, the n half a mirror of the p half
(`layout/part_switches.py`); and the OTA, its input pair in a dummy-ABBA-dummy row and every other pair
interdigitated about the centre line (`layout/part_ota.py`). A channel of Metal3 tracks joins their pads.
It is clean in the kit's KLayout DRC and in LVS (Magic and netgen through `signoff run signoff/int1.toml`),
against `cells/int1.spice` less its wire-load estimates.

| figure | value | run |
|---|---|---|
| size | 157.5 x 215.7 um, 33,974 um2 | `make layout`, `signoff run signoff/int1.toml` (CI 64e5324) |
| extracted wiring capacitance | 2,119 fF | pex of the same run |
| summing node xp, output outp | 155.8 fF (67.2 fF of it to tp), 206.0 fF | extracted netlist, per net |

Settling error of int1 at the end of integration, mode A (bench `int1_settle`, two steps, the larger shown):

| corner | schematic | extracted | limit |
|---|---|---|---|
| tt | 0.031 % | 0.061 % | 0.5 % |
| ss_cold | 0.135 % | 0.602 % | 0.5 % |
| ss_hot | 0.451 % | 0.904 % | 0.5 % |
| ff_hot | 0.023 % | 0.042 % | 0.5 % |

Both columns are from CI 64e5324: the schematic from `signoff/tacit_mash.toml` (row `settle_int1`), the
extracted netlist from `signoff/int1.toml` (row `settle_int1_drawn`).

The extracted int1 misses at ss_cold and ss_hot, so `signoff/tacit_mash.toml` still simulates int1's
schematic and the locked rows `settle_int1` and `settle_int1_mismatch` judge the schematic; the miss is
listed in `signoff/pending`. A schematic run with the extracted amounts of capacitance added on xp, xn, tp,
tn, outp, outn, bp and bn gave 1.02 % at ss_hot, and with them added inside the OTA instead 0.34 % (bench
`int1_settle`, `signoff sim` at ss_hot), so the wiring on int1's own nets is the cause.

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
| layout | the klayout.db script that draws int1, its three parts, and the LVS netlist filter |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review, design failures, crossed corners |

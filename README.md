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
last line is `SIGNOFF PASS` is signed off, and nothing here is. Unless a row says otherwise, the figures
are from the CI run of commit 0988288 (`.ci/run` on a clean clone with an empty HOME, eight cores), read
from the runs' logs under `build/signoff/tacit_mash/spec/`; the CI run of commit 700c054 gave the same
conversion figures. Each row names its bench.

| row | limit | result | bench, corners |
|---|---|---|---|
| DC error, sinc2 average of 256 cycles (`dc_tt`) | 1 % | 0.021 % (-0.28 V), 0.0071 % (0.05 V), 0.016 % (0.23 V) | `conversion`, tt |
| DC error at the other corners, 64 cycles (`dc_corners`) | 1 % | 0.043 % worst (ss_cold, -0.28 V); every run in the table below | `conversion`, every corner |
| Power, mode A (`power_a`) | 2 mW | 1.241 to 1.246 mW | `conversion`, tt |
| Loop residual (`loop_residual`, `loop_residual_corners`) | 0.5 | tt 0.080 worst; 0.280 worst over every corner (ss_cold, 0.23 V) | `conversion` |
| Unit selection errors (`unit_select`, `unit_select_corners`) | 0 | 0 in every run | `conversion` |
| Combiner word against the decisions (printed, no row) | 0 | 0 mismatches in every run | `conversion` |
| Wrong comparator decisions (`decisions`, `decisions_corners`) | 0 | tt 154, 40, 114 in 256 cycles; 9 to 47 in 64 cycles at the other corners: kickback (design review F6, V4) | `conversion` |
| int1 settling error (`settle_int1`) | 0.5 % | tt 0.0006 %, ss_cold 0.024 %, ss_hot 0.265 %, ff_hot 0.0079 % | `int1_settle`, every corner |
| int1 settling, 20 mismatch samples (`settle_int1_mismatch`) | 0.5 % | 0.0063 % worst | `int1_settle`, tt |
| Comparator offset sigma, 40 samples (`comp_offset`) | 10 mV | 4.82 mV (middle), 5.72 mV (outer threshold); stretch 5 mV missed at the outer one | `comp_offset`, tt |
| OTA differential / CM phase margin (`ota_pm`, `ota_cm_pm`) | 60 / 45 deg | met at every corner in both modes | `ota_loop` |
| OTA gain over +-0.2 V, outputs at vcm (`ota_gain_swing`) | 50 dB | 50.45 dB (mode A), 52.01 dB (mode B) | `ota_dc`, ss_cold |
| OTA gain over the common modes of the runs (`ota_gain_swing_corners`) | 50 dB | tt 46.9, ss_cold 48.2, ss_hot 39.7, ff_hot 42.7 dB (mode A); pending | `ota_dc`, every corner |
| OTA headroom, Vds - Vdsat (`ota_headroom`) | 50 mV | -117.4 mV worst (ss_hot, xm5); tt -21.9 mV (xm8); pending | `ota_dc`, every corner |
| Gate oxide of the bootstrapped switches (`switch_oxide`) | 1.32 V | ff_hot 1.384 V (xtransfer, pass to gate); tt 1.276, ss_cold 1.181, ss_hot 1.153 V; pending | `oxide`, every corner |
| Output common modes 2 us after start-up, at their instants (`startup`) | 20 mV | just before the strobe 3.9 to 19.4 mV; at the end of p1 35 to 75 mV (worst U1, ss_hot); pending | `startup`, every corner |
| Bootstrapped / plain switch resistance (`switch_ron_boot`, `switch_ron_plain`) | 1 / 20 kohm | 402 ohm (ss_hot) / 16.7 kohm (ss_cold) worst | `switch_ron`, ss_cold in CI; tt, ss_hot, ff_hot by `signoff sim`, commit d374c0d |
| Clock non-overlap (`clk_gap`, `clk_gap_b`), comparator delay (`comp_delay`) | 0.3 ns, 2 ns | met at every corner | `clk_phases`, `comp_delay` |
| DWA rule, thermometer, drivers, settling (`dwa_rule` ... `dwa_settle`) | 0 errors, 10 ns | met at every corner | `dwa_use` |
| Planted faults `int2_samples_in_p2`, `dwa_stuck_pointer` | caught | caught | `loop_check`, tt |

The conversion bench at every corner and input (16 settling cycles, then 256 measured at tt and 64 at
the other corners):

| corner | input | DC error | loop residual | wrong decisions | power | CPU per cycle |
|---|---|---|---|---|---|---|
| tt | -0.28 V | 0.0210 % | 0.080 | 154 | 1.241 mW | 8.40 s |
| tt | 0.05 V | 0.0071 % | 0.031 | 40 | 1.246 mW | 8.48 s |
| tt | 0.23 V | 0.0161 % | 0.067 | 114 | 1.245 mW | 8.35 s |
| ss_cold | -0.28 V | 0.0431 % | 0.241 | 46 | 1.031 mW | 8.45 s |
| ss_cold | 0.05 V | 0.0041 % | 0.210 | 14 | 1.034 mW | 8.68 s |
| ss_cold | 0.23 V | 0.0106 % | 0.280 | 36 | 1.032 mW | 8.71 s |
| ss_hot | -0.28 V | 0.0423 % | 0.239 | 41 | 1.043 mW | 8.14 s |
| ss_hot | 0.05 V | 0.0285 % | 0.133 | 9 | 1.046 mW | 8.19 s |
| ss_hot | 0.23 V | 0.0106 % | 0.222 | 35 | 1.044 mW | 8.67 s |
| ff_hot | -0.28 V | 0.0057 % | 0.114 | 47 | 1.488 mW | 9.12 s |
| ff_hot | 0.05 V | 0.0041 % | 0.100 | 12 | 1.493 mW | 8.99 s |
| ff_hot | 0.23 V | 0.0106 % | 0.092 | 33 | 1.490 mW | 8.92 s |

The corners other than tt average 64 cycles, because twelve 272-cycle runs do not fit CI. In the
256-cycle runs of commit 1ab51aa at tt, ss_cold and ss_hot, the 64-cycle sinc2 average of the same run
differed from the 256-cycle one by at most 0.058 % of the span, and read at most 0.087 % from the input
(ss_hot, 0.23 V), against the 1 % limit. Every tt run prints the same comparison as `error_64_pct`
(0.0057, 0.016 and 0.011 % in the runs above).

The conversion runs also print the common modes where they are used: U1 and U2 just before the strobe
sit at 0.579 to 0.599 V, and the OTA inputs at the end of integration at 0.348 to 0.355 V in stage one
and 0.267 to 0.304 V in stage two (`u1_cm_min_v` to `sum2_cm_max_v`).

### Simulation cost (design review R8, V9)

Each conversion run uses one ngspice thread. The netlist has 1,092 PSP instances, and a cycle of the whole
modulator takes about 300 accepted time points at a 0.1 ns step limit.

| run | CPU per clock cycle | how measured |
|---|---|---|
| tt, whole circuit, machine otherwise quiet | 4.7 s | `loop_check`-length run (48 cycles), commit 1ab51aa with KLU, `time` |
| tt, in CI | 8.35 to 8.48 s | `conversion`, 272 cycles, `cpu_s_per_cycle` |
| ss_cold, in CI | 8.45 to 8.71 s | `conversion`, 80 cycles, `cpu_s_per_cycle` |
| ss_hot, in CI | 8.14 to 8.67 s | `conversion`, 80 cycles, `cpu_s_per_cycle` |
| ff_hot, in CI | 8.92 to 9.12 s | `conversion`, 80 cycles, `cpu_s_per_cycle` |

The CI figures are with eight or more simulations sharing the eight cores. The CI run of commit 0988288
took 3,010 s (50 minutes) of wall time on eight cores with every corner in: 2,663 s for the specification
rows, 339 s for the two planted faults. It ended `SIGNOFF OPEN`, every failing item being in
`signoff/pending`. The aim of 30 minutes is not met.

## Running it

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

Main job, the whole modulator converting a DC input at the typical corner for 16 settling and 256
measured cycles (sets up the test venv first; about 25 minutes of one core on a quiet machine):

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
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review, design failures, crossed corners |

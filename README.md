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

Every figure is from the schematic in transistors (no layout is drawn yet) and names the run that made
it. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The figures are from the last
full CI run (command `.ci/run` on a clean clone, eight cores), read from its
`build/signoff/tacit_mash/spec/table.md` and the runs' logs. That run ended `SIGNOFF FAIL` only because
rows it missed were not yet in `signoff/pending`; the pending list was then matched to its `report.json`
item by item, and no full run has been made since. Nothing here is signed off.

| row | limit | result | run |
|---|---|---|---|
| DC error, sinc2 average of 256 cycles, -0.28 / 0.05 / 0.23 V (`dc_tt`) | 1 % | 0.022 % / 0.0079 % / no figure: the run stopped at 477 ns (step too small) | `conversion`, tt |
| DC error at ss_cold, ss_hot, ff_hot (`dc_corners`) | 1 % | not run: each run takes an hour or more of one core | `conversion` |
| Power, mode A (`power_a`) | 2 mW | 1.244 mW (-0.28 V), 1.248 mW (0.05 V) | `conversion`, tt |
| Loop residual over 256 cycles (`loop_residual`) | 0.5 | 0.082 (-0.28 V), 0.031 (0.05 V) | `conversion`, tt |
| Loop residual over 32 cycles, 0.05 V (`loop_residual_corners`) | 0.5 | tt 0.030, ss_cold 0.187, ss_hot 0.134, ff_hot no operating point | `loop_check` |
| Unit selection errors (`unit_select`, `unit_select_corners`) | 0 | 0 at tt (-0.28, 0.05 V), ss_cold, ss_hot | `conversion`, `loop_check` |
| Wrong comparator decisions (`decisions`) | 0 | 158 (-0.28 V) and 41 (0.05 V) in 256 cycles: kickback | `conversion`, tt |
| Combiner word against the decisions (printed figure, no row) | 0 | 0 mismatches in every run that finished | `conversion`, `loop_check` |
| int1 settling error (`settle_int1`) | 0.5 % | tt 0.009 %, ss_cold 0.085 %, ss_hot 0.068 %, ff_hot 3.43 % | `int1_settle` |
| int1 settling, 20 mismatch samples (`settle_int1_mismatch`) | 0.5 % | 0.028 % worst | `int1_settle`, tt |
| Comparator offset sigma, 40 samples (`comp_offset`) | 10 mV | 4.82 mV (middle), 5.72 mV (outer threshold) | `comp_offset`, tt |
| OTA differential / CM phase margin (`ota_pm`, `ota_cm_pm`) | 60 / 45 deg | 64.6 / 94.9 deg worst | `ota_loop`, every corner |
| OTA gain over +-0.2 V (`ota_gain_swing`) | 50 dB | 50.4 dB | `ota_dc`, ss_cold |
| OTA headroom, Vds - Vdsat (`ota_headroom`) | 50 mV | -5.6 mV (ss_cold), 3.5 mV (ff_hot) | `ota_dc` |
| Output common mode 2 us after start-up (`startup`) | 20 mV | 16.7 to 59.5 mV | `startup`, every corner |
| Bootstrapped / plain switch resistance (`switch_ron_boot`, `switch_ron_plain`) | 1 / 20 kohm | 398 ohm / 16.7 kohm | `switch_ron`, ss_cold |
| Clock non-overlap (`clk_gap`, `clk_gap_b`) | 0.3 ns | 0.41 / 0.43 ns | `clk_phases`, ff_hot |
| Comparator delay (`comp_delay`) | 2 ns | 1.85 ns | `comp_delay`, ss_hot |
| DWA rule, thermometer, drivers, settling (`dwa_rule` ... `dwa_settle`) | 0 errors, 10 ns | 0 errors, 1.60 ns | `dwa_use` |
| Planted faults `int2_samples_in_p2`, `dwa_stuck_pointer` | caught | loop residual 3.67; 44 selection errors | `loop_check`, tt |

The model, the combiner's logic bench, the flow and the layout are not built yet; their rows stand in
`signoff/pending`.

### Simulation cost (design review R8)

The whole-circuit runs are the cost of CI. One PSP transistor evaluation through OSDI takes about 12 us,
the modulator has 1,122 transistors, and a 25 ns cycle takes about 140 accepted time points and 1,000
Newton iterations with the trapezoidal rule.

| run | CPU per clock cycle | how measured |
|---|---|---|
| tt, whole circuit, machine otherwise quiet | 12.6 s | `conversion` deck, 12 cycles, `rusage`, three runs sharing eight cores |
| tt, whole circuit, in CI (two to eight runs sharing the machine) | 15.2 and 15.4 s | `conversion`, 272 cycles, `cpu_s_per_cycle` |
| tt, in CI | 16.5 s | `loop_check`, 48 cycles, `cpu_s_per_cycle` |
| ss_cold, in CI | 16.0 s | `loop_check`, 48 cycles, `cpu_s_per_cycle` |
| ss_hot, in CI | 15.5 s | `loop_check`, 48 cycles, `cpu_s_per_cycle` |

A 272-cycle conversion run therefore takes one to two hours of one core, so CI makes it at tt only and the
corner rows run 48 cycles (`loop_check`). The plan's 90-minute cap for twelve conversion runs is not met:
the last CI run took 5,358 s (89 minutes) on eight cores with the conversion at tt only, and twelve
272-cycle runs would need about 14 hours of CPU.

## Running it

The project needs ngspice 45 with OSDI and XSPICE, Verilator, Python 3 with NumPy and pytest,
the IHP SG13G2 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`.

Main job, the whole modulator converting a DC input at the typical corner for 16 settling and 256
measured cycles (sets up the test venv first; about an hour of one core on a quiet machine):

    make sim VIN=0.05

Tests, as CI runs them (installs what is missing, runs pytest and then `signoff run` on every
configuration in `signoff/`, and prints the pending list):

    .ci/run

## Layout of the repository

| folder | contents |
|---|---|
| cells | one SPICE subcircuit per block; `tacit_mash.spice` joins them |
| benches | ngspice decks, and `conversion.py`, the whole-modulator bench |
| rtl | the combiner in SystemVerilog |
| tacit_mash | measurement code of the conversion bench |
| tests | pytest tests of the measurement code, and planted faults in `tests/faults` |
| signoff | the locked limits, the project's configuration and the pending list |
| doc | design review, design failures |

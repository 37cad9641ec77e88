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
it. RESULTS_TABLE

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

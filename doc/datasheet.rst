tacit-mash datasheet
====================

tacit-mash is a switched-capacitor delta-sigma ADC modulator for the baseband of a multi-standard radio
receiver on IHP SG13G2, from one 1.2 V core. It is a resolution-enhanced sturdy MASH 1+1. Stage one is a
first-order loop with a 3-bit flash quantiser that feeds back its top two bits (V1m) and keeps the last bit
digital (Leslie-Singh extended quantisation). Stage two integrates the MSB error with a 2-bit quantiser
whose output returns through the input DAC. The combiner forms

.. code-block:: text

   Yout = (V1m - V2) + (1 - z^-1)^2 YLS,    YLS = V1 - V1m

so the leakage between the analog loop and the digital filter is itself shaped. The output word is 5 bits,
two's complement, in units of FS/8 at the input (75 mV differential), and spans -13 to 13.

Block diagram
-------------

.. code-block:: text

             vinp,vinn                      refp refn
                 |                            |    |
                 v          +-------------- ladder (rppd, 16 segments) --- taps, vcmi
   clk --> clkgen --p1,p2,early copies,strobe,dclk--> switches, comparators, dwa
                 |
          +------v------+  U1   +-------------+  U2
          |    int1     |------>|    int2     |------+
          | Cs1 8, DAC 9|   |   | Cs2 16,DAC 9|      |
          | Ci1 16 Cu   |   |   | Ci2 16 Cu   |      |
          +------^------+   |   +------^------+      |
                 |          v          |             v
                 |   7 StrongARM t1..t7|      3 StrongARM s1..s3
                 |          +----> dwa: stage one DWA, stage two thermometer
                 +------ dac_driver <------+
                                           t, s, dclk ---> combiner ---> y[4:0]

Both integrators use a fully differential folded-cascode OTA with switched-capacitor common-mode feedback.
int1's amplifier has 30 current-source fingers and int2's 20. Every capacitor is a 5.8 x 5.8 um cap_cmim
unit (Cu, about 51 fF). The input and U1 are sampled through bootstrapped switches. The bias block makes the
OTA gate voltages from the 10 uA bench current and halves the OTA currents in mode B.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - differential input about 0.6 V; full scale is refp - refn each way (1.2 V differential span)
   * - refp, refn
     - analog in
     - references, 0.9 V and 0.3 V, from a low-impedance bench source (10 ohm in the benches)
   * - vcm
     - analog in
     - output common mode of both integrators, 0.6 V
   * - ibias
     - analog in
     - 10 uA bias current, sunk from the pin
   * - clk
     - digital in
     - sampling clock, 40 MHz in mode A and 20 MHz in mode B, 50 % duty
   * - mode_b
     - digital in
     - low selects mode A, high mode B
   * - rst_n
     - digital in
     - asynchronous reset of the DWA pointer and the combiner, active low
   * - t1 .. t7
     - digital out
     - stage-one thermometer decisions, t_i high above (i - 4) x 75 mV of U1
   * - s1 .. s3
     - digital out
     - stage-two decisions, s_j high above (j - 2) x 75 mV of U2
   * - dclk
     - digital out
     - clock of the combiner, rising after the decisions have settled
   * - y[4:0]
     - digital out
     - combiner output word (from ``rtl/combiner.sv``)
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V core supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply vdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - input
     - up to 0.6 V differential peak (0 dBFS); the SNDR figures are at -6 dBFS
   * - mode A
     - fs = 40 MHz, OSR 16, signal band 1.25 MHz, full OTA bias
   * - mode B
     - fs = 20 MHz, OSR 32, signal band 312.5 kHz, half OTA bias

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case passives), ss_hot (1.08 V, 85 C,
worst-case passives) and ff_hot (1.32 V, 85 C, best-case passives).

Performance
-----------

Every figure below is from the whole ``signoff run signoff/tacit_mash.toml`` of ``.ci/run`` on a clean clone of
commit ce47454 ("CI ce47454"), on eight cores of an AMD EPYC, read from ``build/signoff/tacit_mash/spec/values.csv``,
and from the conversion runs' logs for the power at ss_cold, ss_hot and ff_hot and the model runs' logs for the
SNDR over mismatch seeds. The source column says whether a figure comes from the real-number model (with
parameters from block simulations at the same corner), from the transistors with int1 drawn and extracted and
every other block as its schematic ("extracted"), or from a block's schematic alone. Where a row takes several
conditions, the worst is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mode
     - Source
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - SNDR, -6 dBFS, 1.25 MHz band (``sndr_a``)
     - A
     - model
     - 48 dB min
     - 57.1 dB
     - 58.2 dB
     - 57.1 dB
     - 56.5 dB
   * - SNDR, -6 dBFS, 312.5 kHz band (``sndr_b``)
     - B
     - model
     - 60 dB min
     - 66.2 dB
     - 67.1 dB
     - 66.3 dB
     - 65.2 dB
   * - SNDR loss with 2 % coefficient errors (``coef_loss_a``)
     - A
     - model
     - 3 dB max
     -
     - 1.15 dB
     - 0.85 dB
     -
   * - SNDR over 8 seeds of unit mismatch (estimate)
     - A
     - model
     -
     - 56.6 to 58.1 dB
     - 56.4 to 57.7 dB
     - 56.6 to 57.7 dB
     - 56.1 to 57.6 dB
   * - SNDR over 8 seeds of unit mismatch (estimate)
     - B
     - model
     -
     - 65.9 to 66.7 dB
     - 66.8 to 68.2 dB
     - 65.5 to 66.0 dB
     - 64.8 to 65.1 dB
   * - DC error of the sinc2 average, inputs -0.28, 0.05, 0.23 V (``dc_tt``, ``dc_corners``)
     - A
     - extracted
     - 1 %
     - 0.141 % (256 cycles)
     - 0.053 % (64)
     - 0.092 % (64)
     - 0.165 % (64)
   * - model against transistors, same input and window (``model_agree``)
     - A
     - model, extracted
     - 0.5 %
     - 0.173 %
     - 0.037 %
     - 0.159 %
     - 0.220 %
   * - power from every bench source (``power_a``)
     - A
     - extracted
     - 2 mW at tt
     - 1.86 mW
     - 1.55 mW
     - 1.58 mW
     - 2.20 mW
   * - output common mode 2 us after the supply ramp (``startup``)
     - A
     - extracted
     - 20 mV
     - 12.7 mV
     - 9.9 mV
     - 5.2 mV
     - 13.1 mV
   * - int1 settling error at the end of integration (``settle_int1``)
     - A
     - extracted
     - 0.5 %
     - 0.008 %
     - 0.297 %
     - 0.285 %
     - 0.003 %
   * - int1 settling error, 20 mismatch samples (``settle_int1_mismatch``)
     - A
     - extracted
     - 0.5 %
     - 0.025 %
     -
     -
     -
   * - OTA gain over +-0.2 V, both sizes and modes (``ota_gain_swing_corners``)
     - A, B
     - schematic
     - 50 dB
     - 54.4 dB
     - 56.6 dB
     - 51.2 dB
     - 51.5 dB
   * - OTA phase margin, differential / common mode (``ota_pm``, ``ota_cm_pm``)
     - A, B
     - schematic
     - 60 / 45 deg
     - 63.2 / 81.7
     - 62.1 / 79.8
     - 63.1 / 84.9
     - 64.5 / 84.0
   * - OTA headroom, Vds - Vdsat (``ota_headroom``, unmet)
     - A, B
     - schematic
     - 50 mV
     - 30.3 mV
     - 1.1 mV
     - -24.5 mV
     - 15.0 mV
   * - comparator offset sigma, 40 samples (``comp_offset``)
     -
     - schematic
     - 10 mV
     - 6.19 mV
     -
     -
     -
   * - comparator delay (``comp_delay``)
     -
     - schematic
     - 2 ns
     - 0.95 ns
     - 1.45 ns
     - 1.63 ns
     - 0.77 ns
   * - stage-one trip points against nominal (``threshold_accuracy``)
     -
     - schematic
     - 10 mV
     - 8.6 mV
     - 7.5 mV
     - 5.9 mV
     - 4.3 mV
   * - gate oxide of the bootstrapped switches (``switch_oxide``, unmet at ff_hot)
     -
     - schematic
     - 1.32 V
     - 1.308 V
     - 1.246 V
     - 1.203 V
     - 1.404 V
   * - non-overlap gap (``clk_gap``)
     - A
     - schematic
     - 0.3 ns
     - 0.60 ns
     - 1.00 ns
     - 1.00 ns
     - 0.41 ns

The SNDR figures carry kT/C noise of every switched capacitor and the amplifiers' noise from .noise as
seeded samples. ngspice has no periodic noise analysis and its devices are silent in transient, so these
noise contributions are estimates. The whole circuit in transistors runs in mode A only. Mode B rests on the
model and on the block benches, which run both modes.

Power at 1.2 V is 1.86 mW in mode A (``power_a``, the mean over the measured window of every bench source,
including the references and the 10 uA bias). ``ota_headroom`` and ``switch_oxide`` at ff_hot are out of reach
with three recorded attempts each, and stand in ``signoff/pending``.

The combiner meets its logic rows in the same run: its self-checking testbench around the model compares
10,251 words (-13 to 13) with no failure (``combiner_bench``), no output is unknown after reset
(``combiner_reset``), and the stock OpenROAD flow on ihp-sg13g2 routes it with no violation, with 4.08 ns of
setup slack (the reset's bound; 8.91 ns on dclk at the slow corner) and 0.108 ns of hold slack with a 5 %
derate (``flow_setup``, ``flow_hold``, ``flow_route``).

Curves
------

The model's output spectra at tt, -6 dBFS, in both modes, with the parameter file of the model bench's tt run
in CI e950bf1 (``make plots``, which runs the model bench's main tone run again). The dashed line is the band
edge.

.. image:: spectrum_a.png

.. image:: spectrum_b.png

The extracted int1 at tt in its settling bench (``int1_settle`` of ``signoff/int1.toml``, run again by ``make
plots`` with its waveforms written out): the steps of 0.36 V to the edge of the swing and back that
``settle_int1`` measures.

.. image:: int1_settling.png

.. image:: int1_layout.png

The drawn first integrator, 191.8 x 234.1 um (``make picture``).

start-up: supply and references ramp together with the clock running, whole modulator
.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/clkgen.spice
.include ../cells/dwa.spice
.include ../cells/dac_driver.spice
.include ../cells/strongarm.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/tacit_mash.spice

.param period=25n ramp=200n

* the limit is 20 mV, so the default relative tolerance serves and halves the time points; the trapezoidal
* rule takes 30 % fewer Newton iterations than gear in the whole modulator
* The step is held to 0.1 ns, as in the conversion deck, and 1 Tohm from every node to ground keeps floating nodes
* defined. 0.25 ns stopped with a step too small just after a strobe at ff_hot_wcs (gear as well), and 0.2 ns at tt,
* both named at the bias block's static mode_a node; the conversion run that stopped that way went through at 0.1 ns.
* KLU is left out because it moved the tt figures by up to 2.3 mV against the default solver (0.25 ns steps).
.option reltol=1e-3 method=trap rshunt=1e12

xdut vinp vinn refp refn vcm ibias clk mode_b rst_n t1 t2 t3 t4 t5 t6 t7 s1 s2 s3 dclk vdd 0 tacit_mash
xlt1 t1 0 cparasitic c=10f
xlt2 t2 0 cparasitic c=10f
xlt3 t3 0 cparasitic c=10f
xlt4 t4 0 cparasitic c=10f
xlt5 t5 0 cparasitic c=10f
xlt6 t6 0 cparasitic c=10f
xlt7 t7 0 cparasitic c=10f
xls1 s1 0 cparasitic c=10f
xls2 s2 0 cparasitic c=10f
xls3 s3 0 cparasitic c=10f
xldc dclk 0 cparasitic c=10f

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_s 0 pwl(0 0 {ramp} 0.9)
rrefp refp_s refp 10
vrefn refn_s 0 pwl(0 0 {ramp} 0.3)
rrefn refn_s refn 10
vvcm vcm_s 0 pwl(0 0 {ramp} 0.6)
rvcm vcm_s vcm 100
vinp vinp_s 0 pwl(0 0 {ramp} 0.6)
rinp vinp_s vinp 50
vinn vinn_s 0 pwl(0 0 {ramp} 0.6)
rinn vinn_s vinn 50
iibias 0 ibias pwl(0 0 {ramp} 10u)
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_s clk 50
vmode mode_s 0 0
rmode mode_s mode_b 50
vrst rst_s 0 pwl(0 0 {ramp+100n} 0 {ramp+100.1n} {vdd})
rrst rst_s rst_n 50

.csparam supply={vdd} period={period} finish={ramp+2u}

.save v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.strobe) v(xdut.p1e)
.tran 100p 2.2u 0 0.1n

* common modes at their instants of use, last four cycles before ramp + 2 us
* The comparators read U1 and U2 at the strobe, and the strobe moves both through the comparators from its
* first tens of millivolts, so they are taken 50 ps before the strobe leaves ground: its 10 % to 50 % segment
* extended back to 0 V (tacit_mash.measure.edge_starts does the same for the conversion bench).
* int2's top plates open on p1e, so its sample of U1 is taken where p1e falls.
* The measures sit in the control section because a par() measure makes a B source that .save drops.
.control
* one thread a run, as in the conversion deck
set num_threads=1
run
let cm1v = (v(xdut.u1p) + v(xdut.u1n)) / 2
let cm2v = (v(xdut.u2p) + v(xdut.u2n)) / 2
let low = supply / 10
let half = supply / 2
let start = finish - 4.25 * period

foreach edge 1 2 3 4
  meas tran low_$edge when v(xdut.strobe)=$&low rise=$edge td=$&start
  meas tran half_$edge when v(xdut.strobe)=$&half rise=$edge td=$&start
  unlet held
  let rising = half_$edge - low_$edge
  if rising > 0
    if rising < 2n
      let held = low_$edge - rising / 4 - 50p
    end
  end
  meas tran cm1_strobe_$edge find cm1v at=$&held
  meas tran cm2_strobe_$edge find cm2v at=$&held
  meas tran cm1_p1_$edge find cm1v when v(xdut.p1e)=$&half fall=$edge td=$&start
  meas tran cm2_p1_$edge find cm2v when v(xdut.p1e)=$&half fall=$edge td=$&start
end

* worst of the four cycles
* Each step starts with unlet, so that a failed measure leaves the figure out rather than repeating an old value.
foreach name cm1_strobe cm2_strobe cm1_p1 cm2_p1
  unlet one two three four early late {$name}_mv cm_error_mv
  let one = abs({$name}_1 - 0.6)
  let two = abs({$name}_2 - 0.6)
  let three = abs({$name}_3 - 0.6)
  let four = abs({$name}_4 - 0.6)
  let early = (one + two + abs(one - two)) / 2
  let late = (three + four + abs(three - four)) / 2
  let {$name}_mv = 500 * (early + late + abs(early - late))
  let cm_error_mv = {$name}_mv
  print {$name}_mv
  print cm_error_mv
end
.endc
.end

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
* rule takes 30 % fewer Newton iterations than gear in the whole modulator; the step is held to 0.25 ns so that it
* does not jump over the clock generator's delayed edges (the conversion bench needed 0.2 ns; this deck ran through
* at every corner with 0.25 ns)
.option reltol=1e-3 method=trap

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

.save v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
.tran 100p 2.2u 0 0.25n

* common modes over the last cycle before 2 us after the ramp, 2.175 to 2.2 us (ramp + 2 us - period to
* ramp + 2 us); measured in the control section, because a par() measure makes a B source that .save drops
.control
run
let cm1v = (v(xdut.u1p) + v(xdut.u1n)) / 2
let cm2v = (v(xdut.u2p) + v(xdut.u2n)) / 2
meas tran cm1 avg cm1v from=2.175u to=2.2u
meas tran cm2 avg cm2v from=2.175u to=2.2u
let cm_error_mv = 1000 * abs(cm1 - 0.6)
print cm_error_mv
let cm_error_mv = 1000 * abs(cm2 - 0.6)
print cm_error_mv
.endc
.end

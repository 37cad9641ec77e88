int1 settling: 0.36 V steps to and from the edge of the swing, mode A
.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/clkgen.spice
.include ../cells/dac_driver.spice
.include ../cells/strongarm.spice
.include ../cells/bootswitch.spice
.include ../cells/int1.spice

.param period=25n

* the switched-capacitor cmfb leaves cmc with no dc path, so the operating point holds the integrators at
* their common modes and cmc at vbn; the idle cycles let the cmfb take over. The levels come from a first
* transient operating point in the control section, because a plain op ignores .ic and a second circuit
* can't be solved in one deck. The bias lines drive only gates and capacitors, so that point is the bias
* block's own. They go back as nodesets, which leave the bias block free to find the same solution, and
* cmc is held with .ic, since it has no other dc path than rshunt to ground.
.param preset_vbp=0.78 preset_vbpc=0.53 preset_vbnc=0.59 preset_vbn=0.39
.nodeset v(vbp)={preset_vbp} v(vbpc)={preset_vbpc} v(vbnc)={preset_vbnc} v(vbn)={preset_vbn}
.ic v(u1p)=0.6 v(u1n)=0.6 v(xint1.xp)=0.355 v(xint1.xn)=0.355 v(xint1.tp)=0.355 v(xint1.tn)=0.355
+ v(xint1.cmc)={preset_vbn}
* source stepping at once, and 1 Tohm from every node to ground, which it needs at ss_cold
.option gminsteps=0 rshunt=1e12
* 1e-3 keeps each held u1 within about 0.1 % of a step, against a 0.5 % limit, at half the time points
.option reltol=1e-3
* the trapezoidal rule, as in the conversion deck: with gear, tt mismatch samples 3 and 20 stopped with a step
* too small (at 6.3 ns at tap5, and at 207 ns at xbias.mode_a). With trap the 20 samples agree with gear's
* within 0.008 % of the step, at half the cpu of gear with chgtol=1e-16, which also ran them through
.option method=trap

* one-cycle steps set by the input and the dac word: u1 steps 0.5 x - 0.0375 y
* cycles 0 to 4 idle while the cmfb settles, 5 down 0.36 V to the edge, 6 up 0.36 V, 7 down 0.36 V to the edge
xbias ibias mode_b vbp vbpc vbnc vbn vdd 0 bias
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd 0 clkgen
xint1 vinp vinn u1p u1n vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ vbp vbpc vbnc vbn vdd 0 int1
xdrv sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 p2
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vdd 0 dac_driver

* next-stage loads: stage two's sampling front end and the seven stage-one comparators
xs2p u1p c2p p1 p1b vdd 0 bootswitch
xs2n u1n c2n p1 p1b vdd 0 bootswitch
xb2p vcm c2p p2 p2b vdd 0 bootswitch
xb2n vcm c2n p2 p2b vdd 0 bootswitch
xc2p t2p c2p cap_cmim w=5.8u l=5.8u m=16
xc2n t2n c2n cap_cmim w=5.8u l=5.8u m=16
xr2p t2p p1e vcmi 0 sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xr2n t2n p1e vcmi 0 sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xt1 u1p u1n tap5 tap11 p1 p1e strobe t1 tq1 vcm vdd 0 strongarm
xt2 u1p u1n tap6 tap10 p1 p1e strobe t2 tq2 vcm vdd 0 strongarm
xt3 u1p u1n tap7 tap9 p1 p1e strobe t3 tq3 vcm vdd 0 strongarm
xt4 u1p u1n tap8 tap8 p1 p1e strobe t4 tq4 vcm vdd 0 strongarm
xt5 u1p u1n tap9 tap7 p1 p1e strobe t5 tq5 vcm vdd 0 strongarm
xt6 u1p u1n tap10 tap6 p1 p1e strobe t6 tq6 vcm vdd 0 strongarm
xt7 u1p u1n tap11 tap5 p1 p1e strobe t7 tq7 vcm vdd 0 strongarm
xw1p u1p 0 cparasitic c=40f
xw1n u1n 0 cparasitic c=40f
xwc2p c2p 0 cparasitic c=15f
xwc2n c2n 0 cparasitic c=15f
xwt2p t2p 0 cparasitic c=25f
xwt2n t2n 0 cparasitic c=25f
xwst strobe 0 cparasitic c=60f

* bench sources
vdd vdd 0 {vdd}
vrefp refp_s 0 0.9
rrefp refp_s refp 10
vrefn refn_s 0 0.3
rrefn refn_s refn 10
xdrp refp 0 cap_cmim w=36u l=36u
xdrn refn 0 cap_cmim w=36u l=36u
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 100
xdcm vcm 0 cap_cmim w=26u l=26u
iibias 0 ibias 10u
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_s clk 50
vmode mode_s 0 0
rmode mode_s mode_b 50
vinp vinp_s 0 pwl(0 0.5625 {5*period-period/4} 0.5625 {5*period-period/4+100p} 0.4275 {6*period-period/4} 0.4275 {6*period-period/4+100p} 0.7725 {7*period-period/4} 0.7725 {7*period-period/4+100p} 0.4275 {8*period-period/4} 0.4275 {8*period-period/4+100p} 0.5625)
rinp vinp_s vinp 50
vinn vinn_s 0 pwl(0 0.6375 {5*period-period/4} 0.6375 {5*period-period/4+100p} 0.7725 {6*period-period/4} 0.7725 {6*period-period/4+100p} 0.4275 {7*period-period/4} 0.4275 {7*period-period/4+100p} 0.7725 {8*period-period/4} 0.7725 {8*period-period/4+100p} 0.6375)
rinn vinn_s vinn 50
vsa0 sa0_s 0 {vdd}
rsa0 sa0_s sa0 50
vsa1 sa1_s 0 {vdd}
rsa1 sa1_s sa1 50
vsa2 sa2_s 0 pwl(0 {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} 0 {7*period+period/8} 0 {7*period+period/8+100p} {vdd})
rsa2 sa2_s sa2 50
vsa3 sa3_s 0 pwl(0 {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} 0 {7*period+period/8} 0 {7*period+period/8+100p} {vdd})
rsa3 sa3_s sa3 50
vsa4 sa4_s 0 pwl(0 0 {5*period+period/8} 0 {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} 0 {7*period+period/8} 0 {7*period+period/8+100p} {vdd} {8*period+period/8} {vdd} {8*period+period/8+100p} 0)
rsa4 sa4_s sa4 50
vsa5 sa5_s 0 pwl(0 0 {5*period+period/8} 0 {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} 0 {7*period+period/8} 0 {7*period+period/8+100p} {vdd} {8*period+period/8} {vdd} {8*period+period/8+100p} 0)
rsa5 sa5_s sa5 50
vsa6 sa6_s 0 pwl(0 0 {5*period+period/8} 0 {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} 0 {7*period+period/8} 0 {7*period+period/8+100p} {vdd} {8*period+period/8} {vdd} {8*period+period/8+100p} 0)
rsa6 sa6_s sa6 50
vsa7 sa7_s 0 0
rsa7 sa7_s sa7 50
vsa8 sa8_s 0 0
rsa8 sa8_s sa8 50

.save v(u1p) v(u1n) v(p2e) v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbn) v(xint1.cmc)

* u1 held at the end of each integration (the fall of p2e), before the strobe, whose comparators draw
* charge from it; at the bench period and at four times it
.control
* one thread a run, as in the conversion deck
set num_threads=1
let vbp_level = 0
let vbpc_level = 0
let vbnc_level = 0
let vbn_level = 0
let step_a = 0
let step_b = 0
let settled_a = 0
let settled_b = 0
let preset_error_mv = 0

* bias lines at this corner
tran 10p 10p
let vbp_level = v(vbp)[0]
let vbpc_level = v(vbpc)[0]
let vbnc_level = v(vbnc)[0]
let vbn_level = v(vbn)[0]
echo "bias lines (V): vbp $&vbp_level, vbpc $&vbpc_level, vbnc $&vbnc_level, vbn $&vbn_level"
set level = "$&vbp_level"
alterparam preset_vbp = $level
set level = "$&vbpc_level"
alterparam preset_vbpc = $level
set level = "$&vbnc_level"
alterparam preset_vbnc = $level
set level = "$&vbn_level"
alterparam preset_vbn = $level
reset

* bench period
* steps of at most 0.1 ns here and 0.2 ns at four times the period: with 0.5 ns and 2 ns, and with trap at
* 0.1 ns and 0.5 ns, tt mismatch sample 11 stopped with a step too small while the comparators resolved
tran 20p 237.5n 0 0.1n
let preset_error_mv = 1000*(abs(v(xint1.cmc)[0] - vbn_level) + abs(v(u1p)[0] - 0.6))
let u1d = v(u1p) - v(u1n)
let half = v(vdd)[0] / 2
meas tran u_a find u1d when v(p2e)=$&half fall=1 from=147n
meas tran u_b find u1d when v(p2e)=$&half fall=1 from=172n
meas tran u_c find u1d when v(p2e)=$&half fall=1 from=197n
meas tran sample_fast_s when v(p2e)=$&half fall=1 from=147n
let step_a = u_b - u_a
let step_b = u_c - u_b

* four times the period, the settled reference, as in the model's settling decks. A copy of this deck that ran
* both references (signoff sim at the four corners, merged extraction) gave 0.0081 against 0.0089 % at tt, 0.2971
* against 0.2982 % at ss_cold, 0.2848 against 0.2860 % at ss_hot and 0.0034 against 0.0056 % at ff_hot, the
* larger step, with four times against eight: the two references differ by 9 uV or less, within the run's own
* tolerance, and eight times costs twice the time points
alterparam period=100n
reset
tran 100p 0.95u 0 0.2n
let preset_error_mv = preset_error_mv + 1000*(abs(v(xint1.cmc)[0] - vbn_level) + abs(v(u1p)[0] - 0.6))
let u1d = v(u1p) - v(u1n)
let half = v(vdd)[0] / 2
meas tran u_a find u1d when v(p2e)=$&half fall=1 from=597n
meas tran u_b find u1d when v(p2e)=$&half fall=1 from=697n
meas tran u_c find u1d when v(p2e)=$&half fall=1 from=797n
meas tran sample_slow_s when v(p2e)=$&half fall=1 from=597n
let settled_a = u_b - u_a
let settled_b = u_c - u_b

* a failed operating point falls back to a transient one without the presets, and the run then means
* nothing, so no figure is printed
echo "presets held within $&preset_error_mv mV"
if preset_error_mv < 1
  let error_pct = 100 * abs(step_a - settled_a) / abs(settled_a)
  print error_pct
  let error_pct = 100 * abs(step_b - settled_b) / abs(settled_b)
  print error_pct
  let step_v = step_a
  print step_v
  let step_v = step_b
  print step_v
else
  echo "the operating point lost its presets; no settling figure"
end
.endc
.end

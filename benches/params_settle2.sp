int2 settling for the model: one 0.36 V step from the edge of the swing, at the period given

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/clkgen.spice
.include ../cells/dac_driver.spice
.include ../cells/strongarm.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/bootswitch.spice
.include ../cells/dac_unit.spice
.include ../cells/int2.spice

.param vdd=1.2
* mode A: 25 ns and mode_b 0, mode B: 50 ns and mode_b 1; the settled reference runs at four times the period
.param period=25n
.param mode_b=0

* presets as in int1_settle, with the summing nodes at 0.35 V
.param preset_vbp=0.78 preset_vbpc=0.53 preset_vbnc=0.59 preset_vbn=0.39
.nodeset v(vbp)={preset_vbp} v(vbpc)={preset_vbpc} v(vbnc)={preset_vbnc} v(vbn)={preset_vbn}
.ic v(u2p)=0.6 v(u2n)=0.6 v(xint2.xp)=0.35 v(xint2.xn)=0.35 v(xint2.tp)=0.35 v(xint2.tn)=0.35
+ v(xint2.cmc)={preset_vbn}
.option gminsteps=0 rshunt=1e12
.option reltol=1e-3 method=trap

* one-cycle steps set by the sampled u1 and the thermometer code k: u2 steps 0.0375 (2k - 9) - u1.
* Cycles 0 to 4 idle at k = 4 and u1 = -37.5 mV, 5 down 0.36 V to the edge (k = 0, u1 = 22.5 mV), 6 up
* 0.36 V from it (k = 9, u1 = -22.5 mV); the run ends in cycle 7.
xbias ibias mode_b vbp vbpc vbnc vbn vdd 0 bias
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd 0 clkgen
xint2 u1p u1n u2p u2n vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vbp vbpc vbnc vbn vdd 0 int2
xdrv sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 p2
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vdd 0 dac_driver

* next-stage loads: the three stage-two comparators and the wire past them
xs1 u2p u2n tap7 tap9 p1 p1e strobe s1 sq1 vcm vdd 0 strongarm
xs2 u2p u2n tap8 tap8 p1 p1e strobe s2 sq2 vcm vdd 0 strongarm
xs3 u2p u2n tap9 tap7 p1 p1e strobe s3 sq3 vcm vdd 0 strongarm
xw2p u2p 0 cparasitic c=25f
xw2n u2n 0 cparasitic c=25f
xwst strobe 0 cparasitic c=60f

* u1 as int1 holds it, through its wire
xw1p u1p 0 cparasitic c=40f
xw1n u1n 0 cparasitic c=40f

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
vmode mode_s 0 {mode_b*vdd}
rmode mode_s mode_b 50
vu1p u1p_s 0 pwl(0 0.58125 {5*period-period/4} 0.58125 {5*period-period/4+100p} 0.61125 {6*period-period/4} 0.61125 {6*period-period/4+100p} 0.58875)
ru1p u1p_s u1p 50
vu1n u1n_s 0 pwl(0 0.61875 {5*period-period/4} 0.61875 {5*period-period/4+100p} 0.58875 {6*period-period/4} 0.58875 {6*period-period/4+100p} 0.61125)
ru1n u1n_s u1n 50
vsb0 sb0_s 0 pwl(0 {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb0 sb0_s sb0 50
vsb1 sb1_s 0 pwl(0 {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb1 sb1_s sb1 50
vsb2 sb2_s 0 pwl(0 {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb2 sb2_s sb2 50
vsb3 sb3_s 0 pwl(0 {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb3 sb3_s sb3 50
vsb4 sb4_s 0 pwl(0 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb4 sb4_s sb4 50
vsb5 sb5_s 0 pwl(0 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb5 sb5_s sb5 50
vsb6 sb6_s 0 pwl(0 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb6 sb6_s sb6 50
vsb7 sb7_s 0 pwl(0 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb7 sb7_s sb7 50
vsb8 sb8_s 0 pwl(0 0 {6*period+period/8} 0 {6*period+period/8+100p} {vdd})
rsb8 sb8_s sb8 50

* the period as a level, for the control section
vperiod period_level 0 {period}

* steps of at most 0.1 ns at the bench period and 0.2 ns at the reference's, as in int1_settle
.tran 20p {7.25*period} 0 {min(period/250, 0.2n)}
.save v(u2p) v(u2n) v(p2e) v(vdd) v(vbp) v(vbpc) v(vbnc) v(vbn) v(xint2.cmc) v(period_level)

* u2 held at the end of integration (the fall of p2e) in cycles 5 and 6
.control
set num_threads=1
let vbp_level = 0
let vbpc_level = 0
let vbnc_level = 0
let vbn_level = 0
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

run
let preset_error_mv = 1000*(abs(v(xint2.cmc)[0] - vbn_level) + abs(v(u2p)[0] - 0.6))
let u2d = v(u2p) - v(u2n)
let half = v(vdd)[0] / 2
let from_a = 5.88*v(period_level)[0]
let from_b = 6.88*v(period_level)[0]
meas tran u_edge find u2d when v(p2e)=$&half fall=1 from=$&from_a
meas tran u_end find u2d when v(p2e)=$&half fall=1 from=$&from_b

* a failed operating point falls back to a transient one without the presets, so no figure is printed then
echo "presets held within $&preset_error_mv mV"
if preset_error_mv < 1
  let step_v = u_end - u_edge
  print step_v
else
  echo "the operating point lost its presets; no settling figure"
end
.endc

.end

int1 settling: 0.36 V steps to and from the edge of the swing, mode A
.include ../cells/bias.spice
.include ../cells/ladder.spice
.include ../cells/clkgen.spice
.include ../cells/dac_driver.spice
.include ../cells/strongarm.spice
.include ../cells/int1.spice
.include ../cells/int2.spice

.param period=25n

* one-cycle steps set by the input and the dac word: u1 steps 0.5 x - 0.0375 y
* cycles 0 1 idle, 2 down 0.36 V to the edge, 3 up 0.36 V, 4 down 0.36 V to the edge
xbias ibias mode_b vbp vbpc vbnc vbn vdd 0 bias
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd 0 clkgen
xint1 vinp vinn u1p u1n vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ vbp vbpc vbnc vbn vdd 0 int1
xint2 u1p u1n u2p u2n vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vbp vbpc vbnc vbn vdd 0 int2
xdrv sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 p2
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vdd 0 dac_driver

* next-stage loads: the comparators on u1 and u2
xt1 u1p u1n tap5 tap11 strobe t1 tb1 vdd 0 strongarm
xt2 u1p u1n tap6 tap10 strobe t2 tb2 vdd 0 strongarm
xt3 u1p u1n tap7 tap9 strobe t3 tb3 vdd 0 strongarm
xt4 u1p u1n tap8 tap8 strobe t4 tb4 vdd 0 strongarm
xt5 u1p u1n tap9 tap7 strobe t5 tb5 vdd 0 strongarm
xt6 u1p u1n tap10 tap6 strobe t6 tb6 vdd 0 strongarm
xt7 u1p u1n tap11 tap5 strobe t7 tb7 vdd 0 strongarm
xs1 u2p u2n tap7 tap9 strobe s1 sc1 vdd 0 strongarm
xs2 u2p u2n tap8 tap8 strobe s2 sc2 vdd 0 strongarm
xs3 u2p u2n tap9 tap7 strobe s3 sc3 vdd 0 strongarm
xw1p u1p 0 cparasitic c=40f
xw1n u1n 0 cparasitic c=40f
xw2p u2p 0 cparasitic c=25f
xw2n u2n 0 cparasitic c=25f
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
rinp vinp_s vinp 50
rinn vinn_s vinn 50
vinp vinp_s 0 pwl(0 0.5625 {1*period-period/4} 0.5625 {1*period-period/4+100p} 0.5625 {2*period-period/4} 0.5625 {2*period-period/4+100p} 0.4275 {3*period-period/4} 0.4275 {3*period-period/4+100p} 0.7725 {4*period-period/4} 0.7725 {4*period-period/4+100p} 0.4275 {5*period-period/4} 0.4275 {5*period-period/4+100p} 0.5625 {6*period-period/4} 0.5625 {6*period-period/4+100p} 0.5625)
vinn vinn_s 0 pwl(0 0.6375 {1*period-period/4} 0.6375 {1*period-period/4+100p} 0.6375 {2*period-period/4} 0.6375 {2*period-period/4+100p} 0.7725 {3*period-period/4} 0.7725 {3*period-period/4+100p} 0.4275 {4*period-period/4} 0.4275 {4*period-period/4+100p} 0.7725 {5*period-period/4} 0.7725 {5*period-period/4+100p} 0.6375 {6*period-period/4} 0.6375 {6*period-period/4+100p} 0.6375)
vsa0 sa0_s 0 pwl(0 {vdd} {1*period+period/8} {vdd} {1*period+period/8+100p} {vdd} {2*period+period/8} {vdd} {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} {vdd} {4*period+period/8} {vdd} {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} {vdd})
rsa0 sa0_s sa0 50
vsa1 sa1_s 0 pwl(0 {vdd} {1*period+period/8} {vdd} {1*period+period/8+100p} {vdd} {2*period+period/8} {vdd} {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} {vdd} {4*period+period/8} {vdd} {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} {vdd})
rsa1 sa1_s sa1 50
vsa2 sa2_s 0 pwl(0 {vdd} {1*period+period/8} {vdd} {1*period+period/8+100p} {vdd} {2*period+period/8} {vdd} {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} {vdd})
rsa2 sa2_s sa2 50
vsa3 sa3_s 0 pwl(0 {vdd} {1*period+period/8} {vdd} {1*period+period/8+100p} {vdd} {2*period+period/8} {vdd} {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} {vdd} {6*period+period/8} {vdd} {6*period+period/8+100p} {vdd})
rsa3 sa3_s sa3 50
vsa4 sa4_s 0 pwl(0 0 {1*period+period/8} 0 {1*period+period/8+100p} 0 {2*period+period/8} 0 {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} 0)
rsa4 sa4_s sa4 50
vsa5 sa5_s 0 pwl(0 0 {1*period+period/8} 0 {1*period+period/8+100p} 0 {2*period+period/8} 0 {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} 0)
rsa5 sa5_s sa5 50
vsa6 sa6_s 0 pwl(0 0 {1*period+period/8} 0 {1*period+period/8+100p} 0 {2*period+period/8} 0 {2*period+period/8+100p} {vdd} {3*period+period/8} {vdd} {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} {vdd} {5*period+period/8} {vdd} {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} 0)
rsa6 sa6_s sa6 50
vsa7 sa7_s 0 pwl(0 0 {1*period+period/8} 0 {1*period+period/8+100p} 0 {2*period+period/8} 0 {2*period+period/8+100p} 0 {3*period+period/8} 0 {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} 0 {5*period+period/8} 0 {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} 0)
rsa7 sa7_s sa7 50
vsa8 sa8_s 0 pwl(0 0 {1*period+period/8} 0 {1*period+period/8+100p} 0 {2*period+period/8} 0 {2*period+period/8+100p} 0 {3*period+period/8} 0 {3*period+period/8+100p} 0 {4*period+period/8} 0 {4*period+period/8+100p} 0 {5*period+period/8} 0 {5*period+period/8+100p} 0 {6*period+period/8} 0 {6*period+period/8+100p} 0)
rsa8 sa8_s sa8 50
vsb0 sb0_s 0 {vdd}
rsb0 sb0_s sb0 50
vsb1 sb1_s 0 {vdd}
rsb1 sb1_s sb1 50
vsb2 sb2_s 0 {vdd}
rsb2 sb2_s sb2 50
vsb3 sb3_s 0 {vdd}
rsb3 sb3_s sb3 50
vsb4 sb4_s 0 0
rsb4 sb4_s sb4 50
vsb5 sb5_s 0 0
rsb5 sb5_s sb5 50
vsb6 sb6_s 0 0
rsb6 sb6_s sb6 50
vsb7 sb7_s 0 0
rsb7 sb7_s sb7 50
vsb8 sb8_s 0 0
rsb8 sb8_s sb8 50

* u1 held at the strobes that close the steps
.meas tran u_a find par('v(u1p)-v(u1n)') when v(strobe)='vdd/2' rise=1 from='3*period-3n'
.meas tran u_b find par('v(u1p)-v(u1n)') when v(strobe)='vdd/2' rise=1 from='4*period-3n'
.meas tran u_c find par('v(u1p)-v(u1n)') when v(strobe)='vdd/2' rise=1 from='5*period-3n'

.control
tran 20p 162.5n
let step_a = u_b - u_a
let step_b = u_c - u_b
alterparam period=200n
reset
tran 100p 1.3u
let settled_a = u_b - u_a
let settled_b = u_c - u_b
let error_pct = 100 * abs(tran1.step_a - settled_a) / abs(settled_a)
print error_pct
let error_pct = 100 * abs(tran1.step_b - settled_b) / abs(settled_b)
print error_pct
let step_v = tran1.step_a
print step_v
let step_v = tran1.step_b
print step_v
.endc
.end

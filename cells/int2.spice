* second integrator: cs2 = 16 cu samples u1, dac 9 cu, ci2 = 16 cu per side, a2 = 0.5
* the sampled side crosses to the opposite summing node, so u2 steps by y - u1
* four dac units rest at refp in p1 (dac_driver), which balances the common-mode charge of the other
* five and holds the summing nodes at vcmi + 0.3 x (5 - 4) / 25, about 0.35 V
.subckt int2 u1p u1n outp outn vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vbp vbpc vbnc vbn vdd vss

xsp u1p bp p1 p1b vdd vss bootswitch
xsn u1n bn p1 p1b vdd vss bootswitch
* bottom plates to vcm in p2, so u1 carries no common-mode charge when it is sampled. With refn
* here each p1 drew 0.24 pC per side from u1 and pulled its common mode 0.19 V down.
xbp vcm bp p2 p2b vdd vss bootswitch
xbn vcm bn p2 p2b vdd vss bootswitch
xcsp tp bp cap_cmim w=5.8u l=5.8u m=16
xcsn tn bn cap_cmim w=5.8u l=5.8u m=16

xdp0 tp gb0p refp refn vdd vss dac_unit
xdp1 tp gb1p refp refn vdd vss dac_unit
xdp2 tp gb2p refp refn vdd vss dac_unit
xdp3 tp gb3p refp refn vdd vss dac_unit
xdp4 tp gb4p refp refn vdd vss dac_unit
xdp5 tp gb5p refp refn vdd vss dac_unit
xdp6 tp gb6p refp refn vdd vss dac_unit
xdp7 tp gb7p refp refn vdd vss dac_unit
xdp8 tp gb8p refp refn vdd vss dac_unit
xdn0 tn gb0n refp refn vdd vss dac_unit
xdn1 tn gb1n refp refn vdd vss dac_unit
xdn2 tn gb2n refp refn vdd vss dac_unit
xdn3 tn gb3n refp refn vdd vss dac_unit
xdn4 tn gb4n refp refn vdd vss dac_unit
xdn5 tn gb5n refp refn vdd vss dac_unit
xdn6 tn gb6n refp refn vdd vss dac_unit
xdn7 tn gb7n refp refn vdd vss dac_unit
xdn8 tn gb8n refp refn vdd vss dac_unit

* 12u as for p2e: 1.25 pF of top plates, which 4u left 2 % short of vcmi at the end of p1 at ss_cold
xrp tp p1e vcmi vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xrn tn p1e vcmi vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
* 12u: 1.25 pF of top plates at 0.25 V
xtp tp p2e xn vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xtn tn p2e xp vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

xcip xp outp cap_cmim w=5.8u l=5.8u m=16
xcin xn outn cap_cmim w=5.8u l=5.8u m=16

xota xn xp outp outn cmc vbp vbpc vbnc vdd vss ota
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cmfb

xwbp bp vss cparasitic c=15f
xwbn bn vss cparasitic c=15f
xwtp tp vss cparasitic c=25f
xwtn tn vss cparasitic c=25f
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends

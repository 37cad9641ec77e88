* tacit-mash modulator: two integrators, ten comparators, ladder, clocks, dwa and dac drivers
.subckt tacit_mash vinp vinn refp refn vcm ibias clk mode_b rst_n t1 t2 t3 t4 t5 t6 t7 s1 s2 s3 dclk vdd vss

xbias ibias mode_b vbp vbpc vbnc vbn vdd vss bias
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 vss ladder
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd vss clkgen

xint1 vinp vinn u1p u1n vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ vbp vbpc vbnc vbn vdd vss int1
xint2 u1p u1n u2p u2n vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vbp vbpc vbnc vbn vdd vss int2

* stage one: t_i is 1 above (i - 4) x 75 mV of u1; tq and sq are the unused complements
* the comparators take the taps in p1 and the outputs otherwise, top plates reset to vcm
xt1 u1p u1n tap5 tap11 p1 p1e strobe t1 tq1 vcm vdd vss strongarm
xt2 u1p u1n tap6 tap10 p1 p1e strobe t2 tq2 vcm vdd vss strongarm
xt3 u1p u1n tap7 tap9 p1 p1e strobe t3 tq3 vcm vdd vss strongarm
xt4 u1p u1n tap8 tap8 p1 p1e strobe t4 tq4 vcm vdd vss strongarm
xt5 u1p u1n tap9 tap7 p1 p1e strobe t5 tq5 vcm vdd vss strongarm
xt6 u1p u1n tap10 tap6 p1 p1e strobe t6 tq6 vcm vdd vss strongarm
xt7 u1p u1n tap11 tap5 p1 p1e strobe t7 tq7 vcm vdd vss strongarm
* stage two: s_j is 1 above (j - 2) x 75 mV of u2
xs1 u2p u2n tap7 tap9 p1 p1e strobe s1 sq1 vcm vdd vss strongarm
xs2 u2p u2n tap8 tap8 p1 p1e strobe s2 sq2 vcm vdd vss strongarm
xs3 u2p u2n tap9 tap7 p1 p1e strobe s3 sq3 vcm vdd vss strongarm

xdwa t2 t4 t6 s1 s2 s3 p2 rst_n sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 vdd vss dwa
xdrv sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 p2
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ gb0p gb1p gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n
+ vdd vss dac_driver

* reference and vcm decoupling: each cycle moves about 0.5 pC through refp and refn
xdrp refp vss cap_cmim w=36u l=36u
xdrn refn vss cap_cmim w=36u l=36u
xdcm vcm vss cap_cmim w=26u l=26u

* wire estimates: u1 and u2 run past the comparators, the clocks across the core
xw1p u1p vss cparasitic c=40f
xw1n u1n vss cparasitic c=40f
xw2p u2p vss cparasitic c=25f
xw2n u2n vss cparasitic c=25f
xwst strobe vss cparasitic c=60f
xwrp refp vss cparasitic c=40f
xwrn refn vss cparasitic c=40f
xwvi vcmi vss cparasitic c=40f
.ends

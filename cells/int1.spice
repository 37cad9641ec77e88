* first integrator: cs1 = 8 cu, dac 9 cu, ci1 = 16 cu per side, a1 = 0.5
.include ota.spice
.include cmfb.spice
.include bootswitch.spice
.include dac_unit.spice

.subckt int1 vinp vinn outp outn vcmi refp refn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb
+ ga0p ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n
+ vbp vbpc vbnc vbn vdd vss

* input sampling, bottom plate
xsp vinp bp p1 p1b vdd vss bootswitch
xsn vinn bn p1 p1b vdd vss bootswitch
* bottom plates to refn in p2, so the summing nodes sit near vcmi
* 6u: 540 ohm into 0.4 pF at ss_cold
xbp bp p2 refn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xbn bn p2 refn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xcsp tp bp cap_cmim w=5.8u l=5.8u m=8
xcsn tn bn cap_cmim w=5.8u l=5.8u m=8

* dac, positive side units feed tp
xdp0 tp ga0p refp refn vdd vss dac_unit
xdp1 tp ga1p refp refn vdd vss dac_unit
xdp2 tp ga2p refp refn vdd vss dac_unit
xdp3 tp ga3p refp refn vdd vss dac_unit
xdp4 tp ga4p refp refn vdd vss dac_unit
xdp5 tp ga5p refp refn vdd vss dac_unit
xdp6 tp ga6p refp refn vdd vss dac_unit
xdp7 tp ga7p refp refn vdd vss dac_unit
xdp8 tp ga8p refp refn vdd vss dac_unit
xdn0 tn ga0n refp refn vdd vss dac_unit
xdn1 tn ga1n refp refn vdd vss dac_unit
xdn2 tn ga2n refp refn vdd vss dac_unit
xdn3 tn ga3n refp refn vdd vss dac_unit
xdn4 tn ga4n refp refn vdd vss dac_unit
xdn5 tn ga5n refp refn vdd vss dac_unit
xdn6 tn ga6n refp refn vdd vss dac_unit
xdn7 tn ga7n refp refn vdd vss dac_unit
xdn8 tn ga8n refp refn vdd vss dac_unit

* top plates: vcmi in p1 (opens first), summing nodes in p2
* 4u: resets 0.87 pF within p1
xrp tp p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrn tn p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 10u: 350 ohm at 0.36 V, ss_cold, against 0.87 pF
xtp tp p2e xp vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtn tn p2e xn vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* integrating capacitors, top plate on the summing node
xcip xp outp cap_cmim w=5.8u l=5.8u m=16
xcin xn outn cap_cmim w=5.8u l=5.8u m=16

xota xn xp outp outn cmc vbp vbpc vbnc vdd vss ota fingers=30
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss cmfb

* no wire estimates: int1 is drawn (layout/int1.py), and its extracted netlist carries the wiring
.ends

* bias: ota gate voltages from the 10 uA reference, halved currents in mode B

.subckt bias ibias mode_b vbp vbpc vbnc vbn vdd vss

* mode inverter
xinvn mode_a mode_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvp mode_a mode_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference diode, 2.5 uA per 1u finger; l=2u for mirror accuracy
xref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u

* vbp: 11.25 uA in mode A, the switched half leg drops it to 5.6 uA in mode B
xlp1 vbp ibias vss vss sg13_lv_nmos w=2.25u l=2u ng=2 ad=0.4275p as=0.765p pd=3.01u ps=5.86u
xlp2 lp2 ibias vss vss sg13_lv_nmos w=2.25u l=2u ng=2 ad=0.4275p as=0.765p pd=3.01u ps=5.86u
xsp vbp mode_a lp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cascoded diode: four ota current source fingers under four cascode fingers, so that the ota
* current sources mirror at their own vds
xp1 nb1 vbp vdd vdd sg13_lv_pmos w=40u l=0.35u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xp2 vbp vbpc nb1 vdd sg13_lv_pmos w=34u l=0.3u ng=4 ad=6.46p as=9.01p pd=35.52u ps=53.12u

* vbpc: a wide diode lowered by rpa and held up by rpg, so that vbpc follows 0.8 of the supply.
* The current sources then get 0.11 to 0.12 V at 1.08 V and 0.15 V at 1.2 V, which splits the
* 0.23 V above a 0.85 V output evenly with the cascode at ss. The diode runs at a third of the
* cascode's density, which halves its drift from ss_cold to ss_hot. In mode B the second diode
* lowers the density with the ota's.
xpd pd pd vdd vdd sg13_lv_pmos w=60u l=0.3u ng=3 ad=14.4p as=14.4p pd=81.44u ps=81.44u
xpds pds mode_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpd2 pd pd pds vdd sg13_lv_pmos w=42u l=0.3u ng=3 ad=10.08p as=10.08p pd=57.44u ps=57.44u
xrpa pd vbpc vss rppd w=0.5u l=44u
xrpg vbpc vss vss rppd w=0.5u l=156u

* vbnc: replica of the nmos cascode at its density on a shared step of 9 uA x 20 kohm (folding node
* near 0.2 V). vbnl is a thin-oxide level for the cascode of the vbn replica on the same step. The
* currents halve in mode B with the ota, so the switch doubles the resistor there. The sources have
* no cascode, since vbnc comes within 0.15 V of vdd at ss_cold.
xpn1 vbnc vbp vdd vdd sg13_lv_pmos w=20u l=0.35u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xncd vbnc vbnc mn vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xpl1 vbnl vbp vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xnld vbnl vbnl mn vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrn1 mn mn2 vss rppd w=0.5u l=38u
xrn2 mn2 vss vss rppd w=0.5u l=38u
xsn mn2 mode_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vbn: 1/20 of a sink (one finger of each part) under a cascode that holds its drain at the folding
* node, fed with 1/20 of the tail share plus current source, so vbn is the sink gate that balances
* the ota at vcm. The tail share (xpr1) is 8 % wide for the tail's larger vds. The cascode is thin
* oxide on vbnl, at xnld's density: a thick-oxide cascode inside this diode loop, or a tail share
* straight into vbn, left the ss_cold operating point of the whole circuit without convergence.
* Every sink replica finger has the width of the ota's own, since the thick-oxide current changes
* with finger width.
xpr1 nr1 vbp vdd vdd sg13_lv_pmos w=27u l=0.35u ng=2 ad=5.13p as=9.18p pd=27.76u ps=55.36u
xpr3 nr1 vbp vdd vdd sg13_lv_pmos w=10u l=0.35u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpr2 vbn vbpc nr1 vdd sg13_lv_pmos w=25.5u l=0.3u ng=3 ad=6.12p as=6.12p pd=53.04u ps=53.04u
xnr2 vbn vbnl nr3 vss sg13_lv_nmos w=12.6u l=0.5u ng=2 ad=2.394p as=4.284p pd=13.36u ps=26.56u
xnr1 nr3 vbn vss vss sg13_hv_nmos w=10u l=0.7u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xnr4 nr3 vbn vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* decoupling; vbn feeds both cmfb refresh capacitors
xdn vbn vss cap_cmim w=5.8u l=5.8u m=8
xdnc vbnc vss cap_cmim w=5.8u l=5.8u m=4
xdpc vdd vbpc cap_cmim w=5.8u l=5.8u m=4

* wiring
xcnb1 nb1 vss cparasitic c=5f
xclp2 lp2 vss cparasitic c=5f
xcpd pd vss cparasitic c=5f
xcpds pds vss cparasitic c=5f
xcmn mn vss cparasitic c=5f
xcmn2 mn2 vss cparasitic c=5f
xcnr1 nr1 vss cparasitic c=5f
xcnr3 nr3 vss cparasitic c=5f
xcmodea mode_a vss cparasitic c=5f
xcvbp vbp vss cparasitic c=20f
xcvbpc vbpc vss cparasitic c=20f
xcvbnc vbnc vss cparasitic c=20f
xcvbn vbn vss cparasitic c=20f
xcvbnl vbnl vss cparasitic c=5f

.ends bias

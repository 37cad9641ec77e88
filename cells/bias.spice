* bias: ota gate voltages from the 10 uA reference, halved currents in mode B

.subckt bias ibias mode_b vbp vbpc vbnc vbn vdd vss

* mode inverter
xinvn mode_a mode_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvp mode_a mode_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reference diode, 2.5 uA per 1u finger; l=2u for mirror accuracy
xref ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u

* vbp: 10 uA in mode A, the switched half leg drops it to 5 uA in mode B
xlp1 vbp ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xlp2 lp2 ibias vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xsp vbp mode_a lp2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cascoded diode, 1/8.5 of an ota current source and cascode so that the ota mirrors at the same vds
xp1 nb1 vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xp2 vbp vbpc nb1 vdd sg13_lv_pmos w=10u l=0.3u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* vbpc: long pmos diode at 2 uA sits 0.14 V (ss_cold) to 0.24 V (ff_hot) above the cascode's vsg,
* which follows the current sources' vdsat over temperature
* only a quarter of its current is switched off in mode B: the diode is in stronger inversion than
* the cascodes, and 1.5 uA keeps the current sources' vds about where it is in mode A
xlc1 vbpc ibias vss vss sg13_lv_nmos w=0.6u l=2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xlc2 lc2 ibias vss vss sg13_lv_nmos w=0.2u l=2u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xsc vbpc mode_a lc2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpc vbpc vbpc vdd vdd sg13_lv_pmos w=1.8u l=4u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u

* vbnc: replica of the nmos cascode at the same density on a 5 uA x 40 kohm step (folding node near 0.24 V)
* the current halves in mode B with the ota, so the switch doubles the resistor there
xpn1 nn1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xpn2 vbnc vbpc nn1 vdd sg13_lv_pmos w=5u l=0.3u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xncd vbnc vbnc mn vss sg13_lv_nmos w=2.15u l=0.5u ng=1 ad=0.731p as=0.731p pd=4.98u ps=4.98u
xrn1 mn mn2 vss rppd w=0.5u l=78u
xrn2 mn2 vss vss rppd w=0.5u l=78u
xsn mn2 mode_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vbn: one sink finger (1/17 of a sink) behind a cascode replica, fed with 1/17 of the
* tail share plus current source, so vbn is the sink gate that balances the ota at vcm
xpr1 nr1 vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xpr2 vbn vbpc nr1 vdd sg13_lv_pmos w=10u l=0.3u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
xnr2 vbn vbnc nr3 vss sg13_lv_nmos w=4.3u l=0.5u ng=1 ad=1.462p as=1.462p pd=9.28u ps=9.28u
xnr1 nr3 vbn vss vss sg13_lv_nmos w=4.5u l=2u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* decoupling; vbn feeds both cmfb refresh capacitors
xdn vbn vss cap_cmim w=5.8u l=5.8u m=8
xdnc vbnc vss cap_cmim w=5.8u l=5.8u m=4
xdpc vdd vbpc cap_cmim w=5.8u l=5.8u m=4

* wiring
xcnb1 nb1 vss cparasitic c=5f
xclp2 lp2 vss cparasitic c=5f
xclc2 lc2 vss cparasitic c=5f
xcnn1 nn1 vss cparasitic c=5f
xcmn mn vss cparasitic c=5f
xcmn2 mn2 vss cparasitic c=5f
xcnr1 nr1 vss cparasitic c=5f
xcnr3 nr3 vss cparasitic c=5f
xcmodea mode_a vss cparasitic c=5f
xcvbp vbp vss cparasitic c=20f
xcvbpc vbpc vss cparasitic c=20f
xcvbnc vbnc vss cparasitic c=20f
xcvbn vbn vss cparasitic c=20f

.ends bias

* bootstrapped nmos sampling switch

.subckt bootswitch a b on onb vdd vss

* main switch
xmain a gate b vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ about 0.4 kohm at ss_cold, 0.3 ns with cs2
xwgate gate vss cparasitic c=5f

* bootstrap capacitor, charged to vdd while off
xboot top bottom cap_cmim w=11.6u l=11.6u  $ 0.2 pf against some 30 ff on the gate
xground bottom onb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwtop top vss cparasitic c=5f
xwbottom bottom vss cparasitic c=5f

* the charging device stays on while the gate starts to rise and holds the top plate at vdd.
* a weaker one lets the top plate sag, the floating bottom plate then dips about 0.2 v below
* ground, and the devices gated by on see vdd plus that dip.
xcharge top gate vdd top sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* while on, the capacitor sits between the input and the gate
xtransfer gate pass top top sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow for a gate rise of about 1 ns, slow enough for the charging device to follow
xinput bottom gate a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* transfer gate control: high while off, then held at the input so no oxide sees more than vdd
xpassup pass on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpassstart pass on bottom vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpasstrack pass gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwpass pass vss cparasitic c=2f

* gate discharge, the upper device keeps the lower one within vdd
xguard gate vdd guard vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdischarge guard onb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwguard guard vss cparasitic c=1f

.ends bootswitch

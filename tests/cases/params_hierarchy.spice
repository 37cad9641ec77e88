* integrator with its dac units as instances, sampled side crossed to the opposite summing node
.subckt unit top g refp refn vdd vss
xc top bot cap_cmim w=5.8u l=5.8u
xp bot g refp vdd sg13_lv_pmos w=1u l=0.13u
xn bot g refn vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt int2 u1p u1n outp outn g0 g1 refp refn vdd vss
xcsp tp bp cap_cmim w=5.8u l=5.8u m=16
xcsn tn bn cap_cmim w=5.8u l=5.8u m=16
xdp0 tp g0 refp refn vdd vss unit m=4
xdp1 tp g1 refp refn vdd vss unit m=5
xdn0 tn g0 refp refn vdd vss unit m=4
xdn1 tn g1 refp refn vdd vss unit m=5
xtp tp p2e xn vss sg13_lv_nmos w=12u l=0.13u
xcip xp outp cap_cmim w=5.8u l=5.8u m=16
xcin xn outn cap_cmim w=5.8u l=5.8u m=16
xwtp tp vss cparasitic c=25f
xwxp xp vss cparasitic c=10f
xwtn tn vss cparasitic c=25f
xwxn xn vss cparasitic c=10f
.ends

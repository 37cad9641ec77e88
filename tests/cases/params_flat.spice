* flat integrator as an extractor writes it: units by their plates, dummies, wiring
.subckt int1 vinp vinn outp outn vcmi refp refn vcm p1 p2 vdd vss
X0 vss vss cap_cmim l=5.8u w=5.8u
X1 tp bp cap_cmim l=5.8u w=5.8u m=4
X2 tp bp cap_cmim l=5.8u w=5.8u
X3 tp bp cap_cmim l=5.8u w=5.8u
X4 tp bp cap_cmim l=11.6u w=5.8u
X5 tn bn cap_cmim l=5.8u w=5.8u m=8
X6 xp outp cap_cmim l=5.8u w=5.8u m=16
X7 xn outn
+ cap_cmim l=5.8u w=5.8u m=16
X8 tp d0 cap_cmim l=5.8u w=5.8u
X9 tp d1 cap_cmim l=5.8u w=5.8u
X10 tp d2 cap_cmim l=5.8u w=5.8u m=7
X11 tn e0 cap_cmim l=5.8u w=5.8u m=9
X12 outp cmc cap_cmim l=5.8u w=5.8u m=2
X13 outn cmc cap_cmim l=5.8u w=5.8u m=2
X14 tp p2 xp vss sg13_lv_nmos w=10u l=0.13u
Cw0 xp vss 30f
Cw1 tp vss 10f
Cw2 tp xp 70f
Cw3 tp bp 5f
Cw4 xn vss 30f
Cw5 tn vss 10f
Cw6 tn bn 5f
.ends

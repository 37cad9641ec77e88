* a library cell with wire-load estimates, one of them on a continuation line, and a header of two lines
.subckt amp in out
+ vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xw out vss cparasitic c=3f
xwin in vss
+ cparasitic c=1f
.ends

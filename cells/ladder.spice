* threshold ladder, 16 equal rppd segments from refn to refp

.subckt ladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 vss

* segments of about 650 ohm, 10.4 kohm in all, so the ladder takes about 35 uw
xr0 refn vcmi vss rppd w=1u l=2.25u
xr1 vcmi tap2 vss rppd w=1u l=2.25u
xr2 tap2 tap3 vss rppd w=1u l=2.25u
xr3 tap3 tap4 vss rppd w=1u l=2.25u
xr4 tap4 tap5 vss rppd w=1u l=2.25u
xr5 tap5 tap6 vss rppd w=1u l=2.25u
xr6 tap6 tap7 vss rppd w=1u l=2.25u
xr7 tap7 tap8 vss rppd w=1u l=2.25u
xr8 tap8 tap9 vss rppd w=1u l=2.25u
xr9 tap9 tap10 vss rppd w=1u l=2.25u
xr10 tap10 tap11 vss rppd w=1u l=2.25u
xr11 tap11 tap12 vss rppd w=1u l=2.25u
xr12 tap12 tap13 vss rppd w=1u l=2.25u
xr13 tap13 tap14 vss rppd w=1u l=2.25u
xr14 tap14 tap15 vss rppd w=1u l=2.25u
xr15 tap15 refp vss rppd w=1u l=2.25u

* string wiring
xw2 tap2 vss cparasitic c=3f
xw3 tap3 vss cparasitic c=3f
xw4 tap4 vss cparasitic c=3f
xw12 tap12 vss cparasitic c=3f
xw13 tap13 vss cparasitic c=3f
xw14 tap14 vss cparasitic c=3f
xw15 tap15 vss cparasitic c=3f

* threshold taps, about 1 pf each, so the comparators' kickback settles in a few ns (2.6 kohm at tap 8)
xc5 tap5 vss cap_cmim w=26u l=26u
xc6 tap6 vss cap_cmim w=26u l=26u
xc7 tap7 vss cap_cmim w=26u l=26u
xc8 tap8 vss cap_cmim w=26u l=26u
xc9 tap9 vss cap_cmim w=26u l=26u
xc10 tap10 vss cap_cmim w=26u l=26u
xc11 tap11 vss cap_cmim w=26u l=26u

* vcmi, about 5 pf
* every top plate resets onto vcmi in p1, about 90 fc a cycle. the step is about 10 mv and
* settles within p1 to a 2 mv shift of the mean level.
xcv1 vcmi vss cap_cmim w=26u l=26u
xcv2 vcmi vss cap_cmim w=26u l=26u
xcv3 vcmi vss cap_cmim w=26u l=26u
xcv4 vcmi vss cap_cmim w=26u l=26u
xcv5 vcmi vss cap_cmim w=26u l=26u

.ends ladder

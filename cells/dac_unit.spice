* one dac unit: cu with its refp/refn pair, gates tied
.subckt dac_unit top g refp refn vdd vss
xc top bot cap_cmim w=5.8u l=5.8u
* 1u: 4 kohm into 51 fF at ss_cold, 0.2 ns
xp bot g refp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.5u: 6.5 kohm at refn, 0.33 ns
xn bot g refn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw bot vss cparasitic c=3f
.ends

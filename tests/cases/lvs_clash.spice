* a drawn cell's LVS netlist whose inlined dac_unit keeps the library's name but not its wire-load estimate
.subckt dac_unit top g refp refn vdd vss
xc top bot cap_cmim w=5.8u l=5.8u
xp bot g refp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn bot g refn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

.subckt int1 tp ga refp refn vdd vss
xd0 tp ga refp refn vdd vss dac_unit
.ends

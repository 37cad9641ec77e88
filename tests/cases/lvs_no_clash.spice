* a drawn cell's LVS netlist: its inlined copy has a name of its own, and a second copy of dac_unit equals the
* library's line for line once comments, case, spacing and continuation lines are set aside
.subckt int1_dac_unit top g refp refn vdd vss
xc top bot cap_cmim w=5.8u l=5.8u
xp bot g refp vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn bot g refn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends

.SUBCKT dac_unit top g refp refn vdd vss
XC top bot cap_cmim   w=5.8u l=5.8u
xp bot g refp vdd sg13_lv_pmos w=1u l=0.13u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn bot g refn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xw bot vss cparasitic c=3f
.ENDS

.subckt int1 tp ga refp refn vdd vss
xd0 tp ga refp refn vdd vss int1_dac_unit
.ends

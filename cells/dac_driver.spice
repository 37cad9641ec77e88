* dac_driver

* series nmos at 1 um to match the single 0.8 um pmos, for even edges into one
* switch pair and its 10 fF of wire
.subckt dac_driver_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dac_driver_nand2

* One unit: the positive-side pair goes to refp when selected, the negative-side pair when not, and
* both rest at refn while p2 is low. gn = nand(gp, p2) equals nand(not select, p2) with no inverter.
* As p2 rises on a selected unit, gn dips until gp has fallen (to 0.76 to 0.86 V over the corners), so
* the refp pmos stays off.
.subckt dac_driver_unit select p2 gp gn vdd vss
xgp select p2 gp vdd vss dac_driver_nand2
xgn gp p2 gn vdd vss dac_driver_nand2
.ends dac_driver_unit

.subckt dac_driver_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xpb y b mid vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends dac_driver_nor2

* A stage-two unit that rests at refp on both sides while p2 is low: gp = nor(p2b, select) and
* gn = nor(p2b, not select). Both gates change on the one p2b edge, so neither side glitches.
.subckt dac_driver_park select p2b gp gn vdd vss
xin deselect select vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip deselect select vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgp p2b select gp vdd vss dac_driver_nor2
xgn p2b deselect gn vdd vss dac_driver_nor2
xw deselect vss cparasitic c=2f
.ends dac_driver_park

.subckt dac_driver sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 p2 ga0p
+ ga1p ga2p ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n gb0p gb1p
+ gb2p gb3p gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n vdd vss
* local p2 buffer, so the clock generator sees one small input instead of 36 gates
xbn0 p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp0 p2b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 36 nand inputs and the wire along the units
xbn1 p2local p2b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xbp1 p2local p2b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

xa0 sa0 p2local ga0p ga0n vdd vss dac_driver_unit
xa1 sa1 p2local ga1p ga1n vdd vss dac_driver_unit
xa2 sa2 p2local ga2p ga2n vdd vss dac_driver_unit
xa3 sa3 p2local ga3p ga3n vdd vss dac_driver_unit
xa4 sa4 p2local ga4p ga4n vdd vss dac_driver_unit
xa5 sa5 p2local ga5p ga5n vdd vss dac_driver_unit
xa6 sa6 p2local ga6p ga6n vdd vss dac_driver_unit
xa7 sa7 p2local ga7p ga7n vdd vss dac_driver_unit
xa8 sa8 p2local ga8p ga8n vdd vss dac_driver_unit
* stage two's units 0 to 3 park at refp in p1
xbn2 p2park p2local vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbp2 p2park p2local vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb0 sb0 p2park gb0p gb0n vdd vss dac_driver_park
xb1 sb1 p2park gb1p gb1n vdd vss dac_driver_park
xb2 sb2 p2park gb2p gb2n vdd vss dac_driver_park
xb3 sb3 p2park gb3p gb3n vdd vss dac_driver_park
xb4 sb4 p2local gb4p gb4n vdd vss dac_driver_unit
xb5 sb5 p2local gb5p gb5n vdd vss dac_driver_unit
xb6 sb6 p2local gb6p gb6n vdd vss dac_driver_unit
xb7 sb7 p2local gb7p gb7n vdd vss dac_driver_unit
xb8 sb8 p2local gb8p gb8n vdd vss dac_driver_unit

* wire loads; p2local runs along all 18 units
xw0 p2b vss cparasitic c=2f
xw1 p2local vss cparasitic c=30f
xw2 p2park vss cparasitic c=10f
.ends dac_driver

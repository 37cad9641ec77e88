* cell, extracted by Magic
.subckt cell vdd vbp tail outp xp vss
X0 vdd vbp tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.35u pre_layout=0
X1 vdd vbp tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.35u pre_layout=0
X2 tail vbp vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=3p ps=6u w=10u l=0.35u pre_layout=0
X3 vdd vbp tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.5u pre_layout=0
X4 outp vss tail vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=5u w=10u l=0.35u pre_layout=0
X5 xp outp cap_cmim l=5.8u w=5.8u
X6 xp outp cap_cmim l=5.8u w=5.8u
X7 outp xp cap_cmim l=5.8u w=5.8u
X8 tail outp rppd l=37.55u w=0.5u b=2 ps=0.18u
Cw0 tail outp 1.5e-15
.ends cell

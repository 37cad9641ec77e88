* clkgen

.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u m=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={m} ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m={m} ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkgen_inv

.subckt clkgen_nor2 a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpb mid b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpa y a mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss wn=0.5u wp=3u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1 ad={wn*0.34u} as={wn*0.34u} pd={2*(wn+0.34u)} ps={2*(wn+0.34u)}
xpc mid2 c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpb mid1 b mid2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
xpa y a mid1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1 ad={wp*0.34u} as={wp*0.34u} pd={2*(wp+0.34u)} ps={2*(wp+0.34u)}
.ends clkgen_nor3

* The late gate reads the rc node itself rather than a buffered copy, because a
* sense inverter would add a gate delay that moves with the corners. The early
* gate is the same nor with one input grounded, so both copies rise together.
.subckt clkgen_phase enable early earlyb late lateb vdd vss rl=15u mlate=7
* lead delay, about 0.27 ns at tt with the nor input
xr enable slow vss rppd w=0.5u l={rl}
xc slow vss cap_cmim w=3.3u l=3.3u
* wide gates keep the slow-input switching short
xgate_e enable vss early_n vdd vss clkgen_nor2 wn=2u wp=8u
xgate_l enable slow late_n vdd vss clkgen_nor2 wn=2u wp=8u

* early drivers, 0.4 pF and 0.2 pF
xe1 early_n e1 vdd vss clkgen_inv wn=1.5u wp=3u
xe2 e1 e2 vdd vss clkgen_inv wn=3u wp=6u
* fanout about 3 into the load
xe3 e2 early vdd vss clkgen_inv wn=2.5u wp=5u m=4
xeb e1 earlyb vdd vss clkgen_inv wn=2u wp=4u m=3

* late drivers, 0.6 or 0.8 pF and 0.3 pF
xl1 late_n l1 vdd vss clkgen_inv wn=2u wp=4u
xl2 l1 l2 vdd vss clkgen_inv wn=4u wp=8u
* mlate scales with the phase load
xl3 l2 late vdd vss clkgen_inv wn=2.5u wp=5u m={mlate}
xlb l1 lateb vdd vss clkgen_inv wn=3u wp=6u m=3

* wire loads
xw0 slow vss cparasitic c=2f
xw1 early_n vss cparasitic c=3f
xw2 e1 vss cparasitic c=5f
xw3 e2 vss cparasitic c=8f
xw4 late_n vss cparasitic c=3f
xw5 l1 vss cparasitic c=5f
xw6 l2 vss cparasitic c=8f
.ends clkgen_phase

.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd vss
* input buffer, light load on the bench clock
xin0 clk ckb vdd vss clkgen_inv wn=0.5u wp=1u
xin1 ckb ck vdd vss clkgen_inv wn=0.5u wp=1u

* non-overlap latch, fed back from the late outputs themselves
* p1 also waits for hold2late, so the comparators decide in the gap before stage two's sampling
* capacitor pulls u1 towards refn
xlatch1 ckb hold2 hold2late en1 vdd vss clkgen_nor3 wn=1u wp=6u
xlatch2 ck hold1 en2 vdd vss clkgen_nor2 wn=1u wp=4u
* two small stages add about 0.1 ns to the gap for the ff corner
xfb1a p1 hold1b vdd vss clkgen_inv wn=0.5u wp=1u
xfb1b hold1b hold1 vdd vss clkgen_inv wn=0.5u wp=1u
xfb2a p2 hold2b vdd vss clkgen_inv wn=0.5u wp=1u
xfb2b hold2b hold2 vdd vss clkgen_inv wn=0.5u wp=1u

* about 3 ns at tt, longer than the strobe delay plus the slowest decision (2.3 ns at ss_hot)
xhl0 hold2 hold2slow vss rppd w=0.5u l=100u
xhl1 hold2slow vss cap_cmim w=5.8u l=5.8u
xhl2 hold2slow hold2lateb vdd vss clkgen_inv wn=0.5u wp=1u
xhl3 hold2lateb hold2late vdd vss clkgen_inv wn=0.5u wp=1u

* phases, with the lead resistor trimmed for the heavier p2 driver
xph1 en1 p1e p1eb p1 p1b vdd vss clkgen_phase rl=15u mlate=7
xph2 en2 p2e p2eb p2 p2b vdd vss clkgen_phase rl=13.5u mlate=9

* strobe one-shot: high from the fall of p2 until p2slow has discharged through
* the resistor. The pmos recharges the node at once while p2 is high, so each
* strobe starts from the rail and its width does not depend on the p2 length.
xst0 p2 p2n vdd vss clkgen_inv wn=0.5u wp=1u
* recharge switch
xst1 p2slow p2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* about 6 ns at tt
xst2 p2slow discharge vss rppd w=0.5u l=130u
xst3 discharge p2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xst4 p2slow vss cap_cmim w=8.2u l=8.2u
xst5 p2slow p2lateb vdd vss clkgen_inv wn=1u wp=2u
xst6 p2 p2lateb st vdd vss clkgen_nor2 wn=0.5u wp=2u
xst7 st strobe_b vdd vss clkgen_inv wn=1u wp=2u
* 0.15 pF load
xst8 strobe_b strobe vdd vss clkgen_inv wn=2u wp=4u m=2

* dclk, 0.1 pF load
xdc0 p2 dc vdd vss clkgen_inv wn=1u wp=2u
xdc1 dc dclk vdd vss clkgen_inv wn=2.5u wp=5u

* wire loads
xw0 ckb vss cparasitic c=3f
xw1 ck vss cparasitic c=3f
xw2 en1 vss cparasitic c=5f
xw3 en2 vss cparasitic c=5f
xw4 hold1b vss cparasitic c=2f
xw5 hold1 vss cparasitic c=3f
xw6 hold2b vss cparasitic c=2f
xw7 hold2 vss cparasitic c=3f
xw8 p2n vss cparasitic c=2f
xw9 p2slow vss cparasitic c=3f
xw10 discharge vss cparasitic c=1f
xw11 p2lateb vss cparasitic c=2f
xw12 st vss cparasitic c=2f
xw13 strobe_b vss cparasitic c=3f
xw14 dc vss cparasitic c=3f
xw15 hold2slow vss cparasitic c=2f
xw16 hold2lateb vss cparasitic c=2f
xw17 hold2late vss cparasitic c=2f

* Operating-point guess for a clock that starts low. Without it the dc solution
* fails at ss_cold and the latch starts from an undefined state.
.nodeset v(p1)=0 v(p2)=1
.ends clkgen

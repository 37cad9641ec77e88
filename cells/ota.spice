* ota: fully differential folded cascode, pmos input pair

.subckt ota inp inn outp outn cmc vbp vbpc vbnc vdd vss

* tail, 170 uA in mode A; l=0.5u and 0.5 uA/um keep vdsat near 0.1 V at ss_cold
xtail tail vbp vdd vdd sg13_lv_pmos w=340u l=0.5u ng=34 ad=64.6p as=67.6p pd=352.9u ps=373.5u

* input pair, bulk on the tail node to lower the threshold at the 0.2 to 0.5 V input level
* wide and l=0.2u for weak inversion (gm about 2 mS) with a moderate gate load on the summing node
xm1 foldn inp tail tail sg13_lv_pmos w=200u l=0.2u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
xm2 foldp inn tail tail sg13_lv_pmos w=200u l=0.2u ng=20 ad=38p as=41p pd=207.6u ps=228.2u

* current sources, 85 uA each; same l and density as the tail so that one gate line serves both
xm3 topp vbp vdd vdd sg13_lv_pmos w=170u l=0.5u ng=17 ad=33.8p as=33.8p pd=186.8u ps=186.8u
xm4 topn vbp vdd vdd sg13_lv_pmos w=170u l=0.5u ng=17 ad=33.8p as=33.8p pd=186.8u ps=186.8u

* pmos cascodes, short and wide for a low vdsat in the 0.28 V left above 0.8 V at 1.08 V
xm5 outp vbpc topp vdd sg13_lv_pmos w=85u l=0.3u ng=9 ad=17.57p as=17.57p pd=98.16u ps=98.16u
xm6 outn vbpc topn vdd sg13_lv_pmos w=85u l=0.3u ng=9 ad=17.57p as=17.57p pd=98.16u ps=98.16u

* nmos cascodes; l=0.5u trades gain for the folding pole, which sets the phase margin
xm7 outp vbnc foldp vss sg13_lv_nmos w=36u l=0.5u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u
xm8 outn vbnc foldn vss sg13_lv_nmos w=36u l=0.5u ng=4 ad=6.84p as=9.54p pd=37.52u ps=56.12u

* sinks on the cmfb line, 170 uA each; l=2u for output resistance, 4.5u fingers to match the bias replica
xm9 foldp cmc vss vss sg13_lv_nmos w=76.5u l=2u ng=17 ad=15.21p as=15.21p pd=87.76u ps=87.76u
xm10 foldn cmc vss vss sg13_lv_nmos w=76.5u l=2u ng=17 ad=15.21p as=15.21p pd=87.76u ps=87.76u

* wiring
xctail tail vss cparasitic c=15f
xcfoldp foldp vss cparasitic c=10f
xcfoldn foldn vss cparasitic c=10f
xctopp topp vss cparasitic c=10f
xctopn topn vss cparasitic c=10f

.ends ota

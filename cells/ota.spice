* ota: fully differential folded cascode, pmos input pair

.subckt ota inp inn outp outn cmc vbp vbpc vbnc vdd vss

* tail, 100 of the 10u/0.35u current source fingers that the bias block mirrors, about 3 uA each at tt
xtail tail vbp vdd vdd sg13_lv_pmos w=1000u l=0.35u ng=100 ad=190p as=193p pd=1038u ps=1058.6u

* input pair, bulk on the tail node to lower the threshold at the 0.2 to 0.5 V input level
* wide and l=0.2u for weak inversion (gm about 3 mS) with a moderate gate load on the summing node
xm1 foldn inp tail tail sg13_lv_pmos w=300u l=0.2u ng=30 ad=57p as=60p pd=311.4u ps=332u
xm2 foldp inn tail tail sg13_lv_pmos w=300u l=0.2u ng=30 ad=57p as=60p pd=311.4u ps=332u

* current sources, a quarter of the tail each: the cascode pair above a 0.85 V output has 0.23 V at
* 1.08 V, and its output resistance there falls with the branch current
xm3 topp vbp vdd vdd sg13_lv_pmos w=200u l=0.35u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
xm4 topn vbp vdd vdd sg13_lv_pmos w=200u l=0.35u ng=20 ad=38p as=41p pd=207.6u ps=228.2u

* pmos cascodes
xm5 outp vbpc topp vdd sg13_lv_pmos w=170u l=0.3u ng=20 ad=32.3p as=34.85p pd=177.6u ps=195.2u
xm6 outn vbpc topn vdd sg13_lv_pmos w=170u l=0.3u ng=20 ad=32.3p as=34.85p pd=177.6u ps=195.2u

* nmos cascodes, thick oxide: about 40 of intrinsic gain here against 15 to 20 for a thin-oxide
* device of any length; l and w are the smallest that keep the folding pole clear of the int2 hold loop
xm7 outp vbnc foldp vss sg13_hv_nmos w=100u l=0.45u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xm8 outn vbnc foldn vss sg13_hv_nmos w=100u l=0.45u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u

* sinks, thick oxide for output resistance at a 0.2 V drain. The short parts (25 to 36 % of the
* current) alone sit on cmc; the long parts take cmc through rsink, so that their gate stays off
* the sense capacitors above a few MHz and the common-mode loop crosses at 85 to 110 MHz at tt
xm9 foldp sink vss vss sg13_hv_nmos w=200u l=0.7u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
xm10 foldn sink vss vss sg13_hv_nmos w=200u l=0.7u ng=20 ad=38p as=41p pd=207.6u ps=228.2u
xm11 foldp cmc vss vss sg13_hv_nmos w=40u l=0.45u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xm12 foldn cmc vss vss sg13_hv_nmos w=40u l=0.45u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xrsink cmc sink vss rppd w=0.5u l=115u

* wiring
xctail tail vss cparasitic c=20f
xcfoldp foldp vss cparasitic c=10f
xcfoldn foldn vss cparasitic c=10f
xctopp topp vss cparasitic c=10f
xctopn topn vss cparasitic c=10f
xcsink sink vss cparasitic c=5f

.ends ota

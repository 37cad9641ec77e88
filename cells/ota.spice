* ota: fully differential folded cascode, pmos input pair

.subckt ota inp inn outp outn cmc vbp vbpc vbnc vdd vss fingers=20

* every device scales with fingers, the finger count of each current source: 20 in int2, 30 in int1,
* whose larger load slews for the first few ns of each integration. The densities, and so the bias
* lines, stay those of 20.

* tail, five 10u/0.35u fingers to each current source finger, mirrored from the bias block at about 3 uA each at tt
xtail tail vbp vdd vdd sg13_lv_pmos w={50u*fingers} l=0.35u ng={5*fingers} ad={9.5p*fingers} as={9.65p*fingers} pd={51.9u*fingers} ps={52.93u*fingers}

* input pair, bulk on the tail node to lower the threshold at the 0.2 to 0.5 V input level
* wide and l=0.2u for weak inversion (gm about 3 mS at 20 fingers) with a moderate gate load on the summing node
xm1 foldn inp tail tail sg13_lv_pmos w={15u*fingers} l=0.2u ng={1.5*fingers} ad={2.85p*fingers} as={3p*fingers} pd={15.57u*fingers} ps={16.6u*fingers}
xm2 foldp inn tail tail sg13_lv_pmos w={15u*fingers} l=0.2u ng={1.5*fingers} ad={2.85p*fingers} as={3p*fingers} pd={15.57u*fingers} ps={16.6u*fingers}

* current sources, a quarter of the tail each: the cascode pair above a 0.85 V output has 0.23 V at
* 1.08 V, and its output resistance there falls with the branch current
xm3 topp vbp vdd vdd sg13_lv_pmos w={10u*fingers} l=0.35u ng={fingers} ad={1.9p*fingers} as={2.05p*fingers} pd={10.38u*fingers} ps={11.41u*fingers}
xm4 topn vbp vdd vdd sg13_lv_pmos w={10u*fingers} l=0.35u ng={fingers} ad={1.9p*fingers} as={2.05p*fingers} pd={10.38u*fingers} ps={11.41u*fingers}

* pmos cascodes
xm5 outp vbpc topp vdd sg13_lv_pmos w={8.5u*fingers} l=0.3u ng={fingers} ad={1.615p*fingers} as={1.7425p*fingers} pd={8.88u*fingers} ps={9.76u*fingers}
xm6 outn vbpc topn vdd sg13_lv_pmos w={8.5u*fingers} l=0.3u ng={fingers} ad={1.615p*fingers} as={1.7425p*fingers} pd={8.88u*fingers} ps={9.76u*fingers}

* nmos cascodes, thick oxide: about 40 of intrinsic gain here against 15 to 20 for a thin-oxide
* device of any length; l and w are the smallest that keep the folding pole clear of the int2 hold loop
xm7 outp vbnc foldp vss sg13_hv_nmos w={5u*fingers} l=0.45u ng={fingers} ad={0.95p*fingers} as={1.025p*fingers} pd={5.38u*fingers} ps={5.91u*fingers}
xm8 outn vbnc foldn vss sg13_hv_nmos w={5u*fingers} l=0.45u ng={fingers} ad={0.95p*fingers} as={1.025p*fingers} pd={5.38u*fingers} ps={5.91u*fingers}

* sinks, thick oxide for output resistance at a 0.2 V drain. The short parts (25 to 36 % of the
* current) alone sit on cmc; the long parts take cmc through rsink, so that their gate stays off
* the sense capacitors above a few MHz and the common-mode loop crosses at 85 to 110 MHz at tt
xm9 foldp sink vss vss sg13_hv_nmos w={10u*fingers} l=0.7u ng={fingers} ad={1.9p*fingers} as={2.05p*fingers} pd={10.38u*fingers} ps={11.41u*fingers}
xm10 foldn sink vss vss sg13_hv_nmos w={10u*fingers} l=0.7u ng={fingers} ad={1.9p*fingers} as={2.05p*fingers} pd={10.38u*fingers} ps={11.41u*fingers}
xm11 foldp cmc vss vss sg13_hv_nmos w={2u*fingers} l=0.45u ng={fingers} ad={0.38p*fingers} as={0.41p*fingers} pd={2.38u*fingers} ps={2.61u*fingers}
xm12 foldn cmc vss vss sg13_hv_nmos w={2u*fingers} l=0.45u ng={fingers} ad={0.38p*fingers} as={0.41p*fingers} pd={2.38u*fingers} ps={2.61u*fingers}
xrsink cmc sink vss rppd w=0.5u l=115u

* wiring
xctail tail vss cparasitic c=20f
xcfoldp foldp vss cparasitic c=10f
xcfoldn foldn vss cparasitic c=10f
xctopp topp vss cparasitic c=10f
xctopn topn vss cparasitic c=10f
xcsink sink vss cparasitic c=5f

.ends ota

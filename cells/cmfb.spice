* cmfb: switched-capacitor common-mode feedback, refreshed in p1

.subckt cmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss

* sense capacitors, two units each: with only the short sink parts on cmc, the divider onto cmc is
* about 0.7
xccp outp cmc cap_cmim w=5.8u l=5.8u m=2
xccn outn cmc cap_cmim w=5.8u l=5.8u m=2

* refresh capacitors, one unit each
xcrp rtp rbp cap_cmim w=5.8u l=5.8u
xcrn rtn rbn cap_cmim w=5.8u l=5.8u

* every switch is a transmission gate with l=0.5u: the lower threshold of the longer devices keeps
* the on-resistance under about 25 kohm at 0.6 V at ss_cold, where a short gate is off
* p1: refresh capacitors between vcm and vbn
xs1tpn rtp p1 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1tpp rtp p1b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1bpn rbp p1 vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1bpp rbp p1b vbn vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1tnn rtn p1 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1tnp rtn p1b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1bnn rbn p1 vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1bnp rbn p1b vbn vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* p2: refresh capacitors across the sense capacitors
xs2tpn rtp p2 outp vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2tpp rtp p2b outp vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2bpn rbp p2 cmc vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2bpp rbp p2b cmc vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2tnn rtn p2 outn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2tnp rtn p2b outn vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2bnn rbn p2 cmc vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs2bnp rbn p2b cmc vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wiring
xcrtp rtp vss cparasitic c=3f
xcrbp rbp vss cparasitic c=3f
xcrtn rtn vss cparasitic c=3f
xcrbn rbn vss cparasitic c=3f
xccmc cmc vss cparasitic c=10f

.ends cmfb

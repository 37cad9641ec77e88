* strongarm comparator with switched-capacitor front end and sr latch

.subckt strongarm inp inn thp thn p1 p1e strobe q qb vb vdd vss

* local clock buffers
* each line sees one small gate, and both chains have the same first stages, so p1e still opens the
* top plates before p1 moves the bottom plates
xp1an p1x p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1ap p1x p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1dn p1d p1x vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp1dp p1d p1x vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp1nn p1n p1d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xp1np p1n p1d vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xp1en p1en p1e vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp1ep p1en p1e vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1fn p1ed p1en vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp1fp p1ed p1en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xwp1x p1x vss cparasitic c=2f
xwp1d p1d vss cparasitic c=4f
xwp1n p1n vss cparasitic c=4f
xwp1en p1en vss cparasitic c=3f
xwp1ed p1ed vss cparasitic c=3f

* sampling capacitors, one unit each, top plate on the gate
xcca ga ba cap_cmim w=5.8u l=5.8u
xccb gb bb cap_cmim w=5.8u l=5.8u
xwga ga vss cparasitic c=3f
xwgb gb vss cparasitic c=3f
xwba ba vss cparasitic c=5f
xwbb bb vss cparasitic c=5f

* top plates to vb in p1e, which opens while the bottom plates are still on the taps
* transmission gates with l=0.5u, since a short one is off at mid-rail at ss_cold
xran ga p1ed vb vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 12 kohm at ss_cold, the strobe's reset kick settles within p1e
xrap ga p1en vb vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrbn gb p1ed vb vss sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrbp gb p1en vb vdd sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bottom plates on the taps in p1
xtan ba p1d thp vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ holds the bottom plate while the top plate opens
xtap ba p1n thp vdd sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtbn bb p1d thn vss sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xtbp bb p1n thn vdd sg13_lv_pmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* bottom plates on the signal whenever p1 is low, through bootstrapped nmos switches.
* The strobe draws a common-mode kick through the capacitors, and a transmission gate would pass it
* through a resistance that differs between the two signal levels by up to four times at ss_cold,
* which moves the outer thresholds by about 25 mV. A gate held one supply above the signal keeps the
* two resistances within a few percent.
xsma ba sga inp vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ about 1 kohm, lower threshold than a short device
xsmb bb sgb inn vss sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bootstrap capacitors, charged to vdd in p1
xsca sta sba cap_cmim w=8.2u l=8.2u  $ 0.1 pf, ten times the gate node, so the gate drive barely depends on the level
xscb stb sbb cap_cmim w=8.2u l=8.2u
xsga sba p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsgb sbb p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 2u holds the top plate near vdd while the gate starts to rise; with 1u the floating bottom plate fell
* 0.16 V below ground and the pass devices saw 1.36 V at tt (oxide bench). With 3u the whole modulator's
* operating point failed at ss_cold.
xsha sta sga vdd sta sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshb stb sgb vdd stb sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* while on, each capacitor sits between its signal and its gate
xsta sga spa sta sta sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstb sgb spb stb stb sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsia sba sga inp vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsib sbb sgb inn vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* transfer gate control, high while off and at the signal while on, so no oxide sees more than vdd
xsua spa p1n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsub spb p1n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xssa spa p1n sba vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xssb spb p1n sbb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate discharge, the upper device keeps the lower one within vdd
xsqa sga vdd sda vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsqb sgb vdd sdb vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsxa sda p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsxb sdb p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

xwsga sga vss cparasitic c=2f
xwsgb sgb vss cparasitic c=2f
xwsta sta vss cparasitic c=2f
xwstb stb vss cparasitic c=2f
xwsba sba vss cparasitic c=4f
xwsbb sbb vss cparasitic c=4f
xwspa spa vss cparasitic c=1f
xwspb spb vss cparasitic c=1f
xwsda sda vss cparasitic c=1f
xwsdb sdb vss cparasitic c=1f

* tail
xtail src strobe vss vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ current-limited so the pair integrates near weak inversion, for gain
xwsrc src vss cparasitic c=6f

* input pair
* side a (da) wins when inp - inn is above thp - thn
xina da ga src vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 5 um2, gate near the unit for the offset against the divider
xinb db gb src vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* dummy channels on the gates, released as the strobe rises while the pair's channels form. The charge
* that the pair draws at the strobe depends on each gate's level, so without them a comparator far from
* its threshold kicks u1 differentially through its capacitors, by about 13 mV on a 300 ohm source with
* seven comparators, and moves the threshold of the one that is still deciding by up to 10 mV.
* They release their charge before the pair draws its own, so they also lift u1's common mode as the
* strobe rises (103 mV at ff_hot with 8u, 84 mV with 6u). 6u keeps the outputs within the swing limit
* and the trip points within 8.6 mV (threshold bench).
xdma strobe ga strobe vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ about half the pair's channel in saturation
xdmb strobe gb strobe vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xwda da vss cparasitic c=4f
xwdb db vss cparasitic c=4f

* cross-coupled latch
xlna oa ob da vss sg13_lv_nmos w=3u l=0.6u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ large, the integration gain before it is only about four
xlnb ob oa db vss sg13_lv_nmos w=3u l=0.6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlpa oa ob vdd vdd sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, it only acts once the nmos pair has regenerated
xlpb ob oa vdd vdd sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwoa oa vss cparasitic c=5f
xwob ob vss cparasitic c=5f

* reset to vdd while the strobe is low
xrsa oa strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, 19 ns of reset in mode a
xrsb ob strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrda da strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdb db strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* buffers
* oa and ob see only these equal inverters, because a load that depends on the sr latch state
* would move the trip point with the last decision (about 20 mv with the latch on oa directly)
xbap ia oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small load on oa
xban ia oa vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xbbp ib ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xbbn ib ob vss vss sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
xwia ia vss cparasitic c=2f
xwib ib vss cparasitic c=2f

* nor sr latch, set when oa falls, holds through reset
xsp1 sx ib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ series pull-up, wider than the pull-down
xsp2 x xb sx vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsn1 x ib vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ internal node, light load
xsn2 x xb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrp1 rx ia vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xrp2 xb x rx vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xrn1 xb ia vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrn2 xb x vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xwsx sx vss cparasitic c=1f
xwrx rx vss cparasitic c=1f
xwx x vss cparasitic c=3f
xwxb xb vss cparasitic c=3f

* output drivers
xqp q xb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ four gate loads and 20 ff of wire
xqn q xb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xqbp qb x vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqbn qb x vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends strongarm

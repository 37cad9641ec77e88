* strongarm comparator with sr latch

.subckt strongarm inp inn thp thn clk q qb vdd vss

* tail
xtail src clk vss vss sg13_lv_nmos w=1.5u l=0.5u ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ current-limited so the pairs integrate near weak inversion, for gain
xwsrc src vss cparasitic c=8f

* input and threshold pairs
* side a (da) wins when inp - inn is above thp - thn
xinp da inp src vss sg13_lv_nmos w=6u l=0.6u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ 3.6 um2 for the offset at the outer threshold
xthn da thn src vss sg13_lv_nmos w=6u l=0.6u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ same as the input pair
xinn db inn src vss sg13_lv_nmos w=6u l=0.6u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xthp db thp src vss sg13_lv_nmos w=6u l=0.6u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xwda da vss cparasitic c=4f
xwdb db vss cparasitic c=4f

* cross-coupled latch
xlna oa ob da vss sg13_lv_nmos w=3u l=0.6u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ large, the integration gain before it is only about four
xlnb ob oa db vss sg13_lv_nmos w=3u l=0.6u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xlpa oa ob vdd vdd sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ small, it only acts once the nmos pair has regenerated
xlpb ob oa vdd vdd sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xwoa oa vss cparasitic c=5f
xwob ob vss cparasitic c=5f

* reset to vdd while clk is low
xrsa oa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, 19 ns of reset in mode a
xrsb ob clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrda da clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdb db clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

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

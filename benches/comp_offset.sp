comparator input-referred offset

.param threshold=0
.csparam threshold_value={threshold}
.csparam supply={vdd}

.include ../cells/strongarm.spice
.include ../cells/ladder.spice

vsupply vdd 0 {vdd}

* references, ladder and vcm as in the modulator
vrefp refp_source 0 0.9
rrefp refp_source refp 10
vrefn refn_source 0 0.3
rrefn refn_source refn 10
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100
xdcm vcm 0 cap_cmim w=26u l=26u

* threshold taps, 11 and 5 for the outer threshold, 8 and 8 for the middle one
rthp_outer tap11 thp {threshold > 0.1 ? 1 : 1e9}
rthn_outer tap5 thn {threshold > 0.1 ? 1 : 1e9}
rthp_middle tap8 thp {threshold > 0.1 ? 1e9 : 1}
rthn_middle tap8 thn {threshold > 0.1 ? 1e9 : 1}
xwthp thp 0 cparasitic c=20f
xwthn thn 0 cparasitic c=20f

* inputs from an ota-like output, the search moves them about 0.6 v
vinp inp_source 0 {0.6 + threshold/2}
rinp inp_source inp 300
xcinp inp 0 cparasitic c=500f
vinn inn_source 0 {0.6 - threshold/2}
rinn inn_source inn 300
xcinn inn 0 cparasitic c=500f

* mode a clocks: p1 and p1e from 0 to 12.2 ns, the early copy 0.27 ns ahead, the strobe at 25 ns
vp1 p1_source 0 pulse({vdd} 0 12.12n 100p 100p 15.63n 25n)
rp1 p1_source p1 50
xwp1 p1 0 cparasitic c=15f
vp1e p1e_source 0 pulse({vdd} 0 11.85n 100p 100p 15.9n 25n)
rp1e p1e_source p1e 50
xwp1e p1e 0 cparasitic c=15f
vstrobe strobe_source 0 pulse(0 {vdd} 25n 100p 100p 5.9n 25n)
rstrobe strobe_source strobe 50
xwstrobe strobe 0 cparasitic c=15f

xdut inp inn thp thn p1 p1e strobe q qb vcm vdd 0 strongarm

* four gate loads and wire on each output
xq1 yq1 q vdd 0 sg13g2_inv_1
xq2 yq2 q vdd 0 sg13g2_inv_1
xq3 yq3 q vdd 0 sg13g2_inv_1
xq4 yq4 q vdd 0 sg13g2_inv_1
xwq q 0 cparasitic c=20f
xqb1 yqb1 qb vdd 0 sg13g2_inv_1
xqb2 yqb2 qb vdd 0 sg13g2_inv_1
xqb3 yqb3 qb vdd 0 sg13g2_inv_1
xqb4 yqb4 qb vdd 0 sg13g2_inv_1
xwqb qb 0 cparasitic c=20f

* binary search for the trip point, one cycle a step: the threshold is taken in p1, the input
* reaches the capacitors when p1 falls, and the strobe at 25 ns decides. Steps of up to 25 ps moved six tt
* samples by at most 0.05 mV (two steps of the search) against the 10 ps that the print step gave, at 40 %
* of the time (signoff sim signoff/tacit_mash.toml comp_offset --corner tt --samples 6 --at threshold=0)
.control
set num_threads=1
save q qb
let low = -0.05
let high = 0.05
let step = 0
while step < 12
  let middle = (low + high) / 2
  let vp = 0.6 + (threshold_value + middle) / 2
  let vn = 0.6 - (threshold_value + middle) / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 10p 28n 0 25p
  let qend = v(q)[length(time) - 1]
  let qbend = v(qb)[length(time) - 1]
  if qend > supply / 2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc

.end

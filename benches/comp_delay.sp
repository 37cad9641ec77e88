comparator decision time at the outer threshold

.param overdrive_small=2m overdrive_large=200m
.csparam supply={vdd}

.include ../cells/strongarm.spice
.include ../cells/ladder.spice

vsupply vdd 0 {vdd}

* references and ladder, outer threshold on taps 11 and 5
vrefp refp_source 0 0.9
rrefp refp_source refp 10
vrefn refn_source 0 0.3
rrefn refn_source refn 10
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
rthp tap11 thp 1
rthn tap5 thn 1
xwthp thp 0 cparasitic c=20f
xwthn thn 0 cparasitic c=20f

* inputs: a dc part that the search sets to the trip point, plus one step a 25 ns cycle
* cycles after the first: -200 mv to set q low, then +2, -2, +200 and -200 mv of overdrive
.param d2={-overdrive_large/2} d3={overdrive_small/2} d4={-overdrive_small/2}
.param d5={overdrive_large/2} d6={-overdrive_large/2}
vtripp inp_trip 0 0.7125
vtripn inn_trip 0 0.4875
vstepp inp_source inp_trip pwl(0 0 37n 0 37.1n {d2} 62n {d2} 62.1n {d3} 87n {d3} 87.1n {d4}
+ 112n {d4} 112.1n {d5} 137n {d5} 137.1n {d6})
vstepn inn_source inn_trip pwl(0 0 37n 0 37.1n {-d2} 62n {-d2} 62.1n {-d3} 87n {-d3} 87.1n {-d4}
+ 112n {-d4} 112.1n {-d5} 137n {-d5} 137.1n {-d6})
rinp inp_source inp 300
xcinp inp 0 cparasitic c=500f
rinn inn_source inn 300
xcinn inn 0 cparasitic c=500f

* strobe, mode a: rises every 25 ns and stays high for 6 ns
vclk clk_source 0 pulse(0 {vdd} 25n 100p 100p 5.9n 25n)
rclk clk_source clk 50
xwclk clk 0 cparasitic c=15f

xdut inp inn thp thn clk q qb vdd 0 strongarm

* four gate loads and wire on each output, supplied apart from the comparator
vload vload 0 {vdd}
xq1 yq1 q vload 0 sg13g2_inv_1
xq2 yq2 q vload 0 sg13g2_inv_1
xq3 yq3 q vload 0 sg13g2_inv_1
xq4 yq4 q vload 0 sg13g2_inv_1
xwq q 0 cparasitic c=20f
xqb1 yqb1 qb vload 0 sg13g2_inv_1
xqb2 yqb2 qb vload 0 sg13g2_inv_1
xqb3 yqb3 qb vload 0 sg13g2_inv_1
xqb4 yqb4 qb vload 0 sg13g2_inv_1
xwqb qb 0 cparasitic c=20f

.control
save clk q qb inp inn vsupply#branch vrefp#branch vrefn#branch

* trip point by binary search on the first strobe, so the overdrives are taken from it
let low = -0.03
let high = 0.03
let step = 0
while step < 12
  let middle = (low + high) / 2
  let vp = 0.6 + (0.225 + middle) / 2
  let vn = 0.6 - (0.225 + middle) / 2
  alter vtripp dc = $&vp
  alter vtripn dc = $&vn
  tran 10p 30n
  let qend = v(q)[length(time) - 1]
  if qend > supply / 2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip_mv = 1000 * (low + high) / 2
print trip_mv
let vp = 0.6 + (0.225 + trip_mv / 1000) / 2
let vn = 0.6 - (0.225 + trip_mv / 1000) / 2
alter vtripp dc = $&vp
alter vtripn dc = $&vn

* delay from the strobe edge to q or qb rising through half the supply
tran 5p 175n
let half = supply / 2
meas tran small_rise trig v(clk) val=half rise=3 targ v(q) val=half rise=1 td=75n
meas tran small_fall trig v(clk) val=half rise=4 targ v(qb) val=half rise=1 td=100n
meas tran large_rise trig v(clk) val=half rise=5 targ v(q) val=half rise=1 td=125n
meas tran large_fall trig v(clk) val=half rise=6 targ v(qb) val=half rise=1 td=150n
let delay_ns = 1e9 * small_rise
print delay_ns
let delay_ns = 1e9 * small_fall
print delay_ns
let delay_ns = 1e9 * large_rise
print delay_ns
let delay_ns = 1e9 * large_fall
print delay_ns

* supply current over four strobes, ladder power, kickback during a 2 mv decision
meas tran supply_average avg i(vsupply) from=75n to=175n
meas tran refp_average avg i(vrefp) from=75n to=175n
meas tran refn_average avg i(vrefn) from=75n to=175n
let idd_ua = -1e6 * supply_average
print idd_ua
let ladder_uw = -1e6 * (0.9 * refp_average + 0.3 * refn_average)
print ladder_uw
let difference = v(inp) - v(inn)
meas tran kick_high max difference from=75n to=81n
meas tran kick_low min difference from=75n to=81n
let kickback_mv = 1000 * (kick_high - kick_low)
print kickback_mv
.endc

.end

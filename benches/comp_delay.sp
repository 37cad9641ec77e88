comparator decision time at the outer threshold

.param overdrive_small=2m overdrive_large=200m
.csparam small={overdrive_small} large={overdrive_large}
.csparam supply={vdd}

.include ../cells/strongarm.spice
.include ../cells/ladder.spice

vsupply vdd 0 {vdd}

* references, ladder and vcm, outer threshold on taps 11 and 5
vrefp refp_source 0 0.9
rrefp refp_source refp 10
vrefn refn_source 0 0.3
rrefn refn_source refn 10
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100
xdcm vcm 0 cap_cmim w=26u l=26u
rthp tap11 thp 1
rthn tap5 thn 1
xwthp thp 0 cparasitic c=20f
xwthn thn 0 cparasitic c=20f

* inputs: a dc part at the trip point, plus a differential step each 25 ns cycle, taken by the
* strobes at 25, 50, ... 150 ns. The steps land just before p1 falls, when the capacitors meet the input.
.param step1=-0.2 step2=0 step3=0.2 step4=0 step5=0.2 step6=-0.2
vtripp inp_trip 0 0.7125
vtripn inn_trip 0 0.4875
vstepp inp_source inp_trip pwl(0 {step1/2} 37n {step1/2} 37.1n {step2/2} 62n {step2/2} 62.1n {step3/2}
+ 87n {step3/2} 87.1n {step4/2} 112n {step4/2} 112.1n {step5/2} 137n {step5/2} 137.1n {step6/2})
vstepn inn_source inn_trip pwl(0 {-step1/2} 37n {-step1/2} 37.1n {-step2/2} 62n {-step2/2} 62.1n {-step3/2}
+ 87n {-step3/2} 87.1n {-step4/2} 112n {-step4/2} 112.1n {-step5/2} 137n {-step5/2} 137.1n {-step6/2})
rinp inp_source inp 300
xcinp inp 0 cparasitic c=500f
rinn inn_source inn 300
xcinn inn 0 cparasitic c=500f

* mode a clocks: p1 and p1e rise 2.95 ns after each strobe, the early copy falls 0.27 ns ahead,
* and the strobe rises every 25 ns and stays high for 6 ns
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
set num_threads=1
save strobe q qb inp inn vsupply#branch vrefp#branch vrefn#branch

* trip points by binary search on the second strobe, one two-cycle run a step. The first cycle
* decides 200 mV low or high, because the capacitors and the latch carry about 1 mV from one
* decision to the next, and each small overdrive below follows a decision of that kind.
let trip_low = 0
let trip_high = 0
let history = 0
while history < 2
  if history = 0
    alterparam step1 = -0.2
  else
    alterparam step1 = 0.2
  end
  reset
  let low = -0.03
  let high = 0.03
  let step = 0
  while step < 12
    let middle = (low + high) / 2
    let vp = 0.6 + (0.225 + middle) / 2
    let vn = 0.6 - (0.225 + middle) / 2
    alter vtripp dc = $&vp
    alter vtripn dc = $&vn
    tran 10p 55.5n
    let qend = v(q)[length(time) - 1]
    if qend > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  if history = 0
    let trip_low = (low + high) / 2
  else
    let trip_high = (low + high) / 2
  end
  let history = history + 1
end
let trip_mv = 1000 * trip_low
print trip_mv
let trip_mv = 1000 * trip_high
print trip_mv

* decisions: 200 mV low, small above the trip after a low decision, 200 mV high, small below the trip
* after a high decision, then 200 mV up and down
let level = small
set value = "$&level"
alterparam step2 = $value
let level = trip_high - trip_low - small
set value = "$&level"
alterparam step4 = $value
let level = large
set value = "$&level"
alterparam step3 = $value
alterparam step5 = $value
let level = -large
set value = "$&level"
alterparam step1 = $value
alterparam step6 = $value
reset
let vp = 0.6 + (0.225 + trip_low) / 2
let vn = 0.6 - (0.225 + trip_low) / 2
alter vtripp dc = $&vp
alter vtripn dc = $&vn
tran 5p 160n

* delay from the strobe edge to q or qb rising through half the supply
let half = supply / 2
meas tran small_rise trig v(strobe) val=half rise=2 targ v(q) val=half rise=1 td=45n
meas tran small_fall trig v(strobe) val=half rise=4 targ v(qb) val=half rise=1 td=95n
meas tran large_rise trig v(strobe) val=half rise=5 targ v(q) val=half rise=1 td=120n
meas tran large_fall trig v(strobe) val=half rise=6 targ v(qb) val=half rise=1 td=145n
let delay_ns = 1e9 * small_rise
print delay_ns
let delay_ns = 1e9 * small_fall
print delay_ns
let delay_ns = 1e9 * large_rise
print delay_ns
let delay_ns = 1e9 * large_fall
print delay_ns

* supply current over four strobes, ladder power, kickback during a small decision
meas tran supply_average avg i(vsupply) from=60n to=160n
meas tran refp_average avg i(vrefp) from=60n to=160n
meas tran refn_average avg i(vrefn) from=60n to=160n
let idd_ua = -1e6 * supply_average
print idd_ua
let ladder_uw = -1e6 * (0.9 * refp_average + 0.3 * refn_average)
print ladder_uw
let difference = v(inp) - v(inn)
meas tran kick_high max difference from=50n to=56n
meas tran kick_low min difference from=50n to=56n
let kickback_mv = 1000 * (kick_high - kick_low)
print kickback_mv
.endc

.end

* dwa_use: unit selection by the dwa logic and the dac drivers over 30 cycles at 40 MHz

.include ../cells/dwa.spice
.include ../cells/dac_driver.spice

.param vdd=1.2
.param period=25n

* one dac unit of one side: cmos pair with tied gates, its unit capacitor and the gate wire
.subckt switch_pair gate refp refn summing vdd vss
xp plate gate refp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn plate gate refn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xc plate summing cap_cmim w=5.8u l=5.8u
xw gate vss cparasitic c=10f
.ends switch_pair

vsup vdd 0 {vdd}
vrefp refp_source 0 0.9
rrefp refp_source refp 10
vrefn refn_source 0 0.3
rrefn refn_source refn 10
vsumming summing_source 0 0.3375
rsumming summing_source summing 100

* p2 as in the modulator, 11.2 ns high from 13.1 ns into each cycle
vp2 p2_source 0 pulse(0 {vdd} 13.1n 100p 100p 11.2n {period})
rp2 p2_source p2 50
vrst rst_source 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rst_source rst_n 50

* decisions, changing 1 ns into each cycle as they would after the strobe;
* every k from 0 to 9 occurs at least twice, and three cycles carry a bubble
vt2 t2_source 0 pwl(0 {vdd} 100.95n {vdd} 101.05n 0 175.95n 0 176.05n {vdd}
+ 350.95n {vdd} 351.05n 0 375.95n 0 376.05n {vdd} 400.95n {vdd} 401.05n 0
+ 425.95n 0 426.05n {vdd} 475.95n {vdd} 476.05n 0 550.95n 0 551.05n {vdd}
+ 575.95n {vdd} 576.05n 0 625.95n 0 626.05n {vdd} 725.95n {vdd} 726.05n 0)
vt4 t4_source 0 pwl(0 {vdd} 100.95n {vdd} 101.05n 0 175.95n 0 176.05n {vdd}
+ 250.95n {vdd} 251.05n 0 300.95n 0 301.05n {vdd} 400.95n {vdd} 401.05n 0
+ 425.95n 0 426.05n {vdd} 475.95n {vdd} 476.05n 0 600.95n 0 601.05n {vdd}
+ 725.95n {vdd} 726.05n 0)
vt6 t6_source 0 pwl(0 {vdd} 25.95n {vdd} 26.05n 0 75.95n 0 76.05n {vdd} 100.95n {vdd} 101.05n 0
+ 175.95n 0 176.05n {vdd} 250.95n {vdd} 251.05n 0 300.95n 0 301.05n {vdd}
+ 325.95n {vdd} 326.05n 0 650.95n 0 651.05n {vdd} 675.95n {vdd} 676.05n 0
+ 700.95n 0 701.05n {vdd} 725.95n {vdd} 726.05n 0)
vs1 s1_source 0 pwl(0 {vdd} 75.95n {vdd} 76.05n 0 100.95n 0 101.05n {vdd}
+ 425.95n {vdd} 426.05n 0 450.95n 0 451.05n {vdd} 500.95n {vdd} 501.05n 0
+ 550.95n 0 551.05n {vdd} 575.95n {vdd} 576.05n 0 600.95n 0 601.05n {vdd}
+ 700.95n {vdd} 701.05n 0 725.95n 0 726.05n {vdd})
vs2 s2_source 0 pwl(0 {vdd} 75.95n {vdd} 76.05n 0 100.95n 0 101.05n {vdd}
+ 175.95n {vdd} 176.05n 0 250.95n 0 251.05n {vdd} 325.95n {vdd} 326.05n 0
+ 350.95n 0 351.05n {vdd} 425.95n {vdd} 426.05n 0 450.95n 0 451.05n {vdd}
+ 500.95n {vdd} 501.05n 0 550.95n 0 551.05n {vdd} 575.95n {vdd} 576.05n 0
+ 625.95n 0 626.05n {vdd} 650.95n {vdd} 651.05n 0)
vs3 s3_source 0 pwl(0 {vdd} 50.95n {vdd} 51.05n 0 100.95n 0 101.05n {vdd}
+ 125.95n {vdd} 126.05n 0 150.95n 0 151.05n {vdd} 175.95n {vdd} 176.05n 0
+ 275.95n 0 276.05n {vdd} 300.95n {vdd} 301.05n 0 350.95n 0 351.05n {vdd}
+ 400.95n {vdd} 401.05n 0 475.95n 0 476.05n {vdd} 500.95n {vdd} 501.05n 0
+ 525.95n 0 526.05n {vdd} 550.95n {vdd} 551.05n 0 625.95n 0 626.05n {vdd}
+ 650.95n {vdd} 651.05n 0)
rt2 t2_source t2 50
rt4 t4_source t4 50
rt6 t6_source t6 50
rs1 s1_source s1 50
rs2 s2_source s2 50
rs3 s3_source s3 50

xdwa t2 t4 t6 s1 s2 s3 p2 rst_n sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6
+ sb7 sb8 vdd 0 dwa
xdrv sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 p2 ga0p ga1p ga2p
+ ga3p ga4p ga5p ga6p ga7p ga8p ga0n ga1n ga2n ga3n ga4n ga5n ga6n ga7n ga8n gb0p gb1p gb2p gb3p
+ gb4p gb5p gb6p gb7p gb8p gb0n gb1n gb2n gb3n gb4n gb5n gb6n gb7n gb8n vdd 0 dac_driver

xl_ga0p ga0p refp refn summing vdd 0 switch_pair
xl_ga1p ga1p refp refn summing vdd 0 switch_pair
xl_ga2p ga2p refp refn summing vdd 0 switch_pair
xl_ga3p ga3p refp refn summing vdd 0 switch_pair
xl_ga4p ga4p refp refn summing vdd 0 switch_pair
xl_ga5p ga5p refp refn summing vdd 0 switch_pair
xl_ga6p ga6p refp refn summing vdd 0 switch_pair
xl_ga7p ga7p refp refn summing vdd 0 switch_pair
xl_ga8p ga8p refp refn summing vdd 0 switch_pair
xl_ga0n ga0n refp refn summing vdd 0 switch_pair
xl_ga1n ga1n refp refn summing vdd 0 switch_pair
xl_ga2n ga2n refp refn summing vdd 0 switch_pair
xl_ga3n ga3n refp refn summing vdd 0 switch_pair
xl_ga4n ga4n refp refn summing vdd 0 switch_pair
xl_ga5n ga5n refp refn summing vdd 0 switch_pair
xl_ga6n ga6n refp refn summing vdd 0 switch_pair
xl_ga7n ga7n refp refn summing vdd 0 switch_pair
xl_ga8n ga8n refp refn summing vdd 0 switch_pair
xl_gb0p gb0p refp refn summing vdd 0 switch_pair
xl_gb1p gb1p refp refn summing vdd 0 switch_pair
xl_gb2p gb2p refp refn summing vdd 0 switch_pair
xl_gb3p gb3p refp refn summing vdd 0 switch_pair
xl_gb4p gb4p refp refn summing vdd 0 switch_pair
xl_gb5p gb5p refp refn summing vdd 0 switch_pair
xl_gb6p gb6p refp refn summing vdd 0 switch_pair
xl_gb7p gb7p refp refn summing vdd 0 switch_pair
xl_gb8p gb8p refp refn summing vdd 0 switch_pair
xl_gb0n gb0n refp refn summing vdd 0 switch_pair
xl_gb1n gb1n refp refn summing vdd 0 switch_pair
xl_gb2n gb2n refp refn summing vdd 0 switch_pair
xl_gb3n gb3n refp refn summing vdd 0 switch_pair
xl_gb4n gb4n refp refn summing vdd 0 switch_pair
xl_gb5n gb5n refp refn summing vdd 0 switch_pair
xl_gb6n gb6n refp refn summing vdd 0 switch_pair
xl_gb7n gb7n refp refn summing vdd 0 switch_pair
xl_gb8n gb8n refp refn summing vdd 0 switch_pair

* wire loads
xw_p2 p2 0 cparasitic c=10f
xw_rst rst_n 0 cparasitic c=5f
xw_t2 t2 0 cparasitic c=5f
xw_t4 t4 0 cparasitic c=5f
xw_t6 t6 0 cparasitic c=5f
xw_s1 s1 0 cparasitic c=5f
xw_s2 s2 0 cparasitic c=5f
xw_s3 s3 0 cparasitic c=5f
xw_sa0 sa0 0 cparasitic c=5f
xw_sa1 sa1 0 cparasitic c=5f
xw_sa2 sa2 0 cparasitic c=5f
xw_sa3 sa3 0 cparasitic c=5f
xw_sa4 sa4 0 cparasitic c=5f
xw_sa5 sa5 0 cparasitic c=5f
xw_sa6 sa6 0 cparasitic c=5f
xw_sa7 sa7 0 cparasitic c=5f
xw_sa8 sa8 0 cparasitic c=5f
xw_sb0 sb0 0 cparasitic c=5f
xw_sb1 sb1 0 cparasitic c=5f
xw_sb2 sb2 0 cparasitic c=5f
xw_sb3 sb3 0 cparasitic c=5f
xw_sb4 sb4 0 cparasitic c=5f
xw_sb5 sb5 0 cparasitic c=5f
xw_sb6 sb6 0 cparasitic c=5f
xw_sb7 sb7 0 cparasitic c=5f
xw_sb8 sb8 0 cparasitic c=5f

.control
* one thread a run, as in the conversion deck
set num_threads=1
save v(vdd) i(vsup) v(t2) v(t4) v(t6) v(s1) v(s2) v(s3) v(sa0) v(sa1) v(sa2) v(sa3) v(sa4)
+ v(sa5) v(sa6) v(sa7) v(sa8) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8)
+ v(ga0p) v(ga1p) v(ga2p) v(ga3p) v(ga4p) v(ga5p) v(ga6p) v(ga7p) v(ga8p) v(ga0n) v(ga1n)
+ v(ga2n) v(ga3n) v(ga4n) v(ga5n) v(ga6n) v(ga7n) v(ga8n)
+ v(gb0p) v(gb1p) v(gb2p) v(gb3p) v(gb4p) v(gb5p) v(gb6p) v(gb7p) v(gb8p) v(gb0n) v(gb1n)
+ v(gb2n) v(gb3n) v(gb4n) v(gb5n) v(gb6n) v(gb7n) v(gb8n)
tran 0.25n 750n 0 2n

meas tran supply avg v(vdd) from=0 to=750n
let half = supply / 2
let cycle = 25n
let ncycle = 30

* settling: the last crossing of each selection between the decision change and p2
let last = length(time) - 1
let before = time[0,last-1]
let after = time[1,last]
let start = floor(after / cycle) * cycle + 1n
let window = (after gt start) * (after lt (start + 12.1n))
foreach node sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8
  let wave = v($node)
  let low_side = wave[0,last-1]
  let high_side = wave[1,last]
  let edge = abs((high_side gt half) - (low_side gt half))
  let crossing = before + (half - low_side) * (after - before) / (high_side - low_side + 1 - edge)
  let settle_ns = abs(vecmax(edge * window * (crossing - start))) * 1e9
  echo "settle_ns = $&settle_ns"
end

* every cycle, at mid p2 and at the end of p1, against the pointer rule
* a cycle whose check did not run counts as an error in every figure
let points = length(time)
let unit = vector(9)
let ptr = 0
let used = vector(9) * 0
let checked = 0
let dwa_count = 0
let thermometer_count = 0
let driver_count = 0
let n = 0
while n < ncycle
  let mid = floor(mean(time lt (n * cycle + 18.75n)) * points + 0.5)
  let rest = floor(mean(time lt (n * cycle + 12.75n)) * points + 0.5)
  let ones = (v(t2)[mid] gt half) + (v(t4)[mid] gt half) + (v(t6)[mid] gt half)
  let zeros = 3 - (v(s1)[mid] gt half) - (v(s2)[mid] gt half) - (v(s3)[mid] gt half)
  let k = 2 * ones + zeros
  let offset = unit - ptr
  let offset = offset + 9 * (offset lt 0)
  let expected = offset lt k
  let selected = vector(9) * 0
  let thermometer = vector(9) * 0
  let positive = vector(9) * 0
  let negative = vector(9) * 0
  let resting = vector(9) * 0
  let second_positive = vector(9) * 0
  let second_negative = vector(9) * 0
  let second_high = vector(9) * 0
  foreach i 0 1 2 3 4 5 6 7 8
    let selected[$i] = v(sa{$i})[mid] gt half
    let thermometer[$i] = v(sb{$i})[mid] gt half
    let positive[$i] = v(ga{$i}p)[mid] lt half
    let negative[$i] = v(ga{$i}n)[mid] lt half
    let resting[$i] = (v(ga{$i}p)[rest] gt half) * (v(ga{$i}n)[rest] gt half)
    let second_positive[$i] = v(gb{$i}p)[mid] lt half
    let second_negative[$i] = v(gb{$i}n)[mid] lt half
    let second_high[$i] = (v(gb{$i}p)[rest] lt half) + (v(gb{$i}n)[rest] lt half)
  end
  let stage_two = unit lt k
  let parked = 2 * (unit lt 4)
  let dwa_count = dwa_count + (vecmax(abs(selected - expected)) gt 0)
  let thermometer_count = thermometer_count + (vecmax(abs(thermometer - (unit lt k))) gt 0)
  let driver_count = driver_count + (vecmax(abs(positive - expected) + abs(negative - 1 + expected) + 1 - resting) gt 0)
  let driver_count = driver_count + (vecmax(abs(second_positive - stage_two) + abs(second_negative - 1 + stage_two) + abs(second_high - parked)) gt 0)
  let used = used + positive
  let ptr = ptr + k - 9 * ((ptr + k) ge 9)
  let checked = checked + 1 + 0 * (k + mean(expected) + mean(selected) + mean(thermometer) + mean(positive) + mean(negative) + mean(resting) + mean(second_high))
  let n = n + 1
end

let unchecked = ncycle - checked
let use_spread = vecmax(used) - vecmin(used) + unchecked
let dwa_errors = dwa_count + unchecked
let thermometer_errors = thermometer_count + unchecked
let driver_errors = driver_count + unchecked
let units_used = mean(used) * 9
echo "use_spread = $&use_spread"
echo "dwa_errors = $&dwa_errors"
echo "thermometer_errors = $&thermometer_errors"
echo "driver_errors = $&driver_errors"
echo "units_used = $&units_used"

* Each negative-side gate is nand(gp, p2) in the drivers, so on a selected unit it dips as p2 rises
* until gp has fallen. It must stay high enough to keep the refp pmos off: lowest level in the
* first 3 ns of each p2.
let phase = time - 13.1n - floor((time - 13.1n) / cycle) * cycle
let rising = phase lt 3n
foreach i 0 1 2 3 4 5 6 7 8
  let steady = v(ga{$i}n) + supply * (1 - rising * (v(sa{$i}) gt half))
  let steady_gate_min_v = vecmin(steady)
  echo "steady_gate_min_v = $&steady_gate_min_v"
end

meas tran supply_current avg i(vsup) from=0 to=750n
let idd_ua = -supply_current * 1e6
echo "idd_ua = $&idd_ua"

* transistors of each block, counted in the expanded netlist
listing e > expanded.txt
let dwa_devices = `grep -c ': n\.xdwa\.' expanded.txt`
let dac_driver_devices = `grep -c ': n\.xdrv\.' expanded.txt`
shell rm -f expanded.txt
echo "dwa_devices = $&dwa_devices"
echo "dac_driver_devices = $&dac_driver_devices"
.endc

.end

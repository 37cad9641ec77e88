* clk_phases: clock generator phases, gaps and supply current at 40 MHz

.include ../cells/clkgen.spice

.param vdd=1.2
.param period=25n

vsup vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

xdut clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd 0 clkgen

* switch, cmfb and dac driver loads; p1e carries int2's 12u top-plate switches
xl1 p1 0 cparasitic c=600f
xl2 p1b 0 cparasitic c=300f
xl3 p1e 0 cparasitic c=430f
xl4 p1eb 0 cparasitic c=200f
xl5 p2 0 cparasitic c=800f
xl6 p2b 0 cparasitic c=300f
xl7 p2e 0 cparasitic c=400f
xl8 p2eb 0 cparasitic c=200f
* strobe: ten comparators, each with two 8u/0.5u dummy channels (about 50 fF each while on), a 1.5u/0.5u
* tail and four reset gates
xl9 strobe 0 cparasitic c=1.1p
xl10 dclk 0 cparasitic c=100f

.control
* one thread a run, as in the conversion deck
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(strobe) v(dclk) i(vsup)
tran 10p 200n

* edges of the fourth cycle: p1 from 87.5 ns, p2 from 100 ns
meas tran supply avg v(vdd) from=100n to=200n
let half = supply / 2
let low = supply / 10
let high = supply * 9 / 10

meas tran gap1 trig v(p1) val=$&half fall=1 td=95n targ v(p2) val=$&half rise=1 td=95n
meas tran gap2 trig v(p1) val=$&half fall=1 td=95n targ v(p2e) val=$&half rise=1 td=95n
meas tran gap3 trig v(p2) val=$&half fall=1 td=108n targ v(p1) val=$&half rise=1 td=108n
meas tran gap4 trig v(p2) val=$&half fall=1 td=108n targ v(p1e) val=$&half rise=1 td=108n
let gap_ns = gap1 * 1e9
echo "gap_ns = $&gap_ns"
let gap_ns = gap2 * 1e9
echo "gap_ns = $&gap_ns"
let gap_ns = gap3 * 1e9
echo "gap_ns = $&gap_ns"
let gap_ns = gap4 * 1e9
echo "gap_ns = $&gap_ns"

meas tran lead1 trig v(p1e) val=$&half fall=1 td=95n targ v(p1) val=$&half fall=1 td=95n
meas tran lead2 trig v(p2e) val=$&half fall=1 td=108n targ v(p2) val=$&half fall=1 td=108n
let early_ns = lead1 * 1e9
echo "early_ns = $&early_ns"
let early_ns = lead2 * 1e9
echo "early_ns = $&early_ns"

* rising edges of the early and late copies must coincide
meas tran rise1 trig v(p1) val=$&half rise=1 td=108n targ v(p1e) val=$&half rise=1 td=108n
meas tran rise2 trig v(p2) val=$&half rise=1 td=95n targ v(p2e) val=$&half rise=1 td=95n
let rise_skew_ns = abs(rise1) * 1e9
echo "rise_skew_ns = $&rise_skew_ns"
let rise_skew_ns = abs(rise2) * 1e9
echo "rise_skew_ns = $&rise_skew_ns"

* complements: p1b must be high again before p2b falls, and the reverse
meas tran gapb1 trig v(p1b) val=$&half rise=1 td=95n targ v(p2b) val=$&half fall=1 td=95n
meas tran gapb2 trig v(p2b) val=$&half rise=1 td=108n targ v(p1b) val=$&half fall=1 td=108n
let gapb_ns = gapb1 * 1e9
echo "gapb_ns = $&gapb_ns"
let gapb_ns = gapb2 * 1e9
echo "gapb_ns = $&gapb_ns"

meas tran strobe_rise trig v(p2) val=$&half fall=1 td=108n targ v(strobe) val=$&half rise=1 td=108n
meas tran strobe_high trig v(strobe) val=$&half rise=1 td=108n targ v(strobe) val=$&half fall=1 td=108n
meas tran strobe_clear trig v(strobe) val=$&half fall=1 td=108n targ v(p2) val=$&half rise=1 td=108n
let strobe_ns = strobe_rise * 1e9
let strobe_high_ns = strobe_high * 1e9
let strobe_clear_ns = strobe_clear * 1e9
echo "strobe_ns = $&strobe_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "strobe_clear_ns = $&strobe_clear_ns"

meas tran dclk_delay trig v(p2) val=$&half rise=1 td=95n targ v(dclk) val=$&half rise=1 td=95n
let dclk_ns = dclk_delay * 1e9
echo "dclk_ns = $&dclk_ns"

* 10 to 90 % edges of every output
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk
  meas tran up trig v($node) val=$&low rise=1 td=95n targ v($node) val=$&high rise=1 td=95n
  meas tran settled when v($node)=$&high rise=1 td=95n
  meas tran down trig v($node) val=$&high fall=1 td=$&settled targ v($node) val=$&low fall=1 td=$&settled
  let edge_ns = up * 1e9
  echo "edge_ns = $&edge_ns"
  let edge_ns = down * 1e9
  echo "edge_ns = $&edge_ns"
end

meas tran supply_current avg i(vsup) from=100n to=200n
let idd_ua = -supply_current * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end

bootstrapped switch gate oxide over the input range, on the clock generator's own edges

.include ../cells/clkgen.spice
.include ../cells/ladder.spice
.include ../cells/bootswitch.spice
.include ../cells/strongarm.spice

.param period=25n
* 1 Tohm from every node to ground, without which the operating point with the comparator fails at ss_cold
* (gmin and source stepping both end in nan at the clock generator)
.option rshunt=1e12

vdd vdd 0 {vdd}
* the switches' substrate pin, kept as a node so that the control section can read it like any other
vground vss 0 0

* clock generator from the bench clock
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_s clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd vss clkgen

* references and the top-plate level
vrefp refp_s 0 0.9
rrefp refp_s refp 10
vrefn refn_s 0 0.3
rrefn refn_s refn 10
xdrp refp vss cap_cmim w=36u l=36u
xdrn refn vss cap_cmim w=36u l=36u
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 vss ladder

* stage one's input switches: cs1 = 8 cu, bottom plates to refn through 6u in p2
xs1p a1p b1p p1 p1b vdd vss bootswitch
xs1n a1n b1n p1 p1b vdd vss bootswitch
xr1p b1p p2 refn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xr1n b1n p2 refn vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xc1p t1p b1p cap_cmim w=5.8u l=5.8u m=8
xc1n t1n b1n cap_cmim w=5.8u l=5.8u m=8
xt1p t1p p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xt1n t1n p1e vcmi vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xu1p t1p p2e sum1 vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xu1n t1n p2e sum1 vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u

* stage two's switches on u1: cs2 = 16 cu, bottom plates to vcm in p2 through bootstrapped switches, as in int2
xs2p a2p b2p p1 p1b vdd vss bootswitch
xs2n a2n b2n p1 p1b vdd vss bootswitch
xs3p a3p b2p p2 p2b vdd vss bootswitch
xs3n a3n b2n p2 p2b vdd vss bootswitch
xc2p t2p b2p cap_cmim w=5.8u l=5.8u m=16
xc2n t2n b2n cap_cmim w=5.8u l=5.8u m=16
xt2p t2p p1e vcmi vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xt2n t2n p1e vcmi vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xu2p t2p p2e sum2 vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u
xu2n t2n p2e sum2 vss sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* one comparator of stage one on the outer taps, its front end's bootstrapped switches on the swept input
* and its tail on the clock generator's strobe; the latch drives one gate of the dwa logic
xcmp acp acn tap9 tap7 p1 p1e strobe q qb vcm vdd vss strongarm
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f

* summing nodes at their levels at the end of integration; a floating top plate in p2 would throw the
* bottom plate up by the whole sampled step when p1e closes
vsum1 sum1_s 0 0.355
rsum1 sum1_s sum1 100
vsum2 sum2_s 0 0.25
rsum2 sum2_s sum2 100

* the rest of the p1 and p1b load: the refresh switches of both cmfb blocks
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 100
xlp1 vcm p1 vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xlp1b vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates
xwa1p a1p vss cparasitic c=20f
xwa1n a1n vss cparasitic c=20f
xwa2p a2p vss cparasitic c=40f
xwa2n a2n vss cparasitic c=40f
xwb1p b1p vss cparasitic c=15f
xwb1n b1n vss cparasitic c=15f
xwb2p b2p vss cparasitic c=15f
xwb2n b2n vss cparasitic c=15f

* inputs through 50 ohm, two cycles at each level from 0.3 to 0.9 V, the negative side mirrored about
* 0.6 V; each step is taken in the middle of p2, while the switches are off
vin1p in1p_s 0 pwl(0 0.6 {2.75*period-0.5n} 0.6 {2.75*period+0.5n} 0.3 {4.75*period-0.5n} 0.3
+ {4.75*period+0.5n} 0.4 {6.75*period-0.5n} 0.4 {6.75*period+0.5n} 0.5 {8.75*period-0.5n} 0.5
+ {8.75*period+0.5n} 0.6 {10.75*period-0.5n} 0.6 {10.75*period+0.5n} 0.7 {12.75*period-0.5n} 0.7
+ {12.75*period+0.5n} 0.8 {14.75*period-0.5n} 0.8 {14.75*period+0.5n} 0.9)
vin1n in1n_s 0 pwl(0 0.6 {2.75*period-0.5n} 0.6 {2.75*period+0.5n} 0.9 {4.75*period-0.5n} 0.9
+ {4.75*period+0.5n} 0.8 {6.75*period-0.5n} 0.8 {6.75*period+0.5n} 0.7 {8.75*period-0.5n} 0.7
+ {8.75*period+0.5n} 0.6 {10.75*period-0.5n} 0.6 {10.75*period+0.5n} 0.5 {12.75*period-0.5n} 0.5
+ {12.75*period+0.5n} 0.4 {14.75*period-0.5n} 0.4 {14.75*period+0.5n} 0.3)
rin1p in1p_s a1p 50
rin1n in1n_s a1n 50
rin2p in1p_s a2p 50
rin2n in1n_s a2n 50
rincp in1p_s acp 50
rincn in1n_s acn 50
* the p2 switches of stage two take vcm, each through the 100 ohm of the vcm source
vvcm3 vcm3_s 0 0.6
rin3p vcm3_s a3p 100
rin3n vcm3_s a3n 100

.save v(vdd) v(vss) v(p1) v(p1b)
+ v(a1p) v(b1p) v(xs1p.gate) v(xs1p.top) v(xs1p.bottom) v(xs1p.pass) v(xs1p.guard)
+ v(a1n) v(b1n) v(xs1n.gate) v(xs1n.top) v(xs1n.bottom) v(xs1n.pass) v(xs1n.guard)
+ v(a2p) v(b2p) v(xs2p.gate) v(xs2p.top) v(xs2p.bottom) v(xs2p.pass) v(xs2p.guard)
+ v(a2n) v(b2n) v(xs2n.gate) v(xs2n.top) v(xs2n.bottom) v(xs2n.pass) v(xs2n.guard)
+ v(p2) v(p2b) v(a3p) v(xs3p.gate) v(xs3p.top) v(xs3p.bottom) v(xs3p.pass) v(xs3p.guard)
+ v(a3n) v(xs3n.gate) v(xs3n.top) v(xs3n.bottom) v(xs3n.pass) v(xs3n.guard)
+ v(acp) v(acn) v(xcmp.ba) v(xcmp.bb) v(xcmp.p1d) v(xcmp.p1n)
+ v(xcmp.sga) v(xcmp.sta) v(xcmp.sba) v(xcmp.spa) v(xcmp.sda)
+ v(xcmp.sgb) v(xcmp.stb) v(xcmp.sbb) v(xcmp.spb) v(xcmp.sdb)

.control
* one thread a run, as in the conversion deck
set num_threads=1
* short steps, so that the peaks of the gate edges fall on time points
tran 10p 425n 0 20p

* |vgs| and |vgd| count at every instant. |vgb| counts while the gate is off against both source and
* drain (nmos gate below both, pmos gate above both); once it passes either, a channel or a depletion
* layer ties the surface to that terminal, the oxide sees about |vgs| or |vgd|, and the rest of the
* gate-to-bulk voltage falls across the depletion layer
let oxide_max_v = 0
let bulk_max_v = 0
set oxide_where = "none"
set bulk_where = "none"
let device_max = vector(19)*0

* the integrators' switches first (ten devices each, the last two on p2), then the comparator's two
* (nine devices each, counted from index 10 on)
set ons = ( p1 p1 p1 p1 p2 p2 )
set offs = ( p1b p1b p1b p1b p2b p2b )
set bottoms = ( b1p b1n b2p b2n b2p b2n )
let which = 0
foreach side 1p 1n 2p 2n 3p 3n ca cb
  let which = which + 1
  if which < 7
    set sw = xs{$side}
    set on = $ons[$&which]
    set onb = $offs[$&which]
    set out = $bottoms[$&which]
    * device, polarity, drain, gate, source, bulk
    set table = ( xmain 1 a{$side} {$sw}.gate $out vss
    + xground 1 {$sw}.bottom $onb vss vss
    + xcharge -1 {$sw}.top {$sw}.gate vdd {$sw}.top
    + xtransfer -1 {$sw}.gate {$sw}.pass {$sw}.top {$sw}.top
    + xinput 1 {$sw}.bottom {$sw}.gate a{$side} vss
    + xpassup -1 {$sw}.pass $on vdd vdd
    + xpassstart 1 {$sw}.pass $on {$sw}.bottom vss
    + xpasstrack 1 {$sw}.pass {$sw}.gate {$sw}.bottom vss
    + xguard 1 {$sw}.gate vdd {$sw}.guard vss
    + xdischarge 1 {$sw}.guard $onb vss vss )
    let last = 60
    let index = 0
  else
    * side a takes acp onto ba, side b acn onto bb
    set sw = xcmp
    if which = 7
      set x = a
      set input = acp
    else
      set x = b
      set input = acn
    end
    set table = ( xsm 1 {$sw}.b$x {$sw}.sg$x $input vss
    + xsg 1 {$sw}.sb$x {$sw}.p1d vss vss
    + xsh -1 {$sw}.st$x {$sw}.sg$x vdd {$sw}.st$x
    + xst -1 {$sw}.sg$x {$sw}.sp$x {$sw}.st$x {$sw}.st$x
    + xsi 1 {$sw}.sb$x {$sw}.sg$x $input vss
    + xsu -1 {$sw}.sp$x {$sw}.p1n vdd vdd
    + xss 1 {$sw}.sp$x {$sw}.p1n {$sw}.sb$x vss
    + xsq 1 {$sw}.sg$x vdd {$sw}.sd$x vss
    + xsx 1 {$sw}.sd$x {$sw}.p1d vss vss )
    let last = 54
    let index = 10
  end
  let k = 1
  while k < last
    let k1 = k + 1
    let k2 = k + 2
    let k3 = k + 3
    let k4 = k + 4
    let k5 = k + 5
    set dev = $table[$&k]
    set polarity = $table[$&k1]
    set drain = $table[$&k2]
    set gate = $table[$&k3]
    set source = $table[$&k4]
    set bulk = $table[$&k5]
    let vgs = $polarity * (v($gate) - v($source))
    let vgd = $polarity * (v($gate) - v($drain))
    let vgb = v($gate) - v($bulk)
    let channel = ((vgs + vgd + abs(vgs - vgd))/2) gt 0
    let pair_max = vector(3)
    let pair_max[0] = vecmax(abs(vgs))
    let pair_max[1] = vecmax(abs(vgd))
    let pair_max[2] = vecmax(abs(vgb) * (1 - channel))
    let peak = vecmax(pair_max)
    if peak > device_max[index]
      let device_max[index] = peak
    end
    if peak > oxide_max_v
      let oxide_max_v = peak
      if pair_max[0] >= peak
        let stress = abs(vgs)
        set pair = "gate to source ($source)"
      else
        if pair_max[1] >= peak
          let stress = abs(vgd)
          set pair = "gate to drain ($drain)"
        else
          let stress = abs(vgb) * (1 - channel)
          set pair = "gate to bulk ($bulk)"
        end
      end
      let at_peak = stress ge (peak - 1u)
      let peak_ns = 1e9 * vecmax(time * at_peak)
      let peak_p1 = vecmax(v(p1) * at_peak)
      let peak_p2 = vecmax(v(p2) * at_peak)
      set oxide_where = "$dev of $sw (side $side), $pair, at $&peak_ns ns, p1 at $&peak_p1, p2 at $&peak_p2"
    end
    let gate_bulk = vecmax(abs(vgb))
    if gate_bulk > bulk_max_v
      let bulk_max_v = gate_bulk
      set bulk_where = "$dev of $sw"
    end
    let k = k + 6
    let index = index + 1
  end
end

echo "oxide_max_v = $&oxide_max_v"
echo "highest oxide voltage $&oxide_max_v V: $oxide_where (V)"
echo "highest gate-to-bulk voltage, channels included and not counted above: $&bulk_max_v V, $bulk_where"
let index = 0
foreach dev xmain xground xcharge xtransfer xinput xpassup xpassstart xpasstrack xguard xdischarge
  let peak = device_max[index]
  echo "oxide_{$dev}_v = $&peak"
  let index = index + 1
end
foreach dev xsm xsg xsh xst xsi xsu xss xsq xsx
  let peak = device_max[index]
  echo "oxide_comparator_{$dev}_v = $&peak"
  let index = index + 1
end
.endc

.end

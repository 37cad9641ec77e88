stage-one comparator trip points against the nominal thresholds, with the ladder and the clock generator

.param input_cm=0.55
.param period=25n
.param start=106.25n
.csparam period_value={period}
.csparam start_value={start}
.csparam supply={vdd}

.include ../cells/ladder.spice
.include ../cells/clkgen.spice
.include ../cells/strongarm.spice

* the trip points are read to about 2 mV, so 1e-3 of the input level is close enough; the trapezoidal rule
* took 30 % less time than gear over 14 cycles at tt, and steps of 0.5 ns stopped with a step too small at 54 ns
.option reltol=1e-3 method=trap
* source stepping at once and 1 Tohm from every node to ground, without which the operating point fails at ss_cold
.option gminsteps=0 rshunt=1e12

vsupply vdd 0 {vdd}

* references, vcm and clock as the conversion bench drives them
vrefp refp_source 0 0.9
rrefp refp_source refp 10
vrefn refn_source 0 0.3
rrefn refn_source refn 10
xdrp refp 0 cap_cmim w=36u l=36u
xdrn refn 0 cap_cmim w=36u l=36u
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100
xdcm vcm 0 cap_cmim w=26u l=26u
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclk clk_source clk 50

xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe dclk vdd 0 clkgen
xwst strobe 0 cparasitic c=60f

* U1 stand-in: a ramp of 24 mV over seven cycles about each nominal threshold, upwards through comparators
* 1 to 7 (cycles 0 to 48) and then downwards from 7 to 1 (cycles 49 to 97), jumping between them in p1
vstair stair 0 pwl(0 -0.3 {start} -0.3 {start+100p} {-0.225-0.012} {start+7*period} {-0.225+0.012}
+ {start+7*period+100p} {-0.150-0.012} {start+14*period} {-0.150+0.012}
+ {start+14*period+100p} {-0.075-0.012} {start+21*period} {-0.075+0.012}
+ {start+21*period+100p} {0.000-0.012} {start+28*period} {0.000+0.012} {start+28*period+100p} {0.075-0.012}
+ {start+35*period} {0.075+0.012} {start+35*period+100p} {0.150-0.012} {start+42*period} {0.150+0.012}
+ {start+42*period+100p} {0.225-0.012} {start+49*period} {0.225+0.012} {start+49*period+100p} {0.225+0.012}
+ {start+56*period} {0.225-0.012} {start+56*period+100p} {0.150+0.012} {start+63*period} {0.150-0.012}
+ {start+63*period+100p} {0.075+0.012} {start+70*period} {0.075-0.012} {start+70*period+100p} {0.000+0.012}
+ {start+77*period} {0.000-0.012} {start+77*period+100p} {-0.075+0.012} {start+84*period} {-0.075-0.012}
+ {start+84*period+100p} {-0.150+0.012} {start+91*period} {-0.150-0.012}
+ {start+91*period+100p} {-0.225+0.012} {start+98*period} {-0.225-0.012})
vinp inp_source 0 {input_cm}
binp inp_drive inp_source v = v(stair) / 2
rinp inp_drive u1p 300
xcinp u1p 0 cparasitic c=500f
vinn inn_source 0 {input_cm}
binn inn_drive inn_source v = -v(stair) / 2
rinn inn_drive u1n 300
xcinn u1n 0 cparasitic c=500f
xw1p u1p 0 cparasitic c=40f
xw1n u1n 0 cparasitic c=40f

* the seven stage-one comparators as in the modulator
xt1 u1p u1n tap5 tap11 p1 p1e strobe t1 tq1 vcm vdd 0 strongarm
xt2 u1p u1n tap6 tap10 p1 p1e strobe t2 tq2 vcm vdd 0 strongarm
xt3 u1p u1n tap7 tap9 p1 p1e strobe t3 tq3 vcm vdd 0 strongarm
xt4 u1p u1n tap8 tap8 p1 p1e strobe t4 tq4 vcm vdd 0 strongarm
xt5 u1p u1n tap9 tap7 p1 p1e strobe t5 tq5 vcm vdd 0 strongarm
xt6 u1p u1n tap10 tap6 p1 p1e strobe t6 tq6 vcm vdd 0 strongarm
xt7 u1p u1n tap11 tap5 p1 p1e strobe t7 tq7 vcm vdd 0 strongarm

* decision loads: the dwa inputs and the combiner's wire
xwt1 t1 0 cparasitic c=30f
xwt2 t2 0 cparasitic c=30f
xwt3 t3 0 cparasitic c=30f
xwt4 t4 0 cparasitic c=30f
xwt5 t5 0 cparasitic c=30f
xwt6 t6 0 cparasitic c=30f
xwt7 t7 0 cparasitic c=30f

.control
set num_threads=1
save u1p u1n strobe t1 t2 t3 t4 t5 t6 t7
let steps = 7
let cycles = 2 * 7 * steps
let stop = start_value + (cycles + 1) * period_value
tran 50p $&stop 0 0.1n

* the strobe's phase from its first rise after the staircase starts; the clock is exact, so every later
* strobe follows at whole periods
let half = supply / 2
meas tran strobe_first when v(strobe)=$&half rise=1 td=$&start_value
let phase = strobe_first - start_value

* input just before each strobe, decisions half a cycle later
let level = vector(cycles)
let decided = vector(7 * cycles)
let n = 0
while n < cycles
  let at = start_value + n * period_value + phase - 50p
  let seen = at + period_value / 2
  meas tran held_p find v(u1p) at=$&at
  meas tran held_n find v(u1n) at=$&at
  let level[n] = held_p - held_n
  let k = 0
  while k < 7
    let index = k + 1
    meas tran latched find v(t$&index) at=$&seen
    let decided[7 * n + k] = latched gt half
    let k = k + 1
  end
  let n = n + 1
end

* first change in each comparator's own segment, upwards (0 to 1) and downwards (1 to 0); a comparator that
* does not change there leaves no trip and the bench no figure; each trip is the midpoint of the two
* inputs, about 3.4 mV apart, on either side of the change
let found = 0
let worst = 0
let k = 0
while k < 7
  let index = k + 1
  let nominal = (index - 4) * 0.075
  let direction = 0
  while direction < 2
    let first = (k + direction * (13 - 2 * k)) * steps
    let want = 1 - direction
    let hit = 0
    let trip = 0
    let j = 1
    while j < steps
      let here = first + j
      if hit = 0
        if decided[7 * here + k] = want
          if decided[7 * (here - 1) + k] = 1 - want
            let trip = (level[here] + level[here - 1]) / 2
            let hit = 1
          end
        end
      end
      let j = j + 1
    end
    if hit = 1
      let found = found + 1
      let trip_mv = 1000 * trip
      let error_mv = 1000 * (trip - nominal)
      echo "comparator $&index, direction $&direction: trip $&trip_mv mV, error $&error_mv mV"
      if abs(error_mv) > worst
        let worst = abs(error_mv)
      end
    else
      echo "comparator $&index, direction $&direction: no trip within 12 mV of the nominal threshold"
    end
    let direction = direction + 1
  end
  let k = k + 1
end

if found = 14
  let threshold_error_mv = worst
  print threshold_error_mv
else
  echo "trip points found: $&found of 14, so no figure"
end
.endc

.end

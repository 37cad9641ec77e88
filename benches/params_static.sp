ladder thresholds and one capacitor unit for the model

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ladder.spice

.param vdd=1.2
* the array's unit as drawn
.param unit_w=5.8u
.param unit_l=5.8u

* the ladder on the bench references
vrefp refp_s 0 0.9
rrefp refp_s refp 10
vrefn refn_s 0 0.3
rrefn refn_s refn 10
xladder refp refn vcmi tap5 tap6 tap7 tap8 tap9 tap10 tap11 0 ladder

* one unit, its charge current at 1 MHz
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w={unit_w} l={unit_l}

.control
set num_threads=1
op
* comparator i of stage one compares u1 with tap(4 + i) - tap(12 - i), comparator j of stage two
* u2 with tap(6 + j) - tap(10 - j)
let thr = 0
foreach i 1 2 3 4 5 6 7
  let upper = 4 + $i
  let lower = 12 - $i
  set upper = "$&upper"
  set lower = "$&lower"
  let thr = v(tap{$upper}) - v(tap{$lower})
  echo "thr1 = $&thr"
end
foreach j 1 2 3
  let upper = 6 + $j
  let lower = 10 - $j
  set upper = "$&upper"
  set lower = "$&lower"
  let thr = v(tap{$upper}) - v(tap{$lower})
  echo "thr2 = $&thr"
end
let level = v(vcmi)
echo "vcmi_v = $&level"

ac lin 1 1e6 1e6
let cu = abs(imag(i(vunit)))/(2*pi*1e6)
echo "cu_f = $&cu"
.endc

.end

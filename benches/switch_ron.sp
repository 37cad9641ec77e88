switch on-resistance

.include ../cells/bootswitch.spice

vsupply vdd 0 {vdd}

* bootstrapped switch: the input side driven through 50 ohm, cs2 on the capacitor side
vin in_source 0 0.6
rin in_source a 50
xwa a 0 cparasitic c=20f
xdut a b on onb vdd 0 bootswitch
xcs2 b 0 cap_cmim w=23.2u l=23.2u
xwb b 0 cparasitic c=20f
itest 0 b pwl(0 0 20n 0 20.5n 10u 30n 10u 30.5n 0)

* on from 10 ns, after the capacitor has charged, to 32 ns
von on_source 0 pwl(0 0 10n 0 10.1n {vdd} 32n {vdd} 32.1n 0)
ron on_source on 50
vonb onb_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 32n 0 32.1n {vdd})
ronb onb_source onb 50
xwon on 0 cparasitic c=10f
xwonb onb 0 cparasitic c=10f

* plain switches, 10 ua through each, gates at the rails
vvcmi vcmi_source 0 0.34
rvcmi vcmi_source s1 100
xplain1 s1 vdd d1 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
i1 0 d1 10u
vsum sum_source 0 0.25
rsum sum_source s2 100
xplain2 s2 vdd d2 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
i2 0 d2 10u
vrefn refn_source 0 0.3
rrefn refn_source s3 10
xplain3 s3 vdd d3 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
i3 0 d3 10u
xplain5 s3 vdd d5 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
i5 0 d5 10u
vrefp refp_source 0 0.9
rrefp refp_source s4 10
xplain4 s4 0 d4 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
i4 d4 0 10u

.control
* one thread a run, as in the conversion deck
set num_threads=1
save a b on onb s1 d1 s2 d2 s3 d3 s4 d4 d5
+ xdut.top xdut.bottom

* bootstrapped switch from 0.3 to 0.9 v, 10 ua stepped through it
let level = 0.3
let step = 0
while step < 7
  if step > 0
    destroy all
  end
  let level = 0.3 + 0.1 * step
  alter vin dc = $&level
  tran 20p 40n
  let drop = v(b) - v(a)
  meas tran before find drop at=19.5n
  meas tran after find drop at=29.5n
  let ron_boot_ohm = (after - before) / 10u
  print ron_boot_ohm
  let step = step + 1
end

* plain switches, from the last run
let last = length(time) - 1
let ron_plain_ohm = (v(d1)[last] - v(s1)[last]) / 10u
print ron_plain_ohm
let ron_plain_ohm = (v(d2)[last] - v(s2)[last]) / 10u
print ron_plain_ohm
let ron_plain_ohm = (v(d3)[last] - v(s3)[last]) / 10u
print ron_plain_ohm
let ron_plain_ohm = (v(s4)[last] - v(d4)[last]) / 10u
print ron_plain_ohm
let ron_plain_ohm = (v(d5)[last] - v(s3)[last]) / 10u
print ron_plain_ohm

* worst voltage across the bootstrap capacitor over the 0.9 v cycle; the gate oxides are judged by
* the oxide bench, on the clock generator's own edges
let cboot_v = vecmax(abs(v(xdut.top) - v(xdut.bottom)))
print cboot_v
.endc

.end

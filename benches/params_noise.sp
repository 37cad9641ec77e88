integrator output noise in the integration phase, from .noise (an estimate)

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/bias.spice
.include ../cells/dac_unit.spice

.param vdd=1.2
.param mode_b=0
* int1: 30 fingers, cs 8, ci 16, dac 9 units, summing nodes near 0.355 V; int2: 20, 16, 16, 9, 0.35 V
.param fingers=30
.param cs_units=8
.param ci_units=16
.param dac_units=9
.param unit_w=5.8u
.param unit_l=5.8u
.param summing=0.355

* amplifier as the circuit biases it, cmfb clocks held in p2
vsup vdd 0 {vdd}
ib 0 ibias dc 10u
vmode mode_src 0 {mode_b*vdd}
rmode mode_src mode_b 1k noisy=0
xbias ibias mode_b vbp vbpc vbnc vbn vdd 0 bias
xota xn xp outp outn cmc vbp vbpc vbnc vdd 0 ota fingers={fingers}
xcmfb outp outn cmc vcm vbn lo hi hi lo vdd 0 cmfb
vhi hi 0 {vdd}
vlo lo 0 0

* bench references
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 100 noisy=0
vrefn refn_src 0 0.3
rrefn refn_src refn 10 noisy=0
vrefp refp_src 0 0.9
rrefp refp_src refp 10 noisy=0

* integrating capacitors and, through the p2 switches, the sampling capacitors on refn and the dac
* units at rest, half on refp and half on refn. The p2 gates are held at vdd.
xcip xp outp cap_cmim w={unit_w} l={unit_l} m={ci_units}
xcin xn outn cap_cmim w={unit_w} l={unit_l} m={ci_units}
xtp tp vdd xp 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xtn tn vdd xn 0 sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u
xcsp tp bp cap_cmim w={unit_w} l={unit_l} m={cs_units}
xcsn tn bn cap_cmim w={unit_w} l={unit_l} m={cs_units}
xbp bp vdd refn 0 sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xbn bn vdd refn 0 sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xdp tp lo refp refn vdd 0 dac_unit m={dac_units}
xdn tn hi refp refn vdd 0 dac_unit m={dac_units}

* comparator inputs and wiring on each output, switch junctions and wiring on each summing node
xlp outp 0 cparasitic c=100f
xln outn 0 cparasitic c=100f
xwp xp 0 cparasitic c=20f
xwn xn 0 cparasitic c=20f

* dc levels: the summing nodes through 1 Gohm and the outputs to them through 100 Gohm, noiseless, since only
* the amplifier is wanted. The capacitors set the noise gain from about 1 kHz up. The input pair's gate current
* pins the summing nodes near 0.75 V through 100 Gohm, and still moves them some millivolts through 1 Gohm,
* so the source level is corrected below.
vsum sum_src 0 {summing} ac 0
vtarget target 0 {summing}
rdcp xp sum_src 1e9 noisy=0
rdcn xn sum_src 1e9 noisy=0
rfbp outp xp 1e11 noisy=0
rfbn outn xn 1e11 noisy=0

* dc equivalent of the switched-capacitor cmfb, as in ota_dc
rcmp outp mid 1e8 noisy=0
rcmn outn mid 1e8 noisy=0
vhold mid ref dc 0.2
rcmc ref cmc 1e6 noisy=0

.control
set num_threads=1
let source = 0
let hold = 0
op
let source = v(target)
let hold = v(vcm) - v(vbn)
set holdv = "$&hold"
alter vhold dc = $holdv
repeat 4
  let source = source + v(target) - (v(xp) + v(xn))/2
  set sourcev = "$&source"
  alter vsum dc = $sourcev
  op
  let hold = v(vcm) - v(vbn) - 5.1e7*i(vhold)
  set holdv = "$&hold"
  alter vhold dc = $holdv
end
op
let out_cm = (v(outp) + v(outn))/2
let out_d = v(outp) - v(outn)
let sum_cm = (v(xp) + v(xn))/2
echo "operating point (V): outputs $&out_cm common, $&out_d differential, summing nodes $&sum_cm"

* the spectra of every device's parts, for integration outside; the integrated plot is dropped, since its
* totals are wrong with these device models
noise v(outp,outn) vsum dec 20 1e4 1e11 1
destroy $curplot
echo "spectra from $curplot"
set filetype=ascii
write params_noise.raw
.endc

.end

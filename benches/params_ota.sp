ota static transfer for the model: differential input that holds each differential output, and dc gain

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota.spice
.include ../cells/bias.spice

.param vdd=1.2
.param mode_b=0
* 30 is int1's amplifier, 20 int2's; summing nodes near 0.355 V in int1 and 0.35 V in int2
.param fingers=30
.param summing=0.355

vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
ib 0 ibias dc 10u
vmode mode_src 0 {mode_b*vdd}
rmode mode_src mode_b 1k
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 100
vtarget target 0 {summing}

xbias ibias mode_b vbp vbpc vbnc vbn vddb 0 bias
xdut inp inn outp outn cmc vbp vbpc vbnc vddo 0 ota fingers={fingers}

* the feedback and the dc equivalent of the cmfb of ota_dc
vsp srcp 0 dc -0.1 ac 0.5
vsn srcn 0 dc -0.1 ac -0.5
rinp srcp inn 1e8
rinn srcn inp 1e8
rfp outp inn 1e8
rfn outn inp 1e8
rcmp outp outmid 1e8
rcmn outn outmid 1e8
vhold outmid cmref dc 0.2
rcmc cmref cmc 1e6

.control
set num_threads=1
let hold = 0
let src_cm = 0
let src_d = 0
let src_p = 0
let src_n = 0
let cm_hold = 0
let pass = 0
let in_cm = 0
let in_d = 0
let out_cm = 0
let out_d = 0
let vic = 0
let gain = 0
let cin = 0

op
let vic = v(target)
let hold = v(vcm) - v(vbn)

* output common mode at vcm, inputs at the summing level, outputs from -0.5 to 0.5 V
foreach vod -0.5 -0.4375 -0.375 -0.3125 -0.25 -0.1875 -0.125 -0.0625 0 0.0625 0.125 0.1875 0.25 0.3125 0.375 0.4375 0.5
  let src_cm = 2*vic - 0.6
  let src_d = $vod
  let cm_hold = hold
  let pass = 0
  while pass < 4
    let src_p = src_cm - src_d/2
    let src_n = src_cm + src_d/2
    set vspv = "$&src_p"
    set vsnv = "$&src_n"
    set holdv = "$&cm_hold"
    alter vsp dc = $vspv
    alter vsn dc = $vsnv
    alter vhold dc = $holdv
    op
    let in_cm = (v(inp) + v(inn))/2
    let out_cm = (v(outp) + v(outn))/2
    let out_d = v(outp) - v(outn)
    let src_cm = src_cm + 2*(vic - in_cm) - (0.6 - out_cm)
    let src_d = src_d + $vod - out_d
    let cm_hold = cm_hold + 0.6 - out_cm
    let pass = pass + 1
  end
  let in_d = v(inp) - v(inn)
  echo "curve $&out_d $&in_d"

  * gain and the input device's gate capacitance at the middle of the swing
  if $vod = 0
    let cin = @n.xdut.xm1.nsg13_lv_pmos[cgg]
    echo "cin_f = $&cin"
    ac lin 1 1 1
    let gain = db(abs((v(outp) - v(outn))/(v(inp) - v(inn))))
    echo "gain_db = $&gain"
  end
end
.endc

.end

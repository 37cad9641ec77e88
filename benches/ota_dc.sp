ota dc gain over the output swing and vds headroom of every device

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota.spice
.include ../cells/bias.spice

.param vdd=1.2
.param mode_b=0
* 30 is int1's amplifier, 20 int2's
.param fingers=30

* supplies, one source for the ota and one for the bias block
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
ib 0 ibias dc 10u
vmode mode_src 0 {mode_b*vdd}
rmode mode_src mode_b 1k
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 100

xbias ibias mode_b vbp vbpc vbnc vbn vddb 0 bias
xdut inp inn outp outn cmc vbp vbpc vbnc vddo 0 ota fingers={fingers}

* inverting feedback of equal 100 Mohm resistors: the output differential follows the source
* differential, and the inputs sit halfway between the source and output common modes
vsp srcp 0 dc -0.1 ac 0.5
vsn srcn 0 dc -0.1 ac -0.5
rinp srcp inn 1e8
rinn srcn inp 1e8
rfp outp inn 1e8
rfn outn inp 1e8

* output common mode: dc equivalent of the switched-capacitor cmfb. The refresh capacitors hold
* vcm - vbn across the sense capacitors, so a source between the output midpoint and cmc sets the
* output common mode. 100 Mohm legs keep the differential load negligible.
rcmp outp outmid 1e8
rcmn outn outmid 1e8
vhold outmid cmref dc 0.2
rcmc cmref cmc 1e6

.control
* one thread a run, as in the conversion deck
set num_threads=1
* working vectors, made before the first analysis so that they live in the const plot and outlast
* every op and ac plot
let gain_worst = 1e9
let gain_vcm = 1e9
let margin_worst = 1e9
let device_worst = vector(13)*0 + 1e9
let hold = 0
let src_cm = 0
let src_d = 0
let src_p = 0
let src_n = 0
let cm_hold = 0
let pass = 0
let in_cm = 0
let out_cm = 0
let out_d = 0
let index = 0
let margin = 0
let point_margin = 0
let gain = 0
set gain_where = "none"
set margin_where = "none"

op
let hold = v(vcm) - v(vbn)
set holdv = "$&hold"
alter vhold dc = $holdv

* supply currents at the middle of the swing, inputs near 0.36 V, from a short transient
alter vsp dc = 0.12
alter vsn dc = 0.12
tran 1n 200n
meas tran iota avg i(vddo) from=100n to=200n
meas tran ibias avg i(vddb) from=100n to=200n
let idd_ota_ua = -1e6*iota
let idd_bias_ua = -1e6*ibias
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_bias_ua = $&idd_bias_ua"

* output common mode against vcm at the end of the same transient. Since vhold keeps vcm - vbn between
* the outputs and cmc, this is the offset of vbn from the sink gate that balances the ota.
let last = length(v(outp)) - 1
let cm_offset_mv = 1000*((v(outp)[last] + v(outn)[last])/2 - v(vcm)[last])
echo "cm_offset_mv = $&cm_offset_mv"

* input common modes of both summing nodes at the end of integration and in p1, output common modes
* about the end of integration, +-0.2 V per side
foreach vocm 0.55 0.6 0.65
  foreach vic 0.2 0.25 0.355 0.5
    foreach vod -0.4 -0.2 0 0.2 0.4

      * first guess from the ideal feedback, then one correction from its own operating point; the
      * output common mode moves the inputs by half its step, so the source takes that out
      let src_cm = 2*$vic - $vocm
      let src_d = $vod
      let cm_hold = hold + $vocm - 0.6
      let pass = 0
      while pass < 2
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
        let src_cm = src_cm + 2*($vic - in_cm) - ($vocm - out_cm)
        let src_d = src_d + $vod - out_d
        let cm_hold = cm_hold + $vocm - out_cm
        let pass = pass + 1
      end

      * vds - vdsat of every device
      let index = 0
      let point_margin = 1e9
      set point_device = "none"
      foreach dev xtail xm1 xm2 xm3 xm4 xm5 xm6
        let margin = 1000*(@n.xdut.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.nsg13_lv_pmos[vdss])
        if margin < device_worst[index]
          let device_worst[index] = margin
        end
        if margin < point_margin
          let point_margin = margin
          set point_device = $dev
        end
        let index = index + 1
      end
      foreach dev xm7 xm8 xm9 xm10 xm11 xm12
        let margin = 1000*(@n.xdut.{$dev}.nsg13_hv_nmos[vds] - @n.xdut.{$dev}.nsg13_hv_nmos[vdss])
        if margin < device_worst[index]
          let device_worst[index] = margin
        end
        if margin < point_margin
          let point_margin = margin
          set point_device = $dev
        end
        let index = index + 1
      end
      set where = "input cm $&in_cm, output cm $&out_cm, output $&out_d"
      if point_margin < margin_worst
        let margin_worst = point_margin
        set margin_where = "$point_device at $where"
      end

      ac lin 1 1 1
      let gain = db(abs((v(outp) - v(outn))/(v(inp) - v(inn))))
      if gain < gain_worst
        let gain_worst = gain
        set gain_where = "$where"
      end

      * the first sweep's points, output common mode at vcm and inputs at 0.25 and 0.5 V
      if $vocm = 0.6
        if $vic <> 0.2
          if $vic <> 0.355
            if gain < gain_vcm
              let gain_vcm = gain
            end
          end
        end
      end
      echo "point (V): $where; gain $&gain dB, least vds margin $&point_margin mV ($point_device)"
    end
  end
end

* worst figures and the device and point that set them
echo "vds_margin_mv = $&margin_worst"
echo "least vds margin $&margin_worst mV: $margin_where (V)"
echo "gain_db = $&gain_worst"
echo "least gain $&gain_worst dB: at $gain_where (V)"
echo "gain_vcm_db = $&gain_vcm"
let index = 0
foreach dev xtail xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12
  let margin = device_worst[index]
  echo "vds_margin_{$dev}_mv = $&margin"
  let index = index + 1
end
.endc

.end

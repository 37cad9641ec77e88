ota dc gain over the output swing and vds headroom of every device

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota.spice
.include ../cells/bias.spice

.param vdd=1.2
.param mode_b=0

* supplies, one source for the ota and one for the bias block
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
ib 0 ibias dc 10u
vmode mode_src 0 {mode_b*vdd}
rmode mode_src mode_b 1k
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 100

xbias ibias mode_b vbp vbpc vbnc vbn vddb 0 bias
xdut inp inn outp outn cmc vbp vbpc vbnc vddo 0 ota

* inverting feedback of equal 100 Mohm resistors forces the output differential, and the source
* common mode of 2*vic - 0.6 puts the ota inputs at vic
vsp srcp 0 dc -0.1 ac 0.5
vsn srcn 0 dc -0.1 ac -0.5
rinp srcp inn 1e8
rinn srcn inp 1e8
rfp outp inn 1e8
rfn outn inp 1e8

* output common mode: dc equivalent of the switched-capacitor cmfb. The refresh capacitors hold
* vcm - vbn across the sense capacitors, so a source of vcm - vbn stands between the output
* midpoint and cmc. 100 Mohm legs keep the differential load negligible; the drop of the sink
* gate leakage across them is added back to the source after each op.
rcmp outp outmid 1e8
rcmn outn outmid 1e8
vhold outmid cmref dc 0.2
rcmc cmref cmc 1e6

.control
op
let hold = v(vcm) - v(vbn)
repeat 3
  set holdv = "$&hold"
  alter vhold dc = $holdv
  op
  let hold = v(vcm) - v(vbn) - 5.1e7*i(vhold)
end
set holdv = "$&hold"
alter vhold dc = $holdv

* supply currents at the middle of the swing, input at 0.36 V, from a short transient
alter vsp dc = 0.12
alter vsn dc = 0.12
tran 1n 200n
meas tran iota avg i(vddo) from=100n to=200n
meas tran ibias avg i(vddb) from=100n to=200n
let idd_ota_ua = -1e6*iota
let idd_bias_ua = -1e6*ibias
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_bias_ua = $&idd_bias_ua"

foreach vic 0.25 0.5
  foreach vod -0.404 -0.202 0 0.202 0.404
    let vsrc_cm = 2*$vic - 0.6
    let vsrc_p = vsrc_cm - $vod/2
    let vsrc_n = vsrc_cm + $vod/2
    set vspv = "$&vsrc_p"
    set vsnv = "$&vsrc_n"
    alter vsp dc = $vspv
    alter vsn dc = $vsnv
    op
    let vout_mv = 1000*(v(outp) - v(outn))
    let vin_cm = (v(inp) + v(inn))/2
    let vout_cm = (v(outp) + v(outn))/2
    echo "point vic $vic vod $&vout_mv mV, input cm $&vin_cm, output cm $&vout_cm"
    if abs($vod) > 0.3
      foreach dev xtail xm1 xm2 xm3 xm4 xm5 xm6
        let vds_margin_mv = 1000*(@n.xdut.{$dev}.nsg13_lv_pmos[vds] - @n.xdut.{$dev}.nsg13_lv_pmos[vdss])
        echo "vds_margin_mv = $&vds_margin_mv"
      end
      foreach dev xm7 xm8 xm9 xm10
        let vds_margin_mv = 1000*(@n.xdut.{$dev}.nsg13_lv_nmos[vds] - @n.xdut.{$dev}.nsg13_lv_nmos[vdss])
        echo "vds_margin_mv = $&vds_margin_mv"
      end
    end
    ac lin 1 1 1
    let gain_db = db(abs((v(outp) - v(outn))/(v(inp) - v(inn))))
    echo "gain_db = $&gain_db"
  end
end
.endc

.end

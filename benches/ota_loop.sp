ota loop gain of both integrators in both phases, differential and common mode

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/bias.spice

.param vdd=1.2
.param mode_b=0

* the loop is broken at each ota output (oap, oan) ahead of its whole load (olp, oln): a series
* voltage probe and a shunt current probe per side, driven in anti-phase for the differential loop
* and in phase for the common-mode loop (Middlebrook's double injection)

* one integrator's amplifier: bias block, ota and cmfb with the phase clocks held at dc levels
.subckt loopcore sa sb oap oan olp oln cmc vbn ck1 ck1b ck2 ck2b mode_b vcm vdd fingers=20
ib 0 ibias dc 10u
xbias ibias mode_b vbp vbpc vbnc vbn vdd 0 bias
xota sa sb oap oan cmc vbp vbpc vbnc vdd 0 ota fingers={fingers}
xcmfb olp oln cmc vcm vbn ck1 ck1b ck2 ck2b vdd 0 cmfb
.ends loopcore

* bench sources
vsup vdd 0 {vdd}
vmode mode_src 0 {mode_b*vdd}
rmode mode_src mode_b 1k
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 100
vvrefn refn_src 0 0.3
rvrefn refn_src refn 10
vsum1 sum1 0 0.36
vsum2 sum2 0 0.25
vhi hi_src 0 {vdd}
rhi hi_src hi 50
rlo lo 0 50

* switch on-resistances: top-plate nmos 400 ohm, bootstrapped switch 800 ohm, each dac unit 1 kohm
* (nine in parallel). Comparator inputs and wiring are 100 fF per output, and each summing node
* carries 20 fF of switch junctions and wiring. Every summing node reaches its dc level through
* 100 Mohm, and every output reaches the opposite summing node through 10 Gohm.

* case 1: int1 in p2 (integration), Ci1 = 16, Cs1 = 8, dac 9 units
x1 sa1 sb1 oap1 oan1 olp1 oln1 cmc1 vbn1 lo hi hi lo mode_b vcm vdd loopcore fingers=30
xci1p olp1 sb1 cap_cmim w=5.8u l=5.8u m=16
xci1n oln1 sa1 cap_cmim w=5.8u l=5.8u m=16
rts1p sb1 ts1p 400
rts1n sa1 ts1n 400
xcs1p ts1p bs1p cap_cmim w=5.8u l=5.8u m=8
xcs1n ts1n bs1n cap_cmim w=5.8u l=5.8u m=8
rbs1p bs1p refn 800
rbs1n bs1n refn 800
rtd1p sb1 td1p 400
rtd1n sa1 td1n 400
xcd1p td1p bd1p cap_cmim w=5.8u l=5.8u m=9
xcd1n td1n bd1n cap_cmim w=5.8u l=5.8u m=9
rbd1p bd1p refn 111
rbd1n bd1n refn 111
xcs1a sa1 0 cparasitic c=20f
xcs1b sb1 0 cparasitic c=20f
xld1p olp1 0 cparasitic c=100f
xld1n oln1 0 cparasitic c=100f
rdc1a sa1 sum1 1e8
rdc1b sb1 sum1 1e8
rfb1p olp1 sb1 1e10
rfb1n oln1 sa1 1e10

* case 2: int1 in p1 (hold), Ci1 alone on the summing node, Cs2 = 16 on the output
x2 sa2 sb2 oap2 oan2 olp2 oln2 cmc2 vbn2 hi lo lo hi mode_b vcm vdd loopcore fingers=30
xci2p olp2 sb2 cap_cmim w=5.8u l=5.8u m=16
xci2n oln2 sa2 cap_cmim w=5.8u l=5.8u m=16
rbo2p olp2 bo2p 800
rbo2n oln2 bo2n 800
xcs2p bo2p to2p cap_cmim w=5.8u l=5.8u m=16
xcs2n bo2n to2n cap_cmim w=5.8u l=5.8u m=16
rto2p to2p sum1 400
rto2n to2n sum1 400
xcs2a sa2 0 cparasitic c=20f
xcs2b sb2 0 cparasitic c=20f
xld2p olp2 0 cparasitic c=100f
xld2n oln2 0 cparasitic c=100f
rdc2a sa2 sum1 1e8
rdc2b sb2 sum1 1e8
rfb2p olp2 sb2 1e10
rfb2n oln2 sa2 1e10

* case 3: int2 in p2 (integration), Ci2 = 16, Cs2 = 16, dac 9 units
x3 sa3 sb3 oap3 oan3 olp3 oln3 cmc3 vbn3 lo hi hi lo mode_b vcm vdd loopcore
xci3p olp3 sb3 cap_cmim w=5.8u l=5.8u m=16
xci3n oln3 sa3 cap_cmim w=5.8u l=5.8u m=16
rts3p sb3 ts3p 400
rts3n sa3 ts3n 400
xcs3p ts3p bs3p cap_cmim w=5.8u l=5.8u m=16
xcs3n ts3n bs3n cap_cmim w=5.8u l=5.8u m=16
rbs3p bs3p refn 800
rbs3n bs3n refn 800
rtd3p sb3 td3p 400
rtd3n sa3 td3n 400
xcd3p td3p bd3p cap_cmim w=5.8u l=5.8u m=9
xcd3n td3n bd3n cap_cmim w=5.8u l=5.8u m=9
rbd3p bd3p refn 111
rbd3n bd3n refn 111
xcs3a sa3 0 cparasitic c=20f
xcs3b sb3 0 cparasitic c=20f
xld3p olp3 0 cparasitic c=100f
xld3n oln3 0 cparasitic c=100f
rdc3a sa3 sum2 1e8
rdc3b sb3 sum2 1e8
rfb3p olp3 sb3 1e10
rfb3n oln3 sa3 1e10

* case 4: int2 in p1 (hold), Ci2 alone, comparators only on the output
x4 sa4 sb4 oap4 oan4 olp4 oln4 cmc4 vbn4 hi lo lo hi mode_b vcm vdd loopcore
xci4p olp4 sb4 cap_cmim w=5.8u l=5.8u m=16
xci4n oln4 sa4 cap_cmim w=5.8u l=5.8u m=16
xcs4a sa4 0 cparasitic c=20f
xcs4b sb4 0 cparasitic c=20f
xld4p olp4 0 cparasitic c=100f
xld4n oln4 0 cparasitic c=100f
rdc4a sa4 sum2 1e8
rdc4b sb4 sum2 1e8
rfb4p olp4 sb4 1e10
rfb4n oln4 sa4 1e10

* probes
vprp1 olp1 oap1 dc 0 ac 1
vprn1 oln1 oan1 dc 0 ac 1 180
iprp1 0 oap1 dc 0 ac 0
iprn1 0 oan1 dc 0 ac 0 180
vprp2 olp2 oap2 dc 0 ac 1
vprn2 oln2 oan2 dc 0 ac 1 180
iprp2 0 oap2 dc 0 ac 0
iprn2 0 oan2 dc 0 ac 0 180
vprp3 olp3 oap3 dc 0 ac 1
vprn3 oln3 oan3 dc 0 ac 1 180
iprp3 0 oap3 dc 0 ac 0
iprn3 0 oan3 dc 0 ac 0 180
vprp4 olp4 oap4 dc 0 ac 1
vprn4 oln4 oan4 dc 0 ac 1 180
iprp4 0 oap4 dc 0 ac 0
iprn4 0 oan4 dc 0 ac 0 180

* dc equivalent of each switched-capacitor cmfb: vcm - vbn between the output midpoint and cmc,
* corrected for the sink gate leakage across the 100 Mohm legs (see ota_dc)
rcmp1 olp1 mid1 1e8
rcmn1 oln1 mid1 1e8
vhold1 mid1 ref1 dc 0.2
rcmc1 ref1 cmc1 1e6
rcmp2 olp2 mid2 1e8
rcmn2 oln2 mid2 1e8
vhold2 mid2 ref2 dc 0.2
rcmc2 ref2 cmc2 1e6
rcmp3 olp3 mid3 1e8
rcmn3 oln3 mid3 1e8
vhold3 mid3 ref3 dc 0.2
rcmc3 ref3 cmc3 1e6
rcmp4 olp4 mid4 1e8
rcmn4 oln4 mid4 1e8
vhold4 mid4 ref4 dc 0.2
rcmc4 ref4 cmc4 1e6

.control
* one thread a run, as in the conversion deck
set num_threads=1
op
foreach k 1 2 3 4
  let hold = v(vcm) - v(vbn{$k})
  set holdv = "$&hold"
  alter vhold{$k} dc = $holdv
end
repeat 3
  op
  foreach k 1 2 3 4
    let hold = v(vcm) - v(vbn{$k}) - 5.1e7*i(vhold{$k})
    set holdv = "$&hold"
    alter vhold{$k} dc = $holdv
  end
end

* the negative side's probes run at 180 degrees for the differential loop, then at 0
foreach nphase 180 0
  foreach k 1 2 3 4
    alter @vprn{$k}[acphase] = $nphase
    alter @iprn{$k}[acphase] = $nphase
  end

  * voltage injection
  foreach k 1 2 3 4
    alter @vprp{$k}[acmag] = 1
    alter @vprn{$k}[acmag] = 1
    alter @iprp{$k}[acmag] = 0
    alter @iprn{$k}[acmag] = 0
  end
  ac dec 40 1e4 1e10
  foreach k 1 2 3 4
    let tv{$k} = -v(oap{$k})/v(olp{$k})
  end
  set vplot = "$curplot"

  * current injection
  foreach k 1 2 3 4
    alter @vprp{$k}[acmag] = 0
    alter @vprn{$k}[acmag] = 0
    alter @iprp{$k}[acmag] = 1
    alter @iprn{$k}[acmag] = 1
  end
  ac dec 40 1e4 1e10
  foreach k 1 2 3 4
    let ti = (1 + i(vprp{$k}))/(-i(vprp{$k}))
    let tv = {$vplot}.tv{$k}
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    * a measure that fails leaves these values, which fail the rows
    let ugf = 0
    let phu = -180
    meas ac ugf when tmag=1 fall=1
    meas ac phu find tph when tmag=1 fall=1
    let margin = 180 + phu
    let fu = ugf/1e6
    if $nphase = 180
      echo "case $k differential"
      echo "pm_deg = $&margin"
      echo "ugf_mhz = $&fu"
    else
      echo "case $k common mode"
      echo "cm_pm_deg = $&margin"
      echo "cm_ugf_mhz = $&fu"
    end
  end
end
.endc

.end

ota in the block's loop, small differential and common-mode steps
* the loop of benches/ota.sp with stepped sources, chopper held in phase 1

vdd vdd 0 {vdd}
vss vss 0 0
viref vref 0 {vdd}
iref vref iref 1u
xbias iref vbp vbpc vbn vbnc vcmref vdd vss bias

* differential step of 0.1 mV at 21 us, about 10 mV at the outputs
vcm cm 0 0.2
vinp sp cm dc 0 pwl(0 0 21u 0 21.01u 50u)
vinn cm sn dc 0 pwl(0 0 21u 0 21.01u 50u)
rsp sp a 1k
rsn sn b 1k
xsw a b c d vdd vss vss input_chopper

* feedback network
xgain c d ginn ginp fbp fbn vdd vss gain_resistors

* common-mode step of 1 mV at 1 us at the OTA's reference, about 8 mV at the outputs
* the reference is stepped, not the outputs driven, because the margin relation holds for tracking and not for a rejected load
vcmstep vcmota vcmref dc 0 pwl(0 0 1u 0 1.01u 1m)
vtest ginp otainp dc 0 ac 0
xota otainp ginn ota_outp ota_outn senp senn vbp vbpc vbn vbnc vcmota vdd vss ota

* loop-gain probes of the bench, idle here
vdp fbp ota_outp dc 0 ac 0
idp 0 fbp dc 0 ac 0
vdn fbn ota_outn dc 0 ac 0
idn 0 fbn dc 0 ac 0
vcp senp ota_outp dc 0 ac 0
icp 0 senp dc 0 ac 0
vcn senn ota_outn dc 0 ac 0
icn 0 senn dc 0 ac 0

* output chopper, filter and load
xoc ota_outp ota_outn fp fn vdd vss vss vdd vdd vss output_chopper
xfilter fp fn midp midn filtp filtn vss output_filter
cloadp filtp 0 2p
cloadn filtn 0 2p

.nodeset v(ota_outp)={vdd/2} v(ota_outn)={vdd/2} v(xota.xp)={0.4*vdd} v(xota.xn)={0.4*vdd}
+ v(xota.fp)={0.23*vdd} v(xota.fn)={0.23*vdd} v(xota.tail)={0.6*vdd} v(xota.vtc)={0.5*vdd} v(xota.cms)={vdd/8}
+ v(xota.yp)={0.76*vdd} v(xota.yn)={0.76*vdd} v(xota.etail)={0.57*vdd} v(xota.ea)={0.36*vdd} v(xota.eb)={0.36*vdd}
+ v(xota.xc)={0.21*vdd} v(xota.stail)={0.54*vdd} v(xota.sd)={0.3*vdd} v(xota.sint)={0.33*vdd}
+ v(iref)={0.48*vdd} v(vbp)={0.55*vdd} v(vbpc)={0.22*vdd} v(vbn)={0.52*vdd} v(vbnc)={0.61*vdd} v(vcmref)={vdd/8}
+ v(fp)={vdd/2} v(fn)={vdd/2} v(midp)={vdd/2} v(midn)={vdd/2} v(filtp)={vdd/2} v(filtn)={vdd/2}
+ v(c)=0.2 v(d)=0.2 v(ginn)=0.2 v(ginp)=0.2 v(otainp)=0.2

.control
set filetype=ascii

* the default reltol lets the error control allow about 0.6 mV at outputs near 0.6 V
option reltol=1e-5
tran 10n 81u 0 10n
write step.raw v(ota_outp) v(ota_outn)
let points = length(time)
echo "step_points = $&points"
.endc

.end

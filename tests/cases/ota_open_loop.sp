ota in the block's loop, differential loop opened at the OTA's inputs for AC
* the loop of benches/ota.sp, chopper held in phase 1
* inductors close the loop at DC and capacitors drive the gates at AC, so the operating point and the
* output's load of R1, R2, the output chopper and the filter are those of the closed loop
* the network is then no longer loaded by the gate capacitance, which the loop-gain check allows for

vdd vdd 0 {vdd}
vss vss 0 0
viref vref 0 {vdd}
iref vref iref 1u
xbias iref vbp vbpc vbn vbnc vcmref vdd vss bias

* source held at 0.2 V common mode
vcm cm 0 0.2
vinp sp cm dc 0
vinn cm sn dc 0
rsp sp a 1k
rsn sn b 1k
xsw a b c d vdd vss vss input_chopper

* feedback network
xgain c d ginn ginp fbp fbn vdd vss gain_resistors

* loop break and differential drive
vtest ginp otainp dc 0 ac 0
lbreakp otainp gatep 1e9
lbreakn ginn gaten 1e9
cdrivep gatep drivep 1
cdriven gaten driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180
xota gatep gaten ota_outp ota_outn senp senn vbp vbpc vbn vbnc vcmref vdd vss ota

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

* feedback resistances from the positive half's current at the operating point
op
let current = -i(vdp)
let r1 = (v(ginn) - v(c))/current
let r2 = (v(fbp) - v(ginn))/current
let switch = (v(c) - v(a))/current
let source = (v(a) - v(sp))/current
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "switch_ohm = $&switch"
echo "source_ohm = $&source"

ac dec 40 10 100meg
write open.raw v(ota_outp) v(ota_outn) v(gatep) v(gaten)
.endc

.end

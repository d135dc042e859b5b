ota in the block's feedback loop, chopper held in phase 1
* the post script titrello.otabench reads the raw files written here and prints the figures

vdd vdd 0 {vdd}
vss vss 0 0
viref vref 0 {vdd}
iref vref iref 1u
xbias iref vbp vbpc vbn vbnc vcmref vdd vss bias

* source: 0.2 V common mode, 1 kohm per input, a slow ramp for the swing run
vcm cm 0 0.2
vinp sp cm dc 0 ac 0.5 pwl(0 0 2m 12m 6m -12m)
vinn cm sn dc 0 ac 0.5
rsp sp a 1k
rsn sn b 1k
xsw a b c d vdd vss vss input_chopper

* R1 and R2 of the design
xgain c d ginn ginp fbp fbn vdd vss gain_resistors

* vtest refers noise and offset to the OTA's input
vtest ginp otainp dc 0 ac 0
xota otainp ginn ota_outp ota_outn senp senn vbp vbpc vbn vbnc vcmref vdd vss ota

* loop-gain probes: differential at R2, common mode at the sense inputs
vdp fbp ota_outp dc 0 ac 0
idp 0 fbp dc 0 ac 0
vdn fbn ota_outn dc 0 ac 0
idn 0 fbn dc 0 ac 0
vcp senp ota_outp dc 0 ac 0
icp 0 senp dc 0 ac 0
vcn senn ota_outn dc 0 ac 0
icn 0 senn dc 0 ac 0

* output chopper, filter and the specification's load
xoc ota_outp ota_outn fp fn vdd vss vss vdd vdd vss output_chopper
xfilter fp fn midp midn filtp filtn vss output_filter
cloadp filtp 0 2p
cloadn filtn 0 2p

* start the operating point near the right one, because the loops also admit false ones; with fewer
* nodes set, Newton settles on a point with the sense node near 1.6 kV at ss with low passives, and gmin
* or source stepping lands on false points on some mismatch samples; the filter and the input side are
* set too, because without them the point at slow_cold had both outputs at 1.75 V
.nodeset v(ota_outp)={vdd/2} v(ota_outn)={vdd/2} v(xota.xp)={0.4*vdd} v(xota.xn)={0.4*vdd}
+ v(xota.fp)={0.23*vdd} v(xota.fn)={0.23*vdd} v(xota.tail)={0.6*vdd} v(xota.vtc)={0.5*vdd} v(xota.cms)={vdd/8}
+ v(xota.yp)={0.76*vdd} v(xota.yn)={0.76*vdd} v(xota.etail)={0.57*vdd} v(xota.ea)={0.36*vdd} v(xota.eb)={0.36*vdd}
+ v(xota.xc)={0.21*vdd} v(xota.stail)={0.54*vdd} v(xota.sd)={0.3*vdd} v(xota.sint)={0.33*vdd}
+ v(iref)={0.48*vdd} v(vbp)={0.55*vdd} v(vbpc)={0.22*vdd} v(vbn)={0.52*vdd} v(vbnc)={0.61*vdd} v(vcmref)={vdd/8}
+ v(fp)={vdd/2} v(fn)={vdd/2} v(midp)={vdd/2} v(midn)={vdd/2} v(filtp)={vdd/2} v(filtn)={vdd/2}
+ v(c)=0.2 v(d)=0.2 v(ginn)=0.2 v(ginp)=0.2 v(otainp)=0.2

.control
set filetype=ascii

op
let supply = (-i(vdd) - i(viref))*1e6
echo "supply_current_ua = $&supply"
* every node, for the post script's bounds
write op.raw all

* closed loop
ac dec 40 1 100meg
write closed.raw v(ota_outp) v(ota_outn) v(otainp) v(ginn)
alter vinp acmag=0
alter vinn acmag=0

* differential loop gain, voltage then current injection
alter vdp acmag=1
alter vdn acmag=1
alter @vdn[acphase]=180
ac dec 40 10 100meg
write loop_dm_v.raw v(fbp) v(fbn) i(vdp) i(vdn)
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter @idn[acphase]=180
ac dec 40 10 100meg
write loop_dm_i.raw v(fbp) v(fbn) i(vdp) i(vdn)
alter idp acmag=0
alter idn acmag=0

* common-mode loop gain
alter vcp acmag=1
alter vcn acmag=1
ac dec 40 10 100meg
write loop_cm_v.raw v(senp) v(senn) i(vcp) i(vcn)
alter vcp acmag=0
alter vcn acmag=0
alter icp acmag=1
alter icn acmag=1
ac dec 40 10 100meg
write loop_cm_i.raw v(senp) v(senn) i(vcp) i(vcn)
alter icp acmag=0
alter icn acmag=0

* gain from the OTA's input to its output, and the noise referred there
alter vtest acmag=1
ac dec 40 1 1meg
write refer.raw v(ota_outp) v(ota_outn)
noise v(ota_outp,ota_outn) vtest dec 20 10 200k 1
setplot previous
write noise.raw all

* swing: a slow ramp of the input, so that each point starts from the last
* reltol of 1e-4 gives the same swing as 1e-5 at the three corners; at 1e-5 the gmin stepping of the
* transient's operating point overflows the resistor body's expression on some mismatch samples
option reltol=1e-4
tran 2u 6m 0 2u
write swing.raw v(ota_outp) v(ota_outn) v(sp) v(sn)
.endc

.end

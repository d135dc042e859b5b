chopper_amp noise: static case with CLK held, .noise at the OTA outputs and at the block outputs
* the post script titrello.noisebench folds the OTA outputs' spectrum into the baseband, adds what
* arises after the demodulator and prints the input-referred density

vdd vdd 0 {vdd}
vss vss 0 0
viref vref 0 {vdd}
iref vref iref 1u
vclk clk 0 0

* 0.2 V common mode and 1 kohm per input
vcm cm 0 0.2
vinp sp cm dc 0 ac 0.5
vinn cm sn dc 0 ac 0.5
rsp sp inp 1k
rsn sn inn 1k

xdut vdd vss inp inn outp outn clk iref chopper_amp
cloadp outp 0 2p
cloadn outn 0 2p

* ngspice gives the res_xhigh_po body no thermal noise, so a current is driven across each resistor
* in turn, and the post script weights the transfer with 4kT/R
ir1a xdut.chopp xdut.sumn dc 0 ac 0
ir1b xdut.chopn xdut.sump dc 0 ac 0
ir2a xdut.ota_outp xdut.sumn dc 0 ac 0
ir2b xdut.ota_outn xdut.sump dc 0 ac 0
irf1p xdut.demp xdut.midp dc 0 ac 0
irf1n xdut.demn xdut.midn dc 0 ac 0
irf2p xdut.midp outp dc 0 ac 0
irf2n xdut.midn outn dc 0 ac 0

* the same resistors, alone, give their resistance at the corner
xgain ga 0 gsum 0 gout 0 vdd 0 gain_resistors
vga ga 0 0.1
vgout gout 0 0.1
vgsum gsum 0 0
xfilter fa 0 fmid 0 fout 0 0 output_filter
vfa fa 0 0.1
vfmid fmid 0 0
vfout fout 0 0.1

* the OTA, the bias, the clock and the input side start near their own points, because the loops
* admit false ones
.nodeset v(xdut.ota_outp)={vdd/2} v(xdut.ota_outn)={vdd/2} v(xdut.xota.xp)={0.4*vdd} v(xdut.xota.xn)={0.4*vdd}
+ v(xdut.xota.fp)={0.23*vdd} v(xdut.xota.fn)={0.23*vdd} v(xdut.xota.tail)={0.6*vdd} v(xdut.xota.vtc)={0.5*vdd}
+ v(xdut.xota.cms)={vdd/8} v(xdut.xota.yp)={0.76*vdd} v(xdut.xota.yn)={0.76*vdd} v(xdut.xota.etail)={0.57*vdd}
+ v(xdut.xota.ea)={0.36*vdd} v(xdut.xota.eb)={0.36*vdd} v(xdut.xota.xc)={0.21*vdd} v(xdut.xota.stail)={0.54*vdd}
+ v(xdut.xota.sd)={0.3*vdd} v(xdut.xota.sint)={0.33*vdd} v(iref)={0.48*vdd} v(xdut.vbp)={0.55*vdd}
+ v(xdut.vbpc)={0.22*vdd} v(xdut.vbn)={0.52*vdd} v(xdut.vbnc)={0.61*vdd} v(xdut.vcmref)={vdd/8}
+ v(xdut.phi1)=0 v(xdut.phi1b)={vdd} v(xdut.phi2)={vdd} v(xdut.phi2b)=0
+ v(xdut.chopp)=0.2 v(xdut.chopn)=0.2 v(xdut.sump)=0.2 v(xdut.sumn)=0.2

.control
set filetype=ascii
* the kit's resistor leaves the first matrix of the operating point singular without a small pivot.
* Source stepping alone settled at slow_cold on a latched point (OTA outputs at 0 V, folding nodes at
* 1.05 V) that a transient leaves at once, because the slow common-mode path runs at 8 nA, so gmin
* stepping is left on; it once ended with the summing nodes near 3 kV, which the bound on every node
* would fail
option pivrel=1e-8

op
* every node is written, so that the post script can bound the whole operating point
write op.raw all

* signal transfer to the OTA outputs and to the block outputs
ac dec 50 1 10meg
write signal.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter vinp acmag=0
alter vinn acmag=0

* each resistor's transfer, one at a time
alter ir1a acmag=1
ac dec 50 1 10meg
write ir1a.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter ir1a acmag=0
alter ir1b acmag=1
ac dec 50 1 10meg
write ir1b.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter ir1b acmag=0
alter ir2a acmag=1
ac dec 50 1 10meg
write ir2a.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter ir2a acmag=0
alter ir2b acmag=1
ac dec 50 1 10meg
write ir2b.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter ir2b acmag=0
alter irf1p acmag=1
ac dec 50 1 10meg
write irf1p.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter irf1p acmag=0
alter irf1n acmag=1
ac dec 50 1 10meg
write irf1n.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter irf1n acmag=0
alter irf2p acmag=1
ac dec 50 1 10meg
write irf2p.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter irf2p acmag=0
alter irf2n acmag=1
ac dec 50 1 10meg
write irf2n.raw v(xdut.ota_outp) v(xdut.ota_outn) v(outp) v(outn)
alter irf2n acmag=0

* device noise at the OTA outputs and at the block outputs, device by device
noise v(xdut.ota_outp,xdut.ota_outn) vinp dec 50 1 10meg 1
setplot previous
write noise_ota.raw all
noise v(outp,outn) vinp dec 50 1 10meg 1
setplot previous
write noise_out.raw all
.endc

.end

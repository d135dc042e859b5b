chopper_amp rejection: a 100 Hz common-mode sine at the input and a 200 Hz sine on VDD in one run
* the post script titrello.blockbench detects each at its own frequency over the last whole 100 Hz
* period and prints the rejection of both

* 50 mV on the common mode keeps the input within 0.15 V to 0.25 V, and 10 mV on VDD is a small signal
.param common_mode=50m ripple=10m

vdd vdd 0 sin({vdd} {ripple} 200)
vss vss 0 0
viref vref 0 {vdd}
iref vref iref 1u
* 10 ns edges: with 1 ns ones, an R2 segment node stepped onto a false point at a CLK edge
vclk clk 0 pulse(0 {vdd} 50u 10n 10n {50u-10n} 100u)

* 0.2 V common mode and 1 kohm per input
vcm cm 0 sin(0.2 {common_mode} 100)
rsp cm inp 1k
rsn cm inn 1k

xdut vdd vss inp inn outp outn clk iref chopper_amp
cloadp outp 0 2p
cloadn outn 0 2p

* the OTA, the bias, the clock and the input side start near their own points, because the loops
* admit false ones
.nodeset v(xdut.ota_outp)={vdd/2} v(xdut.ota_outn)={vdd/2} v(xdut.xota.xp)={0.4*vdd} v(xdut.xota.xn)={0.4*vdd}
+ v(xdut.xota.fp)={0.23*vdd} v(xdut.xota.fn)={0.23*vdd} v(xdut.xota.tail)={0.6*vdd} v(xdut.xota.vtc)={0.5*vdd}
+ v(xdut.xota.cms)={vdd/16} v(xdut.xota.yp)={0.76*vdd} v(xdut.xota.yn)={0.76*vdd} v(xdut.xota.etail)={0.53*vdd}
+ v(xdut.xota.ea)={0.39*vdd} v(xdut.xota.eb)={0.39*vdd} v(xdut.xota.xc)={0.24*vdd} v(xdut.xota.stail)={0.58*vdd}
+ v(xdut.xota.sd)={0.37*vdd} v(xdut.xota.sint)={0.4*vdd} v(iref)={0.48*vdd} v(xdut.vbp)={0.55*vdd}
+ v(xdut.vbpc)={0.22*vdd} v(xdut.vbn)={0.52*vdd} v(xdut.vbnc)={0.65*vdd} v(xdut.vcmref)={vdd/16}
+ v(xdut.phi1)=0 v(xdut.phi1b)={vdd} v(xdut.phi2)={vdd} v(xdut.phi2b)=0
+ v(xdut.chopp)=0.2 v(xdut.chopn)=0.2 v(xdut.sump)=0.2 v(xdut.sumn)=0.2

* the static point holds the amplified OTA offset in the filter; its chopped value is VDD/2
.ic v(xdut.midp)={vdd/2} v(xdut.midn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set filetype=ascii
* the trapezoidal rule rings on the clock's stack nodes, which float between edges, and takes them
* volts past the supplies; Gear's rule does not. The kit's resistor leaves the first matrix of the
* operating point singular, and with the .ic conductances the default pivrel then rejects pivots.
* Where Newton fails on the operating point, gmin stepping ended with the summing nodes near 3 kV,
* where the resistor's body is negative, so source stepping follows instead.
* Four mismatch samples at a reltol of 1e-4 read CMRR and PSRR within 2 dB of the default's
option method=gear pivrel=1e-8 gminsteps=0
* the largest step is 1 us; at 5 us a mismatch sample at slow_cold stepped onto a false point at a
* clock edge, with the OTA's summing node 40 V under VSS. The first millisecond lets the start settle
tran 1u 11m
* the inner nets are written so that the post script can bound them too
write rejection.raw v(clk) v(vdd) v(cm) v(outp) v(outn) v(xdut.ota_outp) v(xdut.ota_outn) v(xdut.sump) v(xdut.sumn) v(xdut.chopp) v(xdut.chopn) v(xdut.demp) v(xdut.demn) v(xdut.midp) v(xdut.midn)
.endc

.end

chopper_amp distortion: one whole period of a 100 Hz sine after a pre-roll
* the post script titrello.blockbench reads distortion.raw and nodes.raw and prints THD and the output
* amplitude

.include build/bench.spice

* 3.25 mV peak gives at least 600 mVpp at the lowest gain of the row
.param amplitude=3.25m

* supply and IREF come up from zero with CLK low, so no operating point is solved
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
viref vref 0 pwl(0 0 {ramp} {vdd})
iref vref iref pwl(0 0 {ramp} 1u)
vclk clk 0 pulse(0 {vdd} {clock_period/2} 10n 10n {clock_period/2-10n} {clock_period})

* 0.2 V common mode and 1 kohm per input
vcm cm 0 0.2
vinp sp cm sin(0 {amplitude/2} 100)
vinn sn cm sin(0 {-amplitude/2} 100)
rsp sp inp 1k
rsn sn inn 1k

xdut vdd vss inp inn outp outn clk iref chopper_amp
cloadp outp 0 2p
cloadn outn 0 2p

* both outputs held at VDD/2 through 1 kohm until hold, then let go over one clock period
bholdp outp 0 i = 1m*(v(outp) - ({vdd/2}))*max(0, min(1, ({start} - time)/{clock_period}))
bholdn outn 0 i = 1m*(v(outn) - ({vdd/2}))*max(0, min(1, ({start} - time)/{clock_period}))

* the release excites the filter, so the record of one signal period follows a whole pre-roll
.csparam stop = {start+pre_roll+10m}

.csparam bound_high = {vdd+0.5}
.csparam bound_low = -0.5

.control
set filetype=ascii
* the trapezoidal rule rang the clock's stack nodes volts past the supplies; Gear's rule does not.
* At the default reltol of 1e-3, THD at slow_cold is within 0.03 dB of its value at 1e-4, and the
* run takes 2.5 times less
option method=gear
* the largest step is 1 us; at 5 us a mismatch sample at slow_cold stepped onto a false point at a
* clock edge. The first argument is the grid on which every node is written for the bounds
tran 20u $&stop 0 1u uic

* a step at a CLK edge took the loop volts past a supply for some tens of ns in one slow_cold run
* of 40 at this reltol and in none of 40 at 1e-4, so such a run is made once more at 1e-4
let reruns = 0
foreach node outp outn xdut.ota_outp xdut.ota_outn xdut.sump xdut.sumn xdut.chopp xdut.chopn xdut.demp xdut.demn xdut.midp xdut.midn
  if (vecmax(v($node)) > bound_high) | (vecmin(v($node)) < bound_low)
    let reruns = 1
  end
end
echo "reruns = $&reruns"
set rerun = $&reruns
unlet reruns
if $rerun > 0
  option reltol=1e-4
  tran 20u $&stop 0 1u uic
end
write distortion.raw v(sp) v(sn) v(outp) v(outn) v(xdut.ota_outp) v(xdut.ota_outn) v(xdut.sump) v(xdut.sumn) v(xdut.chopp) v(xdut.chopn) v(xdut.demp) v(xdut.demn) v(xdut.midp) v(xdut.midn)
let vd = v(outp) - v(outn)
set nfreqs=6
set fourgridsize=4096
fourier 100 vd
linearize
write nodes.raw
.endc

.end

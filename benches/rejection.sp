chopper_amp rejection: a 100 Hz common-mode sine at the input and a 200 Hz sine on VDD in one run
* the post script titrello.blockbench detects each at its own frequency over the last whole 100 Hz
* period, prints the rejection of both and bounds every node of nodes.raw

.include build/bench.spice

* 50 mV on the common mode keeps the input within 0.15 V to 0.25 V, and 10 mV on VDD is a small signal
.param common_mode=50m ripple=10m

* supply and IREF come up from zero with CLK low, so no operating point is solved
vsupply supply 0 pwl(0 0 {ramp} {vdd})
vdd vdd supply sin(0 {ripple} 200)
vss vss 0 0
viref vref 0 pwl(0 0 {ramp} {vdd})
iref vref iref pwl(0 0 {ramp} 1u)
vclk clk 0 pulse(0 {vdd} {clock_period/2} 10n 10n {clock_period/2-10n} {clock_period})

* 0.2 V common mode and 1 kohm per input
vcm cm 0 sin(0.2 {common_mode} 100)
rsp cm inp 1k
rsn cm inn 1k

xdut vdd vss inp inn outp outn clk iref chopper_amp
cloadp outp 0 2p
cloadn outn 0 2p

* both outputs held at VDD/2 through 1 kohm until hold, then let go over one clock period
bholdp outp 0 i = 1m*(v(outp) - ({vdd/2}))*max(0, min(1, ({start} - time)/{clock_period}))
bholdn outn 0 i = 1m*(v(outn) - ({vdd/2}))*max(0, min(1, ({start} - time)/{clock_period}))

* the release excites the filter, so the record of one 100 Hz period follows a whole pre-roll
.csparam stop = {start+pre_roll+10m}

.csparam bound_high = {vdd+0.5}
.csparam bound_low = -0.5

.control
set filetype=ascii
* the trapezoidal rule rang the clock's stack nodes volts past the supplies; Gear's rule does not.
* Four mismatch samples at a reltol of 1e-4 read CMRR and PSRR within 2 dB of the default's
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
write rejection.raw v(clk) v(vdd) v(cm) v(outp) v(outn) v(xdut.ota_outp) v(xdut.ota_outn) v(xdut.sump) v(xdut.sumn) v(xdut.chopp) v(xdut.chopn) v(xdut.demp) v(xdut.demn) v(xdut.midp) v(xdut.midn)
linearize
write nodes.raw
.endc

.end

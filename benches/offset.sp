chopper_amp offset: zero input, mean output over whole clock periods
* the post script titrello.blockbench reads offset.raw and nodes.raw and prints the input-referred offset

.include build/bench.spice

* supply and IREF come up from zero with CLK low, so no operating point is solved
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
viref vref 0 pwl(0 0 {ramp} {vdd})
iref vref iref pwl(0 0 {ramp} 1u)
vclk clk 0 pulse(0 {vdd} {clock_period/2} 10n 10n {clock_period/2-10n} {clock_period})

* 0.2 V common mode and 1 kohm per input
vcm cm 0 0.2
rsp cm inp 1k
rsn cm inn 1k

xdut vdd vss inp inn outp outn clk iref chopper_amp
cloadp outp 0 2p
cloadn outn 0 2p

* both outputs held at VDD/2 through 1 kohm until hold, then let go over one clock period
bholdp outp 0 i = 1m*(v(outp) - ({vdd/2}))*max(0, min(1, ({start} - time)/{clock_period}))
bholdn outn 0 i = 1m*(v(outn) - ({vdd/2}))*max(0, min(1, ({start} - time)/{clock_period}))

* 2 ms leaves 3.8 time constants of the slowest pole at slow_cold after the release, where the
* differential start is the output offset itself
.csparam stop = 2m

.csparam bound_high = {vdd+0.5}
.csparam bound_low = -0.5

.control
set filetype=ascii
* the trapezoidal rule rang the clock's stack nodes volts past the supplies; Gear's rule does not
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
write offset.raw v(clk) v(outp) v(outn) v(xdut.ota_outp) v(xdut.ota_outn) v(xdut.sump) v(xdut.sumn) v(xdut.chopp) v(xdut.chopn) v(xdut.demp) v(xdut.demn) v(xdut.midp) v(xdut.midn)
linearize
write nodes.raw
.endc

.end

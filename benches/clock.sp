clock phases driving both choppers
* times are taken at VDD/2, except that edge_ns runs from the CLK edge until the last output to move
* has crossed 90 % of VDD rising or 10 % falling

.include build/bench.spice
.csparam period = {clock_period}
.csparam stop = {2*clock_period}

vdd vdd 0 {vdd}
vss vss 0 0
vclock vdd_clock 0 {vdd}
vclk clk 0 pulse(0 {vdd} {clock_period/4} 5n 5n {clock_period/2 - 5n} {clock_period})
xclk clk phi1 phi1b phi2 phi2b vdd_clock vss clock_phases

* gate loads at the choppers' working voltages
vin in 0 0.2
xin in in in in phi1 phi2 vss input_chopper
vmid mid 0 {vdd/2}
xout mid mid mid mid phi1 phi1b phi2 phi2b vdd vss output_chopper

.control
* Gear's rule is kept from the earlier NOR stage, whose stack node floated between edges and rang
* volts under VSS with the trapezoidal rule
option method=gear
tran 10n $&stop

* the second period holds the CLK rise a quarter period in and the fall three quarters in
* each meas goes to /dev/null, because it would print its own name = value line beside the figures
let half = 0.5*v(vdd)[0]
let top = 0.9*v(vdd)[0]
let bottom = 0.1*v(vdd)[0]
meas tran clk_rise when v(clk)=$&half rise=1 from=$&period > /dev/null
meas tran clk_fall when v(clk)=$&half fall=1 from=$&period > /dev/null

* phase 2 to phase 1
meas tran phi2_fall when v(phi2)=$&half fall=1 from=$&clk_rise > /dev/null
meas tran phi2b_rise when v(phi2b)=$&half rise=1 from=$&clk_rise > /dev/null
meas tran phi1_rise when v(phi1)=$&half rise=1 from=$&clk_rise > /dev/null
meas tran phi1b_fall when v(phi1b)=$&half fall=1 from=$&clk_rise > /dev/null

* phase 1 to phase 2
meas tran phi1b_rise when v(phi1b)=$&half rise=1 from=$&clk_fall > /dev/null
meas tran phi1_fall when v(phi1)=$&half fall=1 from=$&clk_fall > /dev/null
meas tran phi2_rise when v(phi2)=$&half rise=1 from=$&clk_fall > /dev/null
meas tran phi2b_fall when v(phi2b)=$&half fall=1 from=$&clk_fall > /dev/null

let gaps = vector(4)
let gaps[0] = phi1_rise - phi2_fall
let gaps[1] = phi2_rise - phi1_fall
let gaps[2] = phi1b_fall - phi2b_rise
let gaps[3] = phi2b_fall - phi1b_rise
let non_overlap = vecmin(gaps)*1e9
echo "non_overlap_ns = $&non_overlap"

* a complement is low only inside its phase
let inside = vector(4)
let inside[0] = phi1b_fall - phi1_rise
let inside[1] = phi1_fall - phi1b_rise
let inside[2] = phi2b_fall - phi2_rise
let inside[3] = phi2_fall - phi2b_rise
let complement_inside = vecmin(inside)*1e9
echo "complement_inside_ns = $&complement_inside"

let duty_phi1 = 100*(phi1_fall - phi1_rise)/period
let duty_phi2 = 100*(1 - (phi2_rise - phi2_fall)/period)
echo "duty_phi1_pct = $&duty_phi1"
echo "duty_phi2_pct = $&duty_phi2"

meas tran end_phi1_rise when v(phi1)=$&top rise=1 from=$&clk_rise > /dev/null
meas tran end_phi1b_fall when v(phi1b)=$&bottom fall=1 from=$&clk_rise > /dev/null
meas tran end_phi2_fall when v(phi2)=$&bottom fall=1 from=$&clk_rise > /dev/null
meas tran end_phi2b_rise when v(phi2b)=$&top rise=1 from=$&clk_rise > /dev/null
meas tran end_phi1_fall when v(phi1)=$&bottom fall=1 from=$&clk_fall > /dev/null
meas tran end_phi1b_rise when v(phi1b)=$&top rise=1 from=$&clk_fall > /dev/null
meas tran end_phi2_rise when v(phi2)=$&top rise=1 from=$&clk_fall > /dev/null
meas tran end_phi2b_fall when v(phi2b)=$&bottom fall=1 from=$&clk_fall > /dev/null
let ends = vector(8)
let ends[0] = end_phi1_rise - clk_rise
let ends[1] = end_phi1b_fall - clk_rise
let ends[2] = end_phi2_fall - clk_rise
let ends[3] = end_phi2b_rise - clk_rise
let ends[4] = end_phi1_fall - clk_fall
let ends[5] = end_phi1b_rise - clk_fall
let ends[6] = end_phi2_rise - clk_fall
let ends[7] = end_phi2b_fall - clk_fall
let edge = vecmax(ends)*1e9
echo "edge_ns = $&edge"

meas tran clock_current avg i(vclock) from=$&period to=$&stop > /dev/null
let supply = -clock_current*1e6
echo "supply_current_ua = $&supply"
.endc

.end

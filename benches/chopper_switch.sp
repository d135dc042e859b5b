chopper switch on-resistance
* every path is forced 1 mV from drain to source, one chopper instance per phase

vdd vdd 0 {vdd}
vss vss 0 0

* input chopper at 0.2 V
vin in 0 0.2
xin1 in1p in1n out1p out1n vdd vss vss input_chopper
vi1p in1p in 0
vi1n in1n in 0
vo1p out1p in 1m
vo1n out1n in 1m
xin2 in2p in2n out2p out2n vss vdd vss input_chopper
vi2p in2p in 0
vi2n in2n in 0
vo2n out2n in 1m
vo2p out2p in 1m

* output chopper over the output range
vcm cm 0 0.6
xout1 tin1p tin1n tout1p tout1n vdd vss vss vdd vdd vss output_chopper
vt1p tin1p cm 0
vt1n tin1n cm 0
vu1p tout1p cm 1m
vu1n tout1n cm 1m
xout2 tin2p tin2n tout2p tout2n vss vdd vdd vss vdd vss output_chopper
vt2p tin2p cm 0
vt2n tin2n cm 0
vu2n tout2n cm 1m
vu2p tout2p cm 1m

.control
op
let sw1 = 1m/abs(i(vo1p))
let sw2 = 1m/abs(i(vo1n))
let sw3 = 1m/abs(i(vo2n))
let sw4 = 1m/abs(i(vo2p))
echo "input_switch_ohm = $&sw1"
echo "input_switch_ohm = $&sw2"
echo "input_switch_ohm = $&sw3"
echo "input_switch_ohm = $&sw4"

dc vcm 0.35 0.85 0.005
let tg1 = vecmax(1m/abs(i(vu1p)))/1k
let tg2 = vecmax(1m/abs(i(vu1n)))/1k
let tg3 = vecmax(1m/abs(i(vu2n)))/1k
let tg4 = vecmax(1m/abs(i(vu2p)))/1k
echo "output_gate_kohm = $&tg1"
echo "output_gate_kohm = $&tg2"
echo "output_gate_kohm = $&tg3"
echo "output_gate_kohm = $&tg4"
.endc

.end

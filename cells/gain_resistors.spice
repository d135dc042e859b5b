* feedback resistors of both sides: R1 from the input chopper and R2 from the OTA output, each to its summing node
.subckt gain_resistors INA INB SUMA SUMB OUTA OUTB VDD VSS
Xr1a INA SUMA VSS ${r1}
Xr1b INB SUMB VSS ${r1}
Xr2a OUTA SUMA VSS ${r2}
Xr2b OUTB SUMB VSS ${r2}

* a p+ junction on each input, where the chopper's switches give only n+ ones; R1's body turns negative
* about 100 V across it, and a step at a CLK edge put the node there
Xclampa INA VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}
Xclampb INB VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}

* one dummy segment at each end of the array
Xdummy1 VSS VSS VSS ${dummy}
Xdummy2 VSS VSS VSS ${dummy}
.ends gain_resistors

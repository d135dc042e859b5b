* feedback resistors of both sides: R1 from the input chopper and R2 from the OTA output, each to its summing node
.subckt gain_resistors INA INB SUMA SUMB OUTA OUTB VSS
Xr1a INA SUMA VSS ${r1}
Xr1b INB SUMB VSS ${r1}
Xr2a OUTA SUMA VSS ${r2}
Xr2b OUTB SUMB VSS ${r2}

* one dummy segment at each end of the array
Xdummy1 VSS VSS VSS ${dummy}
Xdummy2 VSS VSS VSS ${dummy}
.ends gain_resistors

* input chopper: four cross-coupled NMOS switches
.subckt input_chopper INP INN OUTP OUTN PHI1 PHI2 VSS
Xsw1 INP PHI1 OUTP VSS ${sw1_device} w=${sw1_w} l=${sw1_l} nf=${sw1_nf}
Xsw2 INN PHI1 OUTN VSS ${sw2_device} w=${sw2_w} l=${sw2_l} nf=${sw2_nf}
Xsw3 INP PHI2 OUTN VSS ${sw3_device} w=${sw3_w} l=${sw3_l} nf=${sw3_nf}
Xsw4 INN PHI2 OUTP VSS ${sw4_device} w=${sw4_w} l=${sw4_l} nf=${sw4_nf}
.ends input_chopper

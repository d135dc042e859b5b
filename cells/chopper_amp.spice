* chopper amplifier with a closed-loop gain of 100
.subckt chopper_amp VDD VSS INP INN OUTP OUTN CLK IREF
Xclock CLK phi1 phi1b phi2 phi2b VDD VSS clock_phases
Xbias IREF vbp vbpc vbn vbnc vcmref VDD VSS bias

* modulator, feedback network and OTA; R2 from each output closes the loop at the opposite input
Xinput INP INN chopp chopn phi1 phi2 VSS input_chopper
Xgain chopp chopn sumn sump ota_outp ota_outn VDD VSS gain_resistors
Xota sump sumn ota_outp ota_outn ota_outp ota_outn vbp vbpc vbn vbnc vcmref VDD VSS ota

* the stage inverts, so the demodulator's outputs cross over to give a positive gain
Xoutput ota_outp ota_outn demn demp phi1 phi1b phi2 phi2b VDD VSS output_chopper
Xfilter demp demn midp midn OUTP OUTN VSS output_filter
.ends chopper_amp

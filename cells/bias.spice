* bias from IREF: current-source, cascode and sink gate voltages, and the divided common-mode reference
.subckt bias IREF VBP VBPC VBN VBNC VCMREF VDD VSS

* reference and PMOS current-source gate
Xref IREF IREF VSS VSS ${ref_device} w=${ref_w} l=${ref_l} nf=${ref_nf}
Xrefcopy1 VBP IREF VSS VSS ${ref_device} w=${ref_w} l=${ref_l} nf=${ref_nf}
Xrefcopy2 VBPC IREF VSS VSS ${ref_device} w=${ref_w} l=${ref_l} nf=${ref_nf}
Xpdiode VBP VBP VDD VDD ${pdiode_device} w=${pdiode_w} l=${pdiode_l} nf=${pdiode_nf}

* PMOS cascode gate, its source dropped by one resistor
Xpcasres VDD pc VSS ${pcasres_device} w=${pcasres_w} l=${pcasres_l}
Xpcasdiode VBPC VBPC pc VDD ${pcasdiode_device} w=${pcasdiode_w} l=${pcasdiode_l} nf=${pcasdiode_nf}

* NMOS cascode gate, which sets the folding nodes
Xpcopy1 VBNC VBP VDD VDD ${pdiode_device} w=${pdiode_w} l=${pdiode_l} nf=${pdiode_nf}
Xncasdiode VBNC VBNC nc VSS ${ncasdiode_device} w=${ncasdiode_w} l=${ncasdiode_l} nf=${ncasdiode_nf}
Xncasres nc VSS VSS ${ncasres_device} w=${ncasres_w} l=${ncasres_l}

* folding sink gate
Xpcopy2 VBN VBP VDD VDD ${pdiode_device} w=${pdiode_w} l=${pdiode_l} nf=${pdiode_nf}
Xsinkdiode VBN VBN VSS VSS ${sinkdiode_device} w=${sinkdiode_w} l=${sinkdiode_l} nf=${sinkdiode_nf}

* VDD/8, matched to the OTA's divide-by-4 sense at VDD/2
Xreftop VDD VCMREF VSS ${reftop_device} w=${reftop_w} l=${reftop_l}
Xrefbottom VCMREF VSS VSS ${refbottom_device} w=${refbottom_w} l=${refbottom_l}

* junctions of both kinds on every node that a resistor body holds; the divided reference has none,
* the PMOS cascode's source only a p+ and the NMOS cascode's only an n+ one
Xclamprefn VCMREF VSS VSS VSS ${clampn_device} w=${clampn_w} l=${clampn_l} nf=${clampn_nf}
Xclamprefp VCMREF VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}
Xclamppcn pc VSS VSS VSS ${clampn_device} w=${clampn_w} l=${clampn_l} nf=${clampn_nf}
Xclampncp nc VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}
.ends bias

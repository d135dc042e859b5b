* fully differential folded-cascode OTA with Miller-compensated second stage
* the common-mode loop steers most of the pair's tail; a slow integrating path trims its static error
.subckt ota INP INN OUTP OUTN SENSEP SENSEN VBP VBPC VBN VBNC VCMREF VDD VSS

* input pair and tail
Xpair1 fp INP tail ${pair_bulk} ${pair_device} w=${pair_w} l=${pair_l} nf=${pair_nf}
Xpair2 fn INN tail ${pair_bulk} ${pair_device} w=${pair_w} l=${pair_l} nf=${pair_nf}
Xtail tail VBP VDD VDD ${tail_device} w=${tail_w} l=${tail_l} nf=${tail_nf}
Xsteer tail vtc VDD VDD ${steer_device} w=${steer_w} l=${steer_l} nf=${steer_nf}

* folded cascode
Xsink1 fp VBN VSS VSS ${sink_device} w=${sink_w} l=${sink_l} nf=${sink_nf}
Xsink2 fn VBN VSS VSS ${sink_device} w=${sink_w} l=${sink_l} nf=${sink_nf}
Xcasn1 xp VBNC fp VSS ${casn_device} w=${casn_w} l=${casn_l} nf=${casn_nf}
Xcasn2 xn VBNC fn VSS ${casn_device} w=${casn_w} l=${casn_l} nf=${casn_nf}
Xcasp1 xp VBPC yp VDD ${casp_device} w=${casp_w} l=${casp_l} nf=${casp_nf}
Xcasp2 xn VBPC yn VDD ${casp_device} w=${casp_w} l=${casp_l} nf=${casp_nf}
Xload1 yp VBP VDD VDD ${load_device} w=${load_w} l=${load_l} nf=${load_nf}
Xload2 yn VBP VDD VDD ${load_device} w=${load_w} l=${load_l} nf=${load_nf}

* second stage
Xdrive1 OUTP xp VSS VSS ${drive_device} w=${drive_w} l=${drive_l} nf=${drive_nf}
Xdrive2 OUTN xn VSS VSS ${drive_device} w=${drive_w} l=${drive_l} nf=${drive_nf}
Xsource1 OUTP VBP VDD VDD ${source_device} w=${source_w} l=${source_l} nf=${source_nf}
Xsource2 OUTN VBP VDD VDD ${source_device} w=${source_w} l=${source_l} nf=${source_nf}
Xmiller1 xp OUTP ${miller_device} w=${miller_w} l=${miller_l}
Xmiller2 xn OUTN ${miller_device} w=${miller_w} l=${miller_l}

* common-mode sense, divided by 4 so that a PMOS pair can compare it at every corner; each MIM's
* bottom plate is on its lower-impedance node
Xsense1 SENSEP cms VSS ${sense_device} w=${sense_w} l=${sense_l}
Xsense2 SENSEN cms VSS ${sense_device} w=${sense_w} l=${sense_l}
Xdivide cms VSS VSS ${divide_device} w=${divide_w} l=${divide_l}
Xsensecap1 cms SENSEP ${sensecap_device} w=${sensecap_w} l=${sensecap_l}
Xsensecap2 cms SENSEN ${sensecap_device} w=${sensecap_w} l=${sensecap_l}
Xdividecap cms VSS ${dividecap_device} w=${dividecap_w} l=${dividecap_l}

* fast common-mode amplifier into the tail
Xcmtail etail VBP VDD VDD ${cmtail_device} w=${cmtail_w} l=${cmtail_l} nf=${cmtail_nf}
Xcmpair1 ea cms etail VDD ${cmpair_device} w=${cmpair_w} l=${cmpair_l} nf=${cmpair_nf}
Xcmpair2 eb VCMREF etail VDD ${cmpair_device} w=${cmpair_w} l=${cmpair_l} nf=${cmpair_nf}
Xcmload1 ea ea VSS VSS ${cmload_device} w=${cmload_w} l=${cmload_l} nf=${cmload_nf}
Xcmload2 eb eb VSS VSS ${cmload_device} w=${cmload_w} l=${cmload_l} nf=${cmload_nf}
Xcmmirror xc eb VSS VSS ${cmmirror_device} w=${cmmirror_w} l=${cmmirror_l} nf=${cmmirror_nf}
Xcmcas vtc VBNC xc VSS ${cmcas_device} w=${cmcas_w} l=${cmcas_l} nf=${cmcas_nf}
Xsteerdiode vtc vtc VDD VDD ${steerdiode_device} w=${steerdiode_w} l=${steerdiode_l} nf=${steerdiode_nf}

* slow integrating common-mode path; its capacitor is four units, because the kit's MIM is at most 30 um a side
Xtrimtail stail VBP VDD VDD ${trimtail_device} w=${trimtail_w} l=${trimtail_l} nf=${trimtail_nf}
Xtrimpair1 sd cms stail VDD ${trimpair_device} w=${trimpair_w} l=${trimpair_l} nf=${trimpair_nf}
Xtrimpair2 sint VCMREF stail VDD ${trimpair_device} w=${trimpair_w} l=${trimpair_l} nf=${trimpair_nf}
Xtrimload1 sd sd VSS VSS ${trimload_device} w=${trimload_w} l=${trimload_l} nf=${trimload_nf}
Xtrimload2 sint sd VSS VSS ${trimload_device} w=${trimload_w} l=${trimload_l} nf=${trimload_nf}
Xtrimcap1 sint VSS ${trimcap_device} w=${trimcap_w} l=${trimcap_l}
Xtrimcap2 sint VSS ${trimcap_device} w=${trimcap_w} l=${trimcap_l}
Xtrimcap3 sint VSS ${trimcap_device} w=${trimcap_w} l=${trimcap_l}
Xtrimcap4 sint VSS ${trimcap_device} w=${trimcap_w} l=${trimcap_l}
Xtrim xc sint VSS VSS ${trim_device} w=${trim_w} l=${trim_l} nf=${trim_nf}

* junctions on the nodes that only resistor bodies and gates hold; the kit's resistor body turns
* negative a few hundred volts across it, and Newton settled there with nothing to clamp the node
Xclampinpn INP VSS VSS VSS ${clampn_device} w=${clampn_w} l=${clampn_l} nf=${clampn_nf}
Xclampinpp INP VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}
Xclampinnn INN VSS VSS VSS ${clampn_device} w=${clampn_w} l=${clampn_l} nf=${clampn_nf}
Xclampinnp INN VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}
Xclampcmsn cms VSS VSS VSS ${clampn_device} w=${clampn_w} l=${clampn_l} nf=${clampn_nf}
Xclampcmsp cms VDD VDD VDD ${clampp_device} w=${clampp_w} l=${clampp_l} nf=${clampp_nf}
.ends ota

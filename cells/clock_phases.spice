* two-phase non-overlapping clock, phi1 high while CLK is high
.subckt clock_phases CLK PHI1 PHI1B PHI2 PHI2B VDD VSS
Xinputn clkb CLK VSS VSS ${input_n_device} w=${input_n_w} l=${input_n_l} nf=${input_n_nf}
Xinputp clkb CLK VDD VDD ${input_p_device} w=${input_p_w} l=${input_p_l} nf=${input_p_nf}

* cross-coupled NAND gates, which start a phase only after the other phase's delayed copy has fallen;
* a NOR's series PMOS would leave a stack node that floats for half a period, and the kit's PMOS
* pushes such a node volts under VSS in simulation
Xnand1na b1 CLK t1 VSS ${nand_n_device} w=${nand_n_w} l=${nand_n_l} nf=${nand_n_nf}
Xnand1nb t1 e2b VSS VSS ${nand_n_device} w=${nand_n_w} l=${nand_n_l} nf=${nand_n_nf}
Xnand1pa b1 CLK VDD VDD ${nand_p_device} w=${nand_p_w} l=${nand_p_l} nf=${nand_p_nf}
Xnand1pb b1 e2b VDD VDD ${nand_p_device} w=${nand_p_w} l=${nand_p_l} nf=${nand_p_nf}
Xnand2na b2 clkb t2 VSS ${nand_n_device} w=${nand_n_w} l=${nand_n_l} nf=${nand_n_nf}
Xnand2nb t2 e1b VSS VSS ${nand_n_device} w=${nand_n_w} l=${nand_n_l} nf=${nand_n_nf}
Xnand2pa b2 clkb VDD VDD ${nand_p_device} w=${nand_p_w} l=${nand_p_l} nf=${nand_p_nf}
Xnand2pb b2 e1b VDD VDD ${nand_p_device} w=${nand_p_w} l=${nand_p_l} nf=${nand_p_nf}

* buffers to the complement drivers
Xbuffer1n c1 b1 VSS VSS ${buffer_n_device} w=${buffer_n_w} l=${buffer_n_l} nf=${buffer_n_nf}
Xbuffer1p c1 b1 VDD VDD ${buffer_p_device} w=${buffer_p_w} l=${buffer_p_l} nf=${buffer_p_nf}
Xbuffer2n c2 b2 VSS VSS ${buffer_n_device} w=${buffer_n_w} l=${buffer_n_l} nf=${buffer_n_nf}
Xbuffer2p c2 b2 VDD VDD ${buffer_p_device} w=${buffer_p_w} l=${buffer_p_l} nf=${buffer_p_nf}

* phase drivers, NAND gates that let a phase fall only after its complement has risen
Xdriver1na PHI1 f1 m1 VSS ${driver_n_device} w=${driver_n_w} l=${driver_n_l} nf=${driver_n_nf}
Xdriver1nb m1 b1 VSS VSS ${driver_n_device} w=${driver_n_w} l=${driver_n_l} nf=${driver_n_nf}
Xdriver1p PHI1 b1 VDD VDD ${driver_p_device} w=${driver_p_w} l=${driver_p_l} nf=${driver_p_nf}
Xhold1p PHI1 f1 VDD VDD ${hold_p_device} w=${hold_p_w} l=${hold_p_l} nf=${hold_p_nf}
Xdriver2na PHI2 f2 m2 VSS ${driver_n_device} w=${driver_n_w} l=${driver_n_l} nf=${driver_n_nf}
Xdriver2nb m2 b2 VSS VSS ${driver_n_device} w=${driver_n_w} l=${driver_n_l} nf=${driver_n_nf}
Xdriver2p PHI2 b2 VDD VDD ${driver_p_device} w=${driver_p_w} l=${driver_p_l} nf=${driver_p_nf}
Xhold2p PHI2 f2 VDD VDD ${hold_p_device} w=${hold_p_w} l=${hold_p_l} nf=${hold_p_nf}

* complement drivers, NAND gates that let a complement fall only after its phase has risen
Xcomplement1na PHI1B e1 n1 VSS ${complement_n_device} w=${complement_n_w} l=${complement_n_l} nf=${complement_n_nf}
Xcomplement1nb n1 c1 VSS VSS ${complement_n_device} w=${complement_n_w} l=${complement_n_l} nf=${complement_n_nf}
Xcomplement1p PHI1B c1 VDD VDD ${complement_p_device} w=${complement_p_w} l=${complement_p_l} nf=${complement_p_nf}
Xhold1bp PHI1B e1 VDD VDD ${hold_p_device} w=${hold_p_w} l=${hold_p_l} nf=${hold_p_nf}
Xcomplement2na PHI2B e2 n2 VSS ${complement_n_device} w=${complement_n_w} l=${complement_n_l} nf=${complement_n_nf}
Xcomplement2nb n2 c2 VSS VSS ${complement_n_device} w=${complement_n_w} l=${complement_n_l} nf=${complement_n_nf}
Xcomplement2p PHI2B c2 VDD VDD ${complement_p_device} w=${complement_p_w} l=${complement_p_l} nf=${complement_p_nf}
Xhold2bp PHI2B e2 VDD VDD ${hold_p_device} w=${hold_p_w} l=${hold_p_l} nf=${hold_p_nf}

* delayed copies of the phases (e) and of the complements (f)
Xdelay1an e1b PHI1 VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay1ap e1b PHI1 VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay1bn e1 e1b VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay1bp e1 e1b VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay2an e2b PHI2 VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay2ap e2b PHI2 VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay2bn e2 e2b VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay2bp e2 e2b VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay1cn f1b PHI1B VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay1cp f1b PHI1B VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay1dn f1 f1b VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay1dp f1 f1b VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay2cn f2b PHI2B VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay2cp f2b PHI2B VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
Xdelay2dn f2 f2b VSS VSS ${delay_n_device} w=${delay_n_w} l=${delay_n_l} nf=${delay_n_nf}
Xdelay2dp f2 f2b VDD VDD ${delay_p_device} w=${delay_p_w} l=${delay_p_l} nf=${delay_p_nf}
.ends clock_phases

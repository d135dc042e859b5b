* output chopper: four cross-coupled transmission gates
.subckt output_chopper INP INN OUTP OUTN PHI1 PHI1B PHI2 PHI2B VDD VSS
Xtg1n INP PHI1 OUTP VSS ${tg1_n_device} w=${tg1_n_w} l=${tg1_n_l} nf=${tg1_n_nf}
Xtg1p INP PHI1B OUTP VDD ${tg1_p_device} w=${tg1_p_w} l=${tg1_p_l} nf=${tg1_p_nf}
Xtg2n INN PHI1 OUTN VSS ${tg2_n_device} w=${tg2_n_w} l=${tg2_n_l} nf=${tg2_n_nf}
Xtg2p INN PHI1B OUTN VDD ${tg2_p_device} w=${tg2_p_w} l=${tg2_p_l} nf=${tg2_p_nf}
Xtg3n INP PHI2 OUTN VSS ${tg3_n_device} w=${tg3_n_w} l=${tg3_n_l} nf=${tg3_n_nf}
Xtg3p INP PHI2B OUTN VDD ${tg3_p_device} w=${tg3_p_w} l=${tg3_p_l} nf=${tg3_p_nf}
Xtg4n INN PHI2 OUTP VSS ${tg4_n_device} w=${tg4_n_w} l=${tg4_n_l} nf=${tg4_n_nf}
Xtg4p INN PHI2B OUTP VDD ${tg4_p_device} w=${tg4_p_w} l=${tg4_p_l} nf=${tg4_p_nf}
.ends output_chopper

* kohstep top level
.subckt kohstep vdd vss rfin out detp detn g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b brk bias_en buf_en det_en
Xbias vdd vss bias_en vcas ibp ibuf idet lna_bias
Xcore vdd vss rfin core_out out vcas ibp g_hg g_m9 g_m18 f_hg f_m9 f_m18 byp byp_b brk lna_core
Xbuffer vdd vss core_out out ibuf buf_en lna_buffer
Xdetector vdd vss out detp detn idet det_en brk lna_detector
Cw_out out vss 50f $ estimate: wire to the mixer and detector

.ends kohstep

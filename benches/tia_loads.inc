* next stages of tia_out, with their own bias and the 50 fF output load
xmean tia_out thr cal vdd 0 mean_detector
xpost tia_out thr pa_out pa_mir tail_bias vdd 0 post_amp
xbuf pa_out vdd vdd dec chips vdd 0 chip_buffer
xbias ibias tail_bias dac_bias vdd vdd 0 bias
cchips chips 0 50f
xdetector tia_out thr det_mir det_out det_detect det_lit det_quiet cal vdd tail_bias vdd 0 detector
cdet_lit det_lit 0 50f

* next stages of tia_out, with their own bias and the 50 fF output load
xmean tia_out thr cal vdd 0 mean_detector
xpost tia_out thr pa_out pa_mir tail_bias vdd 0 post_amp
xbuf pa_out chips vdd 0 chip_buffer
xbias ibias tail_bias dac_bias vdd vdd 0 bias
cchips chips 0 50f

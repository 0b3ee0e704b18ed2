.subckt cactus_eye vdd vss pd ibias trim5 trim4 trim3 trim2 trim1 trim0 cal chips

* front end
xtia pd pd tia_out vdd vdd vss tia_core
xmean tia_out thr cal vdd vss mean_detector
xambient pd thr tia_out cal ambient_hold ambient_fast thr tail_bias vdd vss ambient_loop

* decision
xpost tia_out thr pa_out mir tail_bias vdd vss post_amp
xtrim trim5 trim4 trim3 trim2 trim1 trim0 mir pa_out dac_bias vdd vss trim_dac
xbuf pa_out chips vdd vss chip_buffer
xbias ibias tail_bias dac_bias vdd vdd vss bias

* estimated wire loads between blocks
* tia_out runs about 150 um to the post-amplifier and the mean detector
cw_tia_out tia_out vss 20f
cw_thr thr vss 10f
* thr also runs about 100 um to the ambient loop
cw_thr_ambient thr vss 8f
cw_pa_out pa_out vss 8f
cw_mir mir vss 8f
cw_tail_bias tail_bias vss 10f
cw_dac_bias dac_bias vss 15f
.ends cactus_eye

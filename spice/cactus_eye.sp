.subckt cactus_eye vdd vss pd ibias trim5 trim4 trim3 trim2 trim1 trim0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ cal en chips dec lit detect

* front end
xtia pd pd tia_out en vdd vss tia_core
xmean tia_out thr quiet vdd vss mean_detector
xambient pd thr tia_out quiet ambient_hold ambient_fast thr tail_bias vdd vss ambient_loop

* decision
xpost tia_out thr pa_out mir tail_bias vdd vss post_amp
xtrim trim5 trim4 trim3 trim2 trim1 trim0 mir pa_out dac_bias vdd vss trim_dac
xbuf pa_out lit en dec chips vdd vss chip_buffer
xbias ibias tail_bias dac_bias en vdd vss bias

* light detect and squelch
xdetector tia_out thr dmir dout detect lit quiet cal en tail_bias vdd vss detector
xdtrim dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dmir dout dac_bias vdd vss trim_dac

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
* the detector sits beside the post-amplifier, its trim DAC beside it
cw_detector_tia_out tia_out vss 10f
cw_detector_thr thr vss 10f
cw_dmir dmir vss 8f
cw_dout dout vss 8f
cw_lit lit vss 8f
* quiet runs back to the mean detector and the ambient loop
cw_quiet quiet vss 20f
.ends cactus_eye

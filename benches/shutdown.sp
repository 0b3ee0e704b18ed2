cactus-eye shutdown: current into vdd 1 us after en falls, dark, cal high

* supply, one ammeter a block
vsupply vdd 0 {vdd}
vtia vdd vdd_tia 0
vmean vdd vdd_mean 0
vambient vdd vdd_ambient 0
vpost vdd vdd_post 0
vtrim vdd vdd_trim 0
vbuf vdd vdd_buf 0
vbias vdd vdd_bias 0

* blocks wired as in the channel
xtia pd pd tia_out en vdd_tia 0 tia_core
xmean tia_out thr cal vdd_mean 0 mean_detector
xambient pd thr tia_out cal ambient_hold ambient_fast thr tail_bias vdd_ambient 0 ambient_loop
xpost tia_out thr pa_out mir tail_bias vdd_post 0 post_amp
xtrim trim5 trim4 trim3 trim2 trim1 trim0 mir pa_out dac_bias vdd_trim 0 trim_dac
xbuf pa_out chips vdd_buf 0 chip_buffer
xbias ibias tail_bias dac_bias en vdd_bias 0 bias
cchips chips 0 50f

* estimated wire loads between blocks
cw_tia_out tia_out 0 20f
cw_thr thr 0 10f
cw_thr_ambient thr 0 8f
cw_pa_out pa_out 0 8f
cw_mir mir 0 8f
cw_tail_bias tail_bias 0 10f
cw_dac_bias dac_bias 0 15f

* the one-shot starts disarmed in the operating point, where it would be latched off
.nodeset v(xambient.fired)=0 v(xambient.ended)=1

* bench photodiode, dark, junction 10 um x 10 um beside its 4 pF
cpd pd 0 4p
xdpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* reference current from a supply of its own, so that it is not counted in vdd
vreference reference 0 {vdd}
iref reference ibias 20u

* logic inputs behind 50 Ohm: reset code, cal held high, en falls at 100 ns
ven en_source 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
ren en_source en 50
vcal cal_source 0 {vdd}
rcal cal_source cal 50
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* gear, because trapezoidal integration leaves microamperes of ringing in the
* supply current once every node has come to rest
.options method=gear

.control
save vsupply#branch vtia#branch vmean#branch vambient#branch vpost#branch vtrim#branch vbuf#branch vbias#branch v(pd) v(tia_out)
tran 1n 1.1u
meas tran on_a find vsupply#branch at=90n
let on_ma = -1000 * on_a
echo "on_ma = $&on_ma"
meas tran vdd_a find vsupply#branch at=1.1u
let vdd_ua = -1e6 * vdd_a
echo "vdd_ua = $&vdd_ua"
meas tran tia_a find vtia#branch at=1.1u
let tia_ua = 1e6 * tia_a
echo "tia_ua = $&tia_ua"
meas tran mean_a find vmean#branch at=1.1u
let mean_ua = 1e6 * mean_a
echo "mean_ua = $&mean_ua"
meas tran ambient_a find vambient#branch at=1.1u
let ambient_ua = 1e6 * ambient_a
echo "ambient_ua = $&ambient_ua"
meas tran post_a find vpost#branch at=1.1u
let post_ua = 1e6 * post_a
echo "post_ua = $&post_ua"
meas tran trim_a find vtrim#branch at=1.1u
let trim_ua = 1e6 * trim_a
echo "trim_ua = $&trim_ua"
meas tran buf_a find vbuf#branch at=1.1u
let buf_ua = 1e6 * buf_a
echo "buf_ua = $&buf_ua"
meas tran bias_a find vbias#branch at=1.1u
let bias_ua = 1e6 * bias_a
echo "bias_ua = $&bias_ua"
meas tran pd_v find v(pd) at=1.1u
meas tran tia_out_v find v(tia_out) at=1.1u
.endc
.end

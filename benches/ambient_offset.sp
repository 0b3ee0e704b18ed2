cactus-eye ambient_offset: balance point of the ambient loop transconductor

vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias tail_bias dac_bias vdd 0 bias

* inputs at the dark tia level, integrator held mid-range
vpd pd 0 0.873
vthr thr pd 0
vhold hold 0 0.75
vcal cal 0 0
xloop pd thr cal hold tail_bias vdd 0 ambient_loop

.control
dc vthr -0.1 0.2 0.5m
meas dc balance when i(vhold)=0 cross=1
let balance_mv = 1000 * balance
echo "balance_mv = $&balance_mv"
.endc
.end

cactus-eye ambient_offset: balance point of the ambient loop transconductor, and its load on pd

.csparam supply={vdd}

vdd vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias tail_bias dac_bias vdd vdd 0 bias

* inputs at the dark tia level, integrator held mid-range
* the ac of vthr cancels that of vpd, so thr stays still while pd moves
vpd pd 0 dc 0.873 ac 1
vthr thr pd dc 0 ac -1
vhold hold 0 0.75
vcal cal 0 0
xloop pd thr tia_out cal hold fast thr tail_bias vdd 0 ambient_loop
vto tia_out 0 dc 0.873

.control
dc vthr -0.1 0.2 0.5m
meas dc balance when i(vhold)=0 cross=1
let balance_mv = 1000 * balance
echo "balance_mv = $&balance_mv"

* capacitance on pd in the dark, source off
alter vhold = $&supply
ac lin 1 10e6 10e6
let pd_cap_ff = 1e15 * abs(imag(i(vpd))) / (2 * pi * 10e6)
echo "pd_cap_ff = $&pd_cap_ff"
.endc
.end

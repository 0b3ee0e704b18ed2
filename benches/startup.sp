cactus-eye startup: TIA core from all nodes at 0 V, supply ramp 0 to vdd in 200 ns

vdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
xtia pd pd tia_out vdd vdd 0 tia_core

* ambient loop, held off and preset while cal is high
xambient pd thr tia_out cal ambient_hold ambient_fast thr tail_bias vdd 0 ambient_loop

* bench photodiode, dark, junction 10 um x 10 um beside its 4 pF
iph pd 0 dc 0
cph pd 0 4p
xdph 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* next stages, calibration asserted as at power-up
.include $ROOT/benches/tia_loads.inc
iref vdd ibias dc 20u pwl(0 0 200n 20u)
vcal cal_in 0 dc {vdd} pwl(0 0 200n {vdd})
rcal cal_in cal 50

.control
save v(tia_out) v(vdd)
op
set final = "$&v(tia_out)"
echo "tia_out_final_v = $final"

tran 0.1n 1.5u 0 0.1n uic
let supply95 = 0.95 * vecmax(v(vdd))
meas tran t_supply when v(vdd)=supply95 rise=1
let error = abs(v(tia_out) - $final)
meas tran t_last when error=5m cross=last
let settle_ns = (t_last - t_supply) * 1e9
echo "settle_ns = $&settle_ns"
let end_error_mv = 1000 * error[length(error) - 1]
echo "end_error_mv = $&end_error_mv"
.endc
.end

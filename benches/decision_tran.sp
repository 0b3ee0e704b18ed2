decision path transient, post_amp and chip_buffer at 100 Mchip/s

* supplies and reference, buffer on its own supply for its current
vdd vdd 0 {vdd}
vbuf vddb 0 {vdd}
ibias vdd ibias 20u
xbias ibias tail_bias dac_bias vdd vdd 0 bias

* alternating chips centred on the balance point, 1 ns edges
* tia_out swings from V* up by amp, thr sits at the middle
.param vstar=0.8 amp=0.02 vdiff=0
vcm cm 0 {vstar + amp/2}
vd diff 0 dc {vdiff} pulse({vdiff - amp/2} {vdiff + amp/2} 1n 1n 1n 9n 20n)
ep dp cm diff 0 0.5
en dn cm diff 0 -0.5
rsp dp inp 680
rsn dn inn 680

xamp inp inn out mir tail_bias vdd 0 post_amp
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdac t5 t4 t3 t2 t1 t0 mir out dac_bias vdd 0 trim_dac
xbuf out vddb vddb dec chips vddb 0 chip_buffer
cload chips 0 50f

.control
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2

* balance point with the reset code
dc vd -0.03 0.03 0.0002
meas dc trip when v(xbuf.n1)=half
alterparam vdiff = $&trip
reset
save chips diff vbuf#branch
tran 10p 100n

* edges 3 to 5, delays from the input midpoint
meas tran r3 when v(chips)=half rise=3
meas tran r4 when v(chips)=half rise=4
meas tran r5 when v(chips)=half rise=5
meas tran f3 when v(chips)=half fall=3
meas tran f4 when v(chips)=half fall=4
meas tran f5 when v(chips)=half fall=5
meas tran ibuf avg vbuf#branch from=40n to=100n
let rise = (r3 + r4 + r5) / 3 - 61.5n
let fall = (f3 + f4 + f5) / 3 - 71.5n
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let dcd = abs(rise - fall) / 10n * 100
let buffer_ma = -ibuf * 1000
echo rise_delay_ns = $&rise_ns
echo fall_delay_ns = $&fall_ns
echo decision_dcd_pct = $&dcd
echo buffer_current_ma = $&buffer_ma
.endc
.end

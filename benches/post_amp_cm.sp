post_amp common-mode range, gain and systematic offset

* supplies and reference
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias tail_bias dac_bias vdd vdd 0 bias

* inputs through the tia output resistance
.param vcm=0.8 vdiff=0
vcm cm 0 {vcm}
vd diff 0 {vdiff}
ep dp cm diff 0 0.5
en dn cm diff 0 -0.5
rsp dp inp 680
rsn dn inn 680

* block under test, trim at the reset code
xamp inp inn out mir tail_bias vdd 0 post_amp
vt5 b5 0 {vdd}
vt4 b4 0 0
vt3 b3 0 0
vt2 b2 0 0
vt1 b1 0 0
vt0 b0 0 0
rt5 b5 t5 50
rt4 b4 t4 50
rt3 b3 t3 50
rt2 b2 t2 50
rt1 b1 t1 50
rt0 b0 t0 50
xdac t5 t4 t3 t2 t1 t0 mir out dac_bias vdd 0 trim_dac
xbuf out vdd vdd dec chips vdd 0 chip_buffer
cload chips 0 50f

* copies of the tail and pair devices held at the block's own node voltages,
* since the drawn block's devices can't be probed on its extracted netlist
etail_d copy_tail 0 xamp.tail 0 1
xcopy_tail copy_tail tail_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
emir copy_mir 0 mir 0 1
eout copy_out 0 out 0 1
einp copy_inp 0 inp 0 1
einn copy_inn 0 inn 0 1
esource copy_source 0 xamp.tail 0 1
xcopy_1 copy_mir copy_inp copy_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xcopy_2 copy_out copy_inn copy_source 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2
let cms = vector(37) * 0.025 + 0.6
let gains = cms * 0
let offsets = cms * 0
let tailm = cms * 0
let pairm = cms * 0
let i = 0

* per point: trip offset, gain at the trip, saturation margins of tail and pair
while i < 37
  let c = cms[i]
  alter vcm dc = $&c
  dc vd -0.2 0.2 0.001
  meas dc coarse when v(xbuf.n1)=half
  let lo = coarse - 0.001
  let hi = coarse + 0.001
  dc vd $&lo $&hi 0.00002
  meas dc trip when v(xbuf.n1)=half
  let below = trip - 0.0002
  let above = trip + 0.0002
  meas dc vbelow find v(out) at=$&below
  meas dc vabove find v(out) at=$&above
  let slope = (vabove - vbelow) / 0.0004
  let offsets[i] = trip
  let gains[i] = slope
  alter vd dc = $&trip
  op
  let tailm[i] = @m.xcopy_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xcopy_tail.msky130_fd_pr__nfet_01v8[vdsat]
  let m1 = @m.xcopy_1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcopy_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = @m.xcopy_2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcopy_2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let pairm[i] = m1
  if m2 < m1
    let pairm[i] = m2
  end
  let tm = tailm[i]
  let pm = pairm[i]
  let om = offsets[i] * 1000
  let gn = gains[i]
  echo point $&c offset_mv $&om gain $&gn tail_margin $&tm pair_margin $&pm
  alter vd dc = 0
  let i = i + 1
end

* gain over the working range, dark V* less 50 mV to V* plus 0.5 V
let gmin = 1e9
let i = 0
while i < 37
  if cms[i] > 0.74
    if cms[i] < 1.33
      if gains[i] < gmin
        let gmin = gains[i]
      end
    end
  end
  let i = i + 1
end

* saturated range, tail and pair together, interpolated between points
let sat = tailm
let i = 0
while i < 37
  if pairm[i] < tailm[i]
    let sat[i] = pairm[i]
  end
  let i = i + 1
end
let cmlow = cms[0]
let cmhigh = cms[36]
let i = 1
while i < 37
  if sat[i-1] < 0
    if sat[i] >= 0
      let cmlow = cms[i-1] + 0.025 * sat[i-1] / (sat[i-1] - sat[i])
    end
  end
  if sat[i-1] >= 0
    if sat[i] < 0
      let cmhigh = cms[i-1] + 0.025 * sat[i-1] / (sat[i-1] - sat[i])
    end
  end
  let i = i + 1
end

let offset_mv = offsets[8] * 1000
echo gain_min = $&gmin
echo cm_low_v = $&cmlow
echo cm_high_v = $&cmhigh
echo sys_offset_mv = $&offset_mv
.endc
.end

cactus-eye input-referred offset before and after power-up calibration

.include $ROOT/spice/cactus_eye.sp
.include $ROOT/benches/offset_stimulus.inc

* the raw offset is judged at typical alone, so other supplies stop after the calibrated power-up
.csparam raw_phase = {abs(vdd - 1.8) < 0.01 ? 1 : 0}

xdut vdd 0 pd ibias trim5 trim4 trim3 trim2 trim1 trim0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ cal on chips dec lit detect cactus_eye
cchips chips 0 50f
clit lit 0 50f
cdec dec 0 10f
iref vdd ibias 20u

* bench photodiode, junction 10 um x 10 um beside its 4 pF
gtest pd 0 test 0 1u
cpd pd 0 4p
xdpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40

* clock and logic inputs behind 50 Ohm
vclock clock_source 0 pulse(0 {vdd} 50n 0.625n 0.625n 49.375n 100n)
rclock clock_source clk 50
rreset reset_source rst_n 50
rcal_en cal_en_source cal_en 50
* enable follows the supply
ren vdd en 50

.include $ROOT/benches/cal_sar_cosim.inc

* reltol 1e-3, as in the channel bench; five samples at each corner gave the same
* offsets and codes at 1e-4 and 1e-3 (doc/datasheet.md, simulation time)
.options reltol=1e-3

* Icarus can't be restarted within one ngspice process, so both power-ups
* share one transient with the supply cycled between them.
.control
set filetype=binary
save dec lit done trim5 trim4 trim3 trim2 trim1 trim0
if raw_phase = 1
  tran 1n 12.95u
  write offset.raw dec lit done trim5 trim4 trim3 trim2 trim1 trim0
else
  tran 1n 6u
  write offset_cal.raw dec lit done trim5 trim4 trim3 trim2 trim1 trim0
end
rusage time
.endc

.end

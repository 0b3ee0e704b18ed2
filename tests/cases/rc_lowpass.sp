first-order rc low-pass, 1 kOhm and 1 pF

vin in 0 pulse(0 1 1n 0.1n 0.1n 20n 40n) ac 1
rseries in out 1k
cshunt out 0 1p

.control
set filetype=binary
tran 10p 40n
write rc_tran.raw v(in) v(out)
ac dec 20 1meg 10g
write rc_ac.raw v(out)
.endc

.end

* decision path of the front-end model: steps on amp_noise, tia_out and thr
.model fe front_end ambient=0 decision_tau=2n
nfe pd tia_out thr chips hold difference amp_noise fe
vout tia_out 0 pwl(0 0.8 20n 0.8 20.01n 0.802)
vthr thr 0 pwl(0 0.8 40n 0.8 40.01n 0.8005)
vnoise amp_noise 0 pwl(0 0 1n 0 1.01n 1m)
.control
set wr_singlescale
tran 0.01n 60n 0 0.01n
wrdata decision.txt v(difference)
.endc

Series RLC band-pass test data
* f0 = 1 / (2 pi sqrt(L C)) = 5 MHz, Q = sqrt(L / C) / R = 1.41, gain 1.6 from the output buffer
* Run ngspice -b rlc_bandpass.cir in this folder to write rlc_ac.txt and rlc_step.txt again.
vin in 0 dc 0 ac 1 pwl(0 0 100n 0 101n 20m)
l1 in a 10u
c1 a mid 101.321184p
r1 mid 0 222.808
eout out 0 mid 0 1.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 25meg
wrdata rlc_ac.txt v(out)
tran 20n 400n 0 20n
wrdata rlc_step.txt v(out) v(in)
.endc
.end

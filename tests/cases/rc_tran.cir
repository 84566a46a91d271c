* RC low-pass, corner 1 MHz (1 k, 159.155 pF), driven by a 1 V peak 1 MHz sine:
* v(in) = sin(2 pi f t), v(out) = |H| sin(2 pi f t - 45 deg), |H| = 1/sqrt(2), after the
* start-up transient (tau = 159 ns). Written as transient data for the wave and tone tests.
V1 in 0 dc 0 sin(0 1 1e6)
R1 in out 1k
C1 out 0 159.155p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 20n
wrdata rc_tran.txt v(in) v(out)
.endc
.end
